* operating-point start

* summing nodes at vgnd and outputs at vcmo
.ic v(xdut.sip)={vdd/3} v(xdut.sqp)={vdd/3} v(xdut.sin)={vdd/3} v(xdut.sqn)={vdd/3}
.ic v(oip)={vdd/2} v(oqp)={vdd/2} v(oin)={vdd/2} v(oqn)={vdd/2}
