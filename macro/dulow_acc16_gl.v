// dulow_acc16: gate-level netlist of the Dulow cells placed by dulow.tile (generated, do not edit)
// sum <= sum + x (mod 2^16) on rising clk; rst_n low clears sum asynchronously.
`timescale 1ns/1ps
module dulow_acc16 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input clk,
    input rst_n,
    input [15:0] x,
    output [15:0] sum
);
  wire c1;
  wire c2;
  wire c3;
  wire c4;
  wire c5;
  wire c6;
  wire c7;
  wire c8;
  wire c9;
  wire c10;
  wire c11;
  wire c12;
  wire c13;
  wire c14;
  wire c15;
  wire clk_g0;
  wire clk_g1;
  wire clk_g2;
  wire clk_g3;
  wire d0;
  wire d1;
  wire d2;
  wire d3;
  wire d4;
  wire d5;
  wire d6;
  wire d7;
  wire d8;
  wire d9;
  wire d10;
  wire d11;
  wire d12;
  wire d13;
  wire d14;
  wire d15;
  wire rst_g0;
  wire rst_g1;
  wire rst_g2;
  wire rst_g3;
  dulow_buf_2 clkbuf_0 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(clk), .X(clk_g0));
  dulow_buf_2 rstbuf_0 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(rst_n), .X(rst_g0));
  dulow_buf_2 clkbuf_1 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(clk), .X(clk_g1));
  dulow_buf_2 rstbuf_1 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(rst_n), .X(rst_g1));
  dulow_buf_2 clkbuf_2 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(clk), .X(clk_g2));
  dulow_buf_2 rstbuf_2 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(rst_n), .X(rst_g2));
  dulow_buf_2 clkbuf_3 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(clk), .X(clk_g3));
  dulow_buf_2 rstbuf_3 (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(rst_n), .X(rst_g3));
  dulow_fa_1 s0_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[0]), .B(x[0]), .CI(1'b0), .CO(c1), .S(d0));
  dulow_dfrbp_1 s0_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d0), .CLK(clk_g0), .RESET_B(rst_g0), .Q(sum[0]), .Q_N());
  dulow_fa_1 s1_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[1]), .B(x[1]), .CI(c1), .CO(c2), .S(d1));
  dulow_dfrbp_1 s1_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d1), .CLK(clk_g0), .RESET_B(rst_g0), .Q(sum[1]), .Q_N());
  dulow_fa_1 s2_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[2]), .B(x[2]), .CI(c2), .CO(c3), .S(d2));
  dulow_dfrbp_1 s2_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d2), .CLK(clk_g0), .RESET_B(rst_g0), .Q(sum[2]), .Q_N());
  dulow_fa_1 s3_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[3]), .B(x[3]), .CI(c3), .CO(c4), .S(d3));
  dulow_dfrbp_1 s3_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d3), .CLK(clk_g0), .RESET_B(rst_g0), .Q(sum[3]), .Q_N());
  dulow_fa_1 s4_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[4]), .B(x[4]), .CI(c4), .CO(c5), .S(d4));
  dulow_dfrbp_1 s4_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d4), .CLK(clk_g1), .RESET_B(rst_g1), .Q(sum[4]), .Q_N());
  dulow_fa_1 s5_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[5]), .B(x[5]), .CI(c5), .CO(c6), .S(d5));
  dulow_dfrbp_1 s5_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d5), .CLK(clk_g1), .RESET_B(rst_g1), .Q(sum[5]), .Q_N());
  dulow_fa_1 s6_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[6]), .B(x[6]), .CI(c6), .CO(c7), .S(d6));
  dulow_dfrbp_1 s6_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d6), .CLK(clk_g1), .RESET_B(rst_g1), .Q(sum[6]), .Q_N());
  dulow_fa_1 s7_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[7]), .B(x[7]), .CI(c7), .CO(c8), .S(d7));
  dulow_dfrbp_1 s7_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d7), .CLK(clk_g1), .RESET_B(rst_g1), .Q(sum[7]), .Q_N());
  dulow_fa_1 s8_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[8]), .B(x[8]), .CI(c8), .CO(c9), .S(d8));
  dulow_dfrbp_1 s8_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d8), .CLK(clk_g2), .RESET_B(rst_g2), .Q(sum[8]), .Q_N());
  dulow_fa_1 s9_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[9]), .B(x[9]), .CI(c9), .CO(c10), .S(d9));
  dulow_dfrbp_1 s9_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d9), .CLK(clk_g2), .RESET_B(rst_g2), .Q(sum[9]), .Q_N());
  dulow_fa_1 s10_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[10]), .B(x[10]), .CI(c10), .CO(c11), .S(d10));
  dulow_dfrbp_1 s10_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d10), .CLK(clk_g2), .RESET_B(rst_g2), .Q(sum[10]), .Q_N());
  dulow_fa_1 s11_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[11]), .B(x[11]), .CI(c11), .CO(c12), .S(d11));
  dulow_dfrbp_1 s11_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d11), .CLK(clk_g2), .RESET_B(rst_g2), .Q(sum[11]), .Q_N());
  dulow_fa_1 s12_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[12]), .B(x[12]), .CI(c12), .CO(c13), .S(d12));
  dulow_dfrbp_1 s12_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d12), .CLK(clk_g3), .RESET_B(rst_g3), .Q(sum[12]), .Q_N());
  dulow_fa_1 s13_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[13]), .B(x[13]), .CI(c13), .CO(c14), .S(d13));
  dulow_dfrbp_1 s13_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d13), .CLK(clk_g3), .RESET_B(rst_g3), .Q(sum[13]), .Q_N());
  dulow_fa_1 s14_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[14]), .B(x[14]), .CI(c14), .CO(c15), .S(d14));
  dulow_dfrbp_1 s14_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d14), .CLK(clk_g3), .RESET_B(rst_g3), .Q(sum[14]), .Q_N());
  dulow_fa_1 s15_fa (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .A(sum[15]), .B(x[15]), .CI(c15), .CO(), .S(d15));
  dulow_dfrbp_1 s15_ff (
`ifdef USE_POWER_PINS
    .VDD(VDD), .VSS(VSS),
`endif
    .D(d15), .CLK(clk_g3), .RESET_B(rst_g3), .Q(sum[15]), .Q_N());
endmodule
