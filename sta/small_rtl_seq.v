// Small design with registers for Yosys `dfflibmap -liberty` + `abc -liberty` (ZAPEX issue 14):
// a 3-bit accumulator-like register fed by logic, so every register has a register-to-register path.
module zapex_rtl_seq (
    input  wire clk, a, b, c,
    output wire [2:0] q
);
    reg [2:0] r;
    always @(posedge clk)
        r <= {r[1] ^ (a & r[0]), ~(r[2] | b) , (r[0] & c) | ~r[1]};
    assign q = r;
endmodule
