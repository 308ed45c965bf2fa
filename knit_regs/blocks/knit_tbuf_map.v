// Yosys techmap: the generic tri-state buffer ($_TBUF_: Y = E ? A : 'z, from the
// `tribuf` pass) onto the knit library's transmission-gate read port
// knit_rdtg1_1 (RBL = A while RWL, Z otherwise).  knit_regs/blocks/synth.py
// applies it; the gate after the bus restores the level (the port is a pass gate).
module \$_TBUF_ (input A, input E, output Y);
  knit_rdtg1_1 _TECHMAP_REPLACE_ (.A(A), .RWL(E), .RBL(Y));
endmodule
