# Lock runs at a 10% preset error

Failures met while adding the runs at a 10% preset frequency error to the model bench. Every
figure here comes from the model, with block constants fitted to the schematic.

## Stalled lock runs

The first model bench with the three lock runs (`signoff sim`, tt, wire 1 and 2) stalled in
ten of its fifteen attempts. The run 10% below the target at tt, wire 1 stalled in all six
retry pairs, between 122 and 126 ns, 40 ns after the override band was taken, so the bench gave
no lock_us. Each stall ended with a time step of 2.5e-24 s, one eighth of the minimum step
(1e-11 of the 2 ps maximum step), with the trouble named at a ring node (n0, n1, ph0, ph3).

The saved waveforms of a rerun to 126 ns showed the cause. The ring model's phase vector (x, y),
which should stay on the unit circle, had grown to about 500 and flipped sign every time step,
so the ring nodes jumped between their extremes and Newton failed at every step size. In
`model/ring.va` the vector turns at omega = 2 pi (f - fgrid), and its amplitude term
restore omega (1 - r^2) pulls the radius back to 1 only when omega is positive. While the ring
runs below fgrid, which the deck set to 16/tref (4 GHz), the same term drives the radius away
from 1 with a time constant of a few nanoseconds (4 ns at 3.6 GHz), until the state blows up.
The runs of the band search meet this in the bands under 4 GHz near 250 ns, and the run 10% low
met it in its first acquisition. Which starting phase or bridge delay got through depended only
on how far the error had grown before the run reached a higher band.

The fix is in `model/ring.va`: the amplitude term takes |omega| as its rate, so it pulls the
radius back to 1 whichever side of fgrid the ring runs. The lock deck was first mended by setting
fgrid to the model's frequency floor (0.5 GHz), so that omega could never be negative. With that
change alone the stalled decks of both wire settings ran through: the run 10% below at tt, wire 1
locked in 1.762 us, and the search run of tt, wire 2 from the pair that had stalled locked in
2.098 us, the figure that the same run gave after two retries before. That workaround made the
vector turn at about 3.5 GHz, where trap at a 2 ps step runs the ring slow by (omega h)^2 / 12,
about 0.05% in band 0, so it was dropped for the fix in the model, and every deck turns the vector
at 16/tref again. The retry over six fixed pairs is kept.

## Preset vctrl at the corners

The model's vmid is a divider across the supply, so the preset holds vctrl at vdd/2: 0.3325 V
at ss and 0.3675 V at ff, against the 0.35 V centre of the ring fit. The scale factor of the
runs at 10% is therefore taken from the band's fitted frequency at vdd/2, not from its constant
term. The band 0 preset measured before release must match its fit within 0.1%, which catches
a deck that did not receive the scaled tuning (a 10% error).

## Trap on the first-cut constants

The deck's own first-cut values stopped at 134.8 ns with trap and fgrid at 16/tref (timestep too
small at node xmajor.n0), which is the failure that had moved the logic bench's model deck to
gear. With the fix in `model/ring.va` the same deck, fgrid at 16/tref, ran through 4 us with trap
at a 2 ps maximum step (ngspice alone on the deck's first-cut constants).
