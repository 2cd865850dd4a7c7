integrator loop gain by double injection
* power the blocks
vsup vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias ib_gm ib_op0 ib_op1 ib_op2 ib_op3 ib_cmfb vgnd vcmo vdd 0 bias

* drive the transconductor at its input level
vcm cm 0 {2*vdd/3}
rsp cm ifp 50
rsn cm ifn 50
xgm ifp ifn outp outn vctl ib_gm xp xn xp xn vdd 0 gm
* The control section sets vctl for no common-mode current into I, as the CMFB does
* in operation; a bench source keeps the operating point solvable at every corner.
vctl vctl 0 {0.5*vdd}

* the drawn core, held in phase 0 and rotation state 0 at trim code 8
* Phase 0 puts the transconductor on I+ and I-; Q+ and Q- sit idle. In rotation
* state 0 every integrator has one rotating capacitor: CR0 on I+, CR1 on Q-, CR2 on
* I- and CR3 on Q+. Under signoff the core is its extraction, so each summing node
* carries its drawn switches, trim slices and wiring.
xcore outp outn vgnd sip sqp sin sqn oip oqp oin oqn
+ vdd 0 0 0
+ 0 0 0 vdd vdd vdd vdd 0
+ vdd 0 0 0 0 vdd vdd vdd
+ vdd 0 core

* hold every output at vcmo, at DC only
* The operating point of a held integrator has no DC path of its own. Each servo
* draws into its summing node the current that holds its output at vcmo (1 mA per volt
* of error, so a uA of leakage or common-mode current moves it by a mV); the 1e9 H
* choke leaves it open at every frequency of the sweeps (6 Gohm at 1 Hz against 1 ohm).
* In phase 0 the I servos also take what is left of the transconductor's common-mode
* current, which the control section brings to zero with vctl.
eip fip 0 vcmo oip 1
lip fip sip_s 1e9
rip sip_s 0 1
gip sip 0 sip_s 0 1m
eqp fqp 0 vcmo oqp 1
lqp fqp sqp_s 1e9
rqp sqp_s 0 1
gqp sqp 0 sqp_s 0 1m
ein fin 0 vcmo oin 1
lin fin sin_s 1e9
rin sin_s 0 1
gin sin 0 sin_s 0 1m
eqn fqn 0 vcmo oqn 1
lqn fqn sqn_s 1e9
rqn sqn_s 0 1
gqn sqn 0 sqn_s 0 1m

* build the integrators
xop0 sip vgnd aip ib_op0 vdd 0 opamp
xop1 sqp vgnd aqp ib_op1 vdd 0 opamp
xop2 sin vgnd ain ib_op2 vdd 0 opamp
xop3 sqn vgnd aqn ib_op3 vdd 0 opamp

* load the outputs (next stage, 1 pF as in the sampler bench)
xcl0 oip 0 cap_cmim w=25.8u l=25.8u
xcl1 oqp 0 cap_cmim w=25.8u l=25.8u
xcl2 oin 0 cap_cmim w=25.8u l=25.8u
xcl3 oqn 0 cap_cmim w=25.8u l=25.8u

* the CMFB loads the outputs; its own control line drives only its PI load here
xcmfb oip oqp oin oqn vcmo vctl_cmfb ib_cmfb vdd 0 cmfb

* break each loop between its opamp and its output node
vinj0 oip aip dc 0 ac 0
iinj0 0 oip dc 0 ac 0
vinj1 oqp aqp dc 0 ac 0
iinj1 0 oqp dc 0 ac 0
vinj2 oin ain dc 0 ac 0
iinj2 0 oin dc 0 ac 0
vinj3 oqn aqn dc 0 ac 0
iinj3 0 oqn dc 0 ac 0

.options method=gear reltol=1e-4
.control
* Find vctl for no common-mode current in the I servos by secant steps, to 10 nA.
* At slow the steps stall near 1 nA, so a tighter stop only repeats the op. Plain
* variables carry the values because every op opens a new plot.
set vlow = 0.3
set vhigh = 0.9
alter vctl dc = $vlow
op
let sum = v(sip_s) + v(sin_s)
set ilow = $&sum
alter vctl dc = $vhigh
op
let sum = v(sip_s) + v(sin_s)
set ihigh = $&sum
set count = 0
while $count < 12
  if abs($ihigh) < 1e-5
    break
  end
  let next = $vhigh - $ihigh * ($vhigh - $vlow) / ($ihigh - $ilow)
  set vlow = $vhigh
  set ilow = $ihigh
  set vhigh = $&next
  alter vctl dc = $vhigh
  op
  let sum = v(sip_s) + v(sin_s)
  set ihigh = $&sum
  let count = $count + 1
  set count = $&count
end
let cm_na = $ihigh * 1e6
echo "cm_into_i_na = $&cm_na"

* record the operating point
let margin = v(vdd) - v(xop0.tail) - @n.xop0.xmpt.nsg13_lv_pmos[vdss]
echo "tail_margin_v = $&margin"
echo "vctl_v = $&v(vctl)"
let servo_na = 1e6 * (abs(v(sip_s)) + abs(v(sqp_s)) + abs(v(sin_s)) + abs(v(sqn_s)))
echo "servo_na = $&servo_na"
echo "oip = $&v(oip)" > op.txt
echo "oqp = $&v(oqp)" >> op.txt
echo "oin = $&v(oin)" >> op.txt
echo "oqn = $&v(oqn)" >> op.txt
echo "vcmo = $&v(vcmo)" >> op.txt

* inject at probe 0, voltage then current
alter vinj0 acmag = 1
ac dec 20 1e4 3e9
wrdata loop_op0_voltage.txt v(aip) v(oip)
alter vinj0 acmag = 0
alter iinj0 acmag = 1
ac dec 20 1e4 3e9
let load = 1 - i(vinj0)
wrdata loop_op0_current.txt i(vinj0) load
alter iinj0 acmag = 0

* inject at probe 1, voltage then current
alter vinj1 acmag = 1
ac dec 20 1e4 3e9
wrdata loop_op1_voltage.txt v(aqp) v(oqp)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 1e4 3e9
let load = 1 - i(vinj1)
wrdata loop_op1_current.txt i(vinj1) load
alter iinj1 acmag = 0

* inject at probe 2, voltage then current
alter vinj2 acmag = 1
ac dec 20 1e4 3e9
wrdata loop_op2_voltage.txt v(ain) v(oin)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 1e4 3e9
let load = 1 - i(vinj2)
wrdata loop_op2_current.txt i(vinj2) load
alter iinj2 acmag = 0

* inject at probe 3, voltage then current
alter vinj3 acmag = 1
ac dec 20 1e4 3e9
wrdata loop_op3_voltage.txt v(aqn) v(oqn)
alter vinj3 acmag = 0
alter iinj3 acmag = 1
ac dec 20 1e4 3e9
let load = 1 - i(vinj3)
wrdata loop_op3_current.txt i(vinj3) load
alter iinj3 acmag = 0
.endc
.end
