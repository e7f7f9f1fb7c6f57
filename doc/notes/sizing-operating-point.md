# Operating point of the inverter delay deck

The inverter delay deck of sizing/tables.py (32 inverter chains at tt, about 400 transistors) was run with the default operating-point options. Plain Newton iteration did not converge, and ngspice fell back to dynamic gmin stepping. Gmin stepping finished, but on the way it printed a singular-matrix warning on the thermal node of one PMOS instance (`np#t`). That node is unused because the ASAP7 cards set shmod = 0. The runner in major/spice.py treats any singular-matrix line as fatal, so the run was rejected although its waveforms were sound.

Raising the iteration limit (itl1), tightening gmin or abstol, and KLU in place of the sparse solver all left the warning in place. The deck now sets `.options gminsteps=0`, so ngspice goes straight to source stepping, which converges with no warning. Any large deck that starts from an operating point can meet the same warning, and the same option clears it.
