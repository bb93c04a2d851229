* The NAND3 of discover_nand3.spice with source and drain swapped on some lines, upper-case keywords,
* '+' continuation lines, '$' comments, '.ends' with the name, and another cell before it in the file.
.SUBCKT ws_other A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ENDS
.SUBCKT ws_nand3 A B
+ C VGND VNB VPB VPWR Y
X0 a_n1 A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u $ swapped
X1 a_n1 B a_n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
* a comment between two lines
X2 VGND C a_n2 VNB sky130_fd_pr__nfet_01v8
+ w=650000u l=150000u
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.Ends ws_nand3
