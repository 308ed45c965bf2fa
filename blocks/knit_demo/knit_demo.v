// knit_demo: a small structural block that instantiates every logic cell of the
// knit_regs set (inv/buf at drives 1, 2, 4; tie at drives 1, 2, 4 with both HI and LO
// in use). Taps (row ends: knit_tap_2/knit_tap_4, inside: knit_tap_1), decaps and fillers
// are added by the flow. knit_fill_4 and knit_fill_2 have the widths of knit_decap_4 and
// knit_decap_2, which the filler placement prefers, so one of each is instantiated here to
// have every cell in the block.
// The antenna diode knit_diode_2 sits on input a[0].
// Milestone 2: two decode chains (nand2, nor2, and2, wordline drivers, each drive once) and
// the tri-state read port knit_rdt1_1 driving the output rbl while rwl is high.
// Issue 18: d[0] and d[1] through the D latches (open while g is high, and while g is low),
// d[2] written into the write-enable bit while g is high, read out by the transmission-gate
// read port knit_rdtg1_1 onto rbg while rwl is high.
module knit_demo (a, y, hi, lo, d, rwl, z, rbl, g, q, rbg);
  input  [3:0] a;
  output [3:0] y;
  output [2:0] hi;
  output [2:0] lo;
  input  [3:0] d;
  input  rwl;
  output [1:0] z;
  output rbl;
  input  g;
  output [1:0] q;
  output rbg;
  wire wq;
  wire n0;
  wire n1;
  wire n2;
  wire n3;
  wire m0;
  wire m1;
  wire m2;
  wire m3;
  wire c0_0;
  wire c0_1;
  wire c0_2;
  wire c0_3;
  wire c0_4;
  wire c1_0;
  wire c1_1;
  wire c1_2;
  wire c1_3;
  wire c1_4;
  wire c2_0;
  wire c2_1;
  wire c2_2;
  wire c2_3;
  wire c2_4;
  wire c3_0;
  wire c3_1;
  wire c3_2;
  wire c3_3;
  wire c3_4;
  wire t0_hi;
  wire t0_lo;
  wire t0_hib;
  wire t1_hi;
  wire t1_lo;
  wire t1_hib;
  wire t2_hi;
  wire t2_lo;
  wire t2_hib;
  knit_inv_1 u_c0_0 (.A(a[0]), .Y(c0_0));
  knit_buf_1 u_c0_1 (.A(c0_0), .X(c0_1));
  knit_inv_2 u_c0_2 (.A(c0_1), .Y(c0_2));
  knit_buf_2 u_c0_3 (.A(c0_2), .X(c0_3));
  knit_inv_4 u_c0_4 (.A(c0_3), .Y(c0_4));
  knit_buf_4 u_c0_5 (.A(c0_4), .X(y[0]));
  knit_inv_1 u_c1_0 (.A(a[1]), .Y(c1_0));
  knit_buf_1 u_c1_1 (.A(c1_0), .X(c1_1));
  knit_inv_2 u_c1_2 (.A(c1_1), .Y(c1_2));
  knit_buf_2 u_c1_3 (.A(c1_2), .X(c1_3));
  knit_inv_4 u_c1_4 (.A(c1_3), .Y(c1_4));
  knit_buf_4 u_c1_5 (.A(c1_4), .X(y[1]));
  knit_inv_1 u_c2_0 (.A(a[2]), .Y(c2_0));
  knit_buf_1 u_c2_1 (.A(c2_0), .X(c2_1));
  knit_inv_2 u_c2_2 (.A(c2_1), .Y(c2_2));
  knit_buf_2 u_c2_3 (.A(c2_2), .X(c2_3));
  knit_inv_4 u_c2_4 (.A(c2_3), .Y(c2_4));
  knit_buf_4 u_c2_5 (.A(c2_4), .X(y[2]));
  knit_inv_1 u_c3_0 (.A(a[3]), .Y(c3_0));
  knit_buf_1 u_c3_1 (.A(c3_0), .X(c3_1));
  knit_inv_2 u_c3_2 (.A(c3_1), .Y(c3_2));
  knit_buf_2 u_c3_3 (.A(c3_2), .X(c3_3));
  knit_inv_4 u_c3_4 (.A(c3_3), .Y(c3_4));
  knit_buf_4 u_c3_5 (.A(c3_4), .X(y[3]));
  knit_tie_1 u_tie0 (.HI(t0_hi), .LO(t0_lo));
  knit_inv_1 u_thi0a (.A(t0_hi), .Y(t0_hib));
  knit_inv_1 u_thi0b (.A(t0_hib), .Y(hi[0]));
  knit_buf_1 u_tlo0 (.A(t0_lo), .X(lo[0]));
  knit_tie_2 u_tie1 (.HI(t1_hi), .LO(t1_lo));
  knit_inv_2 u_thi1a (.A(t1_hi), .Y(t1_hib));
  knit_inv_2 u_thi1b (.A(t1_hib), .Y(hi[1]));
  knit_buf_2 u_tlo1 (.A(t1_lo), .X(lo[1]));
  knit_tie_4 u_tie2 (.HI(t2_hi), .LO(t2_lo));
  knit_inv_4 u_thi2a (.A(t2_hi), .Y(t2_hib));
  knit_inv_4 u_thi2b (.A(t2_hib), .Y(hi[2]));
  knit_buf_4 u_tlo2 (.A(t2_lo), .X(lo[2]));
  knit_fill_4 u_fill4 ();
  knit_fill_2 u_fill2 ();
  knit_diode_2 u_ant0 (.DIODE(a[0]));
  knit_nand2_1 u_n0 (.A(d[0]), .B(d[1]), .Y(n0));
  knit_nor2_1 u_n1 (.A(n0), .B(d[2]), .Y(n1));
  knit_and2_1 u_n2 (.A(n1), .B(d[3]), .X(n2));
  knit_wldrv_1 u_n3 (.A(n2), .X(n3));
  knit_wldrv_2 u_n4 (.A(n3), .X(z[0]));
  knit_nand2_2 u_m0 (.A(d[0]), .B(d[2]), .Y(m0));
  knit_nor2_2 u_m1 (.A(m0), .B(d[3]), .Y(m1));
  knit_and2_2 u_m2 (.A(m1), .B(d[1]), .X(m2));
  knit_wldrv_4 u_m3 (.A(m2), .X(m3));
  knit_wldrv_8 u_m4 (.A(m3), .X(z[1]));
  knit_rdt1_1 u_rd (.A(d[1]), .RWL(rwl), .RBL(rbl));
  knit_dlatp_1 u_lp (.D(d[0]), .GATE(g), .Q(q[0]));
  knit_dlatn_1 u_ln (.D(d[1]), .GATE_N(g), .Q(q[1]));
  knit_webit_1 u_wb (.WBL(d[2]), .WE(g), .Q(wq));
  knit_rdtg1_1 u_rg (.A(wq), .RWL(rwl), .RBL(rbg));
endmodule
