.subckt model_cp upd dnd fll_en vctrl vdd vss

aout [upd dnd] [up dn] pump_out
.model pump_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

* up sources icp_up into vctrl and dn sinks icp_dn, both only while fll_en is high
bpump vss vctrl i={(icp_up * v(up) - icp_dn * v(dn)) * (v(fll_en) > vdd/2 ? 1 : 0) * headroom(v(vctrl), vdd)}
.func headroom(v, s) {0.5 * (tanh((v - 0.05) / 0.02) + tanh((s - 0.05 - v) / 0.02))}
.ends model_cp
