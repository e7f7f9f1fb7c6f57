.subckt model_divider in fbk8d fbkd vdd vss

* the bridge adds up to one time step of jitter to the ring edge, well inside the dead zone
ain [in] [clock] ring_in
adivide8 clock fbk8d divide8
adivide16 clock fbkd divide16

.model ring_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divide8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay={divider_delay} fall_delay={divider_delay})
.model divide16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay={divider_delay} fall_delay={divider_delay})
.ends model_divider
