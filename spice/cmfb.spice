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

* amplifier, self-cascoded NMOS pair into a PMOS mirror
XM1 s1 vcmo tail vss sg13_lv_nmos w=10u l=2u ng=1 m=1 ; gm/ID 20, long L for offset
XM1C dm vcmo s1 vss sg13_lv_nmos w=40u l=0.5u ng=4 m=1 ; upper half of the self-cascode, raises the output resistance
XM2 s2 mean tail vss sg13_lv_nmos w=10u l=2u ng=1 m=1 ; gm/ID 20, long L for offset
XM2C vctl mean s2 vss sg13_lv_nmos w=40u l=0.5u ng=4 m=1 ; upper half of the self-cascode, raises the output resistance
XM3 dm dm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 ; mirror, gm/ID 8, long L for gain
XM4 vctl dm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 ; mirror, gm/ID 8, long L for gain

* proportional-integral load, zero near 110 kHz
XRZ vctl vz vss rhigh w=0.5e-6 l=58e-6 m=1 ; about 180 kohm, sets the gain at crossover
XCZ vz vss cap_cmim w=73e-6 l=73e-6 m=1 ; 8 pF

.ends cmfb
