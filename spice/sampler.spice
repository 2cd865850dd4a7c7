* putsinc sampler

.subckt sampler ifp ifn ph0 ph1 ph2 ph3 rot_in0 rot_in1 rot_in2 rot_in3 trim0 trim1 trim2 trim3
+ ibias oip oqp oin oqn vdd vss

* bias and references
Xbias ibias ib_gm ib_op0 ib_op1 ib_op2 ib_op3 ib_cmfb vgnd vcmo vdd vss bias

* transconductor, each local amplifier sensing its own held node
Xgm ifp ifn outp outn vctl ib_gm xp xn xp xn vdd vss gm

* steering gate and trim select drivers
Xphdrv ph0 ph1 ph2 ph3 trim0 trim1 trim2 trim3 g0 g1 g2 g3 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3
+ vdd vss phdrv

* rotation gate drivers
Xrotdrv rot_in0 rot_in1 rot_in2 rot_in3 rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 vdd vss rotdrv

* switches and capacitors
Xcore outp outn vgnd sip sqp sin sqn oip oqp oin oqn g0 g1 g2 g3 ts0 ts1 ts2 ts3
+ tsb0 tsb1 tsb2 tsb3 rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 vdd vss core

* integrators
Xop0 sip vgnd oip ib_op0 vdd vss opamp
Xop1 sqp vgnd oqp ib_op1 vdd vss opamp
Xop2 sin vgnd oin ib_op2 vdd vss opamp
Xop3 sqn vgnd oqn ib_op3 vdd vss opamp

* output common mode
Xcmfb oip oqp oin oqn vcmo vctl ib_cmfb vdd vss cmfb

.ends sampler
