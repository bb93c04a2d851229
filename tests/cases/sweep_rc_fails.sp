* ward-stack test deck (tests/test_sweep.py): the RC of sweep_rc.sp; its second measurement waits for v(out) to
* cross 5 V, which a 1 V ramp never reaches, so ngspice prints "meas ... failed!" for p3_x.
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 10n
meas tran p0_d trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran p3_x trig v(in) val=0.5 rise=1 targ v(out) val=5 rise=1
quit
.endc
.end
