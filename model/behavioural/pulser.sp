.subckt pulser ref samp sampb pulse pulseb vdd vss
.param width=400p lead=30p
aref [ref] [refd] to_digital
ainvert refd refn inverter
alead refd refl delay_lead
awidth refl refw delay_width
aend refw refwn inverter
apulse [refl refwn] pulsed and
apulseb pulsed pulsedb inverter
aout [refn refd pulsed pulsedb] [samp sampb pulse pulseb] to_analog
.model to_digital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model delay_lead d_buffer(rise_delay={lead} fall_delay={lead})
.model delay_width d_buffer(rise_delay={width} fall_delay={width})
.ends pulser
