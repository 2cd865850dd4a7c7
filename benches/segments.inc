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

* rotation enabled up to hold_at, so that it stops in state 0
Vrot_en rot_en 0 PWL(0 {vdd} {t_hold+2.5n} {vdd} {t_hold+2.5n+edge} 0)
