// knit_lines: a bank of delay lines and inverting ports, written for the knit130
// ORFS platform.  The library has inverters, buffers and ties only, so:
//  - inv_o = ~a is left to synthesis (Yosys/ABC maps it onto knit_inv_*),
//  - the constant port k comes from tie cells (ORFS's TIEHI/TIELO mapping),
//  - the delay lines are instances of our inverters (ABC would fold a chain of
//    inverters written as logic, so the chains are structural).
module knit_lines (
    input  wire [31:0] a,
    input  wire [15:0] d,
    output wire [31:0] inv_o,
    output wire [15:0] dly,
    output wire [7:0]  k
);
    assign inv_o = ~a;
    assign k = 8'hA5;

    localparam STAGES = 16;          // even: each line is non-inverting
    genvar i, j;
    generate
        for (i = 0; i < 16; i = i + 1) begin : line
            wire [STAGES:0] n;
            assign n[0] = d[i];
            for (j = 0; j < STAGES; j = j + 1) begin : stage
                if (j % 4 == 3)
                    knit_inv_2 u (.A(n[j]), .Y(n[j+1]));
                else
                    knit_inv_1 u (.A(n[j]), .Y(n[j+1]));
            end
            assign dly[i] = n[STAGES];
        end
    endgenerate
endmodule
