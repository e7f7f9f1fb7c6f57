.subckt model_sscp vsp vsn pulsed ss_en vctrl vdd vss

* pulse gate
apulse [pulsed] [pulse] pulse_out
.model pulse_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

* i = gm (vsp - vsn) during the pulse, so the mean is Kss = gm Kpd Tp / Tref per radian
bpump vss vctrl i={ss_gm * (v(vsp) - v(vsn)) * v(pulse) * (v(ss_en) > vdd/2 ? 1 : 0) * headroom(v(vctrl), vdd)}
.func headroom(v, s) {0.5 * (tanh((v - 0.05) / 0.02) + tanh((s - 0.05 - v) / 0.02))}
.ends model_sscp
