* ward-stack max-load deck for @CELL@, output @OUTPUT@
* The sweep searches for the load at which the output transition reaches the header's default_max_transition.
@MODELS@
.temp @TEMP@
.option method=gear reltol=@RELTOL@ trtol=@TRTOL@ abstol=1e-13 chgtol=1e-16
@NETLIST@
xdut @NODES@ @CELL@
vsupply @SUPPLY@ 0 @VDD@
vnwell @NWELL@ 0 @VDD@
vground @GROUND@ 0 0
vpwell @PWELL@ 0 0
@INPUTS@
cload @OUTPUT@ 0 1e-15
.control
set num_threads=1
* Save only what the measurements read, because an extraction's every node costs time at each step.
save @SAVE@
* measure both output transitions of one arc at each load
*@begin point
@ALTER@
alter @cload[capacitance] = @CL@
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran p@P@_s1 trig v(@OUTPUT@) val=@VSA1@ td=@T1@ @EDGE1@=1 targ v(@OUTPUT@) val=@VSB1@ td=@T1@ @EDGE1@=1
meas tran p@P@_v1 find v(@OUTPUT@) at=@T2@
meas tran p@P@_s2 trig v(@OUTPUT@) val=@VSA2@ td=@T2@ @EDGE2@=1 targ v(@OUTPUT@) val=@VSB2@ td=@T2@ @EDGE2@=1
meas tran p@P@_v2 find v(@OUTPUT@) at=@TENDM@
*@end point
rusage trantime
quit
.endc
.end
