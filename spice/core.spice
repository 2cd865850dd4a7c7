* core

* One steering switch: a 185 LSB main part in five equal pieces and binary
* slices of 1, 2, 4 and 8 LSB. Every path is a phase device in series with a
* select device, so the current divides by device count alone. One LSB is a
* single 0.15 um finger of each device.
.subckt core_steer in out dump g s0 s1 s2 s3 d0 d1 d2 d3 vdd vss
* main part
xmp0 in g m0 vss sg13_lv_nmos w=5.55u l=0.25u ng=37 ; 37 fingers of 0.15u, short L keeps the gate load low
xms0 m0 vdd out vss sg13_lv_nmos w=5.55u l=2u ng=37 ; 37 fingers, long L sets 70k per LSB path
xmp1 in g m1 vss sg13_lv_nmos w=5.55u l=0.25u ng=37 ; 37 fingers of 0.15u, short L keeps the gate load low
xms1 m1 vdd out vss sg13_lv_nmos w=5.55u l=2u ng=37 ; 37 fingers, long L sets 70k per LSB path
xmp2 in g m2 vss sg13_lv_nmos w=5.55u l=0.25u ng=37 ; 37 fingers of 0.15u, short L keeps the gate load low
xms2 m2 vdd out vss sg13_lv_nmos w=5.55u l=2u ng=37 ; 37 fingers, long L sets 70k per LSB path
xmp3 in g m3 vss sg13_lv_nmos w=5.55u l=0.25u ng=37 ; 37 fingers of 0.15u, short L keeps the gate load low
xms3 m3 vdd out vss sg13_lv_nmos w=5.55u l=2u ng=37 ; 37 fingers, long L sets 70k per LSB path
xmp4 in g m4 vss sg13_lv_nmos w=5.55u l=0.25u ng=37 ; 37 fingers of 0.15u, short L keeps the gate load low
xms4 m4 vdd out vss sg13_lv_nmos w=5.55u l=2u ng=37 ; 37 fingers, long L sets 70k per LSB path

* trim slices
xtp0 in g t0 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 ; 1 LSB phase, as main
xts0 t0 s0 out vss sg13_lv_nmos w=0.15u l=2u ng=1 ; 1 LSB select to the integrator, as main
xtd0 t0 d0 dump vss sg13_lv_nmos w=0.15u l=2u ng=1 ; 1 LSB select to the dump, as main
xtp1 in g t1 vss sg13_lv_nmos w=0.3u l=0.25u ng=2 ; 2 LSB phase, as main
xts1 t1 s1 out vss sg13_lv_nmos w=0.3u l=2u ng=2 ; 2 LSB select to the integrator, as main
xtd1 t1 d1 dump vss sg13_lv_nmos w=0.3u l=2u ng=2 ; 2 LSB select to the dump, as main
xtp2 in g t2 vss sg13_lv_nmos w=0.6u l=0.25u ng=4 ; 4 LSB phase, as main
xts2 t2 s2 out vss sg13_lv_nmos w=0.6u l=2u ng=4 ; 4 LSB select to the integrator, as main
xtd2 t2 d2 dump vss sg13_lv_nmos w=0.6u l=2u ng=4 ; 4 LSB select to the dump, as main
xtp3 in g t3 vss sg13_lv_nmos w=1.2u l=0.25u ng=8 ; 8 LSB phase, as main
xts3 t3 s3 out vss sg13_lv_nmos w=1.2u l=2u ng=8 ; 8 LSB select to the integrator, as main
xtd3 t3 d3 dump vss sg13_lv_nmos w=1.2u l=2u ng=8 ; 8 LSB select to the dump, as main
.ends core_steer

* Transmission gate of a rotating capacitor plate. Long channels avoid the
* mid-supply dead band at the slow corner.
.subckt core_tg a b on off vdd vss
xn a on b vss sg13_lv_nmos w=8u l=0.5u ng=4 ; L 0.5 for low Vth, W for 2k worst case at slow
xp a off b vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; twice the NMOS width, flattest Ron over 0.18 to 0.9 V
.ends core_tg

.subckt core outp outn vgnd sip sqp sin sqn oip oqp oin oqn g0 g1 g2 g3 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3 rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 vdd vss

* steering switches, I selects fixed at code 8
xsw0p outp sip vgnd g0 vss vss vss vdd vdd vdd vdd vss vdd vss core_steer
xsw0n outn sin vgnd g0 vss vss vss vdd vdd vdd vdd vss vdd vss core_steer
xsw1p outp sqp vgnd g1 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3 vdd vss core_steer
xsw1n outn sqn vgnd g1 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3 vdd vss core_steer
xsw2p outp sin vgnd g2 vss vss vss vdd vdd vdd vdd vss vdd vss core_steer
xsw2n outn sip vgnd g2 vss vss vss vdd vdd vdd vdd vss vdd vss core_steer
xsw3p outp sqn vgnd g3 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3 vdd vss core_steer
xsw3n outn sqp vgnd g3 ts0 ts1 ts2 ts3 tsb0 tsb1 tsb2 tsb3 vdd vss core_steer

* feedback capacitor of ip
xcfip0 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip1 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip2 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip3 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip4 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip5 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip6 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip7 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip8 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip9 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip10 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip11 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip12 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip13 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip14 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip15 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip16 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip17 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip18 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip19 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip20 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip21 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip22 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip23 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip24 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip25 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip26 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip27 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip28 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip29 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip30 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip31 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip32 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfip33 oip sip cap_cmim w=23.09u l=23.09u ; unit 0.8 pF

* feedback capacitor of qp
xcfqp0 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp1 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp2 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp3 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp4 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp5 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp6 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp7 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp8 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp9 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp10 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp11 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp12 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp13 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp14 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp15 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp16 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp17 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp18 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp19 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp20 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp21 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp22 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp23 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp24 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp25 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp26 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp27 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp28 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp29 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp30 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp31 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp32 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqp33 oqp sqp cap_cmim w=23.09u l=23.09u ; unit 0.8 pF

* feedback capacitor of in
xcfin0 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin1 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin2 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin3 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin4 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin5 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin6 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin7 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin8 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin9 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin10 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin11 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin12 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin13 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin14 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin15 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin16 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin17 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin18 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin19 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin20 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin21 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin22 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin23 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin24 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin25 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin26 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin27 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin28 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin29 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin30 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin31 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin32 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfin33 oin sin cap_cmim w=23.09u l=23.09u ; unit 0.8 pF

* feedback capacitor of qn
xcfqn0 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn1 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn2 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn3 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn4 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn5 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn6 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn7 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn8 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn9 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn10 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn11 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn12 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn13 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn14 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn15 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn16 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn17 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn18 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn19 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn20 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn21 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn22 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn23 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn24 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn25 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn26 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn27 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn28 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn29 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn30 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn31 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn32 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcfqn33 oqn sqn cap_cmim w=23.09u l=23.09u ; unit 0.8 pF

* rotating capacitor 0
xcr00 top0 bot0 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcr01 top0 bot0 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcr02 top0 bot0 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xtgt00 top0 oip rot0 rotb0 vdd vss core_tg
xtgb00 bot0 sip rot0 rotb0 vdd vss core_tg
xtgt01 top0 oqn rot1 rotb1 vdd vss core_tg
xtgb01 bot0 sqn rot1 rotb1 vdd vss core_tg
xtgt02 top0 oin rot2 rotb2 vdd vss core_tg
xtgb02 bot0 sin rot2 rotb2 vdd vss core_tg
xtgt03 top0 oqp rot3 rotb3 vdd vss core_tg
xtgb03 bot0 sqp rot3 rotb3 vdd vss core_tg

* rotating capacitor 1
xcr10 top1 bot1 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcr11 top1 bot1 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcr12 top1 bot1 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xtgt10 top1 oqn rot0 rotb0 vdd vss core_tg
xtgb10 bot1 sqn rot0 rotb0 vdd vss core_tg
xtgt11 top1 oin rot1 rotb1 vdd vss core_tg
xtgb11 bot1 sin rot1 rotb1 vdd vss core_tg
xtgt12 top1 oqp rot2 rotb2 vdd vss core_tg
xtgb12 bot1 sqp rot2 rotb2 vdd vss core_tg
xtgt13 top1 oip rot3 rotb3 vdd vss core_tg
xtgb13 bot1 sip rot3 rotb3 vdd vss core_tg

* rotating capacitor 2
xcr20 top2 bot2 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcr21 top2 bot2 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcr22 top2 bot2 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xtgt20 top2 oin rot0 rotb0 vdd vss core_tg
xtgb20 bot2 sin rot0 rotb0 vdd vss core_tg
xtgt21 top2 oqp rot1 rotb1 vdd vss core_tg
xtgb21 bot2 sqp rot1 rotb1 vdd vss core_tg
xtgt22 top2 oip rot2 rotb2 vdd vss core_tg
xtgb22 bot2 sip rot2 rotb2 vdd vss core_tg
xtgt23 top2 oqn rot3 rotb3 vdd vss core_tg
xtgb23 bot2 sqn rot3 rotb3 vdd vss core_tg

* rotating capacitor 3
xcr30 top3 bot3 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcr31 top3 bot3 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xcr32 top3 bot3 cap_cmim w=23.09u l=23.09u ; unit 0.8 pF
xtgt30 top3 oqp rot0 rotb0 vdd vss core_tg
xtgb30 bot3 sqp rot0 rotb0 vdd vss core_tg
xtgt31 top3 oip rot1 rotb1 vdd vss core_tg
xtgb31 bot3 sip rot1 rotb1 vdd vss core_tg
xtgt32 top3 oqn rot2 rotb2 vdd vss core_tg
xtgb32 bot3 sqn rot2 rotb2 vdd vss core_tg
xtgt33 top3 oin rot3 rotb3 vdd vss core_tg
xtgb33 bot3 sin rot3 rotb3 vdd vss core_tg

* estimated wire loads
xwg0 g0 vss cparasitic c=30f ; 150 um of Metal2 across the switch rows at 0.2 fF/um
xwg1 g1 vss cparasitic c=30f ; 150 um of Metal2 across the switch rows at 0.2 fF/um
xwg2 g2 vss cparasitic c=30f ; 150 um of Metal2 across the switch rows at 0.2 fF/um
xwg3 g3 vss cparasitic c=30f ; 150 um of Metal2 across the switch rows at 0.2 fF/um
xwoutp outp vss cparasitic c=40f ; 200 um from the transconductor at 0.2 fF/um
xwoutn outn vss cparasitic c=40f ; 200 um from the transconductor at 0.2 fF/um
xwsip sip vss cparasitic c=180f ; 34 bottom plates at 4 fF and 200 um of wire
xwsqp sqp vss cparasitic c=180f ; 34 bottom plates at 4 fF and 200 um of wire
xwsin sin vss cparasitic c=180f ; 34 bottom plates at 4 fF and 200 um of wire
xwsqn sqn vss cparasitic c=180f ; 34 bottom plates at 4 fF and 200 um of wire
xwoip oip vss cparasitic c=60f ; 300 um to the opamp and the averaging resistors
xwoqp oqp vss cparasitic c=60f ; 300 um to the opamp and the averaging resistors
xwoin oin vss cparasitic c=60f ; 300 um to the opamp and the averaging resistors
xwoqn oqn vss cparasitic c=60f ; 300 um to the opamp and the averaging resistors
xwrot0 rot0 vss cparasitic c=60f ; 300 um along the rotation switches
xwrot1 rot1 vss cparasitic c=60f ; 300 um along the rotation switches
xwrot2 rot2 vss cparasitic c=60f ; 300 um along the rotation switches
xwrot3 rot3 vss cparasitic c=60f ; 300 um along the rotation switches
xwrotb0 rotb0 vss cparasitic c=60f ; 300 um along the rotation switches
xwrotb1 rotb1 vss cparasitic c=60f ; 300 um along the rotation switches
xwrotb2 rotb2 vss cparasitic c=60f ; 300 um along the rotation switches
xwrotb3 rotb3 vss cparasitic c=60f ; 300 um along the rotation switches
xwbot0 bot0 vss cparasitic c=30f ; 3 bottom plates and 50 um of wire
xwbot1 bot1 vss cparasitic c=30f ; 3 bottom plates and 50 um of wire
xwbot2 bot2 vss cparasitic c=30f ; 3 bottom plates and 50 um of wire
xwbot3 bot3 vss cparasitic c=30f ; 3 bottom plates and 50 um of wire
xwtop0 top0 vss cparasitic c=10f ; 50 um of wire
xwtop1 top1 vss cparasitic c=10f ; 50 um of wire
xwtop2 top2 vss cparasitic c=10f ; 50 um of wire
xwtop3 top3 vss cparasitic c=10f ; 50 um of wire
xwts0 ts0 vss cparasitic c=20f ; 100 um of static select line
xwts1 ts1 vss cparasitic c=20f ; 100 um of static select line
xwts2 ts2 vss cparasitic c=20f ; 100 um of static select line
xwts3 ts3 vss cparasitic c=20f ; 100 um of static select line
xwtsb0 tsb0 vss cparasitic c=20f ; 100 um of static select line
xwtsb1 tsb1 vss cparasitic c=20f ; 100 um of static select line
xwtsb2 tsb2 vss cparasitic c=20f ; 100 um of static select line
xwtsb3 tsb3 vss cparasitic c=20f ; 100 um of static select line

.ends core
