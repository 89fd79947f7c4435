// Small combinational design for Yosys `abc -liberty` mapping (ZAPEX issue 5, step 5).
module zapex_rtl (
    input  wire a, b, c, d, e,
    output wire y0, y1, y2
);
    assign y0 = ~((a & b) | (c & d));     // AOI22-shaped
    assign y1 = (a ^ e) | ~(b | c | d);   // XOR + NOR3
    assign y2 = ~(~(a & b) & (c | e));    // NAND/OAI mix
endmodule
