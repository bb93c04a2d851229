// A wrong mapping of yosys_nand_aoi.v for the equivalence test: a buffer where the inverter belongs
module nand_aoi(a, b, z);
  input a;
  input b;
  output z;
  wire y;
  sky130_fd_sc_hd__nand2_8 stage_nand (
    .A(a),
    .B(b),
    .Y(y)
  );
  sky130_fd_sc_hd__buf_1 stage_buffer (
    .A(y),
    .X(z)
  );
endmodule
