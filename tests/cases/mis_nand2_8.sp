* aligned MIS and victims alone on sky130_fd_sc_hd__nand2_8, for tests/test_figures.py
* Every run of the two groups has its own instance, input sources and load, so one transient serves all six. The
* Y-rise runs ramp at the primary-region point's slew and the Y-fall runs at the slow point's, as the confirmation
* runs them. The test loads this deck in pipe mode while the confirmation runs, then sets the two ramps, cl and the
* stop time from the confirmation record with alterparam, and `reset` and `run` evaluate the .tran and .meas cards.
.lib "@MODELS@" tt
.temp 25
* Use reltol ten times tighter than the smoke set's 1e-3 and a time step half the confirmation's. A 2 ps step moved
* no delay by more than 0.03 ps.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include "@NETLIST@"
.param vdd=@VDD@ ramp_rise=@RAMP@ ramp_fall=@RAMP@ cl=@CL@ t1=@T1@ tstop=@TSTOP@ tstep=@TSTEP@
vsupply VPWR 0 {vdd}
vnwell VPB 0 {vdd}
vground VGND 0 0
vpwell VNB 0 0

* Y rise from A=1 B=1, both inputs falling
xrise_mis a_rise_mis b_rise_mis VGND VNB VPB VPWR y_rise_mis sky130_fd_sc_hd__nand2_8
va_rise_mis a_rise_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_rise} 0)
vb_rise_mis b_rise_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_rise} 0)
cload_rise_mis y_rise_mis 0 {cl}

* Y rise, A falling alone with B=1
xrise_a a_rise_a b_rise_a VGND VNB VPB VPWR y_rise_a sky130_fd_sc_hd__nand2_8
va_rise_a a_rise_a 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_rise} 0)
vb_rise_a b_rise_a 0 {vdd}
cload_rise_a y_rise_a 0 {cl}

* Y rise, B falling alone with A=1
xrise_b a_rise_b b_rise_b VGND VNB VPB VPWR y_rise_b sky130_fd_sc_hd__nand2_8
va_rise_b a_rise_b 0 {vdd}
vb_rise_b b_rise_b 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_rise} 0)
cload_rise_b y_rise_b 0 {cl}

* Y fall from A=0 B=0, both inputs rising
xfall_mis a_fall_mis b_fall_mis VGND VNB VPB VPWR y_fall_mis sky130_fd_sc_hd__nand2_8
va_fall_mis a_fall_mis 0 pwl(0 0 {t1} 0 {t1+ramp_fall} {vdd})
vb_fall_mis b_fall_mis 0 pwl(0 0 {t1} 0 {t1+ramp_fall} {vdd})
cload_fall_mis y_fall_mis 0 {cl}

* Y fall, A rising alone with B=1
xfall_a a_fall_a b_fall_a VGND VNB VPB VPWR y_fall_a sky130_fd_sc_hd__nand2_8
va_fall_a a_fall_a 0 pwl(0 0 {t1} 0 {t1+ramp_fall} {vdd})
vb_fall_a b_fall_a 0 {vdd}
cload_fall_a y_fall_a 0 {cl}

* Y fall, B rising alone with A=1
xfall_b a_fall_b b_fall_b VGND VNB VPB VPWR y_fall_b sky130_fd_sc_hd__nand2_8
va_fall_b a_fall_b 0 {vdd}
vb_fall_b b_fall_b 0 pwl(0 0 {t1} 0 {t1+ramp_fall} {vdd})
cload_fall_b y_fall_b 0 {cl}

* keep only the measured nodes
.save v(a_rise_mis) v(y_rise_mis) v(a_rise_a) v(y_rise_a) v(b_rise_b) v(y_rise_b)
.save v(a_fall_mis) v(y_fall_mis) v(a_fall_a) v(y_fall_a) v(b_fall_b) v(y_fall_b)
.tran {tstep} {tstop} 0 {tstep}

* delays, each from its moving input (A for the aligned runs) to Y
.meas tran d_rise_mis trig v(a_rise_mis) val=@VIN_FALL@ fall=1 targ v(y_rise_mis) val=@VOUT_RISE@ rise=1
.meas tran d_rise_a trig v(a_rise_a) val=@VIN_FALL@ fall=1 targ v(y_rise_a) val=@VOUT_RISE@ rise=1
.meas tran d_rise_b trig v(b_rise_b) val=@VIN_FALL@ fall=1 targ v(y_rise_b) val=@VOUT_RISE@ rise=1
.meas tran d_fall_mis trig v(a_fall_mis) val=@VIN_RISE@ rise=1 targ v(y_fall_mis) val=@VOUT_FALL@ fall=1
.meas tran d_fall_a trig v(a_fall_a) val=@VIN_RISE@ rise=1 targ v(y_fall_a) val=@VOUT_FALL@ fall=1
.meas tran d_fall_b trig v(b_fall_b) val=@VIN_RISE@ rise=1 targ v(y_fall_b) val=@VOUT_FALL@ fall=1

* output levels at t1 and at the end of the window
.meas tran start_rise_mis find v(y_rise_mis) at={t1}
.meas tran start_rise_a find v(y_rise_a) at={t1}
.meas tran start_rise_b find v(y_rise_b) at={t1}
.meas tran start_fall_mis find v(y_fall_mis) at={t1}
.meas tran start_fall_a find v(y_fall_a) at={t1}
.meas tran start_fall_b find v(y_fall_b) at={t1}
.meas tran end_rise_mis find v(y_rise_mis) at={tstop-tstep}
.meas tran end_rise_a find v(y_rise_a) at={tstop-tstep}
.meas tran end_rise_b find v(y_rise_b) at={tstop-tstep}
.meas tran end_fall_mis find v(y_fall_mis) at={tstop-tstep}
.meas tran end_fall_a find v(y_fall_a) at={tstop-tstep}
.meas tran end_fall_b find v(y_fall_b) at={tstop-tstep}

* ramps and load in effect after alterparam
.meas tran used_ramp_rise param={ramp_rise}
.meas tran used_ramp_fall param={ramp_fall}
.meas tran used_load param={cl}
.end
