# Charge pump: current ratio and off leakage

With 5:4 mirrors from 4-fin diodes the pump gave 11.3 uA up and 11.8 uA down at vctrl 0.35 V at tt, because the output devices sit at a lower drain-source voltage than their diodes. The ratios were set to 10:8 (NMOS) and 13:10 (PMOS) from 8- and 10-fin diodes, which gives 12.4 to 12.8 uA at 0.35 V at tt, ss and ff.

The source switches were first lvt with 4 fins. With fll_en low at ss (125 C) the net off current into vctrl was 11 nA, which the sub-sampling pump would have to cancel with a static phase error. The switches and their always-on replicas are now rvt with 5 and 4 fins, and the off current is 3 nA at ss and below 0.01 nA at tt and ff.
