* ward-stack SIS deck for @CELL@, output @OUTPUT@
* Each point is one conditional arc at one slew and load, in two transients: the related pin rises at t1 in the
* first and falls at t1 in the second, each from the DC operating point of its own start vector, so that no edge
* starts from nodes that an earlier edge left floating. Every other input holds its side level.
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
* Move every input with alter and never reset, because reset re-loads the circuit. A side input's vector has the
* related pin's corner times, so that it adds no breakpoint of its own.
*@begin point
@ALTER1@
alter @cload[capacitance] = @CL@
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran p@P@_d1 trig v(@RELATED@) val=@VIN1@ rise=1 targ v(@OUTPUT@) val=@VOUT1@ td=@T1@ @EDGE1@=1
meas tran p@P@_s1 trig v(@OUTPUT@) val=@VSA1@ td=@T1@ @EDGE1@=1 targ v(@OUTPUT@) val=@VSB1@ td=@T1@ @EDGE1@=1
meas tran p@P@_v1 find v(@OUTPUT@) at=@TENDM@
meas tran p@P@_qin1 integ i(vin_@RELATED@) from=@T1@ to=@TEND@
meas tran p@P@_qs1 integ i(vsupply) from=@T1@ to=@TEND@
meas tran p@P@_qn1 integ i(vnwell) from=@T1@ to=@TEND@
meas tran p@P@_is0 find i(vsupply) at=@T1@
meas tran p@P@_is1 find i(vsupply) at=@TENDM@
@LEVELS1@
@ALTER2@
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran p@P@_d2 trig v(@RELATED@) val=@VIN2@ fall=1 targ v(@OUTPUT@) val=@VOUT2@ td=@T1@ @EDGE2@=1
meas tran p@P@_s2 trig v(@OUTPUT@) val=@VSA2@ td=@T1@ @EDGE2@=1 targ v(@OUTPUT@) val=@VSB2@ td=@T1@ @EDGE2@=1
meas tran p@P@_v2 find v(@OUTPUT@) at=@TENDM@
meas tran p@P@_qin2 integ i(vin_@RELATED@) from=@T1@ to=@TEND@
meas tran p@P@_qs2 integ i(vsupply) from=@T1@ to=@TEND@
meas tran p@P@_qn2 integ i(vnwell) from=@T1@ to=@TEND@
meas tran p@P@_is2 find i(vsupply) at=@T1@
meas tran p@P@_is3 find i(vsupply) at=@TENDM@
@LEVELS2@
*@end point
rusage trantime
quit
.endc
.end
