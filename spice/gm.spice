* gm transconductor
* The held nodes xp, xn and the local amplifiers' sense inputs sensep, sensen
* are ports, joined outside the cell, so that a bench can open the local loop
* at pins of the whole (drawn) cell.

.subckt gm ifp ifn outp outn vctl ib xp xn sensep sensen vdd vss
xbias ib vref vbn vbt vdd vss gm_bias
xsidep ifp outp sensep xp vref vbn vbt vctl vdd vss gm_side
xsiden ifn outn sensen xn vref vbn vbt vctl vdd vss gm_side
.ends gm

.subckt gm_bias ib vref vbn vbt vdd vss
* reference levels
* The upper tap sits 1.4 % above two thirds of the supply to cancel the
* systematic offset of the side amplifiers, so x lands on two thirds.
xrv1 vdd vref vss rhigh w=0.5u l=32.28u      ; 96 kohm, 4 uA divider, tap raised for amplifier offset
xrv2 vref third vss rhigh w=0.5u l=35.15u    ; 104 kohm
xrv3 third vss vss rhigh w=0.5u l=33.7u      ; 100 kohm, third = vdd/3
xcv vref vss cap_cmim w=18.26u l=18.26u      ; 0.5 pF, divider noise pole near 2 MHz

* mirrors from the 10 uA sink
xmpd ib ib vdd vdd sg13_lv_pmos w=3.97u l=0.5u     ; gm/ID 10, keeps ib near 0.5 V at slow for the sink
xmpt vbt ib vdd vdd sg13_lv_pmos w=3.97u l=0.5u    ; 1:1 copy of the diode
xmtd vbt vbt vss vss sg13_lv_nmos w=1.62u l=0.5u   ; gm/ID 12, Vdsat 0.15 V for tails near 0.2 V

* sink bias from a replica
* rrep holds two thirds of the supply as the top resistors do, so the
* sinks follow their current over supply, temperature and corner.
xrrep1 vdd rep1 vss rppd w=1u l=30.68u            ; 40 kohm, 2.5 x top resistor, 20 uA, from five
xrrep2 rep1 rep2 vss rppd w=1u l=30.68u           ; of the top resistor's units, so the ratio holds
xrrep3 rep2 rep3 vss rppd w=1u l=30.68u           ; over the ends' resistance too
xrrep4 rep3 rep4 vss rppd w=1u l=30.68u           ; same unit
xrrep5 rep4 rep vss rppd w=1u l=30.68u            ; same unit
xmr rep vbn vss vss sg13_lv_nmos w=0.56u l=1u m=2  ; same unit and Vds as the output sink
xmrt rtail ib vdd vdd sg13_lv_pmos w=3.97u l=0.5u  ; 10 uA tail, copy of the diode
xmr1 rdiode rep rtail vdd sg13_lv_pmos w=17u l=1u ng=4  ; gm/ID 18, weak inversion for tail headroom at vdd/3
xmr2 vbn third rtail vdd sg13_lv_pmos w=17u l=1u ng=4   ; matched to xmr1, four fingers to keep the row low
xmr3 rdiode rdiode vss vss sg13_lv_nmos w=1.75u l=2u   ; long L for gain, loop offset under 6 mV
xmr4 vbn rdiode vss vss sg13_lv_nmos w=1.75u l=2u      ; matched to xmr3
xcn vbn vss cap_cmim w=26u l=26u                   ; 1 pF, dominant pole of the replica loop
.ends gm_bias

.subckt gm_side in out sense x vref vbn vbt vctl vdd vss
xrin1 in mid vss rppd w=1u l=10.59u               ; 5.6 kohm in two, sets 14 dB of conversion gain at tt;
xrin2 mid x vss rppd w=1u l=10.59u                ; halves interleave with the other side's
xrtop1 vdd top vss rppd w=1u l=30.68u             ; 16 kohm in two units, 25 uA at vdd/3,
xrtop2 top x vss rppd w=1u l=30.68u               ; quieter than a PMOS source
xmcg out gate x x sg13_lv_pmos w=38u l=0.25u ng=8  ; gm/ID 20, low Vsg keeps gate above 0.2 V at slow

* amplifier holding x at vref
xma1 amp sense tail vss sg13_lv_nmos w=38.4u l=0.25u ng=8  ; gm/ID 17 at 120 uA, noise at x
xma2 mir vref tail vss sg13_lv_nmos w=38.4u l=0.25u ng=8   ; matched to xma1
xmp1 mir mir vdd vdd sg13_lv_pmos w=24.8u l=0.25u ng=4     ; gm/ID 10, mirror pole above 2 GHz
xmp2 amp mir vdd vdd sg13_lv_pmos w=24.8u l=0.25u ng=4     ; matched to xmp1
xmt tail vbt vss vss sg13_lv_nmos w=1.62u l=0.5u m=24      ; 240 uA, 24 x bias unit
xcc amp vss cap_cmim w=11u l=11u                           ; 180 fF, loop crossover near 530 MHz

* level shift to the cascode gate
xmf vdd amp gate vss sg13_lv_nmos w=3u l=0.25u       ; gm/ID 12 at 30 uA, follower pole above 1 GHz
xmfs gate vbt vss vss sg13_lv_nmos w=1.62u l=0.5u m=3 ; 30 uA, Vdsat 0.14 V at slow

* output sinks
xmbot out vbn vss vss sg13_lv_nmos w=0.56u l=1u m=2  ; gm/ID 6, 20 uA, Vdsat 0.23 V at slow, low gm for noise
xmctl out vctl vss vss sg13_lv_nmos w=0.28u l=1u     ; 5 uA near vctl 0.6 V, about 30 uS of control
.ends gm_side
