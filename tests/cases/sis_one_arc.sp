* ward-stack reference SIS deck for @CELL@: @OUTPUT@ from @RELATED@ when "@WHEN@" (@SENSE@)
* One arc a deck, the models read with .lib, side inputs on DC sources, and every transient set up with alterparam
* and reset: the form of a deck before the sweep packed arcs, kept to check the packed decks (tests/test_figures.py).
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option method=gear reltol=@RELTOL@ trtol=@TRTOL@ abstol=1e-13 chgtol=1e-16
@NETLIST@
.param vdd=@VDD@ ramp=1e-10 cl=1e-15 t1=1e-10 v0=0 v1=1
xdut @NODES@ @CELL@
vsupply @SUPPLY@ 0 {vdd}
vnwell @NWELL@ 0 {vdd}
vground @GROUND@ 0 0
vpwell @PWELL@ 0 0
@SIDES@
vrel @RELATED@ 0 pwl(0 {v0} {t1} {v0} {t1+ramp} {v1})
cload @OUTPUT@ 0 {cl}
.control
set num_threads=1
* measure the rising and the falling transient at each grid point
*@begin point
alterparam ramp=@RAMP@
alterparam cl=@CL@
alterparam t1=@T1@
alterparam v0=0
alterparam v1=@VDD@
reset
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran p@P@_d1 trig v(@RELATED@) val=@VIN1@ rise=1 targ v(@OUTPUT@) val=@VOUT1@ td=@T1@ @EDGE1@=1
meas tran p@P@_s1 trig v(@OUTPUT@) val=@VSA1@ td=@T1@ @EDGE1@=1 targ v(@OUTPUT@) val=@VSB1@ td=@T1@ @EDGE1@=1
meas tran p@P@_v1 find v(@OUTPUT@) at=@TENDM@
meas tran p@P@_qin1 integ i(vrel) from=@T1@ to=@TEND@
meas tran p@P@_qs1 integ i(vsupply) from=@T1@ to=@TEND@
meas tran p@P@_qn1 integ i(vnwell) from=@T1@ to=@TEND@
meas tran p@P@_is0 find i(vsupply) at=@T1@
meas tran p@P@_is1 find i(vsupply) at=@TENDM@
alterparam v0=@VDD@
alterparam v1=0
reset
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran p@P@_d2 trig v(@RELATED@) val=@VIN2@ fall=1 targ v(@OUTPUT@) val=@VOUT2@ td=@T1@ @EDGE2@=1
meas tran p@P@_s2 trig v(@OUTPUT@) val=@VSA2@ td=@T1@ @EDGE2@=1 targ v(@OUTPUT@) val=@VSB2@ td=@T1@ @EDGE2@=1
meas tran p@P@_v2 find v(@OUTPUT@) at=@TENDM@
meas tran p@P@_qin2 integ i(vrel) from=@T1@ to=@TEND@
meas tran p@P@_qs2 integ i(vsupply) from=@T1@ to=@TEND@
meas tran p@P@_qn2 integ i(vnwell) from=@T1@ to=@TEND@
meas tran p@P@_is2 find i(vsupply) at=@T1@
meas tran p@P@_is3 find i(vsupply) at=@TENDM@
*@end point
quit
.endc
.end
