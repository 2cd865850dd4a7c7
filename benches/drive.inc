* sampler drive: supply, bias, clocks, trim and load

* supply and bias current, ramped from supply_from
Vsupply supply 0 PWL(0 {supply_from} 20n {supply_from} 70n {vdd})
Rsupply supply vdd 0.1
Vbench bench 0 PWL(0 {supply_from} 20n {supply_from} 70n {vdd})
Ibias bench ibias_src PWL(0 {10u*supply_from/vdd} 20n {10u*supply_from/vdd} 70n 10u)
Rbias ibias_src ibias 1k

* phases and rotation from the phase generator, through 100 ohm
.include $ROOT/benches/phasegen.inc
Rph0 ph0_src ph0 100
Rph1 ph1_src ph1 100
Rph2 ph2_src ph2 100
Rph3 ph3_src ph3 100
Rrot0 rot0_src rot_in0 100
Rrot1 rot1_src rot_in1 100
Rrot2 rot2_src rot_in2 100
Rrot3 rot3_src rot_in3 100

* trim code from the bits
Vtrim0 trim0_src 0 {vdd*trim_bit0}
Vtrim1 trim1_src 0 {vdd*trim_bit1}
Vtrim2 trim2_src 0 {vdd*trim_bit2}
Vtrim3 trim3_src 0 {vdd*trim_bit3}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k

* next-stage load, 1 pF on each output
Xload0 oip 0 cap_cmim w=25.8u l=25.8u
Xload1 oqp 0 cap_cmim w=25.8u l=25.8u
Xload2 oin 0 cap_cmim w=25.8u l=25.8u
Xload3 oqn 0 cap_cmim w=25.8u l=25.8u

Xdut ifp ifn ph0 ph1 ph2 ph3 rot_in0 rot_in1 rot_in2 rot_in3 trim0 trim1 trim2 trim3
+ ibias oip oqp oin oqn vdd 0 sampler

.include $ROOT/spice/sampler.spice
