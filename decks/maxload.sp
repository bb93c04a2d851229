* ward-stack max-load deck for @CELL@, output @OUTPUT@
* The sweep searches for the load at which the output transition reaches the header's default_max_transition.
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option method=gear reltol=@RELTOL@ trtol=@TRTOL@ abstol=1e-13 chgtol=1e-16
@NETLIST@
* Give every input its own ramp with parameter levels, so that one session visits every conditional arc.
.param vdd=@VDD@ ramp=1e-10 cl=1e-15 t1=1e-10 t2=1e-9 @LEVELS@
xdut @NODES@ @CELL@
vsupply @SUPPLY@ 0 {vdd}
vnwell @NWELL@ 0 {vdd}
vground @GROUND@ 0 0
vpwell @PWELL@ 0 0
@INPUTS@
cload @OUTPUT@ 0 {cl}
.control
set num_threads=1
* measure both output transitions at each load
*@begin point
alterparam ramp=@RAMP@
alterparam cl=@CL@
alterparam t1=@T1@
alterparam t2=@T2@
@ALTER@
reset
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran p@P@_s1 trig v(@OUTPUT@) val=@VSA1@ td=@T1@ @EDGE1@=1 targ v(@OUTPUT@) val=@VSB1@ td=@T1@ @EDGE1@=1
meas tran p@P@_v1 find v(@OUTPUT@) at=@T2@
meas tran p@P@_s2 trig v(@OUTPUT@) val=@VSA2@ td=@T2@ @EDGE2@=1 targ v(@OUTPUT@) val=@VSB2@ td=@T2@ @EDGE2@=1
meas tran p@P@_v2 find v(@OUTPUT@) at=@TENDM@
*@end point
quit
.endc
.end
