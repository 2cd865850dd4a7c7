* putsinc output common-mode feedback

.subckt cmfb oip oqp oin oqn vcmo vctl ib vdd vss

* averaging resistors
XRA oip mean vss rhigh w=0.5e-6 l=66e-6 m=1 ; about 200 kohm
XRB oqp mean vss rhigh w=0.5e-6 l=66e-6 m=1 ; about 200 kohm
XRC oin mean vss rhigh w=0.5e-6 l=66e-6 m=1 ; about 200 kohm
XRD oqn mean vss rhigh w=0.5e-6 l=66e-6 m=1 ; about 200 kohm

* bias from the 10 uA sink
XMPB ib ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; diode, gm/ID 13
XMPM nb ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; copy, 10 uA into the NMOS diode
XMND nb nb vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1 ; diode, gm/ID 16, low Vdsat for the tail
XMNT tail nb vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 ; half unit, 5 uA tail

* input pair into PMOS diodes
* The pair reaches vctl only through mirrors. At fast its common source sits 0.45 V
* high, and a pair that loaded vctl directly fell into triode there.
XM1 pa vcmo tail vss sg13_lv_nmos w=5u l=4u ng=1 m=1 ; gm/ID 16, W/L 1.25 widens the linear range, 20 um2 for offset
XM2 pb mean tail vss sg13_lv_nmos w=5u l=4u ng=1 m=1 ; matched to XM1
XM3 pa pa vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; diode, gm/ID 6, pair drains 0.24 V above the tail at slow
XM4 pb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; diode, matched to XM3

* output mirrors
XM5 vctl pa vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; 1:1 copy of XM3, long L for output resistance
XM6 nm pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; 1:1 copy of XM4
XM7 nm nm vss vss sg13_lv_nmos w=1u l=7u ng=1 m=1 ; diode, gm/ID 7, low W/L lifts nm toward vctl for low systematic offset
XM8 vctl nm vss vss sg13_lv_nmos w=1u l=7u ng=1 m=1 ; matched to XM7, 7 um2 for offset

* proportional-integral load, zero near 110 kHz
* Rz is rppd because rhigh spans 123 to 274 kohm from fast to slow, which moved the
* crossover by a factor of 2.8. At 325 kohm the full tail current lifts vctl to its top
* as soon as the supply is up, which sets the start-up at slow.
XRZ vctl vz vss rppd w=0.5e-6 l=640e-6 m=1 ; about 325 kohm, sets the gain at crossover
XCZ vz vss cap_cmim w=55e-6 l=55e-6 m=1 ; 4.5 pF

.ends cmfb
