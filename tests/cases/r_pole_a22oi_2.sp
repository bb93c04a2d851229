* a22oi_2 delay ratio R = d_MIS / d_SIS near the edge of the domain d_SIS >= 10 ps
* Y falls from 0000 (the mixed group of all four inputs), and the victim B1 has the reference arc
* "B1 when !A1&!A2&B2". In SIS, B1 rises alone with B2 = 1. In MIS, all four inputs rise together.
* The Liberty slew is 1.5 ns, a 2.5 ns full-swing ramp with the kit's 20/80 thresholds. The load rises from 0.5 fF
* until d_SIS passes 10 ps, which shows whether R keeps a pole inside the domain.
* Delays are taken from B1's 50% crossing to Y's 50% crossing. Fill in NETLIST and MODELS and run with ngspice -b.
.lib "@MODELS@" tt
.temp 25
.option method=gear reltol=1e-3 trtol=0.15 abstol=1e-13 chgtol=1e-16
.include "@NETLIST@"
.param vdd=1.8 ramp=2.5e-9 cl=0.5f mis=0
xdut a1 a2 b1 b2 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a22oi_2
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vb1 b1 0 pwl(0 0 0.1n 0 {0.1n+ramp} {vdd})
vb2 b2 0 pwl(0 {vdd*(1-mis)} 0.1n {vdd*(1-mis)} {0.1n+ramp} {vdd})
va1 a1 0 pwl(0 0 0.1n 0 {0.1n+ramp} {vdd*mis})
va2 a2 0 pwl(0 0 0.1n 0 {0.1n+ramp} {vdd*mis})
cl y 0 {cl}
.control
foreach load 0.5e-15 2e-15 4e-15 6e-15 8e-15 10e-15 12e-15 14e-15 16e-15 20e-15
  alterparam cl = $load
  alterparam mis = 0
  reset
  tran 10p 6n
  meas tran dsis trig v(b1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  alterparam mis = 1
  reset
  tran 10p 6n
  meas tran dmis trig v(b1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  echo "load = $load"
end
quit
.endc
.end
