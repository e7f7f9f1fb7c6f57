* tt wire=1
.temp 25
.param vdd=0.7
.TEMP 125
