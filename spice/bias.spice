* putsinc bias

.subckt bias ibias ib_gm ib_op0 ib_op1 ib_op2 ib_op3 ib_cmfb vgnd vcmo vdd vss

* reference, self-cascoded so every copy sees the same lower drain voltage
XMREFL ref_x ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; lower half, gm/ID 9, long L for matching
XMREFU ibias ibias ref_x vss sg13_lv_nmos w=16u l=0.5u ng=2 m=1 ; upper half, wide, holds the lower drain near 0.13 V

* output sinks, one stack each
XMGML gm_x ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; lower half, copy of the reference
XMGMU ib_gm ibias gm_x vss sg13_lv_nmos w=16u l=0.5u ng=2 m=1 ; upper half, 10 uA out
XMOP0L op0_x ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; lower half, copy of the reference
XMOP0U ib_op0 ibias op0_x vss sg13_lv_nmos w=16u l=0.5u ng=2 m=1 ; upper half, 10 uA out
XMOP1L op1_x ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; lower half, copy of the reference
XMOP1U ib_op1 ibias op1_x vss sg13_lv_nmos w=16u l=0.5u ng=2 m=1 ; upper half, 10 uA out
XMOP2L op2_x ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; lower half, copy of the reference
XMOP2U ib_op2 ibias op2_x vss sg13_lv_nmos w=16u l=0.5u ng=2 m=1 ; upper half, 10 uA out
XMOP3L op3_x ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; lower half, copy of the reference
XMOP3U ib_op3 ibias op3_x vss sg13_lv_nmos w=16u l=0.5u ng=2 m=1 ; upper half, 10 uA out
XMCML cm_x ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1 ; lower half, copy of the reference
XMCMU ib_cmfb ibias cm_x vss sg13_lv_nmos w=16u l=0.5u ng=2 m=1 ; upper half, 10 uA out

* vgnd divider, four units over two
XRG1 vdd g1 vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit, 7 uA at 1.2 V
XRG2 g1 g2 vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit
XRG3 g2 g3 vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit
XRG4 g3 vgnd vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit
XRG5 vgnd g5 vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit
XRG6 g5 vss vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit

* vcmo divider, three units over three
XRC1 vdd c1 vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit, 7 uA at 1.2 V
XRC2 c1 c2 vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit
XRC3 c2 vcmo vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit
XRC4 vcmo c4 vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit
XRC5 c4 c5 vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit
XRC6 c5 vss vss rhigh w=0.5e-6 l=8.4e-6 m=1 ; 25 kohm unit

* decoupling
XCG vgnd vss cap_cmim w=90e-6 l=90e-6 m=1 ; 12 pF, holds vgnd against the dump current
XCC vcmo vss cap_cmim w=40e-6 l=40e-6 m=1 ; 2.4 pF

.ends bias
