.subckt ring vctrl band0 band1 band2 ibias preset n0 n1 n2 n3 n4 n5 n6 n7 vdd vss
.param fcentre=4.4e9 step=0.885 kvco=3.2e9 vmid=0.35 sharp=8

* phase against a 4 GHz grid, in cycles
cphase phase vss 1
.ic v(phase)=0
bphase vss phase i={fcentre*pwr(step, 4*v(band2)/vdd + 2*v(band1)/vdd + v(band0)/vdd - 3) + kvco*(v(vctrl)-vmid) - 4e9}

bn0 n0 vss v={vdd/2*(1+tanh(sharp*sin(6.283185307*(4e9*time + v(phase)))))}
bn1 n1 vss v={vdd/2*(1+tanh(sharp*sin(6.283185307*(4e9*time + v(phase)) - 0.785398163)))}
bn2 n2 vss v={vdd/2*(1+tanh(sharp*sin(6.283185307*(4e9*time + v(phase)) - 1.570796327)))}
bn3 n3 vss v={vdd/2*(1+tanh(sharp*sin(6.283185307*(4e9*time + v(phase)) - 2.356194490)))}
bn4 n4 vss v={vdd/2*(1-tanh(sharp*sin(6.283185307*(4e9*time + v(phase)))))}
bn5 n5 vss v={vdd/2*(1-tanh(sharp*sin(6.283185307*(4e9*time + v(phase)) - 0.785398163)))}
bn6 n6 vss v={vdd/2*(1-tanh(sharp*sin(6.283185307*(4e9*time + v(phase)) - 1.570796327)))}
bn7 n7 vss v={vdd/2*(1-tanh(sharp*sin(6.283185307*(4e9*time + v(phase)) - 2.356194490)))}
rbias ibias vss 20k
.ends ring
