* sampler drive: supply, bias, clocks, trim and load

* supply and bias current, ramped from supply_from
Vsupply supply 0 PWL(0 {supply_from} 20n {supply_from} 70n {vdd})
Rsupply supply vdd 0.1
Vbench bench 0 PWL(0 {supply_from} 20n {supply_from} 70n {vdd})
Ibias bench ibias_src PWL(0 {10u*supply_from/vdd} 20n {10u*supply_from/vdd} 70n 10u)
Rbias ibias_src ibias 1k

* phases, one-hot, 5 ns each, crossing at half supply
* q_stretch lengthens both Q phases at each end by half its value, for the trim test
Vph0 ph0_src 0 PULSE(0 {vdd} {start} {edge} {edge} {5n-edge} 20n)
Vph1 ph1_src 0 PULSE(0 {vdd} {start+5n-q_stretch/2} {edge} {edge} {5n-edge+q_stretch} 20n)
Vph2 ph2_src 0 PULSE(0 {vdd} {start+10n} {edge} {edge} {5n-edge} 20n)
Vph3 ph3_src 0 PULSE(0 {vdd} {start+15n-q_stretch/2} {edge} {edge} {5n-edge+q_stretch} 20n)
Rph0 ph0_src ph0 100
Rph1 ph1_src ph1 100
Rph2 ph2_src ph2 100
Rph3 ph3_src ph3 100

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
