* case parameters of the logic bench, lock from sequencer start in either loop
.param fband0=6.0e9 offset_ss=0 gss=0.1u jitter=0 tstep=1 fstep=0
.param fscale=1 kscale=1 kss=0.0585u jitter_span=0
.param addr=5 wdata=0 twrite=1
.csparam tstop=3.5e-6
.csparam maxstep=5p
