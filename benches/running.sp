* running bench: 100 windows from a settled start, free response and held windows

.param vcm_in={2*vdd/3}
.param tone_hz=50.0875e6
.param amplitude=0.1
.param start=20n
.param window=160n
.param edge=50p
.param q_stretch=0
.param supply_from={vdd}
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=1

* segments in window boundaries after start
.param tone_from=2
.param free_from=102
.param cycles=29
.param held_windows=8

.include $ROOT/benches/segments.inc
.include $ROOT/benches/settled.inc
.include $ROOT/benches/drive.inc
.options method=gear
.csparam tstop={stop}

.control
save v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn) v(ifp) v(ifn)
tran 0.25n $&tstop
linearize v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn) v(ifp) v(ifn)
wrdata running.dat v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn) v(ifp) v(ifn)
.endc
.end
