* tt wire=1
.option seed=1
.temp 25
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0
.param wire=1
