* putsinc bias

.subckt bias ibias ib_gm ib_op0 ib_op1 ib_op2 ib_op3 ib_cmfb vgnd vcmo vdd vss

* reference diode
XMREF ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
* gm/ID 10 at 10 uA, long L for matching and output resistance

* output sinks, one instance each
XMGM ib_gm ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
* copy of the reference, 10 uA
XMOP0 ib_op0 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
* copy of the reference, 10 uA
XMOP1 ib_op1 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
* copy of the reference, 10 uA
XMOP2 ib_op2 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
* copy of the reference, 10 uA
XMOP3 ib_op3 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
* copy of the reference, 10 uA
XMCM ib_cmfb ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
* copy of the reference, 10 uA

* vgnd divider, four units over two
XRG1 vdd g1 vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRG2 g1 g2 vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRG3 g2 g3 vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRG4 g3 vgnd vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRG5 vgnd g5 vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRG6 g5 vss vss rhigh w=0.5e-6 l=8.4e-6 m=1
* 25 kohm units, 8 uA at 1.2 V

* vcmo divider, three units over three
XRC1 vdd c1 vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRC2 c1 c2 vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRC3 c2 vcmo vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRC4 vcmo c4 vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRC5 c4 c5 vss rhigh w=0.5e-6 l=8.4e-6 m=1
XRC6 c5 vss vss rhigh w=0.5e-6 l=8.4e-6 m=1
* 25 kohm units, 8 uA at 1.2 V

* decoupling
XCG vgnd vss cap_cmim w=90e-6 l=90e-6 m=1
* 12 pF, holds vgnd against the dump current
XCC vcmo vss cap_cmim w=40e-6 l=40e-6 m=1
* 2.4 pF

.ends bias
