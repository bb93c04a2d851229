* MIS sweep points of sky130_fd_sc_hd__nand2_8 a second way, for tests/test_figures.py
* Thirteen Y-rise runs, each with its own instance, input sources and load, share one transient: three at the smoke
* grid's primary-region point, four at the skew experiment's point, three at the unseen point and three at the grid
* point that R's refinement added. The test loads this deck in pipe mode while the sweep runs, sets cl_primary and
* the ramps and loads of the unseen and added points from what the sweep found with alterparam, and `reset` and
* `run` evaluate the .tran and .meas cards.
.lib "@MODELS@" tt
.temp 25
* Use reltol ten times tighter than the smoke set's 1e-3 and a 5 ps largest step for every run, under the sweep's
* steps of 6.0 to 6.1 ps at the skew point and 43 ps at the primary-region point. A 1 ps step moved no delay by more
* than 0.01 ps and no transition by more than 0.11 ps, but its transient took 3.4 times as long.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.include "@NETLIST@"
.param vdd=@VDD@ t1=@T1@ ramp_primary=@RAMP_PRIMARY@ cl_primary=@CL_PRIMARY@ ramp_skew=@RAMP_SKEW@ cl_skew=@CL_SKEW@
.param skew=@SKEW@ tstop=@TSTOP@ tstep=@TSTEP@ ramp_unseen=@RAMP_UNSEEN@ cl_unseen=@CL_UNSEEN@
.param ramp_refined=@RAMP_REFINED@ cl_refined=@CL_REFINED@
vsupply VPWR 0 {vdd}
vnwell VPB 0 {vdd}
vground VGND 0 0
vpwell VNB 0 0

* primary region, A and B falling together
xpr_mis a_pr_mis b_pr_mis VGND VNB VPB VPWR y_pr_mis sky130_fd_sc_hd__nand2_8
va_pr_mis a_pr_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_primary} 0)
vb_pr_mis b_pr_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_primary} 0)
cl_pr_mis y_pr_mis 0 {cl_primary}

* primary region, A falling alone with B=1
xpr_a a_pr_a b_pr_a VGND VNB VPB VPWR y_pr_a sky130_fd_sc_hd__nand2_8
va_pr_a a_pr_a 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_primary} 0)
vb_pr_a b_pr_a 0 {vdd}
cl_pr_a y_pr_a 0 {cl_primary}

* primary region, B falling alone with A=1
xpr_b a_pr_b b_pr_b VGND VNB VPB VPWR y_pr_b sky130_fd_sc_hd__nand2_8
va_pr_b a_pr_b 0 {vdd}
vb_pr_b b_pr_b 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_primary} 0)
cl_pr_b y_pr_b 0 {cl_primary}

* skew point, A and B falling together
xsk_mis a_sk_mis b_sk_mis VGND VNB VPB VPWR y_sk_mis sky130_fd_sc_hd__nand2_8
va_sk_mis a_sk_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_skew} 0)
vb_sk_mis b_sk_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_skew} 0)
cl_sk_mis y_sk_mis 0 {cl_skew}

* skew point, victim A at t1 and aggressor B late by the skew
xsk_late a_sk_late b_sk_late VGND VNB VPB VPWR y_sk_late sky130_fd_sc_hd__nand2_8
va_sk_late a_sk_late 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_skew} 0)
vb_sk_late b_sk_late 0 pwl(0 {vdd} {t1+skew} {vdd} {t1+skew+ramp_skew} 0)
cl_sk_late y_sk_late 0 {cl_skew}

* skew point, A falling alone with B=1
xsk_a a_sk_a b_sk_a VGND VNB VPB VPWR y_sk_a sky130_fd_sc_hd__nand2_8
va_sk_a a_sk_a 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_skew} 0)
vb_sk_a b_sk_a 0 {vdd}
cl_sk_a y_sk_a 0 {cl_skew}

* skew point, B falling alone with A=1
xsk_b a_sk_b b_sk_b VGND VNB VPB VPWR y_sk_b sky130_fd_sc_hd__nand2_8
va_sk_b a_sk_b 0 {vdd}
vb_sk_b b_sk_b 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_skew} 0)
cl_sk_b y_sk_b 0 {cl_skew}

* unseen point, A and B falling together
xun_mis a_un_mis b_un_mis VGND VNB VPB VPWR y_un_mis sky130_fd_sc_hd__nand2_8
va_un_mis a_un_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_unseen} 0)
vb_un_mis b_un_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_unseen} 0)
cl_un_mis y_un_mis 0 {cl_unseen}

* unseen point, A falling alone with B=1
xun_a a_un_a b_un_a VGND VNB VPB VPWR y_un_a sky130_fd_sc_hd__nand2_8
va_un_a a_un_a 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_unseen} 0)
vb_un_a b_un_a 0 {vdd}
cl_un_a y_un_a 0 {cl_unseen}

* unseen point, B falling alone with A=1
xun_b a_un_b b_un_b VGND VNB VPB VPWR y_un_b sky130_fd_sc_hd__nand2_8
va_un_b a_un_b 0 {vdd}
vb_un_b b_un_b 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_unseen} 0)
cl_un_b y_un_b 0 {cl_unseen}

* added grid point, A and B falling together
xrf_mis a_rf_mis b_rf_mis VGND VNB VPB VPWR y_rf_mis sky130_fd_sc_hd__nand2_8
va_rf_mis a_rf_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_refined} 0)
vb_rf_mis b_rf_mis 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_refined} 0)
cl_rf_mis y_rf_mis 0 {cl_refined}

* added grid point, A falling alone with B=1
xrf_a a_rf_a b_rf_a VGND VNB VPB VPWR y_rf_a sky130_fd_sc_hd__nand2_8
va_rf_a a_rf_a 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_refined} 0)
vb_rf_a b_rf_a 0 {vdd}
cl_rf_a y_rf_a 0 {cl_refined}

* added grid point, B falling alone with A=1
xrf_b a_rf_b b_rf_b VGND VNB VPB VPWR y_rf_b sky130_fd_sc_hd__nand2_8
va_rf_b a_rf_b 0 {vdd}
vb_rf_b b_rf_b 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp_refined} 0)
cl_rf_b y_rf_b 0 {cl_refined}

* keep only the measured nodes
.save v(a_pr_mis) v(y_pr_mis) v(a_pr_a) v(y_pr_a) v(b_pr_b) v(y_pr_b)
.save v(a_sk_mis) v(y_sk_mis) v(a_sk_late) v(y_sk_late) v(a_sk_a) v(y_sk_a) v(b_sk_b) v(y_sk_b)
.save v(a_un_mis) v(y_un_mis) v(a_un_a) v(y_un_a) v(b_un_b) v(y_un_b)
.save v(a_rf_mis) v(y_rf_mis) v(a_rf_a) v(y_rf_a) v(b_rf_b) v(y_rf_b)
.tran {tstep} {tstop} 0 {tstep}

* delays, each from its victim's falling input (A for the group runs) to Y rising
.meas tran d_pr_mis trig v(a_pr_mis) val=@VIN_FALL@ fall=1 targ v(y_pr_mis) val=@VOUT_RISE@ rise=1
.meas tran d_pr_a trig v(a_pr_a) val=@VIN_FALL@ fall=1 targ v(y_pr_a) val=@VOUT_RISE@ rise=1
.meas tran d_pr_b trig v(b_pr_b) val=@VIN_FALL@ fall=1 targ v(y_pr_b) val=@VOUT_RISE@ rise=1
.meas tran d_sk_mis trig v(a_sk_mis) val=@VIN_FALL@ fall=1 targ v(y_sk_mis) val=@VOUT_RISE@ rise=1
.meas tran d_sk_late trig v(a_sk_late) val=@VIN_FALL@ fall=1 targ v(y_sk_late) val=@VOUT_RISE@ rise=1
.meas tran d_sk_a trig v(a_sk_a) val=@VIN_FALL@ fall=1 targ v(y_sk_a) val=@VOUT_RISE@ rise=1
.meas tran d_sk_b trig v(b_sk_b) val=@VIN_FALL@ fall=1 targ v(y_sk_b) val=@VOUT_RISE@ rise=1
.meas tran d_un_mis trig v(a_un_mis) val=@VIN_FALL@ fall=1 targ v(y_un_mis) val=@VOUT_RISE@ rise=1
.meas tran d_un_a trig v(a_un_a) val=@VIN_FALL@ fall=1 targ v(y_un_a) val=@VOUT_RISE@ rise=1
.meas tran d_un_b trig v(b_un_b) val=@VIN_FALL@ fall=1 targ v(y_un_b) val=@VOUT_RISE@ rise=1
.meas tran d_rf_mis trig v(a_rf_mis) val=@VIN_FALL@ fall=1 targ v(y_rf_mis) val=@VOUT_RISE@ rise=1
.meas tran d_rf_a trig v(a_rf_a) val=@VIN_FALL@ fall=1 targ v(y_rf_a) val=@VOUT_RISE@ rise=1
.meas tran d_rf_b trig v(b_rf_b) val=@VIN_FALL@ fall=1 targ v(y_rf_b) val=@VOUT_RISE@ rise=1

* output transitions between the slew thresholds, before the library's derate
.meas tran tr_pr_mis trig v(y_pr_mis) val=@VSLEW_LOW@ rise=1 targ v(y_pr_mis) val=@VSLEW_HIGH@ rise=1
.meas tran tr_pr_a trig v(y_pr_a) val=@VSLEW_LOW@ rise=1 targ v(y_pr_a) val=@VSLEW_HIGH@ rise=1
.meas tran tr_pr_b trig v(y_pr_b) val=@VSLEW_LOW@ rise=1 targ v(y_pr_b) val=@VSLEW_HIGH@ rise=1
.meas tran tr_sk_mis trig v(y_sk_mis) val=@VSLEW_LOW@ rise=1 targ v(y_sk_mis) val=@VSLEW_HIGH@ rise=1
.meas tran tr_sk_late trig v(y_sk_late) val=@VSLEW_LOW@ rise=1 targ v(y_sk_late) val=@VSLEW_HIGH@ rise=1
.meas tran tr_sk_a trig v(y_sk_a) val=@VSLEW_LOW@ rise=1 targ v(y_sk_a) val=@VSLEW_HIGH@ rise=1
.meas tran tr_sk_b trig v(y_sk_b) val=@VSLEW_LOW@ rise=1 targ v(y_sk_b) val=@VSLEW_HIGH@ rise=1

* output levels at t1 and at the stop time
.meas tran start_pr_mis find v(y_pr_mis) at={t1}
.meas tran start_pr_a find v(y_pr_a) at={t1}
.meas tran start_pr_b find v(y_pr_b) at={t1}
.meas tran start_sk_mis find v(y_sk_mis) at={t1}
.meas tran start_sk_late find v(y_sk_late) at={t1}
.meas tran start_sk_a find v(y_sk_a) at={t1}
.meas tran start_sk_b find v(y_sk_b) at={t1}
.meas tran end_pr_mis find v(y_pr_mis) at={tstop-tstep}
.meas tran end_pr_a find v(y_pr_a) at={tstop-tstep}
.meas tran end_pr_b find v(y_pr_b) at={tstop-tstep}
.meas tran end_sk_mis find v(y_sk_mis) at={tstop-tstep}
.meas tran end_sk_late find v(y_sk_late) at={tstop-tstep}
.meas tran end_sk_a find v(y_sk_a) at={tstop-tstep}
.meas tran end_sk_b find v(y_sk_b) at={tstop-tstep}
.meas tran start_un_mis find v(y_un_mis) at={t1}
.meas tran start_un_a find v(y_un_a) at={t1}
.meas tran start_un_b find v(y_un_b) at={t1}
.meas tran end_un_mis find v(y_un_mis) at={tstop-tstep}
.meas tran end_un_a find v(y_un_a) at={tstop-tstep}
.meas tran end_un_b find v(y_un_b) at={tstop-tstep}
.meas tran start_rf_mis find v(y_rf_mis) at={t1}
.meas tran start_rf_a find v(y_rf_a) at={t1}
.meas tran start_rf_b find v(y_rf_b) at={t1}
.meas tran end_rf_mis find v(y_rf_mis) at={tstop-tstep}
.meas tran end_rf_a find v(y_rf_a) at={tstop-tstep}
.meas tran end_rf_b find v(y_rf_b) at={tstop-tstep}

* load in effect after alterparam
.meas tran used_cl_primary param={cl_primary}
.meas tran used_cl_unseen param={cl_unseen}
.meas tran used_ramp_unseen param={ramp_unseen}
.meas tran used_cl_refined param={cl_refined}
.meas tran used_ramp_refined param={ramp_refined}
.end
