* Inverter written in the style of an RC extraction: net pieces joined by resistors,
* capacitors between nets and to the body ports. Same function as discover_inv.spice.
.subckt ws_inv A VGND VNB VPB VPWR Y
X0 Y__t0 A__t0 VPWR__t0 VPB__t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 VGND__t0 A__t1 Y__t1 VNB__t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Rw0 Y Y__n0 10.5
Rw1 Y__n0 Y__t0 300.2
Rw2 Y__t1 Y__n0 300.2
Rw3 A A__n0 50
Rw4 A__n0 A__t0 120
Rw5 A__n0 A__t1 120
Rw6 VPWR VPWR__t0 20
Rw7 VGND__t0 VGND 20
Rw8 VPB VPB__t0 250
Rw9 VNB__t0 VNB 250
Cw0 Y__n0 VNB 1.2e-16
Cw1 A__t0 Y__t0 2.1e-17
Cw2 VNB VPB 3.3e-16
Cw3 A__n0 VPB__t0 4e-17
.ends ws_inv
