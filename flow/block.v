// haburst test block: hand-placed hb_tinv_2 tri-state inverters between kit flops.
//
// For each lane i (0..5):
//   u_fa<i>  (sg13g2_dfrbp_1) registers din[i]  -> drives A  of u_tinv<i>
//   u_fe<i>  (sg13g2_dfrbp_1) registers en[i]   -> drives EN of u_tinv<i>
//   u_tinv<i> (hb_tinv_2)     Y = !A when EN=1, Hi-Z when EN=0
//   u_fy<i>  (sg13g2_dfrbp_1) registers Y       -> q[i]
// One Y per flop D (no shared tri-state bus). Every instance is written by
// hand and named, so the routed netlist, the CDL and the STA report can be
// matched instance by instance.
module hb_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [5:0] din,
  input  wire [5:0] en,
  output wire [5:0] q
);
  wire [5:0] a, e, y;
  wire [5:0] qn_a, qn_e, qn_y;

  sg13g2_dfrbp_1 u_fa0 (.CLK(clk), .D(din[0]), .RESET_B(rst_n), .Q(a[0]), .Q_N(qn_a[0]));
  sg13g2_dfrbp_1 u_fa1 (.CLK(clk), .D(din[1]), .RESET_B(rst_n), .Q(a[1]), .Q_N(qn_a[1]));
  sg13g2_dfrbp_1 u_fa2 (.CLK(clk), .D(din[2]), .RESET_B(rst_n), .Q(a[2]), .Q_N(qn_a[2]));
  sg13g2_dfrbp_1 u_fa3 (.CLK(clk), .D(din[3]), .RESET_B(rst_n), .Q(a[3]), .Q_N(qn_a[3]));
  sg13g2_dfrbp_1 u_fa4 (.CLK(clk), .D(din[4]), .RESET_B(rst_n), .Q(a[4]), .Q_N(qn_a[4]));
  sg13g2_dfrbp_1 u_fa5 (.CLK(clk), .D(din[5]), .RESET_B(rst_n), .Q(a[5]), .Q_N(qn_a[5]));

  sg13g2_dfrbp_1 u_fe0 (.CLK(clk), .D(en[0]), .RESET_B(rst_n), .Q(e[0]), .Q_N(qn_e[0]));
  sg13g2_dfrbp_1 u_fe1 (.CLK(clk), .D(en[1]), .RESET_B(rst_n), .Q(e[1]), .Q_N(qn_e[1]));
  sg13g2_dfrbp_1 u_fe2 (.CLK(clk), .D(en[2]), .RESET_B(rst_n), .Q(e[2]), .Q_N(qn_e[2]));
  sg13g2_dfrbp_1 u_fe3 (.CLK(clk), .D(en[3]), .RESET_B(rst_n), .Q(e[3]), .Q_N(qn_e[3]));
  sg13g2_dfrbp_1 u_fe4 (.CLK(clk), .D(en[4]), .RESET_B(rst_n), .Q(e[4]), .Q_N(qn_e[4]));
  sg13g2_dfrbp_1 u_fe5 (.CLK(clk), .D(en[5]), .RESET_B(rst_n), .Q(e[5]), .Q_N(qn_e[5]));

  hb_tinv_2 u_tinv0 (.A(a[0]), .EN(e[0]), .Y(y[0]));
  hb_tinv_2 u_tinv1 (.A(a[1]), .EN(e[1]), .Y(y[1]));
  hb_tinv_2 u_tinv2 (.A(a[2]), .EN(e[2]), .Y(y[2]));
  hb_tinv_2 u_tinv3 (.A(a[3]), .EN(e[3]), .Y(y[3]));
  hb_tinv_2 u_tinv4 (.A(a[4]), .EN(e[4]), .Y(y[4]));
  hb_tinv_2 u_tinv5 (.A(a[5]), .EN(e[5]), .Y(y[5]));

  sg13g2_dfrbp_1 u_fy0 (.CLK(clk), .D(y[0]), .RESET_B(rst_n), .Q(q[0]), .Q_N(qn_y[0]));
  sg13g2_dfrbp_1 u_fy1 (.CLK(clk), .D(y[1]), .RESET_B(rst_n), .Q(q[1]), .Q_N(qn_y[1]));
  sg13g2_dfrbp_1 u_fy2 (.CLK(clk), .D(y[2]), .RESET_B(rst_n), .Q(q[2]), .Q_N(qn_y[2]));
  sg13g2_dfrbp_1 u_fy3 (.CLK(clk), .D(y[3]), .RESET_B(rst_n), .Q(q[3]), .Q_N(qn_y[3]));
  sg13g2_dfrbp_1 u_fy4 (.CLK(clk), .D(y[4]), .RESET_B(rst_n), .Q(q[4]), .Q_N(qn_y[4]));
  sg13g2_dfrbp_1 u_fy5 (.CLK(clk), .D(y[5]), .RESET_B(rst_n), .Q(q[5]), .Q_N(qn_y[5]));
endmodule
