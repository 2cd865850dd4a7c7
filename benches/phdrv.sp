phdrv testbench: steering gate drivers into the core switch array

* supplies, driver supply kept separate for its power
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vgnd vgnd 0 {vdd/3}
vcmo vcmo 0 {vdd/2}

* one-hot phase ring from the phase generator, 50 ps edges through 500 ohm
.param start=1n
.param edge=50p
.param q_stretch=0
Vrot_en rot_en 0 0
.include $ROOT/benches/phasegen.inc
rp0 ph0_src ph0 500
rp1 ph1_src ph1 500
rp2 ph2_src ph2 500
rp3 ph3_src ph3 500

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
* Icarus runs once a process, so no operating point comes before the transient
* three ring cycles, the last one measured
save v(g0) v(g1) v(g2) v(g3) v(ph0) v(ph1) v(ph2) v(ph3) v(vdd) v(vgnd) i(vdrv)
tran 5p 64n 0 10p
meas tran drv_current avg i(vdrv) from=41n to=61n
let supply = mean(v(vdd))
let level = mean(v(vgnd))
let power_mw = -drv_current * supply * 1e3
echo "power_mw = $&power_mw" > phdrv_levels.txt

* switch threshold at its source level, read at the end of the run
let vth_i = @n.xvth_i.nsg13_lv_nmos[vth]
let vth_q = @n.xvth_q.nsg13_lv_nmos[vth]
echo "vdd = $&supply" >> phdrv_levels.txt
echo "vgnd = $&level" >> phdrv_levels.txt
echo "vth_i = $&vth_i" >> phdrv_levels.txt
echo "vth_q = $&vth_q" >> phdrv_levels.txt
wrdata phdrv_wave.txt v(g0) v(g1) v(g2) v(g3) v(ph0) v(ph1) v(ph2) v(ph3)
.endc
.end
