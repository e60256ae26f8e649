// uts_block: every row cell of uvtspcslice next to sg13g2_stdcell logic, and one
// uts_dec5to32_conv macro, for ORFS (flow/block, run by benches/block.py).
//
// Clocking (one clock, CLK, rising edge):
//   CLK -> uts_clkbuf_x4 -> clkr -> uts_wldrv_x4 (inverter) -> clkb
//   * sources: kit flops (synthesised from the always blocks, sg13g2_dfrbp_1) on CLK and
//     our ten TSPC flip-flops on clkr; all launch at the rising CLK edge, so their
//     outputs settle while CLK is high;
//   * TSPC gates (OR2, OR4, predecoders) and the domino AND2s are clocked by clkb: they
//     evaluate while CLK is low, when their inputs are stable (the opposite-phase rule of
//     README "Views"), and hold (OR, predecoder) or precharge (domino) while CLK is high;
//   * their outputs, through uts_wldrv_x2 and kit gates, are taken by kit flops at the
//     next rising CLK edge (half a period);
//   * the macro takes its address/EN/scan inputs from kit flops at the rising edge; its
//     word lines (valid one edge later, see docs/macro.md) are encoded by kit gates into
//     kit flops.
// RN is released through a two-flop kit synchroniser (rst_s) before it reaches any flop
// or the macro.
// The kit logic (everything but the u_* instances) is left to synthesis; our cells
// are instantiated by name here (DONT_USE_CELLS keeps abc off them).
module uts_block (CLK, RN, DIN, ADDR, EN, SE, SI, DOUT, WLA, WLV, SO);
  input CLK, RN;
  input [7:0] DIN;
  input [4:0] ADDR;
  input EN, SE, SI;
  output [7:0] DOUT;
  output [4:0] WLA;
  output WLV, SO;

  wire clkr, clkb, hi, lo;

  // ---- reset: asserted at once by RN, released synchronously (two kit flops), so
  //      every recovery/removal check inside the block is a clocked path ------------
  reg rs1, rs2;
  always @(posedge CLK or negedge RN)
    if (!RN) begin rs1 <= 1'b0; rs2 <= 1'b0; end
    else begin rs1 <= 1'b1; rs2 <= rs1; end
  wire rst_s = rs2;

  // ---- clock: our buffer and our inverter --------------------------------------
  uts_clkbuf_x4 u_clkbuf (.A(CLK), .Y(clkr));
  uts_wldrv_x4  u_clkinv (.A(clkr), .Y(clkb));
  uts_tiehi     u_tiehi  (.HI(hi));
  uts_tielo     u_tielo  (.LO(lo));

  // ---- kit input register ------------------------------------------------------
  reg [7:0] p;
  reg [4:0] ar;
  reg en_r, se_r, si_r;
  always @(posedge CLK or negedge rst_s)
    if (!rst_s) begin
      p <= 8'b0; ar <= 5'b0; en_r <= 1'b0; se_r <= 1'b0; si_r <= 1'b0;
    end else begin
      p <= DIN; ar <= ADDR; en_r <= EN; se_r <= SE; si_r <= SI;
    end

  // ---- our flip-flops (clkr), data from kit gates --------------------------------
  wire [9:0] q;
  uts_dff_conv_x1   u_dff_conv   (.CLK(clkr), .D(p[0] ^ p[1]), .Q(q[0]));
  uts_dff_dio_x1    u_dff_dio    (.CLK(clkr), .D(p[1] & p[2]), .Q(q[1]));
  uts_dffr_conv_x1  u_dffr_conv  (.CLK(clkr), .D(p[2] | p[3]), .RN(rst_s), .Q(q[2]));
  uts_dffr_dio_x1   u_dffr_dio   (.CLK(clkr), .D(~(p[3] & p[4])), .RN(rst_s), .Q(q[3]));
  uts_dffs_conv_x1  u_dffs_conv  (.CLK(clkr), .D(p[4] ^ p[5]), .SN(rst_s), .Q(q[4]));
  uts_dffs_dio_x1   u_dffs_dio   (.CLK(clkr), .D(~(p[5] | p[6])), .SN(hi), .Q(q[5]));
  uts_dffe_conv_x1  u_dffe_conv  (.CLK(clkr), .D(p[6]), .E(p[7] | en_r), .Q(q[6]));
  uts_dffe_dio_x1   u_dffe_dio   (.CLK(clkr), .D(p[7] ^ p[0]), .E(~en_r), .Q(q[7]));
  // a two-flop scan chain: SI -> u_sdffr_conv -> u_sdffr_dio
  uts_sdffr_conv_x1 u_sdffr_conv (.CLK(clkr), .D(p[0] & p[3]), .SI(si_r), .SE(se_r), .RN(rst_s), .Q(q[8]));
  uts_sdffr_dio_x1  u_sdffr_dio  (.CLK(clkr), .D(p[5] | p[2]), .SI(q[8]), .SE(se_r), .RN(rst_s), .Q(q[9]));

  // ---- TSPC and domino gates on clkb ------------------------------------------------
  wire or2c, or2d, or4c, or4d, and2c, and2d;
  wire [3:0] ync, ynd;
  uts_or2_conv_x1  u_or2_conv  (.CLK(clkb), .A(q[0]), .B(q[1]), .X(or2c));
  uts_or2_dio_x1   u_or2_dio   (.CLK(clkb), .A(q[2]), .B(p[6]), .X(or2d));
  uts_or4_conv_x1  u_or4_conv  (.CLK(clkb), .A(q[3]), .B(q[4]), .C(p[1]), .D(lo), .X(or4c));
  uts_or4_dio_x1   u_or4_dio   (.CLK(clkb), .A(q[5]), .B(q[6]), .C(~p[2]), .D(lo), .X(or4d));
  uts_and2_conv_x1 u_and2_conv (.CLK(clkb), .A(q[7]), .B(p[3]), .X(and2c));
  uts_and2_dio_x1  u_and2_dio  (.CLK(clkb), .A(q[8]), .B(q[9]), .X(and2d));
  uts_predec2to4_conv_x1 u_predec_conv (.CLK(clkb), .A0(q[0]), .A1(q[9]),
      .YN0(ync[0]), .YN1(ync[1]), .YN2(ync[2]), .YN3(ync[3]));
  uts_predec2to4_dio_x1  u_predec_dio  (.CLK(clkb), .A0(p[4] ^ p[7]), .A1(q[5]),
      .YN0(ynd[0]), .YN1(ynd[1]), .YN2(ynd[2]), .YN3(ynd[3]));
  wire or2c_n, or4d_n;
  uts_wldrv_x2 u_wldrv_a (.A(or2c), .Y(or2c_n));
  uts_wldrv_x2 u_wldrv_b (.A(or4d), .Y(or4d_n));

  // ---- the decoder macro (CLK, rising edge) ------------------------------------
  wire [31:0] wl;
  wire so_m;
  uts_dec5to32_conv u_dec (.CLK(CLK), .SI(si_r), .SE(se_r), .RN(rst_s),
      .A0(ar[0]), .A1(ar[1]), .A2(ar[2]), .A3(ar[3]), .A4(ar[4]), .EN(en_r),
      .SO(so_m), .WL(wl));

  // ---- kit output register: our outputs through kit gates ---------------------------
  reg [7:0] d;
  reg [4:0] wla_q;
  reg wlv_q, so_r;
  integer k;
  reg [4:0] enc;
  always @* begin
    enc = 5'b0;
    for (k = 0; k < 32; k = k + 1)
      if (wl[k]) enc = enc | k[4:0];
  end
  always @(posedge CLK or negedge rst_s)
    if (!rst_s) begin
      d <= 8'b0; wla_q <= 5'b0; wlv_q <= 1'b0; so_r <= 1'b0;
    end else begin
      d[0] <= or2c_n ^ p[0];
      d[1] <= or2d & ~ync[0];
      d[2] <= or4c ^ ynd[1];
      d[3] <= or4d_n | and2c;
      d[4] <= and2d ^ ync[1];
      d[5] <= ~(ync[2] & ync[3]);
      d[6] <= ynd[0] ^ ynd[2] ^ ynd[3];
      d[7] <= ^q;
      wla_q <= enc;
      wlv_q <= |wl;
      so_r <= so_m;
    end

  assign DOUT = d;
  assign WLA = wla_q;
  assign WLV = wlv_q;
  assign SO = so_r;
endmodule
