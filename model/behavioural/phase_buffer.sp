.subckt phase_buffer in out vdd vss
bout out vss v={vdd/2*(1+tanh(20*(v(in)/vdd-0.5)))}
cline out vss {2f*wire}
.ends phase_buffer
