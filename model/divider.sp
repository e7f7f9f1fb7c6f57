.subckt model_divider in fbk8d fbkd vdd vss

* the bridge adds up to one time step of jitter to the ring edge, well inside the dead zone
ain [in] [clock] ring_in
adivide8 clock fbk8d divide8

* fbk toggles on the falling edge of fbk8, as in the transistor divider, so that the logic
* counts fbk8 edges half a reference period away from the pfd's edge
ainvert fbk8d fbk8n fbk8_inverter
adivide2 fbk8n fbkd divide2

.model ring_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divide8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay={divider_delay - 2p} fall_delay={divider_delay - 2p})
.model fbk8_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model divide2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
.ends model_divider
