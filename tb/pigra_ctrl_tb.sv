// ----------------------------------------------------------------------------
// pigra_ctrl_tb.sv : self-checking testbench of the control logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pigra_ctrl_tb;

  localparam int  READY_CYCLES = 600;
  localparam int  RESET_CODE   = 4;
  localparam int  SEED         = 1357;
  localparam int  RANDOM_STEPS = 400;
  localparam int  REPORT_LIMIT = 25;
  localparam real PERIOD       = 100.0;   // ns, 10 MHz
  localparam real MODEL_STEP   = 10.0;    // ns, update period of pigra_model
  localparam real READY_TOL    = 0.01;    // relative, output settled when ready
  localparam real FINAL_TOL    = 100e-6;  // V, after SETTLE_TAUS time constants
  localparam real CODE_TOL     = 20e-6;   // V, error of one code-step difference
  localparam real SETTLE_TAUS  = 12.0;
  localparam real STABLE_TAUS  = 3.0;
  localparam real ABS_ZERO_C   = 273.15;
  localparam real TRIM_REF_K   = 300.15;

  // ---- Design and model ----
  logic       clk = 1'b0;
  logic       rst_n;
  logic       en_req;
  logic       trim_we;
  logic [2:0] trim_d;
  logic       en;
  logic [2:0] trim;
  logic       ready;
  real        temp_c;
  real        vdda;
  real        iload;
  real        vout;

  pigra_ctrl dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en_req  (en_req),
    .trim_we (trim_we),
    .trim_d  (trim_d),
    .en      (en),
    .trim    (trim),
    .ready   (ready)
  );

  pigra_model model (
    .en     (en),
    .trim   (trim),
    .temp_c (temp_c),
    .vdda   (vdda),
    .iload  (iload),
    .vout   (vout)
  );

  // Edges are kept 3 ns off the 10 ns grid on which the model updates.
  initial begin
    #3;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // ---- Check counting ----
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL at %0.1f ns: %0s", $realtime, what);
    end
  endtask

  // ---- Model parameters ----
  real p_v0;
  real p_step;
  real p_a1;
  real p_a2;
  real p_kl;
  real p_ro;
  real p_tau;

  // The model has read its own parameter file; the same figures set the
  // expected values.
  task automatic read_params();
    wait (model.loaded == 127);
    p_v0   = model.v0;
    p_step = model.step;
    p_a1   = model.a1;
    p_a2   = model.a2;
    p_kl   = model.kl;
    p_ro   = model.ro;
    p_tau  = model.tau;
  endtask

  // ---- Expected output ----
  function automatic real settled_vout(input int code);
    real dt;
    dt = temp_c - 27.0;
    return p_v0 + p_step * (code - RESET_CODE) * (temp_c + ABS_ZERO_C) / TRIM_REF_K
                + p_a1 * dt + p_a2 * dt * dt
                + p_kl * (vdda - 3.3)
                - p_ro * iload;
  endfunction

  function automatic real code_step();
    return p_step * (temp_c + ABS_ZERO_C) / TRIM_REF_K;
  endfunction

  function automatic real abs_real(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // ---- Reference of the register behaviour ----
  logic       ref_sync;
  logic       ref_en;
  logic [2:0] ref_trim;
  int         ref_count;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_sync  <= 1'b0;
      ref_en    <= 1'b0;
      ref_trim  <= 3'(RESET_CODE);
      ref_count <= 0;
    end else begin
      ref_sync  <= en_req;
      ref_en    <= ref_sync;
      ref_count <= !ref_en ? 0 : (ref_count < READY_CYCLES) ? ref_count + 1 : ref_count;
      if (trim_we)
        ref_trim <= trim_d;
    end
  end

  wire ref_ready = ref_en && (ref_count == READY_CYCLES);

  // ---- Edge and event times ----
  bit  checking      = 1'b0;
  int  edges         = 0;
  int  en_rise_edge  = 0;
  real edge_time     = 0.0;
  real en_fall_time  = 0.0;
  real trim_time     = 0.0;

  always @(posedge clk) begin
    edges++;
    edge_time = $realtime;
  end

  always @(trim)
    trim_time = $realtime;

  always @(posedge en) begin
    en_rise_edge = edges;
    if (checking)
      check($realtime == edge_time, "en rose away from a clock edge");
  end

  // Sample 1 ps later so that ready has settled in the same time step.
  always @(negedge en) begin
    en_fall_time = $realtime;
    #0.001;
    if (checking)
      check(ready === 1'b0, "ready still high after en fell");
  end

  always @(negedge ready) begin : ready_fall
    real fall_time;
    fall_time = $realtime;
    #0.001;
    if (checking)
      check(en === 1'b0 && en_fall_time == fall_time,
            "ready fell without en falling in the same time step");
  end

  // A zero-width pulse would not survive the 1 ps wait.
  always @(posedge ready) begin : ready_rise
    real rise_time;
    int  count;
    rise_time = $realtime;
    count     = edges - en_rise_edge;
    #0.001;
    if (checking && ready === 1'b1) begin
      check(rise_time == edge_time, "ready rose away from a clock edge");
      check(count == READY_CYCLES,
            $sformatf("ready rose %0d edges after en, not %0d", count, READY_CYCLES));
    end
  end

  always @(negedge rst_n) begin
    #0.001;
    if (checking) begin
      check(en === 1'b0,    "en not cleared by reset");
      check(ready === 1'b0, "ready not cleared by reset");
      check(trim === 3'(RESET_CODE), $sformatf("trim reads %b after reset", trim));
    end
  end

  // ---- Check point, 1 ns after each rising edge ----
  always @(posedge clk) begin
    #1;
    if (checking) begin
      check(en === ref_en, $sformatf("en reads %b, expected %b", en, ref_en));
      check(ready === ref_ready, $sformatf("ready reads %b, expected %b", ready, ref_ready));
      check(trim === ref_trim, $sformatf("trim reads %b, expected %b", trim, ref_trim));

      if (en === 1'b0 && $realtime - en_fall_time >= MODEL_STEP)
        check(vout == 0.0, $sformatf("vout reads %0.6f V with en low", vout));

      // Settling after a late trim write is covered by the directed checks.
      if (ready === 1'b1 && $realtime - trim_time >= STABLE_TAUS * p_tau * 1e9)
        check(abs_real(vout - settled_vout(trim)) <= READY_TOL * abs_real(settled_vout(trim)),
              $sformatf("vout reads %0.6f V with ready high, settled value %0.6f V",
                        vout, settled_vout(trim)));
    end
  end

  // ---- Stimulus helpers ----
  // Synchronous inputs change at the falling edge. Asynchronous ones change
  // on half-nanosecond offsets so that they never meet a rising edge.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic settle();
    cycles(int'(SETTLE_TAUS * p_tau * 1e9 / PERIOD) + 1);
  endtask

  task automatic reset_pulse(input real offset, input int length);
    @(negedge clk);
    #(offset);
    rst_n = 1'b0;
    cycles(length);
    #0.5;
    rst_n = 1'b1;
  endtask

  task automatic write_trim(input int code);
    @(negedge clk);
    trim_we = 1'b1;
    trim_d  = 3'(code);
    @(negedge clk);
    trim_we = 1'b0;
    trim_d  = 3'bxxx;
  endtask

  task automatic request(input bit level);
    @(negedge clk);
    en_req = level;
  endtask

  task automatic toggle_request(input real offset);
    @(negedge clk);
    #(offset);
    en_req = !en_req;
  endtask

  task automatic pulse_request(input bit level, input real offset, input real width);
    @(negedge clk);
    #(offset);
    en_req = level;
    #(width);
    en_req = !level;
  endtask

  // Gives up after twice the count, so that a lost ready fails the check
  // instead of stalling the run.
  task automatic wait_ready();
    int waited;
    waited = 0;
    while (ready !== 1'b1 && waited < 2 * READY_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    check(ready === 1'b1, "ready did not rise");
  endtask

  // ---- Directed sequences ----
  // The request is set at a falling edge, so the next rising edge samples it
  // and the one after raises en.
  task automatic enable_and_time_ready();
    int code;
    code = trim;
    request(1'b1);
    @(posedge clk);
    #1 check(en === 1'b0, "en high on the first edge sampling en_req");
    @(posedge clk);
    #1 check(en === 1'b1, "en low on the second edge after en_req rose");
    repeat (READY_CYCLES - 1) @(posedge clk);
    #1 check(ready === 1'b0, "ready high on the edge before the count ends");
    @(posedge clk);
    #1 check(ready === 1'b1, "ready low on the last edge of the count");
    check(abs_real(vout - settled_vout(code)) <= READY_TOL * abs_real(settled_vout(code)),
          $sformatf("vout reads %0.6f V as ready rises, settled value %0.6f V",
                    vout, settled_vout(code)));
    settle();
    check(abs_real(vout - settled_vout(code)) <= FINAL_TOL,
          $sformatf("vout reads %0.6f V after settling, expected %0.6f V",
                    vout, settled_vout(code)));
  endtask

  task automatic disable_and_check();
    request(1'b0);
    @(posedge clk);
    #1 check(en === 1'b1, "en low on the first edge sampling en_req low");
    @(posedge clk);
    #1 check(en === 1'b0 && ready === 1'b0, "en or ready high two edges after en_req fell");
    cycles(2);
    check(vout == 0.0, "vout not zero after en fell");
  endtask

  task automatic trim_while_enabled(input int code);
    real start_vout;
    real end_vout;
    int  previous;
    previous = trim;
    start_vout = vout;
    write_trim(code);
    check(trim === 3'(code), $sformatf("trim reads %b after writing %0d", trim, code));
    settle();
    end_vout = vout;
    check(abs_real((end_vout - start_vout) - code_step() * (code - previous)) <= CODE_TOL,
          $sformatf("vout moved %0.6f V from code %0d to %0d, expected %0.6f V",
                    end_vout - start_vout, previous, code, code_step() * (code - previous)));
    check(abs_real(end_vout - settled_vout(code)) <= FINAL_TOL,
          $sformatf("vout reads %0.6f V at code %0d, expected %0.6f V",
                    end_vout, code, settled_vout(code)));
  endtask

  task automatic directed(input real temp, input real supply, input real load);
    temp_c = temp;
    vdda   = supply;
    iload  = load;
    $display("operating point %0.1f C, %0.2f V, %0.2f mA", temp, supply, load * 1e3);

    // reset value at the pins
    reset_pulse(20.5, 3);
    cycles(2);
    check(trim === 3'(RESET_CODE), "trim not at its reset value");
    check(vout == 0.0, "vout not zero after reset");

    // enable, trim up and down, disable
    enable_and_time_ready();
    trim_while_enabled(7);
    trim_while_enabled(0);
    trim_while_enabled(5);
    disable_and_check();

    // writes while disabled, then enable at the new code
    write_trim(2);
    write_trim(6);
    cycles(20);
    check(vout == 0.0, "vout not zero after a write with en low");
    enable_and_time_ready();

    // write during the count
    disable_and_check();
    request(1'b1);
    cycles(100);
    write_trim(1);
    wait_ready();
    settle();
    check(abs_real(vout - settled_vout(1)) <= FINAL_TOL,
          $sformatf("vout reads %0.6f V after a write during the count", vout));

    // reset while ready is high, the request stays high
    reset_pulse(37.5, 2);
    check(trim === 3'(RESET_CODE), "trim not at its reset value after reset");
    wait_ready();
    check(edges - en_rise_edge == READY_CYCLES, "count did not restart after reset");
    settle();
    check(abs_real(vout - settled_vout(RESET_CODE)) <= FINAL_TOL,
          "vout not back at the reset code after reset");

    // reset during the count
    disable_and_check();
    request(1'b1);
    cycles(300);
    write_trim(3);
    reset_pulse(61.5, 1);
    check(en === 1'b0 && ready === 1'b0, "en or ready high after reset during the count");
    wait_ready();
    check(trim === 3'(RESET_CODE), "trim lost its reset value during the count");

    // request withdrawn before the count ends
    disable_and_check();
    request(1'b1);
    cycles(450);
    request(1'b0);
    cycles(READY_CYCLES);
    check(ready === 1'b0 && en === 1'b0, "ready or en high after the request was withdrawn");
    check(vout == 0.0, "vout not zero after the request was withdrawn");
    enable_and_time_ready();

    // short low pulse that no edge samples
    pulse_request(1'b0, 60.5, 30.0);
    cycles(4);
    check(en === 1'b1 && ready === 1'b1, "a short low pulse between edges changed en");

    // short low pulse across an edge drops en for one clock
    pulse_request(1'b0, 30.5, 40.0);
    @(posedge clk);
    #1 check(en === 1'b0 && ready === 1'b0, "en did not fall after a sampled low pulse");
    @(posedge clk);
    #1 check(en === 1'b1 && ready === 1'b0, "en did not return, or ready returned at once");
    wait_ready();
    disable_and_check();

    // short high pulse that no edge samples
    pulse_request(1'b1, 10.5, 35.0);
    cycles(4);
    check(en === 1'b0, "a short high pulse between edges raised en");

    // short high pulse across an edge raises en for one clock
    pulse_request(1'b1, 45.5, 20.0);
    @(posedge clk);
    #1 check(en === 1'b1, "en did not rise after a sampled high pulse");
    @(posedge clk);
    #1 check(en === 1'b0, "en stayed high longer than one clock");
    check(ready === 1'b0, "ready high after a one-clock enable");
    cycles(2);
    check(vout == 0.0, "vout not zero after a one-clock enable");
  endtask

  // ---- Random traffic ----
  task automatic random_traffic();
    int          seed;
    int unsigned action;
    real         offset;
    temp_c = 27.0;
    vdda   = 3.3;
    iload  = 1e-3;
    $display("random traffic, %0d steps, seed %0d", RANDOM_STEPS, SEED);
    seed = SEED;
    void'($urandom(seed));
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      action = $urandom_range(0, 99);
      offset = $urandom_range(0, 98) + 0.5;
      if (action < 25)
        toggle_request(offset);
      else if (action < 45)
        write_trim($urandom_range(0, 7));
      else if (action < 60)
        pulse_request(1'($urandom_range(0, 1)), offset, $urandom_range(1, 90));
      else if (action < 63)
        reset_pulse(offset, $urandom_range(1, 4));
      else if (action < 70)
        en_req = 1'b1;
      cycles($urandom_range(1, (action < 80) ? 40 : 900));
    end
  endtask

  // ---- Watchdog ----
  initial begin
    #50ms;
    $fatal(1, "pigra_ctrl_tb: no end after 50 ms of simulated time");
  end

  // ---- Test sequence ----
  initial begin
    read_params();
    rst_n   = 1'b0;
    en_req  = 1'b0;
    trim_we = 1'b0;
    trim_d  = 3'b000;
    temp_c  = 27.0;
    vdda    = 3.3;
    iload   = 1e-3;
    cycles(2);
    rst_n    = 1'b1;
    checking = 1'b1;

    directed(27.0, 3.3, 1e-3);
    directed(-20.0, 3.0, 5e-3);
    directed(85.0, 3.6, 0.1e-3);
    random_traffic();

    cycles(4);
    $display("simulated %0.3f ms", $realtime * 1e-6);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
