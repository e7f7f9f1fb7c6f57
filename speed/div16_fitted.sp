* frozen copy of model/behavioural/div16_fitted.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt div16 in fbk8 fbk vdd vss

* divider_delay is a .param of benches/settle.sp, set by benches/loop.py so that fbk rises as
* late after its input edge as in the transistor divider at the corner; the bridges add 1 ps
* and half of their 10 ps output edge
ain [in] [ind] to_digital
adiv8 ind d8 divide8
adiv16 ind d16 divide16
aout [d8 d16] [fbk8 fbk] to_analog
.model to_digital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model divide8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay={divider_delay - 6p} fall_delay={divider_delay - 6p})
.model divide16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay={divider_delay - 6p} fall_delay={divider_delay - 6p})
.ends div16
