* ward-stack test deck (tests/test_sweep.py): an ideal ramp into an RC of 1 kohm and 1 pF, no kit models.
* Two measurements print "name = value": the 50% delay (about RC ln 2) and v(out) at 9 ns.
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 10n
meas tran p0_d trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran p1_v find v(out) at=9n
quit
.endc
.end
