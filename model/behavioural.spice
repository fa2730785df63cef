* Behavioural phase detector and pump for the loop model
*
* The flops, reset gate and bridges are XSPICE, so every edge is an event. The
* bridges switch at half the deck's vdd parameter, which every deck defines.

* phase detector, up and dn as levels from 0 to 1, gated by cp_en
.subckt furrow_detector vdd vss ref_in div cp_en up_level dn_level reset_s=0.7n delay_s=0.3n

* Each pump edge lands at its flop's edge plus the bridges' delays and half the
* ramp, so the flop takes what is left of delay_s and the gate what is left of reset_s.
.param bridge_s=5p
.param ramp_s=40p
.param clock_s={max(delay_s - bridge_s - ramp_s / 2 - 1p, 1p)}
.param gate_s={max(reset_s - 2p, 1p)}

* inputs
ain [ref_in div cp_en] [ref_d div_d en_d] detector_in
.model detector_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={bridge_s} fall_delay={bridge_s})
ahigh high_d detector_high
.model detector_high d_pullup(load=1f)

* flops and reset
aup high_d ref_d null reset_d up_d null detector_flop
adn high_d div_d null reset_d dn_d null detector_flop
.model detector_flop d_dff(clk_delay={clock_s} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
+ ic=0 data_load=1f clk_load=1f set_load=1f reset_load=1f)
areset [up_d dn_d] reset_d detector_and
.model detector_and d_and(rise_delay={gate_s} fall_delay=10p input_load=1f)

* enable
aupen [up_d en_d] up_on detector_gate
adnen [dn_d en_d] dn_on detector_gate
.model detector_gate d_and(rise_delay=1p fall_delay=1p input_load=1f)
aout [up_on dn_on] [up_level dn_level] detector_out
.model detector_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise={ramp_s} t_fall={ramp_s})
.ends

* phase detector and pump at fixed currents
.subckt furrow_front vdd vss ref_in div cp_en vctrl i_up=8u i_down=8u reset_s=0.7n delay_s=0.3n
xdetector vdd vss ref_in div cp_en up_level dn_level furrow_detector reset_s={reset_s} delay_s={delay_s}

* The currents fall to zero at the rails, so a runaway start stops there.
bup vss vctrl i={i_up} * v(up_level) * min(max((v(vdd) - v(vctrl)) / 0.2, 0), 1)
bdn vctrl vss i={i_down} * v(dn_level) * min(max((v(vctrl) - v(vss)) / 0.2, 0), 1)
.ends

* Phase detector and pump whose currents follow the code on c0 to c5, each side a
* line through the measured currents (amperes at code 0 and per code).
.subckt furrow_front_coded vdd vss ref_in div cp_en c0 c1 c2 c3 c4 c5 vctrl
+ up_zero=0 up_step=0.5u down_zero=0 down_step=0.5u reset_s=0.7n delay_s=0.3n
xdetector vdd vss ref_in div cp_en up_level dn_level furrow_detector reset_s={reset_s} delay_s={delay_s}
bcode code vss v=(v(c0) > v(vdd) / 2) + 2 * (v(c1) > v(vdd) / 2) + 4 * (v(c2) > v(vdd) / 2)
+ + 8 * (v(c3) > v(vdd) / 2) + 16 * (v(c4) > v(vdd) / 2) + 32 * (v(c5) > v(vdd) / 2)
bup vss vctrl i=({up_zero} + {up_step} * v(code)) * v(up_level) * min(max((v(vdd) - v(vctrl)) / 0.2, 0), 1)
bdn vctrl vss i=({down_zero} + {down_step} * v(code)) * v(dn_level) * min(max((v(vctrl) - v(vss)) / 0.2, 0), 1)
.ends
