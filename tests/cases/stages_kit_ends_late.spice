* ward-stack test case (tests/test_stages.py): a garbled stand-in for the kit's sky130_fd_sc_hd.spice. The .subckt
* of sky130_fd_sc_hd__inv_1 lacks its .ends, and the next .subckt's .ends is the first one after it, so that the
* lines from inv_1's .subckt to the next .ends hold a .subckt inside a .subckt.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
