// ----------------------------------------------------------------------------
// pigra_model.sv : real-number model of the PIGRA output
// ----------------------------------------------------------------------------
// The parameters come from a file for each corner, written by the model bench
// from transistor simulations at that corner and named by the plusarg
// +pigra_params=FILE. Each line holds a name and a value in SI units, and
// lines that start with # are comments.
// Without the file the simulation stops with a fatal error.

`timescale 1ns / 1ps

module pigra_model (
  input  logic       en,
  input  logic [2:0] trim,
  input  real        temp_c,
  input  real        vdda,
  input  real        iload,
  output real        vout
);

  localparam real ABS_ZERO_C = 273.15;
  localparam real TRIM_REF_K = 300.15;
  localparam real STEP_NS    = 10.0;

  // ---- Parameters ----
  real v0;       // V at code 4, 27 C, 3.3 V, no load
  real step;     // V per code at 27 C
  real a1;       // V/K
  real a2;       // V/K^2
  real kl;       // V/V of VDDA
  real ro;       // Ohm
  real tau;      // s, first-order rise after EN

  // Icarus reads %s into a vector, not into a string
  logic [8*256-1:0] params_file;
  logic [8*16-1:0]  name;
  string            line;
  int               file;
  int               matched;
  int               loaded;
  real              value;

  initial begin
    if (!$value$plusargs("pigra_params=%s", params_file))
      $fatal(1, "pigra_model: no +pigra_params=FILE");
    file = $fopen(params_file, "r");
    if (file == 0)
      $fatal(1, "pigra_model: cannot open %0s", params_file);
    loaded = 0;
    while ($fgets(line, file) != 0) begin
      matched = $sscanf(line, "%s %f", name, value);
      if (matched <= 0 || line[0] == "#")
        continue;
      if (matched != 2)
        $fatal(1, "pigra_model: unreadable line in %0s", params_file);
      if      (name == "v0")   begin v0   = value; loaded |= 1;  end
      else if (name == "step") begin step = value; loaded |= 2;  end
      else if (name == "a1")   begin a1   = value; loaded |= 4;  end
      else if (name == "a2")   begin a2   = value; loaded |= 8;  end
      else if (name == "kl")   begin kl   = value; loaded |= 16; end
      else if (name == "ro")   begin ro   = value; loaded |= 32; end
      else if (name == "tau")  begin tau  = value; loaded |= 64; end
      else $fatal(1, "pigra_model: unknown parameter %0s in %0s", name, params_file);
    end
    $fclose(file);
    if (loaded != 127)
      $fatal(1, "pigra_model: %0s lacks a parameter", params_file);
  end

  // ---- Settled output ----
  function automatic real settled_vout(input logic [2:0] code, input real temp_c,
                                       input real vdda, input real iload);
    real dt;
    dt = temp_c - 27.0;
    return v0 + step * ($itor(code) - 4.0) * (temp_c + ABS_ZERO_C) / TRIM_REF_K
              + a1 * dt + a2 * dt * dt
              + kl * (vdda - 3.3)
              - ro * iload;
  endfunction

  // ---- First-order rise after EN ----
  real target;
  real decay;

  initial vout = 0.0;

  always begin
    #(STEP_NS);
    if (en !== 1'b1)
      vout = 0.0;
    else begin
      target = settled_vout(trim, temp_c, vdda, iload);
      decay  = $exp(-STEP_NS * 1e-9 / tau);
      vout   = target + (vout - target) * decay;
    end
  end

endmodule
