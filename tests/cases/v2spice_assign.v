// ----------------------------------------------------------------------------
// v2spice_assign.v : assigns between nets, ports and constants
// ----------------------------------------------------------------------------

module pigra_ctrl(clk, rst_n, en_req, trim_we, trim_d, en, trim, ready);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en_req;
  wire en_req;
  input trim_we;
  wire trim_we;
  input [2:0] trim_d;
  wire [2:0] trim_d;
  output en;
  wire en;
  output [2:0] trim;
  wire [2:0] trim;
  output ready;
  wire ready;
  wire _0_;
  wire _1_;
  wire _2_;
  assign _1_ = _0_;
  assign trim[0] = _1_;
  assign { trim[2], trim[1] } = 2'b10;
  assign ready = en;
  sg13g2_inv_1 _3_ (
    .A(en_req),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _4_ (
    .CLK(clk),
    .D(1'b1),
    .Q(en),
    .RESET_B(rst_n)
  );
  sg13g2_nand2_1 _5_ (
    .A(_1_),
    .B(trim_we),
    .Y(_2_)
  );
endmodule
