rotswitch testbench: on-resistance of one rotating capacitor path and its drivers

* supplies and references
vdd vdd 0 {vdd}
vgnd vgnd 0 {vdd/3}
vcmo vcmo 0 {vdd/2}

* rotation inputs, state 0 held for the sweep, then a step to state 1
vi0 i0 0 pulse({vdd} 0 2n 50p 50p 100n 200n)
vi1 i1 0 pulse(0 {vdd} 2n 50p 50p 100n 200n)
ri0 i0 rot_in0 500
ri1 i1 rot_in1 500
vi2 rot_in2 0 0
vi3 rot_in3 0 0
xrot rot_in0 rot_in1 rot_in2 rot_in3 rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 vdd 0 rotdrv

* device under test, phase switches off, code 8
xcore outp outn vgnd sip sqp sin sqn oip oqp oin oqn g0 g1 g2 g3 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3
+ rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 vdd 0 core
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vts0 ts0 0 0
vts1 ts1 0 0
vts2 ts2 0 0
vts3 ts3 0 {vdd}
vtb0 tsb0 0 {vdd}
vtb1 tsb1 0 {vdd}
vtb2 tsb2 0 {vdd}
vtb3 tsb3 0 0
vop outp vgnd 0
von outn vgnd 0

* both plates of the measured path at one swept level
vlev lev 0 {vdd/2}
voip oip lev dc 0 ac 1
vsip sip lev 0

* other integrators held
vsqp sqp vgnd 0
vsin sin vgnd 0
vsqn sqn vgnd 0
voqp oqp vcmo 0
voin oin vcmo 0
voqn oqn vcmo 0

* replica of the rotating capacitor for its value
vrep rep 0 dc 0 ac 1
xrep0 rep 0 cap_cmim w=23.09u l=23.09u
xrep1 rep 0 cap_cmim w=23.09u l=23.09u
xrep2 rep 0 cap_cmim w=23.09u l=23.09u

.options method=gear reltol=1e-4
.control
op
let supply = v(vdd)
let reference = v(vgnd)
set vgnd_v = $&reference
echo "vdd = $&supply" > rotswitch_levels.txt
echo "vgnd = $&reference" >> rotswitch_levels.txt

* capacitance of three units at 10 MHz
ac lin 1 10meg 10meg
let cr = abs(imag(i(vrep))) / (2 * pi * 10e6)
echo "cr_f = $&cr" >> rotswitch_levels.txt

* path time constant from the voltage drops across both gates
echo "* level_v tau_s" > rotswitch_sweep.txt
foreach level 0.18 0.22 0.26 0.30 0.34 0.38 0.42 0.46 0.50 0.54 0.58 0.62 0.66 0.70 0.74 0.78 0.82 0.86 0.90 0.94 0.98 1.02 $vgnd_v
  alter vlev dc = $level
  ac lin 1 10meg 10meg
  let across = v(xcore.top0) - v(xcore.bot0)
  let tau = real((v(oip) - v(xcore.top0) + v(xcore.bot0) - v(sip)) / (j(2 * pi * 10e6) * across))
  echo "$level $&tau" >> rotswitch_sweep.txt
end

* break-before-make of the drivers
alter vlev dc = 0.6
save v(rot0) v(rot1) v(rotb0) v(rotb1)
tran 2p 5n 0 10p
wrdata rotswitch_wave.txt v(rot0) v(rot1) v(rotb0) v(rotb1)
.endc
.end
