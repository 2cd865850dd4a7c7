gm local loop gain by double injection
* supplies and stimulus
vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 10u
iibref ibref vss 10u
vcm cm 0 {2*vdd/3}
vctl vctl 0 {0.5*vdd}
rsp cm ifp 50
rsn cm ifn 50

* transconductor with its local loops opened at its sense pins
xdut ifp ifn outp outn vctl ib xp xn sensep sensen vdd vss gm

* the same block with its loops closed, as in the sampler, to show the
* opening does not move the operating point
xref ifp ifn refp refn vctl ibref refxp refxn refxp refxn vdd vss gm
xswrp refp vdd sump vss sg13_lv_nmos w=20u l=0.13u ng=4
xswrn refn vdd sumn vss sg13_lv_nmos w=20u l=0.13u ng=4

* probes at the amplifier inputs
vinjp sensep xp dc 0 ac 0
iinjp 0 xp dc 0 ac 0
vinjn sensen xn dc 0 ac 0
iinjn 0 xn dc 0 ac 0

* on steering switches into held summing nodes
xswp outp vdd sump vss sg13_lv_nmos w=20u l=0.13u ng=4
xswn outn vdd sumn vss sg13_lv_nmos w=20u l=0.13u ng=4
vsump sump 0 {vdd/3}
vsumn sumn 0 {vdd/3}

.control
* record the operating point of both builds
op
print v(xp) v(xn) v(refxp) v(refxn) > loop_op.txt

* side p, voltage then current injection
alter vinjp acmag=1
ac dec 40 1e5 1e11
wrdata loop_p_voltage.txt v(xp) v(sensep)
alter vinjp acmag=0
alter iinjp acmag=1
ac dec 40 1e5 1e11
wrdata loop_p_current.txt i(vinjp)
alter iinjp acmag=0

* side n, voltage then current injection
alter vinjn acmag=1
ac dec 40 1e5 1e11
wrdata loop_n_voltage.txt v(xn) v(sensen)
alter vinjn acmag=0
alter iinjn acmag=1
ac dec 40 1e5 1e11
wrdata loop_n_current.txt i(vinjn)
.endc
.end
