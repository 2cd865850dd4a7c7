* rotdrv

* Driver of one rotation state. The NAND sees the input and a delayed copy,
* so the outputs turn a position off at once and on about 0.3 ns later.
.subckt rotdrv_state in rot rotb vdd vss

* delay line, four long-channel inverters
xpd1 d1 in vdd vdd sg13_lv_pmos w=0.6u l=0.3u ; long L, about 75 ps a stage
xnd1 d1 in vss vss sg13_lv_nmos w=0.3u l=0.3u ; long L
xpd2 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ; long L
xnd2 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.3u ; long L
xpd3 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ; long L
xnd3 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.3u ; long L
xpd4 d4 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ; long L
xnd4 d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.3u ; long L

* on only when the input and its delayed copy are high
xpa nand in vdd vdd sg13_lv_pmos w=1u l=0.13u ; min L, parallel pull-up
xpb nand d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; min L, parallel pull-up
xna nand in mid vss sg13_lv_nmos w=1u l=0.13u ; min L, stacked pull-down
xnb mid d4 vss vss sg13_lv_nmos w=1u l=0.13u ; min L, stacked pull-down
xpi and nand vdd vdd sg13_lv_pmos w=4u l=0.13u ; min L, fanout 4
xni and nand vss vss sg13_lv_nmos w=2u l=0.13u ; min L
xpj pre and vdd vdd sg13_lv_pmos w=3u l=0.13u ; min L, predriver of rot
xnj pre and vss vss sg13_lv_nmos w=1.5u l=0.13u ; min L

* output drivers into eight transmission gates each
xpr rot pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ; min L, 0.35 pF of NMOS gates
xnr rot pre vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; min L, fast break of the old position
xpb2 rotb and vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ; min L, fast break of the old position, 0.6 pF of PMOS gates
xnb2 rotb and vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; min L
.ends rotdrv_state

.subckt rotdrv rot_in0 rot_in1 rot_in2 rot_in3 rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 vdd vss
xs0 rot_in0 rot0 rotb0 vdd vss rotdrv_state
xs1 rot_in1 rot1 rotb1 vdd vss rotdrv_state
xs2 rot_in2 rot2 rotb2 vdd vss rotdrv_state
xs3 rot_in3 rot3 rotb3 vdd vss rotdrv_state
.ends rotdrv
