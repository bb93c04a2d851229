* ward-stack test template (tests/test_sweep.py) for @CELL@: one @A@ before the point block
.param a=@A@
.control
*@begin point
alterparam x=@X@
meas tran p@P@_m find v(out) at=@T@
*@end point
quit
.endc
.end
