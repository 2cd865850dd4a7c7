* putsinc integrator opamp

.subckt opamp inm inp out ib vdd vss

* bias diode and PMOS sources
XMPB ib ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
* gm/ID 18 at 10 uA, low Vdsat for the tail headroom
XMPT tail ib vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=1
* tail, 4 x diode, 40 uA
XMPC vcb ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
* cascode bias branch, 10 uA
XMP8 out ib vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 m=1
* second-stage load, 16 x diode, 160 uA

* input pair, well tied to the tail
XM1 d1 inm tail tail sg13_lv_pmos w=96u l=1u ng=8 m=1
* gm/ID 20, long L for 1/f noise and gain
XM2 o1 inp tail tail sg13_lv_pmos w=96u l=1u ng=8 m=1
* gm/ID 20, long L for 1/f noise and gain

* cascoded NMOS mirror
XM5 d1 vcb x1 vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
* min L cascode, low-voltage mirror
XM6 o1 vcb x2 vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
* min L cascode, low-voltage mirror
XM3 x1 d1 vss vss sg13_lv_nmos w=6u l=1u ng=1 m=1
* gm/ID 11, same density as the second stage
XM4 x2 d1 vss vss sg13_lv_nmos w=6u l=1u ng=1 m=1
* gm/ID 11, same density as the second stage

* cascode bias stack
XMCB2 vcb vcb ycb vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* replica of the cascode at half current
XMCB1 ycb vcb vss vss sg13_lv_nmos w=0.75u l=1u ng=1 m=1
* triode, sets about 0.2 V under the cascodes

* second stage
XM7 out o1 vss vss sg13_lv_nmos w=48u l=1u ng=8 m=1
* 8 x mirror device, gm/ID 11

* Miller compensation with nulling resistor
XRZ o1 cz vss rppd w=1e-6 l=6e-6 m=1
* about 1.5 kohm, zero near the output pole
XCC cz out cap_cmim w=20e-6 l=20e-6 m=1
* 0.6 pF

.ends opamp
