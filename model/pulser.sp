.subckt model_pulser ref trackd clockd pulsed vdd vss

* every XSPICE delay is set, because gates and bridges default to 1 ns
aref [ref] [refd] reference_in
aclock refd clockd sample_delay
atrack clockd trackd track_inverter
astart refd startd pulse_delay
astop startd stopd pulse_width
aend stopd stopn end_inverter
apulse [startd stopn] pulsed pulse_and

.model reference_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sample_delay d_buffer(rise_delay={sample_delay} fall_delay={sample_delay})
.model track_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model pulse_delay d_buffer(rise_delay={sample_delay + pulse_delay} fall_delay={sample_delay + pulse_delay})
.model pulse_width d_buffer(rise_delay={pulse_width} fall_delay={pulse_width})
.model end_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model pulse_and d_and(rise_delay=1p fall_delay=1p)
.ends model_pulser
