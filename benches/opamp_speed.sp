opamp speed in one integrator

* supply, bias sink and reference
vsup vdd 0 {vdd}
iib ib 0 dc 10u
vgnd vgnd 0 {vdd/3}
vcmo vcmo 0 {vdd/2}

* integrator with the drawn core's loads
* CF is 34 units, and in every rotation state one CR of three units joins it. In the
* extracted core a Q summing node carries 2.61 pF to ground and each output 0.79 pF of
* rotation gates and wiring.
xop sum vgnd out ib vdd 0 opamp
xcf out sum cap_cmim w=23.09u l=23.09u m=37
csum sum 0 2.61p
cout out 0 0.79p

* next stage, 1 pF as in the sampler bench
xnext out 0 cap_cmim w=25.8u l=25.8u

* hold the output at vcmo, at DC only
* The 100 Mohm feedback path closes the loop at DC, and the current drawn through it sets
* the output at vcmo. At the IF it is 1e6 times the impedance of CF.
rdc out sum 100meg
idc sum 0 dc {(vdd/2 - vdd/3)/100meg}

* test current into the summing node
iac 0 sum dc 0 ac 1

.options method=gear reltol=1e-4
.control
op
let out_error_mv = 1e3 * (v(out) - v(vcmo))
print out_error_mv

* summing node impedance at the IF and an octave below
ac dec 40 1e6 1e9
meas ac zsum_50mhz_ohm find vm(sum) at=50e6
meas ac zsum_25mhz_ohm find vm(sum) at=25e6
.endc
.end
