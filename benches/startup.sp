* start-up bench: the sampler bench up to its free response

.param vcm_in={2*vdd/3}
.param tone_hz=50.0875e6
.param amplitude=0.1
.param start=100n
.param window=160n
.param edge=50p
.param q_stretch=0
.param supply_from=0
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=1

* segments in window boundaries after start
* The rotation runs in whole cycles of four, so that it stops in state 0.
.param tone_from=0
.param free_from=32
.param cycles=11
.param held_windows=8

.include $ROOT/benches/segments.inc
.include $ROOT/benches/drive.inc
* The phase generator's XSPICE devices lower trtol to 1 unless xtrtol sets it.
* 7, the value of the analog benches, cut the CPU of the clocked decks by 35 to 43 %
* and moved their figures at tt by less than the design notes allow (CPU time).
.options method=gear xtrtol=7
.csparam tstop={t_free}

.control
save v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn) v(ifp) v(ifn)
tran 0.25n $&tstop uic
linearize v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn) v(ifp) v(ifn)
wrdata startup.dat v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn) v(ifp) v(ifn)
.endc
.end
