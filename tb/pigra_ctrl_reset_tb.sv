// ----------------------------------------------------------------------------
// pigra_ctrl_reset_tb.sv : reset of the control logic from unknown inputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pigra_ctrl_reset_tb;

  localparam real HALF_PERIOD = 50.0;
  localparam int  HELD_EDGES  = 4;

  logic       clk     = 1'bx;
  logic       rst_n   = 1'bx;
  logic       en_req  = 1'bx;
  logic       trim_we = 1'bx;
  logic [2:0] trim_d  = 3'bxxx;
  logic       en;
  logic [2:0] trim;
  logic       ready;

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

  int unknown = 0;

  task automatic count_unknown(input string when);
    logic [4:0] outputs;
    outputs = {en, trim, ready};
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown++;
    if ($isunknown(outputs))
      $display("unknown outputs %b (en, trim, ready) %0s", outputs, when);
  endtask

  initial begin
    // reset from unknown inputs, clock unknown
    #10;
    rst_n = 1'b0;
    #1 count_unknown("with reset asserted");

    // clock edges while reset is held
    clk = 1'b0;
    repeat (HELD_EDGES) begin
      #(HALF_PERIOD) clk = 1'b1;
      #1 count_unknown("after a rising edge with reset held");
      #(HALF_PERIOD - 1.0) clk = 1'b0;
      #1 count_unknown("after a falling edge with reset held");
    end

    // clock back to unknown, reset still held
    #(HALF_PERIOD) clk = 1'bx;
    #1 count_unknown("with the clock unknown and reset held");

    // reset released with no clock edge yet
    #(HALF_PERIOD) rst_n = 1'b1;
    #1 count_unknown("right after reset release");

    $display("reset_unknown = %0d", unknown);
    $finish(0);
  end

endmodule
