* phdrv

* Gate driver of one steering line. The second stage pulls down through a
* weak device, so every falling gate edge is late and both switches
* of a phase transition conduct together for a short time.
.subckt phdrv_gate in out vdd vss
xp1 n1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ; min L, width for delay matching
xn1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u ; min L, half the PMOS width
xp2 n2 n1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; min L, fast rise of n2
xn2 n2 n1 vss vss sg13_lv_nmos w=1.35u l=0.13u ; min L and weak, slow fall of n2 delays the gate fall by about 50 ps
xp3 n3 n2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; min L, load of the delayed node
xn3 n3 n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; min L
xp4 out n3 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6 ; min L, short edges keep the overlap flat over corners
xn4 out n3 vss vss sg13_lv_nmos w=18u l=0.13u ng=3 ; min L
.ends phdrv_gate

* Static buffer of one trim bit with true and inverted outputs
.subckt phdrv_trim in t tb vdd vss
xp1 n1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; min size, static
xn1 n1 in vss vss sg13_lv_nmos w=0.3u l=0.13u ; min size, static
xp2 t n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; min size, static
xn2 t n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; min size, static
xp3 tb t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; min size, static
xn3 tb t vss vss sg13_lv_nmos w=0.3u l=0.13u ; min size, static
.ends phdrv_trim

.subckt phdrv ph0 ph1 ph2 ph3 trim0 trim1 trim2 trim3 g0 g1 g2 g3 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3 vdd vss

* steering gate lines
xg0 ph0 g0 vdd vss phdrv_gate
xg1 ph1 g1 vdd vss phdrv_gate
xg2 ph2 g2 vdd vss phdrv_gate
xg3 ph3 g3 vdd vss phdrv_gate

* trim selects
xt0 trim0 ts0 tsb0 vdd vss phdrv_trim
xt1 trim1 ts1 tsb1 vdd vss phdrv_trim
xt2 trim2 ts2 tsb2 vdd vss phdrv_trim
xt3 trim3 ts3 tsb3 vdd vss phdrv_trim

.ends phdrv
