cmfb loop gain by double injection and start-up from a supply ramp
* power each block through its own meter
* The bench-only DC paths are 110 Mohm at this length.
.param rdcl=34e-3
vsup vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
vmb vdd vdd_bias 0
vmg vdd vdd_gm 0
vmo0 vdd vdd_op0 0
vmo1 vdd vdd_op1 0
vmo2 vdd vdd_op2 0
vmo3 vdd vdd_op3 0
vmc vdd vdd_cmfb 0
iref vdd ibias dc 10u pwl(0 0 0.5u 10u)
xbias ibias ib_gm ib_op0 ib_op1 ib_op2 ib_op3 ib_cmfb vgnd vcmo vdd_bias 0 bias

* drive the transconductor at its input level
vcm cm 0 dc {2*vdd/3} pwl(0 0 0.5u {2*vdd/3})
rsp cm ifp 50
rsn cm ifn 50
xgm ifp ifn outp outn vctl ib_gm xp xn xp xn vdd_gm 0 gm

* hold the steering switches in the averaged state, outp to I+ and Q+, outn to I- and Q-
xsw0 outp vdd sip 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw1 outn 0 sip 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw2 outp vdd sqp 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw3 outn 0 sqp 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw4 outn vdd sin 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw5 outp 0 sin 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw6 outn vdd sqn 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw7 outp 0 sqn 0 sg13_lv_nmos w=20u l=0.13u ng=4

* build the integrators, CF only because rotation leaves the common mode alone
xop0 sip vgnd oip ib_op0 vdd_op0 0 opamp
xop1 sqp vgnd oqp ib_op1 vdd_op1 0 opamp
xop2 sin vgnd oin ib_op2 vdd_op2 0 opamp
xop3 sqn vgnd oqn ib_op3 vdd_op3 0 opamp
xcf0 oip sip feedback
xcf1 oqp sqp feedback
xcf2 oin sin feedback
xcf3 oqn sqn feedback

* load the summing nodes (wiring, trim slices) and the outputs (next stage)
xcs0 sip 0 cparasitic c=0.3e-12
xcs1 sqp 0 cparasitic c=0.3e-12
xcs2 sin 0 cparasitic c=0.3e-12
xcs3 sqn 0 cparasitic c=0.3e-12
xcl0 oip 0 cparasitic c=1e-12
xcl1 oqp 0 cparasitic c=1e-12
xcl2 oin 0 cparasitic c=1e-12
xcl3 oqn 0 cparasitic c=1e-12

* give the operating point a DC path
* Each path is two halves whose wells sit on the joint, so the resistor's own
* capacitance appears across CF as two end capacitances in series.
xrdc0a oip dc0 dc0 rhigh w=0.5e-6 l={rdcl/2}
xrdc0b dc0 sip dc0 rhigh w=0.5e-6 l={rdcl/2}
xrdc1a oqp dc1 dc1 rhigh w=0.5e-6 l={rdcl/2}
xrdc1b dc1 sqp dc1 rhigh w=0.5e-6 l={rdcl/2}
xrdc2a oin dc2 dc2 rhigh w=0.5e-6 l={rdcl/2}
xrdc2b dc2 sin dc2 rhigh w=0.5e-6 l={rdcl/2}
xrdc3a oqn dc3 dc3 rhigh w=0.5e-6 l={rdcl/2}
xrdc3b dc3 sqn dc3 rhigh w=0.5e-6 l={rdcl/2}

* close the common-mode loop, broken between cmfb and the transconductor
xcmfb oip oqp oin oqn vcmo vctl_a ib_cmfb vdd_cmfb 0 cmfb
vinj vctl vctl_a dc 0 ac 0
iinj 0 vctl dc 0 ac 0

.subckt feedback out sum
xu0 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu1 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu2 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu3 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu4 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu5 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu6 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu7 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu8 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu9 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu10 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu11 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu12 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu13 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu14 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu15 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu16 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu17 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu18 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu19 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu20 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu21 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu22 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu23 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu24 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu25 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu26 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu27 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu28 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu29 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu30 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu31 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu32 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu33 out sum cap_cmim w=23.1e-6 l=23.1e-6
.ends feedback

.options method=gear reltol=1e-4
.control
* record the operating point and the supply currents
op
let mean = (v(oip) + v(oqp) + v(oin) + v(oqn)) / 4
let error = 1e3 * (mean - v(vcmo))
echo "cm_error_op_mv = $&error"
echo "vgnd_v = $&v(vgnd)"
echo "vcmo_v = $&v(vcmo)"
let current = 1e6 * i(vmb)
echo "bias_ua = $&current"
let current = 1e6 * i(vmg)
echo "gm_ua = $&current"
let current = 1e6 * i(vmo0)
echo "opamp0_ua = $&current"
let current = 1e6 * (i(vmo1) + i(vmo2) + i(vmo3)) / 3
echo "opamp_other_ua = $&current"
let current = 1e6 * i(vmc)
echo "cmfb_ua = $&current"
let current = -1e6 * i(vsup)
echo "total_ua = $&current"
echo "oip = $&v(oip)" > op.txt
echo "oqp = $&v(oqp)" >> op.txt
echo "oin = $&v(oin)" >> op.txt
echo "oqn = $&v(oqn)" >> op.txt
echo "vcmo = $&v(vcmo)" >> op.txt
echo "vctl = $&v(vctl)" >> op.txt

* inject at vctl, voltage then current
alter vinj acmag = 1
ac dec 20 1 1e9
wrdata loop_vctl_voltage.txt v(vctl_a) v(vctl)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1e9
let load = 1 - i(vinj)
wrdata loop_vctl_current.txt i(vinj) load
alter iinj acmag = 0

* start up from the supply ramp
save oip oqp oin oqn vcmo vctl
tran 2n 5u uic
let mean = (v(oip) + v(oqp) + v(oin) + v(oqn)) / 4
wrdata startup.txt mean v(vcmo)
.endc
.end
