* A sense-amplifier latch: cross-coupled inverters q and qn, joined by an equalising nfet (gate EQ), form one
* channel-connected stage whose own nodes gate its switches. It holds state at EQ=0, and at EQ=1 the short leaves
* q and qn undecided. Y buffers q through an inverter.
.subckt ws_keeper EQ VGND VNB VPB VPWR Y
X0 q qn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 q qn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 qn q VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 qn q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 q EQ qn VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y q VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 Y q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
