* case parameters of the logic bench, lock from sequencer start
.param fband0=6.0e9 offset_ss=0 gss=0.1u jitter=0 tstep=1 fstep=0
.param addr=5 wdata=0 twrite=1
.csparam tstop=3e-6
