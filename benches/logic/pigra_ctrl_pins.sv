// ----------------------------------------------------------------------------
// pigra_ctrl_pins.sv : the routed pigra_ctrl with one pin a bit
// ----------------------------------------------------------------------------
// ngspice's d_cosim maps its input and output vectors onto the ports of the top
// module in order, so this wrapper gives each bus bit a port of its own. The
// timescale sets the step in which Icarus follows ngspice.

`timescale 1ns/1ps

module pigra_ctrl_pins (
  input  wire clk,
  input  wire rst_n,
  input  wire en_req,
  input  wire trim_we,
  input  wire trim_d0,
  input  wire trim_d1,
  input  wire trim_d2,
  output wire en,
  output wire trim0,
  output wire trim1,
  output wire trim2,
  output wire ready
);
  pigra_ctrl gates (
    .clk    (clk),
    .rst_n  (rst_n),
    .en_req (en_req),
    .trim_we(trim_we),
    .trim_d ({trim_d2, trim_d1, trim_d0}),
    .en     (en),
    .trim   ({trim2, trim1, trim0}),
    .ready  (ready)
  );
endmodule
