* putsinc integrator opamp

.subckt opamp inm inp out ib vdd vss

* PMOS bias from the 10 uA sink
XMPB ib ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1 ; diode, gm/ID 16 so the tail keeps its headroom
XMPT tail ib vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=1 ; tail, 4 units, 40 uA
XMPN vbn ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1 ; one unit into the NMOS diode
XMPC vcn ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1 ; one unit into the NMOS cascode bias

* NMOS bias
XMNB vbn vbn vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1 ; diode, gm/ID 13, long L for low 1/f noise in the sinks
XMNC vcp vbn vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1 ; one unit out of the PMOS cascode bias
XMCN vcn vcn vss vss sg13_lv_nmos w=0.8u l=2u ng=1 m=1 ; strong inversion, about 0.2 V over the cascode Vgs
XMCP vcp vcp zcp vdd sg13_lv_pmos w=2.4u l=0.25u ng=1 m=1 ; replica of the PMOS cascode at half density
XMCQ zcp vcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; triode, sets about 0.2 V across the PMOS mirror

* input pair, wells tied to the tail
XM1 f1 inm tail tail sg13_lv_pmos w=144u l=1u ng=8 m=1 ; gm/ID 21, L = 1 um for 1/f noise and gain
XM2 f2 inp tail tail sg13_lv_pmos w=144u l=1u ng=8 m=1 ; gm/ID 21, L = 1 um for 1/f noise and gain

* folding sinks and NMOS cascodes
XM3 f1 vbn vss vss sg13_lv_nmos w=32u l=2u ng=4 m=1 ; 4 units, pair current plus 20 uA
XM4 f2 vbn vss vss sg13_lv_nmos w=32u l=2u ng=4 m=1 ; 4 units, pair current plus 20 uA
XM5 d1 vcn f1 vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 ; gm/ID 13, short L keeps the fold pole high
XM6 o1 vcn f2 vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 ; gm/ID 13, short L keeps the fold pole high

* PMOS cascoded mirror
XM11 d1 vcp z1 vdd sg13_lv_pmos w=8u l=0.25u ng=1 m=1 ; gm/ID 12, short L for speed
XM12 o1 vcp z2 vdd sg13_lv_pmos w=8u l=0.25u ng=1 m=1 ; gm/ID 12, short L for speed
XM9 z1 d1 vdd vdd sg13_lv_pmos w=24u l=0.75u ng=2 m=1 ; gm/ID 12, area for 1/f noise, L short enough for the mirror pole
XM10 z2 d1 vdd vdd sg13_lv_pmos w=24u l=0.75u ng=2 m=1 ; gm/ID 12, area for 1/f noise, L short enough for the mirror pole

* output stage
XM7 out o1 vdd vdd sg13_lv_pmos w=48u l=0.25u ng=5 m=1 ; gm/ID 11, short L for the output pole
XM8 out vbn vss vss sg13_lv_nmos w=112u l=2u ng=14 m=1 ; 14 units, about 160 uA

* Miller compensation with nulling resistor
XRZ o1 cz vss rppd w=1e-6 l=11e-6 m=1 ; about 2.9 kohm, zero near the output pole
XCC cz out cap_cmim w=26e-6 l=26e-6 m=1 ; 1.0 pF

.ends opamp
