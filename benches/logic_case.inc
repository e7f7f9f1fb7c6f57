* case parameters of the logic bench, lock from sequencer start
.param fscale=1 kscale=1 kss=0.0585u jitter_span=0
.param addr=5 wdata=0 twrite=1
.csparam tstop=3.5e-6
.csparam maxstep=5p
.csparam ring_shift=0
.csparam ring_shift_time=0
.csparam ring_shift_gated=0
