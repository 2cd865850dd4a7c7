* tone and rotation segments of the running benches

* derived times
.param hold_at={4*cycles}
.param t_tone={start + tone_from*window}
.param t_free={start + free_from*window}
.param t_hold={start + hold_at*window}
.param stop={t_hold + held_windows*window + 3n}

* IF input through 50 ohm
* The tone runs from tone_from to free_from, stops for the free response, and
* returns at 0, 90, 180 and 270 degrees for two held windows each.
Vcos weight_cos 0 PWL(0 0 {t_tone-10p} 0 {t_tone+10p} 1 {t_free-10p} 1 {t_free+10p} 0
+ {t_hold-10p} 0 {t_hold+10p} 1 {t_hold+2*window-10p} 1 {t_hold+2*window+10p} 0
+ {t_hold+4*window-10p} 0 {t_hold+4*window+10p} -1 {t_hold+6*window-10p} -1 {t_hold+6*window+10p} 0)
Vsin weight_sin 0 PWL(0 0 {t_hold+2*window-10p} 0 {t_hold+2*window+10p} 1
+ {t_hold+4*window-10p} 1 {t_hold+4*window+10p} 0 {t_hold+6*window-10p} 0 {t_hold+6*window+10p} -1)
Bifp ifp_src 0 V = vcm_in + amplitude/2*(v(weight_cos)*cos(2*pi*tone_hz*time) - v(weight_sin)*sin(2*pi*tone_hz*time))
Bifn ifn_src 0 V = vcm_in - amplitude/2*(v(weight_cos)*cos(2*pi*tone_hz*time) - v(weight_sin)*sin(2*pi*tone_hz*time))
Rifp ifp_src ifp 50
Rifn ifn_src ifn 50

* rotation state, one-hot, advancing at every boundary up to hold_at
Vrot0 rot0_src 0 PULSE({vdd} 0 {start+window} {edge} {edge} {3*window-edge} {4*window} {cycles})
Vrot1 rot1_src 0 PULSE(0 {vdd} {start+window} {edge} {edge} {window-edge} {4*window} {cycles})
Vrot2 rot2_src 0 PULSE(0 {vdd} {start+2*window} {edge} {edge} {window-edge} {4*window} {cycles})
Vrot3 rot3_src 0 PULSE(0 {vdd} {start+3*window} {edge} {edge} {window-edge} {4*window} {cycles})
Rrot0 rot0_src rot_in0 100
Rrot1 rot1_src rot_in1 100
Rrot2 rot2_src rot_in2 100
Rrot3 rot3_src rot_in3 100
