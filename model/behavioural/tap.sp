.subckt tap in out vdd vss
bout out vss v={vdd/2*(1-tanh(20*(v(in)/vdd-0.5)))}
.ends tap
