* ward-stack leakage deck for @CELL@
@MODELS@
.temp @TEMP@
* Lower gmin so that it adds little beside currents of a nanoampere. With reltol 1e-6 the state A&B&C of maj3_1's
* extractions did not converge; 1e-5 moved no converged leakage of the six cells by more than 2.4e-5 of itself.
.option gmin=1e-15 abstol=1e-16 reltol=1e-5
@NETLIST@
xdut @NODES@ @CELL@
vsupply @SUPPLY@ 0 @VDD@
vnwell @NWELL@ 0 @VDD@
vground @GROUND@ 0 0
vpwell @PWELL@ 0 0
@INPUTS@
.control
set num_threads=1
* run one operating point per input state and print every source current
*@begin point
@ALTER@
op
@CURRENTS@
*@end point
quit
.endc
.end
