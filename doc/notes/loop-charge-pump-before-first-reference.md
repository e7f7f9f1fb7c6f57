# Charge pump fired before the first reference edge

The first closed loop ran on the behavioural blocks of model/behavioural/ with the transistor-level
filter, at tt, from band 3 and a preset vctrl of 0.225 V (`MAJOR_BEHAVIOURAL=all python3
benches/loop.py` with the lock point given). vctrl fell from 0.225 V to 0.108 V within the first
four reference cycles and the loop slipped cycles before it settled.

The divider toggles from the start of the run, so its first edges reach the PFD about 4 ns before
the first reference edge. dn was then held for most of a reference period, well past the dead zone,
and the charge pump discharged the 0.55 pF capacitor directly.

The loop bench now enables the charge pump on the first falling reference edge, as the sequencer
does when it hands over on a falling edge. From the same start the phase then moved smoothly from
22.6 ps to about 82 ps with no slip.
