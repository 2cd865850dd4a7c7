phdrv testbench: steering gate drivers into the core switch array

* supplies, driver supply kept separate for its power
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vgnd vgnd 0 {vdd/3}
vcmo vcmo 0 {vdd/2}

* one-hot phase ring, 50 ps edges through 500 ohm
vp0 p0 0 pulse(0 {vdd} 1n 50p 50p 4.95n 20n)
vp1 p1 0 pulse(0 {vdd} 6n 50p 50p 4.95n 20n)
vp2 p2 0 pulse(0 {vdd} 11n 50p 50p 4.95n 20n)
vp3 p3 0 pulse(0 {vdd} 16n 50p 50p 4.95n 20n)
rp0 p0 ph0 500
rp1 p1 ph1 500
rp2 p2 ph2 500
rp3 p3 ph3 500

* trim code 8
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

* device under test and its load
xdrv ph0 ph1 ph2 ph3 trim0 trim1 trim2 trim3 g0 g1 g2 g3 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3 vdrv 0 phdrv
xcore outp outn vgnd sip sqp sin sqn oip oqp oin oqn g0 g1 g2 g3 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3
+ rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 vdd 0 core

* transconductor outputs and summing nodes held at vgnd, outputs at vcmo
vop outp vgnd 0
von outn vgnd 0
vsip sip vgnd 0
vsqp sqp vgnd 0
vsin sin vgnd 0
vsqn sqn vgnd 0
voip oip vcmo 0
voqp oqp vcmo 0
voin oin vcmo 0
voqn oqn vcmo 0

* replicas of the I and Q main phase devices, off with the source at vgnd as in the core,
* because the extracted core keeps no device names to probe
xvth_i vgnd 0 vgnd 0 sg13_lv_nmos w=5.55u l=0.25u ng=37
xvth_q vgnd 0 vgnd 0 sg13_lv_nmos w=5.55u l=0.25u ng=37

* rotation held in state 0
vr0 rot0 0 {vdd}
vr1 rot1 0 0
vr2 rot2 0 0
vr3 rot3 0 0
vrb0 rotb0 0 0
vrb1 rotb1 0 {vdd}
vrb2 rotb2 0 {vdd}
vrb3 rotb3 0 {vdd}

.options method=gear reltol=1e-4
.control
* switch threshold at its source level
op
let vth_i = @n.xvth_i.nsg13_lv_nmos[vth]
let vth_q = @n.xvth_q.nsg13_lv_nmos[vth]
let level = v(vgnd)
let supply = v(vdd)
set supply_v = $&supply
echo "vdd = $&supply" > phdrv_levels.txt
echo "vgnd = $&level" >> phdrv_levels.txt
echo "vth_i = $&vth_i" >> phdrv_levels.txt
echo "vth_q = $&vth_q" >> phdrv_levels.txt

* three ring cycles, the last one measured
save v(g0) v(g1) v(g2) v(g3) v(ph0) v(ph1) v(ph2) v(ph3) i(vdrv)
tran 5p 64n 0 10p
meas tran drv_current avg i(vdrv) from=41n to=61n
let power_mw = -drv_current * $supply_v * 1e3
echo "power_mw = $&power_mw" >> phdrv_levels.txt
wrdata phdrv_wave.txt v(g0) v(g1) v(g2) v(g3) v(ph0) v(ph1) v(ph2) v(ph3)
.endc
.end
