* putsinc integrator opamp

.subckt opamp inm inp out ib vdd vss

* PMOS bias from the 10 uA sink
XMPB ib ib vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 m=1 ; diode at 0.42 uA/um, low Vdsat keeps the tail out of triode at slow
XMPT tail ib vdd vdd sg13_lv_pmos w=480u l=0.5u ng=60 m=1 ; tail, 20 units, 200 uA, sets the integrators' speed at slow and hot
XMPN vbn ib vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 m=1 ; one unit into the NMOS diode
XMPC vcn ib vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 m=1 ; one unit into the NMOS cascode bias
XMPO vbo ib vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 m=1 ; one unit into the output sink's diode

* NMOS bias
XMNB vbn vbn vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1 ; diode, gm/ID 13, long L for low 1/f noise in the sinks
XMNC vcp vbn vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1 ; one unit out of the PMOS cascode bias
XMCN vcn vcn vss vss sg13_lv_nmos w=0.8u l=2u ng=1 m=1 ; strong inversion, about 0.2 V over the cascode Vgs
XMCP vcp vcp zcp vdd sg13_lv_pmos w=2.4u l=0.25u ng=1 m=1 ; replica of the PMOS cascode
XMCQ zcp vcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; triode, sets about 0.2 V across the PMOS mirror
XMNO vbo vbo vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; diode of the output sink

* input pair, wells tied to the tail
XM1 f1 inm tail tail sg13_lv_pmos w=120u l=0.5u ng=10 m=1 ; gm/ID 15 at 100 uA, narrow enough to keep the fold pole high
XM2 f2 inp tail tail sg13_lv_pmos w=120u l=0.5u ng=10 m=1 ; gm/ID 15 at 100 uA, narrow enough to keep the fold pole high

* folding sinks and NMOS cascodes
XM3 f1 vbn vss vss sg13_lv_nmos w=120u l=2u ng=15 m=1 ; 15 units, pair current plus 50 uA
XM4 f2 vbn vss vss sg13_lv_nmos w=120u l=2u ng=15 m=1 ; 15 units, pair current plus 50 uA
XM5 d1 vcn f1 vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1 ; gm/ID 13 at 50 uA
XM6 o1 vcn f2 vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1 ; gm/ID 13 at 50 uA

* PMOS cascoded mirror
XM11 d1 vcp z1 vdd sg13_lv_pmos w=20u l=0.25u ng=2 m=1 ; gm/ID 12, short L for speed
XM12 o1 vcp z2 vdd sg13_lv_pmos w=20u l=0.25u ng=2 m=1 ; gm/ID 12, short L for speed
XM9 z1 d1 vdd vdd sg13_lv_pmos w=16u l=0.25u ng=2 m=1 ; gm/ID 12, short L puts the mirror pole above 1 GHz
XM10 z2 d1 vdd vdd sg13_lv_pmos w=16u l=0.25u ng=2 m=1 ; gm/ID 12, short L puts the mirror pole above 1 GHz

* output stage
* The second stage's gate capacitance on o1 sets the pole of the nulling resistor, so it
* has the shortest channel, 0.13 um, which has half the gate area of 0.18 um at the same gm.
XM7 out o1 vdd vdd sg13_lv_pmos w=72u l=0.13u ng=12 m=1 ; 0.8 mA against about 4 pF of load
XM8 out vbo vss vss sg13_lv_nmos w=200u l=0.5u ng=25 m=1 ; 50 diode copies, 0.8 mA with the sink's higher Vds

* Miller compensation with nulling resistor
XRZ o1 cz vss rppd w=1e-6 l=4.5e-6 m=1 ; about 1.3 kohm, zero near the crossover, margin at cold
XCC cz out cap_cmim w=23e-6 l=23e-6 m=1 ; 0.8 pF

.ends opamp
