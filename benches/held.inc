* held rotation and operating-point start

* rotation held in state 0
Vrot0 rot_in0 bench 0
Vrot1 rot_in1 0 0
Vrot2 rot_in2 0 0
Vrot3 rot_in3 0 0

* summing nodes at vgnd and outputs at vcmo
.ic v(xdut.sip)={vdd/3} v(xdut.sqp)={vdd/3} v(xdut.sin)={vdd/3} v(xdut.sqn)={vdd/3}
.ic v(oip)={vdd/2} v(oqp)={vdd/2} v(oin)={vdd/2} v(oqn)={vdd/2}
