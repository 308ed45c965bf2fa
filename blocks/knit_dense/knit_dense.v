// knit_dense: behavioural RTL, synthesized by Yosys onto the knit cells
// (knit_regs/blocks/synth.py) to give the router a dense block of small gates,
// latches and tri-state read ports.  Nothing here names a cell: synthesis picks them.
//
// 1. A 5-to-32 one-hot decoder with enable (combinational): dec has bit addr high
//    while en, all bits low otherwise.
// 2. A two-phase latch pipeline on one enable, le:
//    - operand latches la, lb on a, b: positive level, transparent while le is high;
//    - the 8-bit magnitude comparator of la and lb (eq, lt, gt), their zero flags
//      (za, zb: NOR trees), the memory's read word and hit (the read word equals la);
//    - result latches on those outputs: negative level, transparent while le is low.
//    Operands are taken while le is high and the results shown while it is low, so
//    from a, b to the flags the pair is a register on the falling edge of le, and the
//    outputs hold while new operands come in.  (The result latches close as the
//    operand latches open: the hold margin is the operand latch's delay and the
//    comparator's; the SDC makes le a clock so that STA checks it.)
// 3. A latch memory of 4 words x 8 bits (module knit_dense_mem): word i is
//    transparent to wdata while we is high and waddr == i.  waddr may change only
//    while we is low (a decoded word enable would glitch); wdata may change while
//    we is high (the word follows it).  raddr selects one word onto the read bus rbl
//    through tri-state drivers; the select is the one-hot decode of raddr, so exactly
//    one word drives each bit of rbl and the bus never floats.  A tri-state read
//    port does not restore the level: rbl drives only gate inputs (the result
//    latches' data and the hit comparator), which restore it.
//
// The operand and result latches and the memory's words are level-sensitive latches
// (always @* with an incomplete if); synth.py maps the memory's to the write-enable
// bit cell and the others to the D latches (see there why the memory is its own module).
module knit_dense (en, addr, dec, le, a, b, eq, lt, gt, za, zb, we, waddr, wdata, raddr, rdata, hit);
  input         en;
  input  [4:0]  addr;
  output [31:0] dec;
  input         le;
  input  [7:0]  a;
  input  [7:0]  b;
  output reg    eq;
  output reg    lt;
  output reg    gt;
  output reg    za;
  output reg    zb;
  input         we;
  input  [1:0]  waddr;
  input  [7:0]  wdata;
  input  [1:0]  raddr;
  output reg [7:0] rdata;
  output reg    hit;

  // 1. one-hot: bit addr high while en, all low otherwise
  assign dec = en ? (32'd1 << addr) : 32'd0;

  // 2. operand latches: transparent while le is high
  reg [7:0] la, lb;
  always @* if (le) la = a;
  always @* if (le) lb = b;

  // 3. the latch memory and its read bus
  wire [7:0] rbl;
  knit_dense_mem mem (.we(we), .waddr(waddr), .wdata(wdata), .raddr(raddr), .rbl(rbl));

  // 2. result latches: transparent while le is low
  always @* if (!le) begin
    eq = (la == lb);
    lt = (la < lb);
    gt = (la > lb);
    za = ~|la;            // all-zero flags: nor2 at the leaves of each tree
    zb = ~|lb;
    rdata = rbl;
    hit = (rbl == la);
  end
endmodule

// 4 words x 8 bits of level-sensitive latches, written while we and the word's decode
// of waddr, read through one tri-state driver a bit and word onto rbl.
module knit_dense_mem (we, waddr, wdata, raddr, rbl);
  input        we;
  input  [1:0] waddr;
  input  [7:0] wdata;
  input  [1:0] raddr;
  output [7:0] rbl;

  wire [3:0] wsel = 4'b0001 << waddr;
  wire [3:0] rsel = 4'b0001 << raddr;     // one-hot: one word drives rbl
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : word
      reg [7:0] q;
      always @* if (we && wsel[i]) q = wdata;
      assign rbl = rsel[i] ? q : 8'bz;
    end
  endgenerate
endmodule
