.subckt model_pfd refd fbkd dz_en wide_clr upd dnd wided vdd vss

ain [dz_en wide_clr] [dz clear] control_in
aone high pull_up
azero low pull_down

* tri-state pfd with a delay in its reset path
aup high refd low reset upraw upn flop
adn high fbkd low reset dnraw dnn flop
aboth [upraw dnraw] both both_and
areset both reset reset_delay

* a difference pulse passes while it is longer than the dead zone, or always with dz_en low
adifference [upraw dnraw] difference difference_xor
adelay difference late dead_zone
along [difference late] long long_and
anone dz nodz none_inverter
apass [long nodz] pass pass_or
aupout [upraw pass] upd up_and
adnout [dnraw pass] dnd dn_and

* sticky flag, set by any difference pulse longer than the dead zone whatever dz_en, and
* cleared by a short pulse on either edge of wide_clr
aclear_late clear clear_late clear_delay
aclear_edge [clear clear_late] clear_pulse clear_xor
aflag high long low clear_pulse wided widen flop

.model control_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pull_up d_pullup
.model pull_down d_pulldown
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model both_and d_and(rise_delay=1p fall_delay=1p)
.model reset_delay d_buffer(rise_delay={pfd_reset} fall_delay={pfd_reset})
.model difference_xor d_xor(rise_delay=1p fall_delay=1p)
.model dead_zone d_buffer(rise_delay={dead_zone} fall_delay={dead_zone})
.model long_and d_and(rise_delay=1p fall_delay=1p)
.model none_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model clear_delay d_buffer(rise_delay=20p fall_delay=20p)
.model clear_xor d_xor(rise_delay=1p fall_delay=1p)
.model pass_or d_or(rise_delay=1p fall_delay=1p)
.model up_and d_and(rise_delay=1p fall_delay=1p)
.model dn_and d_and(rise_delay=1p fall_delay=1p)
.ends model_pfd
