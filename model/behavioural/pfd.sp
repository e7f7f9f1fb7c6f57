.subckt pfd ref fbk dz_en wide_clr up dn wide vdd vss
.param deadzone=300p
ain [ref fbk dz_en wide_clr] [refd fbkd dzd clrd] to_digital
aone high pullup
azero low pulldown
aup high refd low reset upraw upn flop
adn high fbkd low reset dnraw dnn flop
aboth [upraw dnraw] both and
areset both reset reset_delay
adiff [upraw dnraw] diff xor
adelay diff diffd delay_dz
along [diff diffd] long and
adzn dzd dzn inverter
apass [long dzn] pass or
aupo [upraw pass] upo and
adno [dnraw pass] dno and
aflag high long low clrd wided widen flop
aout [upo dno wided] [up dn wide] to_analog
.model to_digital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model pullup d_pullup
.model pulldown d_pulldown
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model xor d_xor(rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model reset_delay d_buffer(rise_delay=30p fall_delay=5p)
.model delay_dz d_buffer(rise_delay={deadzone} fall_delay={deadzone})
.ends pfd
