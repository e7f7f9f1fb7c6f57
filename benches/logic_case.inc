* case parameters of the logic bench, lock from sequencer start, the count register read
.param fscale=1 kscale=1 kss=0.0585u jitter_span=0 slips=0
.csparam tstop=3.5e-6
.csparam maxstep=5p
.csparam ring_shift=0
.csparam ring_shift_time=0
.csparam ring_shift_gated=0
vaddr3 a3 0 0
vaddr2 a2 0 0.7
vaddr1 a1 0 0
vaddr0 a0 0 0.7
vdata7 w7 0 0
vdata6 w6 0 0
vdata5 w5 0 0
vdata4 w4 0 0
vdata3 w3 0 0
vdata2 w2 0 0
vdata1 w1 0 0
vdata0 w0 0 0
vwe we 0 0
vinject inject 0 0
