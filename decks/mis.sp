* ward-stack MIS deck for @CELL@, output @OUTPUT@
* Each point moves some inputs and holds the rest: a group with its aggressors aligned or late by their skew, a
* victim alone on its reference arc, or one conditional arc. The delay runs from the victim's input crossing to the
* output's. Points change the PWL vectors and the load with alter, so the circuit is never re-loaded.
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
* measure delay, output transition and both output levels at each point
*@begin point
@ALTER@
alter @cload[capacitance] = @CL@
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran p@P@_d trig v(@TRIG@) val=@VIN@ @INEDGE@=1 targ v(@OUTPUT@) val=@VOUT@ td=@T1@ @EDGE@=1
meas tran p@P@_s trig v(@OUTPUT@) val=@VSA@ td=@T1@ @EDGE@=1 targ v(@OUTPUT@) val=@VSB@ td=@T1@ @EDGE@=1
meas tran p@P@_v0 find v(@OUTPUT@) at=@T1@
meas tran p@P@_v find v(@OUTPUT@) at=@TENDM@
*@end point
rusage trantime
quit
.endc
.end
