coreslice testbench: Q trim division of the steering switches with the gates driven directly

* supplies and references
vdd vdd 0 {vdd}
vgnd vgnd 0 {vdd/3}
vcmo vcmo 0 {vdd/2}

* gate and trim select levels, changed by the control section
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vt0 ts0 0 0
vt1 ts1 0 0
vt2 ts2 0 0
vt3 ts3 0 0
vtb0 tsb0 0 {vdd}
vtb1 tsb1 0 {vdd}
vtb2 tsb2 0 {vdd}
vtb3 tsb3 0 {vdd}

* device under test, rotation held in state 0
xcore outp outn vgnd sip sqp sin sqn oip oqp oin oqn g0 g1 g2 g3 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3
+ rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 vdd 0 core
vr0 rot0 0 {vdd}
vr1 rot1 0 0
vr2 rot2 0 0
vr3 rot3 0 0
vrb0 rotb0 0 0
vrb1 rotb1 0 {vdd}
vrb2 rotb2 0 {vdd}
vrb3 rotb3 0 {vdd}

* signal current into outp, the other output and every summing node held
iin 0 outp dc 10u
von outn vgnd 0
vsip sip vgnd 0
vsqp sqp vgnd 0
vsin sin vgnd 0
vsqn sqn vgnd 0
voip oip vcmo 0
voqp oqp vcmo 0
voin oin vcmo 0
voqn oqn vcmo 0

.control
op
let supply = v(vdd)
set supply_v = $&supply
echo "vdd = $&supply" > trimslice_levels.txt

* I share in phase 0, gate leakage removed by a run without signal
alter vg0 dc = $supply_v
alter iin dc = 0
op
let idle = i(vsip)
set idle_a = $&idle
alter iin dc = 10u
op
let share = (i(vsip) - $idle_a) / 10u
echo "share_i = $&share" >> trimslice_levels.txt

* Q share in phase 1 at every code
alter vg0 dc = 0
alter vg1 dc = $supply_v
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code / 8)
  let bit2 = floor($code / 4) - 2 * bit3
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  let level0 = bit0 * $supply_v
  let level1 = bit1 * $supply_v
  let level2 = bit2 * $supply_v
  let level3 = bit3 * $supply_v
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  let level0 = $supply_v - level0
  let level1 = $supply_v - level1
  let level2 = $supply_v - level2
  let level3 = $supply_v - level3
  alter vtb0 dc = $&level0
  alter vtb1 dc = $&level1
  alter vtb2 dc = $&level2
  alter vtb3 dc = $&level3
  alter iin dc = 0
  op
  let idle = i(vsqp)
  set idle_a = $&idle
  alter iin dc = 10u
  op
  let share = (i(vsqp) - $idle_a) / 10u
  echo "share_q$code = $&share" >> trimslice_levels.txt
end

* summing node to dump at code 8, 10 mV on the node and no signal current
alter iin dc = 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $supply_v
alter vtb0 dc = $supply_v
alter vtb1 dc = $supply_v
alter vtb2 dc = $supply_v
alter vtb3 dc = 0
alter vsqp dc = 0.01
op
let resistance = -0.01 / i(vsqp)
echo "rdump_q_ohm = $&resistance" >> trimslice_levels.txt
alter vsqp dc = 0
alter vg1 dc = 0
alter vg0 dc = $supply_v
alter vsip dc = 0.01
op
let resistance = -0.01 / i(vsip)
echo "rdump_i_ohm = $&resistance" >> trimslice_levels.txt
.endc
.end
