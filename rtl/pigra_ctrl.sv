// ----------------------------------------------------------------------------
// pigra_ctrl.sv : PIGRA trim register and enable sequencer
// ----------------------------------------------------------------------------

module pigra_ctrl #(
  parameter int unsigned READY_CYCLES = 600
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en_req,
  input  logic       trim_we,
  input  logic [2:0] trim_d,
  output logic       en,
  output logic [2:0] trim,
  output logic       ready
);

  localparam int unsigned COUNT_BITS = $clog2(READY_CYCLES);

  logic                  en_meta;
  logic [COUNT_BITS-1:0] settle_count;
  logic                  settled;

  // ---- Enable request synchroniser ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en      <= 1'b0;
    end else begin
      en_meta <= en_req;
      en      <= en_meta;
    end
  end

  // ---- Trim register ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      trim <= 3'b100;
    else if (trim_we)
      trim <= trim_d;
  end

  // ---- Settling count after enable ----
  // settled rises on the READY_CYCLES-th edge with en high. It clears on the
  // edge where en falls, not one later, so that ready = en & settled cannot
  // glitch when en returns one clock after falling.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_count <= '0;
      settled      <= 1'b0;
    end else if (!en || !en_meta) begin
      settle_count <= '0;
      settled      <= 1'b0;
    end else if (!settled) begin
      settle_count <= settle_count + 1'b1;
      settled      <= (settle_count == COUNT_BITS'(READY_CYCLES - 1));
    end
  end

  // ready drops with en, not one clock later
  assign ready = en & settled;

endmodule
