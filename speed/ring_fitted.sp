* frozen copy of model/behavioural/ring_fitted.sp at commit d73595c for the host-speed decks; it must not follow design changes
.subckt ring vctrl band0 band1 band2 ibias preset n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* the ring_ constants are .param values of benches/settle.sp, fitted by benches/loop.py to the
* transistor ring at the corner; band lines are ignored, the fit holds for the lock band alone

* reference diode of the starving path, so the bias block sees its own load
Nbias ibias ibias vss vss nmos_rvt l=40n nfin=4

* phase against a 4 GHz grid, in cycles
cphase phase vss 1
.ic v(phase)=0
bphase vss phase i={ring_frequency - 4e9 + ring_kvco * (v(vctrl) - ring_vctrl)}

* node k lags n0 by k/8 of a cycle; the edge sharpness is ring_rise at the rising crossing and
* ring_fall at the falling one
bn0 n0 vss v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(6.283185307 * (4e9 * time + v(phase)))) / 2 * sin(6.283185307 * (4e9 * time + v(phase)))))}
bn1 n1 vss v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(6.283185307 * (4e9 * time + v(phase)) - 0.785398163)) / 2 * sin(6.283185307 * (4e9 * time + v(phase)) - 0.785398163)))}
bn2 n2 vss v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(6.283185307 * (4e9 * time + v(phase)) - 1.570796327)) / 2 * sin(6.283185307 * (4e9 * time + v(phase)) - 1.570796327)))}
bn3 n3 vss v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(6.283185307 * (4e9 * time + v(phase)) - 2.356194490)) / 2 * sin(6.283185307 * (4e9 * time + v(phase)) - 2.356194490)))}
bn4 n4 vss v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(6.283185307 * (4e9 * time + v(phase)) - 3.141592654)) / 2 * sin(6.283185307 * (4e9 * time + v(phase)) - 3.141592654)))}
bn5 n5 vss v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(6.283185307 * (4e9 * time + v(phase)) - 3.926990817)) / 2 * sin(6.283185307 * (4e9 * time + v(phase)) - 3.926990817)))}
bn6 n6 vss v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(6.283185307 * (4e9 * time + v(phase)) - 4.712388980)) / 2 * sin(6.283185307 * (4e9 * time + v(phase)) - 4.712388980)))}
bn7 n7 vss v={ring_low + (ring_high - ring_low) / 2 * (1 + tanh((ring_rise + ring_fall + (ring_rise - ring_fall) * cos(6.283185307 * (4e9 * time + v(phase)) - 5.497787144)) / 2 * sin(6.283185307 * (4e9 * time + v(phase)) - 5.497787144)))}
.ends ring
