* run 4 of figures_nand2_8.sp, energy at the grid's first slew and largest load
* tests/test_figures.py sends these commands once the smoke sweep has found the largest load. The windows are the
* sweep's own, with A rising at t1 and falling at t2. The supply currents at the window ends give the leakage.
alterparam cl=@CL@
alterparam ramp=@RAMP@
alterparam t1=@T1@
alterparam t2=@T2@
alterparam a0=0
reset
* restore the deck's transient options after the leakage sweep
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
