* Two cross-coupled NAND2 (a set-reset latch): Q's stage reads QN and QN's stage reads Q.
.subckt ws_loop S_N R_N VGND VNB VPB VPWR Q
X0 Q S_N a_n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_n1 qn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Q S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 qn R_N a_n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_n2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 qn R_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 qn Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
