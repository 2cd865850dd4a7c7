gm two-tone intermodulation into the steering switches
* supplies
vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 10u
vctl vctl 0 {0.5*vdd}

* 50 and 51 MHz, 100 mV peak differential each, at two thirds of the supply
vtonep srcp 0 dc {2*vdd/3} sin({2*vdd/3} 50m 50meg 0 0 0)
vtone2p tonep srcp dc 0 sin(0 50m 51meg 0 0 0)
vtonen srcn 0 dc {2*vdd/3} sin({2*vdd/3} -50m 50meg 0 0 0)
vtone2n tonen srcn dc 0 sin(0 -50m 51meg 0 0 0)
rsp tonep ifp 50
rsn tonen ifn 50

xdut ifp ifn outp outn vctl ib xp xn xp xn vdd vss gm

* on steering switches into held summing nodes
xswp outp vdd sump vss sg13_lv_nmos w=20u l=0.13u ng=4
xswn outn vdd sumn vss sg13_lv_nmos w=20u l=0.13u ng=4
vsump sump 0 {vdd/3}
vsumn sumn 0 {vdd/3}

.options method=gear reltol=1e-4
.control
* Find vctl for zero DC into the summing nodes by secant steps. Plain
* variables carry the values because every op opens a new plot.
set vlow = 0.3
set vhigh = 0.9
alter vctl dc = $vlow
op
let sum = i(vsump) + i(vsumn)
set ilow = $&sum
alter vctl dc = $vhigh
op
let sum = i(vsump) + i(vsumn)
set ihigh = $&sum
set count = 0
while $count < 8
  if abs($ihigh) < 1e-10
    break
  end
  let next = $vhigh - $ihigh * ($vhigh - $vlow) / ($ihigh - $ilow)
  set vlow = $vhigh
  set ilow = $ihigh
  set vhigh = $&next
  alter vctl dc = $vhigh
  op
  let sum = i(vsump) + i(vsumn)
  set ihigh = $&sum
  let count = $count + 1
  set count = $&count
end
let dc_ua = $ihigh * 1e6
echo vctl_v = $vhigh
echo dc_into_sum_ua = $&dc_ua

* control slope per side, 10 mV either side of the balance
let vstep = $vhigh + 0.01
alter vctl dc = $&vstep
op
let sum = i(vsump) + i(vsumn)
set iup = $&sum
let vstep = $vhigh - 0.01
alter vctl dc = $&vstep
op
let sum = i(vsump) + i(vsumn)
let slope_us = 0.5e6 * ($iup - sum) / 0.02
echo dout_dvctl_us = $&slope_us
alter vctl dc = $vhigh
op
echo x_level_v = $&v(xp)

* two tones, 1 us of whole periods after 0.2 us
tran 10p 1.2u 0 20p
wrdata im3.txt i(vsump) i(vsumn)
.endc
.end
