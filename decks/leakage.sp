* ward-stack leakage deck for @CELL@
* Rendered by ward_stack.decks from decks/leakage.sp. One DC operating point per input state (each `when` of the
* cell's leakage_power groups), all in this one session: the input levels are parameters set by alterparam. The
* currents of every source that holds a voltage print as "name = value"; the leakage is the sum of volts times the
* current that each source delivers. gmin is lowered so that it adds little beside currents of a nanoampere.
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option gmin=1e-15 abstol=1e-16 reltol=1e-6
@NETLIST@
.param vdd=@VDD@ @LEVELS@
xdut @NODES@ @CELL@
vsupply @SUPPLY@ 0 {vdd}
vnwell @NWELL@ 0 {vdd}
vground @GROUND@ 0 0
vpwell @PWELL@ 0 0
@INPUTS@
.control
set num_threads=1
*@begin point
@ALTER@
reset
op
@CURRENTS@
*@end point
quit
.endc
.end
