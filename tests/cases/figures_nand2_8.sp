* second simulations of sky130_fd_sc_hd__nand2_8 for tests/test_figures.py
* The energy run needs the grid's largest load, which is known only when the sweep ends. It is sent to this session
* later as figures_nand2_8_energy.ctl, so the .control block below ends without `quit`.
.lib "@MODELS@" tt
.temp 25
* Use reltol ten times tighter than the smoke set's 1e-3, so that this is the finer of the two simulations.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include "@NETLIST@"
.param vdd=@VDD@ ramp=@RAMP@ cl=@CL@ t1=@T1@ t2=@T2@ a0=0 a1={vdd}
xdut A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand2_8
vsupply VPWR 0 {vdd}
vnwell VPB 0 {vdd}
vground VGND 0 0
vpwell VNB 0 0
* drive A and hold B at the arc's side state
* The small-signal runs take their operating point from the ramp's value at time zero (a0).
va A 0 ac 1 pwl(0 {a0} {t1} {a0} {t1+ramp} {a1} {t2} {a1} {t2+ramp} {a0})
vb B 0 {vdd}
cload Y 0 {cl}
* charge collector
* fq copies i(va) into q, so cq * v(q) is the charge that has passed through va since time zero. cq is sized so that
* one edge moves v(q) by volts. rq gives q a DC path with a 10 us time constant, far longer than the edge windows.
fq 0 q va 1
cq q 0 @CQ@
rq q 0 1e9
* energy collector
* bp drives the power that vsupply and vnwell deliver into e, so ce * v(e) is their energy since time zero. re gives
* e a DC path with a 1 ms time constant, far longer than the windows of about 16 ns.
bp 0 e i = -(v(VPWR) * i(vsupply) + v(VPB) * i(vnwell))
ce e 0 @CE@
re e 0 1e9
.control
set num_threads=1
* run 1, capacitance edges at the grid's first slew and first load
* Each edge gets 1 ns to settle against the sweep's 0.3 ns. A gate held static that much longer takes below 1e-25 C.
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran cap_q0 find v(q) at=@T1@
meas tran cap_q1 find v(q) at=@T2@
meas tran cap_q2 find v(q) at=@TEND@
meas tran cap_y1 find v(y) at=@T2@
meas tran cap_y2 find v(y) at=@TEND@
* run 2, small-signal input capacitance of A at A=0 and A=1, each printed with the output's static state
alterparam a0=0
reset
ac lin 1 @FAC@ @FAC@
let ac0_im = imag(i(va))
let ac0_re = real(i(va))
print ac0_im ac0_re
op
let ac0_vy = v(y)
print ac0_vy
alterparam a0=@VDD@
reset
ac lin 1 @FAC@ @FAC@
let ac1_im = imag(i(va))
let ac1_re = real(i(va))
print ac1_im ac1_re
op
let ac1_vy = v(y)
print ac1_vy
* run 3, leakage of the four input states in one nested DC sweep (va inner, vb outer)
* Lower gmin to 1e-15 S as the sweep's leakage deck does, so that it adds little beside currents of a picoampere.
alterparam a0=0
reset
option gmin=1e-15 abstol=1e-16 reltol=1e-6
dc va 0 @VDD@ @VDD@ vb 0 @VDD@ @VDD@
let lk0_a = v(a)[0]
let lk0_b = v(b)[0]
let lk0_isupply = i(vsupply)[0]
let lk0_inwell = i(vnwell)[0]
let lk0_ia = i(va)[0]
let lk0_ib = i(vb)[0]
let lk0_iground = i(vground)[0]
let lk0_ipwell = i(vpwell)[0]
print lk0_a lk0_b lk0_isupply lk0_inwell lk0_ia lk0_ib lk0_iground lk0_ipwell
let lk1_a = v(a)[1]
let lk1_b = v(b)[1]
let lk1_isupply = i(vsupply)[1]
let lk1_inwell = i(vnwell)[1]
let lk1_ia = i(va)[1]
let lk1_ib = i(vb)[1]
let lk1_iground = i(vground)[1]
let lk1_ipwell = i(vpwell)[1]
print lk1_a lk1_b lk1_isupply lk1_inwell lk1_ia lk1_ib lk1_iground lk1_ipwell
let lk2_a = v(a)[2]
let lk2_b = v(b)[2]
let lk2_isupply = i(vsupply)[2]
let lk2_inwell = i(vnwell)[2]
let lk2_ia = i(va)[2]
let lk2_ib = i(vb)[2]
let lk2_iground = i(vground)[2]
let lk2_ipwell = i(vpwell)[2]
print lk2_a lk2_b lk2_isupply lk2_inwell lk2_ia lk2_ib lk2_iground lk2_ipwell
let lk3_a = v(a)[3]
let lk3_b = v(b)[3]
let lk3_isupply = i(vsupply)[3]
let lk3_inwell = i(vnwell)[3]
let lk3_ia = i(va)[3]
let lk3_ib = i(vb)[3]
let lk3_iground = i(vground)[3]
let lk3_ipwell = i(vpwell)[3]
print lk3_a lk3_b lk3_isupply lk3_inwell lk3_ia lk3_ib lk3_iground lk3_ipwell
.endc
.end
