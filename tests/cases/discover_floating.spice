* A NAND2 without the pfet of B: at A=1 B=0 neither the pull-up nor the pull-down of Y conducts.
.subckt ws_floating A B VGND VNB VPB VPWR Y
X0 Y A a_n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
* The same broken NAND2 drives an inverter, so the floating node n1 is inside the cell and Y is an AND2.
.subckt ws_floating_inner A B VGND VNB VPB VPWR Y
X0 n1 A a_n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
