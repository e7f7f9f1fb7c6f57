# Pulse width tracking over corners

The first one-shot discharged one RC node (Rp 40 kOhm, Cp 11.5 fF) from vdd and ended the pulse when an inverter sensed it. The bench at tt, ss and ff gave S Tp of 1035, 918 and 1130 mV, so the product moved by -11 % and +9 % where the supply alone accounts for 5 %.

The width was short at ss and long at ff against Rp Cp. The inverter threshold moves with process and temperature, and a single exponential sensed at vdd/2 changes its time by about 2.9 times the relative threshold shift.

The one-shot now uses two equal stages, a falling ramp and then a rising ramp, each sensed by the same inverter. The threshold error of one stage cancels that of the other to first order, and the width becomes about 1.39 Rp Cp plus a small gate delay. With 18 kOhm and 11.5 fF per stage the bench gives S Tp of 1015, 928 and 1088 mV at tt, ss and ff, and 944 and 1062 mV with the passives of the other corner (ss with rfac and cfac of 0.8, ff with 1.2). The supply alone accounts for 5 % of the remaining spread of -9 % and +7 %.
