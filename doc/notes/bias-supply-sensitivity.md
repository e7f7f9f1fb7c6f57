# Bias supply sensitivity

An operating point of the bias at tt with vdd at 0.665 and 0.735 V moved ibias_cp from 9.54 to 10.45 uA and ibias_ring from 18.9 to 20.4 uA, about 0.9% for each 1% of supply. The core current itself (the voltage on rcore) moved by only 3.8%.

The rest came from m4, whose drain sits at vdd minus the m1 gate voltage, while m3 is a diode. Drain-induced barrier lowering then sets the m3 to m4 ratio from the supply, and every copy of the m1 gate voltage follows it.

Cascoding m3 (as a wide-swing diode) and m4 from pcas was tried first. The operating point then failed to converge at 0.665 and 0.735 V and in a temperature sweep at -40 C, so that change was not kept.

The cp and sscp outputs now copy a replica of m2 with its own resistor (rcopy), which carries the m2 current and not the m4 one. ibias_cp now moves from 9.78 to 10.29 uA over the same supply range. ibias_ring still copies the m1 gate and keeps the larger sensitivity.
