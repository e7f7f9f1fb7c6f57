* tt wire=1
.option seed=1
.param vdd=0.7
.param temperature=25
