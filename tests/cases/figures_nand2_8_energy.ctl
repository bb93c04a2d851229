* tests/cases/figures_nand2_8_energy.ctl: control commands that tests/test_figures.py sends to the ngspice session of
* figures_nand2_8.sp once the smoke sweep has found the grid's largest load (run 4 of that deck's list).
* rise_energy and fall_energy of arc Y<-A when B at the grid's first slew and largest load, over the sweep's own
* windows: A rises at t1 (Y falls) and falls at t2 (Y rises). ce * v(e) is the energy that vsupply and vnwell have
* delivered since time zero; the supply currents at the window ends give the leakage to take off.
alterparam cl=@CL@
alterparam ramp=@RAMP@
alterparam t1=@T1@
alterparam t2=@T2@
alterparam a0=0
reset
* The transient options of the deck again, after the leakage sweep's.
option gmin=1e-12 abstol=1e-13 reltol=1e-4
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran en_e0 find v(e) at=@T1@
meas tran en_e1 find v(e) at=@T2@
meas tran en_e2 find v(e) at=@TEND@
meas tran en_is0 find i(vsupply) at=@T1@
meas tran en_is1 find i(vsupply) at=@T2@
meas tran en_is2 find i(vsupply) at=@TEND@
meas tran en_in0 find i(vnwell) at=@T1@
meas tran en_in1 find i(vnwell) at=@T2@
meas tran en_in2 find i(vnwell) at=@TEND@
meas tran en_y1 find v(y) at=@T2@
meas tran en_y2 find v(y) at=@TEND@
quit
