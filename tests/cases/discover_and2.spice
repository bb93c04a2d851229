* AND2 as two stages: a NAND2 driving an inverter (the inverter's gate is the NAND2's node a_x).
* The inverter is written first so that the stages' order comes from the graph, not from the file.
.subckt ws_and2 A B VGND VNB VPB VPWR X
X0 X a_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 X a_x VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_x A a_n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 a_x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 VPWR B a_x VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
