* sampler bench: whole sampler from the supply ramp

.param vcm_in={2*vdd/3}
.param tone_hz=50.0875e6
.param tone_phase=0
.param amplitude=0.1
.param start=100n
.param window=160n
.param windows=34
.param edge=50p
.param q_stretch=0
.param supply_from=0
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=1
.param stop={start + windows*window + 2n}

* IF input through 50 ohm
Vifp ifp_src 0 SIN({vcm_in} {amplitude/2} {tone_hz} 0 0 {tone_phase})
Vifn ifn_src 0 SIN({vcm_in} {-amplitude/2} {tone_hz} 0 0 {tone_phase})
Rifp ifp_src ifp 50
Rifn ifn_src ifn 50

* rotation state, one-hot, advancing at every window boundary
Vrot0 rot0_src 0 PULSE({vdd} 0 {start+window} {edge} {edge} {3*window-edge} {4*window})
Vrot1 rot1_src 0 PULSE(0 {vdd} {start+window} {edge} {edge} {window-edge} {4*window})
Vrot2 rot2_src 0 PULSE(0 {vdd} {start+2*window} {edge} {edge} {window-edge} {4*window})
Vrot3 rot3_src 0 PULSE(0 {vdd} {start+3*window} {edge} {edge} {window-edge} {4*window})
Rrot0 rot0_src rot_in0 100
Rrot1 rot1_src rot_in1 100
Rrot2 rot2_src rot_in2 100
Rrot3 rot3_src rot_in3 100

.include $ROOT/benches/drive.inc
.options method=gear
.csparam tstop={stop}
.csparam supply_v={vdd}

.control
save v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(ifp) v(ifn) i(Vsupply)
tran 0.25n $&tstop uic
let power_from = tstop - 2u
let power_to = tstop - 2n
meas tran supply_current avg i(Vsupply) from=$&power_from to=$&power_to
let power_mw = -supply_current*supply_v*1e3
print power_mw
linearize v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(ifp) v(ifn)
wrdata sampler.dat v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(ifp) v(ifn)
.endc
.end
