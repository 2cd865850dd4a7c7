* phase generator through d_cosim

* The logic's outputs cross half supply at start + edge/2, as a source edge
* would. Each output carries t_logic of clock-to-output delay, and q_stretch
* moves both Q phase edges outward by half its value for the trim test.
.param t_logic=100p
.param bridge_delay=1p
.param clock_lead={edge + 2*bridge_delay + t_logic}
.param clock_delay={start - clock_lead - 5n*floor((start - clock_lead)/5n)}

* bench clock and synchronous reset, released mid-cycle before start + 5 ns
Vclk clk_src 0 PULSE(0 {vdd} {clock_delay} {edge} {edge} {2.5n-edge} 5n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 {start+2.5n} 0 {start+2.5n+edge} {vdd})
Rrst rst_src rst_n 50

* levels into the logic
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay})
Alogic_in [clk rst_n rot_en] [clk_d rst_n_d rot_en_d] logic_in

* phase generator in Icarus
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/phasegen.vvp"] delay={bridge_delay}
Alogic [clk_d rst_n_d rot_en_d] [ph0_r ph1_r ph2_r ph3_r rot0_r rot1_r rot2_r rot3_r sync_r] logic_core

* clock-to-output of the registers
.model clock_to_out d_buffer(rise_delay={t_logic} fall_delay={t_logic})
.model clock_to_out_q d_buffer(rise_delay={t_logic-q_stretch/2} fall_delay={t_logic+q_stretch/2})
Aph0 ph0_r ph0_d clock_to_out
Aph1 ph1_r ph1_d clock_to_out_q
Aph2 ph2_r ph2_d clock_to_out
Aph3 ph3_r ph3_d clock_to_out_q
Arot0 rot0_r rot0_d clock_to_out
Arot1 rot1_r rot1_d clock_to_out
Arot2 rot2_r rot2_d clock_to_out
Arot3 rot3_r rot3_d clock_to_out
Async sync_r sync_d clock_to_out

* output levels with real edges; unknown reads low until the first clock
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise={edge} t_fall={edge})
Alogic_out [ph0_d ph1_d ph2_d ph3_d rot0_d rot1_d rot2_d rot3_d sync_d]
+ [ph0_src ph1_src ph2_src ph3_src rot0_src rot1_src rot2_src rot3_src sync] logic_out
