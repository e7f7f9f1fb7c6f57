* frozen copy of model/behavioural/phase_buffer_fitted.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt phase_buffer in out vdd vss

* switches at the middle of the fitted ring's swing, as the transistor buffer does; vdd/2 lies
* below the ring's low level at ff, where the footer sits near 0.38 V
bout out vss v={vdd/2*(1+tanh(20*(v(in)-(ring_low+ring_high)/2)/vdd))}
cline out vss {2f*wire}
.ends phase_buffer
