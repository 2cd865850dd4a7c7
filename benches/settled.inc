* operating-point start

* summing nodes at vgnd and outputs at vcmo
.ic v(xdut.sip)={vdd/3} v(xdut.sqp)={vdd/3} v(xdut.sin)={vdd/3} v(xdut.sqn)={vdd/3}
.ic v(oip)={vdd/2} v(oqp)={vdd/2} v(oin)={vdd/2} v(oqn)={vdd/2}

* rotating capacitors in place, top plate at the output and bottom at the summing node
* Every rotation switch is open until the phase generator's first clock, so
* without these the plates float at the operating point, which fails at slow.
.ic v(xdut.xcore.top0)={vdd/2} v(xdut.xcore.top1)={vdd/2} v(xdut.xcore.top2)={vdd/2} v(xdut.xcore.top3)={vdd/2}
.ic v(xdut.xcore.bot0)={vdd/3} v(xdut.xcore.bot1)={vdd/3} v(xdut.xcore.bot2)={vdd/3} v(xdut.xcore.bot3)={vdd/3}
