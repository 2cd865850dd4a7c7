* two units of CF and one of CR per integrator, and a dummy
.subckt core oip sip oqp sqp oin sin oqn sqn vss
xa oip sip cap_cmim w=23.09u l=23.09u
xb oip sip cap_cmim w=23.09u l=23.09u
xc oqp sqp cap_cmim w=23.09u l=23.09u
xd oqp sqp cap_cmim w=23.09u l=23.09u
xe oin sin cap_cmim w=23.09u l=23.09u
xf oin sin cap_cmim w=23.09u l=23.09u
xg oqn sqn cap_cmim w=23.09u l=23.09u
xh oqn sqn cap_cmim w=23.09u l=23.09u
xr0 top0 bot0 cap_cmim w=23.09u l=23.09u
xr1 top1 bot1 cap_cmim w=23.09u l=23.09u
xr2 top2 bot2 cap_cmim w=23.09u l=23.09u
xr3 top3 bot3 cap_cmim w=23.09u l=23.09u
xdummy vss vss cap_cmim w=23.09u l=23.09u
.ends core
