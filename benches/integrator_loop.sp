integrator loop gain by double injection
* power the blocks
* The bench-only DC paths are 110 Mohm at this length; 0.34 m gives 1.1 Gohm.
.param rdcl=34e-3
vsup vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias ib_gm ib_op0 ib_op1 ib_op2 ib_op3 ib_cmfb vgnd vcmo vdd 0 bias

* drive the transconductor at its input level
vcm cm 0 {2*vdd/3}
rsp cm ifp 50
rsn cm ifn 50
xgm ifp ifn outp outn vctl ib_gm vdd 0 gm

* hold the steering switches in phase 0, on into I+ and I-, off to Q+ and Q-
xsw0 outp vdd sip 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw1 outn 0 sip 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw2 outp 0 sqp 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw3 outn 0 sqp 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw4 outn vdd sin 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw5 outp 0 sin 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw6 outn 0 sqn 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsw7 outp 0 sqn 0 sg13_lv_nmos w=20u l=0.13u ng=4

* feed the idle Q summing nodes
* These bench sources stand for the charge that holds an idle output at vcmo.
* The control section sets them, since no gm current reaches Q in phase 0.
iqp sqp 0 dc 0
iqn sqn 0 dc 0

* build the integrators, CR attached on op0 and op1
xop0 sip vgnd aip ib_op0 vdd 0 opamp
xop1 sqp vgnd aqp ib_op1 vdd 0 opamp
xop2 sin vgnd ain ib_op2 vdd 0 opamp
xop3 sqn vgnd aqn ib_op3 vdd 0 opamp
xcf0 oip sip feedback
xcf1 oqp sqp feedback
xcf2 oin sin feedback
xcf3 oqn sqn feedback
xcr0 oip sip rotating
xcr1 oqp sqp rotating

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

* close the common-mode loop
xcmfb oip oqp oin oqn vcmo vctl ib_cmfb vdd 0 cmfb

* break each loop between its opamp and its output node
vinj0 oip aip dc 0 ac 0
iinj0 0 oip dc 0 ac 0
vinj1 oqp aqp dc 0 ac 0
iinj1 0 oqp dc 0 ac 0
vinj2 oin ain dc 0 ac 0
iinj2 0 oin dc 0 ac 0
vinj3 oqn aqn dc 0 ac 0
iinj3 0 oqn dc 0 ac 0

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

.subckt rotating out sum
xu0 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu1 out sum cap_cmim w=23.1e-6 l=23.1e-6
xu2 out sum cap_cmim w=23.1e-6 l=23.1e-6
.ends rotating

.options method=gear reltol=1e-4
.control
* find the charge that centres the idle outputs
op
let offset_p = v(oqp) - v(sqp)
let offset_n = v(oqn) - v(sqn)
set offset_p = "$&offset_p"
set offset_n = "$&offset_n"
alter iqp dc = 50p
alter iqn dc = 50p
op
let rdc = (v(oqp) - v(sqp) - $offset_p) / 50p
set rdc = "$&rdc"
echo "rdc_ohm = $rdc"
let charge_p = (v(vcmo) - v(sqp) - $offset_p) / $rdc
let charge_n = (v(vcmo) - v(sqn) - $offset_n) / $rdc
set charge_p = "$&charge_p"
set charge_n = "$&charge_n"
alter iqp dc = $charge_p
alter iqn dc = $charge_n

* correct once more for what the first step left
op
let charge_p = $charge_p + (v(vcmo) - v(oqp)) / $rdc
let charge_n = $charge_n + (v(vcmo) - v(oqn)) / $rdc
set charge_p = "$&charge_p"
set charge_n = "$&charge_n"
alter iqp dc = $charge_p
alter iqn dc = $charge_n

* record the operating point
op
let margin = v(vdd) - v(xop0.tail) - @n.xop0.xmpt.nsg13_lv_pmos[vdss]
echo "tail_margin_v = $&margin"
echo "vctl_v = $&v(vctl)"
echo "oip = $&v(oip)" > op.txt
echo "oqp = $&v(oqp)" >> op.txt
echo "oin = $&v(oin)" >> op.txt
echo "oqn = $&v(oqn)" >> op.txt
echo "vcmo = $&v(vcmo)" >> op.txt

* inject at probe 0, voltage then current
alter vinj0 acmag = 1
ac dec 20 1 3e9
wrdata loop_op0_cr_voltage.txt v(aip) v(oip)
alter vinj0 acmag = 0
alter iinj0 acmag = 1
ac dec 20 1 3e9
let load = 1 - i(vinj0)
wrdata loop_op0_cr_current.txt i(vinj0) load
alter iinj0 acmag = 0

* inject at probe 1, voltage then current
alter vinj1 acmag = 1
ac dec 20 1 3e9
wrdata loop_op1_cr_voltage.txt v(aqp) v(oqp)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 1 3e9
let load = 1 - i(vinj1)
wrdata loop_op1_cr_current.txt i(vinj1) load
alter iinj1 acmag = 0

* inject at probe 2, voltage then current
alter vinj2 acmag = 1
ac dec 20 1 3e9
wrdata loop_op2_voltage.txt v(ain) v(oin)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 1 3e9
let load = 1 - i(vinj2)
wrdata loop_op2_current.txt i(vinj2) load
alter iinj2 acmag = 0

* inject at probe 3, voltage then current
alter vinj3 acmag = 1
ac dec 20 1 3e9
wrdata loop_op3_voltage.txt v(aqn) v(oqn)
alter vinj3 acmag = 0
alter iinj3 acmag = 1
ac dec 20 1 3e9
let load = 1 - i(vinj3)
wrdata loop_op3_current.txt i(vinj3) load
alter iinj3 acmag = 0
.endc
.end
