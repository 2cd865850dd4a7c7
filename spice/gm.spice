* gm transconductor

.subckt gm ifp ifn outp outn vctl ib vdd vss
xbias ib vref vbn vbt vdd vss gm_bias
xsidep ifp outp xp xp vref ib vbn vbt vctl vdd vss gm_side
xsiden ifn outn xn xn vref ib vbn vbt vctl vdd vss gm_side
.ends gm

.subckt gm_bias ib vref vbn vbt vdd vss
* input level, two thirds of the supply
xrv1 vdd vref vss rhigh w=0.5u l=33.7u
xrv2 vref vr1 vss rhigh w=0.5u l=33.7u
xrv3 vr1 vss vss rhigh w=0.5u l=33.7u
xcv vref vss cap_cmim w=18.26u l=18.26u

* mirrors from the 10 uA sink
xmpd ib ib vdd vdd sg13_lv_pmos w=2.44u l=2u m=2
xmpn vbn ib vdd vdd sg13_lv_pmos w=2.44u l=2u m=2
xmpt vbt ib vdd vdd sg13_lv_pmos w=2.44u l=2u m=2
xmnd vbn vbn vss vss sg13_lv_nmos w=1.1u l=2u
xmtd vbt vbt vss vss sg13_lv_nmos w=1.62u l=0.5u
.ends gm_bias

.subckt gm_side in out sense x vref vbp vbn vbt vctl vdd vss
xrin in x vss rppd w=1u l=22.94u
xmtop x vbp vdd vdd sg13_lv_pmos w=2.44u l=2u m=5
xmcg out gate x x sg13_lv_pmos w=38u l=0.25u ng=8

* amplifier holding x at vref
xma1 amp sense tail vss sg13_lv_nmos w=19.2u l=0.25u ng=4
xma2 mir vref tail vss sg13_lv_nmos w=19.2u l=0.25u ng=4
xmp1 mir mir vdd vdd sg13_lv_pmos w=12.4u l=0.25u ng=2
xmp2 amp mir vdd vdd sg13_lv_pmos w=12.4u l=0.25u ng=2
xmt tail vbt vss vss sg13_lv_nmos w=1.62u l=0.5u m=12
xcc amp vss cap_cmim w=10u l=10u

* level shift to the cascode gate
xmf vdd amp gate vss sg13_lv_nmos w=3u l=0.25u
xmfs gate vbt vss vss sg13_lv_nmos w=1.62u l=0.5u m=3

* output sinks
xmbot out vbn vss vss sg13_lv_nmos w=1.1u l=2u m=2
xmctl out vctl vss vss sg13_lv_nmos w=0.55u l=2u
.ends gm_side
