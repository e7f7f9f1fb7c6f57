# PFD paired the wrong edges at the start of the loop run

The loop bench ran at tt with the transistor ring, taps, phase buffers, pulser, sspd, sscp, bias
and filter, and behavioural pfd, cp and div16 (`MAJOR_BEHAVIOURAL=pfd,cp,div16`). vctrl fell from
0.419 V to 0.310 V within four reference cycles and the ring slipped cycles for the rest of the run.

Two faults showed in a probe run of three reference cycles. The open-loop run that places the first
reference edge differed from the closed-loop deck before that edge (ss_en was low in one and high in
the other), so the divider came out of its operating point one ring cycle apart and the edge was
placed 354 ps after fbk instead of 124 ps. And because the divider runs before the first reference
edge, the PFD starts with dn set. A reference edge that leads fbk only clears that stale dn, so the
PFD stays paired one divider cycle off and holds dn for 3.6 ns of every cycle.

The open-loop runs are now the closed-loop deck itself with the first reference edge held back to
12 ns, and the frequency, divider edges and tracked detector crossings are read before that edge.
The first reference edge of the closed loop is placed where fbk leads it by at least 15 ps, so that
fbk's next edge is ignored and the first reference edge pairs the two correctly. The same start then
settled from 46.3 ps to a wander of 0.16 ps.
