// NAND2 and AOI22 for the Yosys mapping test
module nand_aoi (
    input  wire a,
    input  wire b,
    input  wire a1,
    input  wire a2,
    input  wire b1,
    input  wire b2,
    output wire y,
    output wire z
);
    assign y = ~(a & b);
    assign z = ~((a1 & a2) | (b1 & b2));
endmodule
