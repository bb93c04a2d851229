// The hold path's two stages for the Yosys mapping test
// a and b drive a NAND2, whose output y drives an AOI22's A1 and B1 with A2 = B2 = 1.
module nand_aoi (
    input  wire a,
    input  wire b,
    output wire z
);
    wire y = ~(a & b);
    assign z = ~((y & 1'b1) | (y & 1'b1));
endmodule
