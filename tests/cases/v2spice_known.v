// ----------------------------------------------------------------------------
// v2spice_known.v : short gate netlist with a known SPICE answer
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
  wire [1:0] count;
  sg13g2_dfrbpq_1 \en$_DFF_PN0_  (
    .CLK(clk),
    .D(en_req),
    .Q(en),
    .RESET_B(rst_n)
  );
  sg13g2_mux2_1 _1_ (
    .S(trim_we),
    .A1(trim_d[0]),
    .A0(trim[0]),
    .X(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (.RESET_B(rst_n), .Q(trim[0]), .D(_0_), .CLK(clk));
  sg13g2_nand2_1 _3_ (
    .A(en),
    .B(count[1]),
    .Y(ready)
  );
  sg13g2_fill_2 FILLER_0_0 ();
  sg13g2_tiehi _4_ (
    .L_HI(trim[2])
  );
  sg13g2_decap_4 DECAP_0_1 ();
endmodule
