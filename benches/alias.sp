* alias bench: window charges of the wanted tone and its alias, rotation held

.param vcm_in={2*vdd/3}
.param wanted_hz=50.0875e6
.param alias_hz=56.3375e6
.param amplitude=0.1
.param start=20n
.param window=160n
.param tone_on=340n
.param edge=50p
.param q_stretch=0
.param supply_from={vdd}
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=1
.param stop={tone_on + 4*window + 3n}

* wanted tone for two windows, then the alias for two
Vwanted weight_wanted 0 PWL(0 0 {tone_on-10p} 0 {tone_on+10p} 1 {tone_on+2*window-10p} 1 {tone_on+2*window+10p} 0)
Valias weight_alias 0 PWL(0 0 {tone_on+2*window-10p} 0 {tone_on+2*window+10p} 1)
Bifp ifp_src 0 V = vcm_in + amplitude/2*(v(weight_wanted)*cos(2*pi*wanted_hz*time) + v(weight_alias)*cos(2*pi*alias_hz*time))
Bifn ifn_src 0 V = vcm_in - amplitude/2*(v(weight_wanted)*cos(2*pi*wanted_hz*time) + v(weight_alias)*cos(2*pi*alias_hz*time))
Rifp ifp_src ifp 50
Rifn ifn_src ifn 50

.include $ROOT/benches/held.inc
.include $ROOT/benches/settled.inc
.include $ROOT/benches/drive.inc
* The phase generator's XSPICE devices lower trtol to 1 unless xtrtol sets it.
* 7, the value of the analog benches, cut the CPU of the clocked decks by 35 to 43 %
* and moved their figures at tt by less than the design notes allow (CPU time).
.options method=gear xtrtol=7
.csparam tstop={stop}

.control
save v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn)
tran 0.25n $&tstop
linearize v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn)
wrdata alias.dat v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn)
.endc
.end
