* AOI21: Y = !((A1&A2)|B1).
.subckt ws_aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
X0 Y A1 a_n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 VPWR A2 a_p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y B1 a_p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
