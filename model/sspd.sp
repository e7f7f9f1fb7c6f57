.subckt model_sspd inp inn trackd vsp vsn vdd vss

* sampling clock, high while tracking
aclock [trackd] [track] clock_out
.model clock_out dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)

* the switches open on the falling edge of track and hold the ring's ramp until the next
* reference edge; ron c is 0.5 ps, so the tracked value lags the ramp by that much
sp inp vsp track vss track_switch
sn inn vsn track vss track_switch
choldp vsp vss 5f
choldn vsn vss 5f
.model track_switch sw vt={vdd/2} vh=0 ron=100 roff=1e15
.ends model_sspd
