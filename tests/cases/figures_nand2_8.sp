* tests/cases/figures_nand2_8.sp: second simulations of sky130_fd_sc_hd__nand2_8's pin capacitance, leakage and
* switching energy, for tests/test_figures.py. signoff compares these three figures only within a factor of 1.35
* (architecture, part 3 and "Who checks what"), so each is simulated here a second way, in one ngspice session that
* starts beside the smoke sweep (`ngspice -p`, commands on standard input):
*   1. rise_capacitance and fall_capacitance of A (arc Y<-A when B): the same edges as the sweep's first grid point
*      (first slew, first load), but the charge of the driving source is collected by a circuit (fq copies i(va)
*      into cq) and read with `find v(q)` before and after each edge, not by `meas integ`;
*   2. the small-signal input capacitance of A at the arc's two static states (A=0 and A=1, B=1), by `ac`;
*   3. the leakage of the four input states, by one nested `dc` sweep of va and vb (the sweep: one `op` per state);
*   4. rise_energy and fall_energy at the grid's largest load: the power of the supply sources (bp, a B-source) is
*      integrated into ce and read with `find v(e)`, not by `meas integ` of the supply currents. The grid's largest
*      load is known only when the sweep ends, so these commands are figures_nand2_8_energy.ctl, sent to this same
*      session afterwards; this deck's .control block therefore ends without `quit`.
* The at-sign placeholders are filled with ward_stack.decks.fill. Units are SI. Models and netlist as the sweep's
* decks take them: the kit's combined model library, section tt, 25 C, and the build's netlists/tt/ copy.
.lib "@MODELS@" tt
.temp 25
* gear as in the sweep's decks; reltol ten times tighter than the smoke set's 1e-3, so that of the two simulations
* this one is the finer. The leakage sweep sets its own options below (currents of picoamperes).
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include "@NETLIST@"
.param vdd=@VDD@ ramp=@RAMP@ cl=@CL@ t1=@T1@ t2=@T2@ a0=0 a1={vdd}
xdut A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand2_8
vsupply VPWR 0 {vdd}
vnwell VPB 0 {vdd}
vground VGND 0 0
vpwell VNB 0 0
* The related pin A: a full-swing ramp up at t1 and back down at t2 in the transients; `ac 1` for the small-signal
* runs, whose operating point is the ramp's value at time zero, a0. The side input B holds the arc's `when`, B=1.
va A 0 ac 1 pwl(0 {a0} {t1} {a0} {t1+ramp} {a1} {t2} {a1} {t2+ramp} {a0})
vb B 0 {vdd}
cload Y 0 {cl}
* Charge collector: fq drives i(va) (the current into va's + terminal) into node q, so cq * v(q) is the charge that
* has passed through va since time zero: it falls while va delivers charge (A rising) and rises while va takes it
* back (A falling). cq is scaled so that one edge moves v(q) by volts; rq gives q a DC path (10 us, against windows of
* a few ns).
fq 0 q va 1
cq q 0 @CQ@
rq q 0 1e9
* Energy collector: bp drives the power that vsupply and vnwell deliver into node e, so ce * v(e) is their energy
* since time zero. re gives e a DC path (1 ms, against windows of about 16 ns).
bp 0 e i = -(v(VPWR) * i(vsupply) + v(VPB) * i(vnwell))
ce e 0 @CE@
re e 0 1e9
.control
set num_threads=1
* 1. Capacitance edges: the grid's first slew and first load; A rises at t1 and falls at t2, and each edge has 1 ns
* to settle (the sweep's window at this point is about 0.3 ns: the charge of a gate held static for the longer
* window is below 1e-25 C).
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran cap_q0 find v(q) at=@T1@
meas tran cap_q1 find v(q) at=@T2@
meas tran cap_q2 find v(q) at=@TEND@
meas tran cap_y1 find v(y) at=@T2@
meas tran cap_y2 find v(y) at=@TEND@
* 2. Small-signal input capacitance of A at A=0 and at A=1 (B=1), at one frequency; the operating point of each is
* printed with it (v(y): the static state of the output).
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
* 3. Leakage: va and vb each at 0 V and at vdd in one nested DC sweep (va inner, vb outer), with the options of the
* sweep's leakage deck: gmin 1e-15 S, so that gmin adds little beside currents of a picoampere. Each point prints its
* two input levels and the current of every source.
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
