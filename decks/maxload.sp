* ward-stack max-load deck for @CELL@, output @OUTPUT@
* The deck searches for the load at which the weakest arc edge's output transition reaches the header's
* default_max_transition: two probe loads per arc, then rounds of every arc at the load where the line through each
* arc edge's last two points meets the target, until the weakest edge is within the tolerance. Each edge is a
* transient of its own from the DC operating point of its start vector.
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
* probe each arc at two loads, the related pin rising and then falling
*@begin point
@ALTER1@
alter @cload[capacitance] = @CL@
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran p@P@_s1 trig v(@OUTPUT@) val=@VSA1@ td=@T1@ @EDGE1@=1 targ v(@OUTPUT@) val=@VSB1@ td=@T1@ @EDGE1@=1
meas tran p@P@_v1 find v(@OUTPUT@) at=@TENDM@
@KEEP1@
@ALTER2@
tran @TSTEP@ @TEND@ 0 @TSTEP@
meas tran p@P@_s2 trig v(@OUTPUT@) val=@VSA2@ td=@T1@ @EDGE2@=1 targ v(@OUTPUT@) val=@VSB2@ td=@T1@ @EDGE2@=1
meas tran p@P@_v2 find v(@OUTPUT@) at=@TENDM@
@KEEP2@
*@end point
* Keep the search's state in shell variables, because vectors live in the plot of their own transient. A value
* copied with $& keeps six digits; the sweep reads back exactly the loads that were simulated.
@SEARCH@
echo max_load_rounds = $rounds
echo max_load_found = $found
rusage trantime
quit
.endc
.end
