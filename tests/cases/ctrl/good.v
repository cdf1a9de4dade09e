/* Small gate-level case for the SPICE netlist script */

module pair(clk, rst_n, sel, q, q_bar);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] sel;
  wire [1:0] sel;
  output q;
  wire q;
  output q_bar;
  wire _0_;
  wire _1_;
  wire _6_;
  wire \hold.state ;
  wire [1:0] bus;
  // Pins are given out of the subcircuit's order
  sg13g2_nand2b_1 _2_ (
    .B(sel[1]),
    .A_N(sel[0]),
    .Y(_0_)
  );
  sg13g2_dfrbp_1 _3_ (
    .D(_0_),
    .RESET_B(rst_n),
    .CLK(clk),
    .Q_N(),
    .Q(\hold.state )
  );
  sg13g2_and2_1 _4_ (.X(bus[1]), .A(\hold.state ), .B(_6_));
  sg13g2_inv_1 _5_ (.A(bus[1]), .Y(_1_));
  sg13g2_tiehi _7_ (.L_HI(_6_));
  assign q = bus[1];
  assign q_bar = _1_;
endmodule
