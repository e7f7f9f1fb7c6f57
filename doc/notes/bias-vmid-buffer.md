# vmid buffer slew

vmid comes from a 1 MOhm divider and a 5-transistor OTA in unity gain. With a 15 uA tail, closing the loop filter's preset switches on vctrl and vc1 held at 0 V took 0.97 us at ss to bring both within 5 mV of vmid, because the OTA slews the filter capacitance at only Itail/C. A 30 uA tail brought this to 0.56 us at ss with C1 at 16.6 pF.

C1 has since grown to 26.6 pF, and the same case took 0.77 us at ss. The 4-fin vc1 switch also added a time constant of about 0.1 us, so it was widened to 12 fins, and the tail was raised to 50 uA with the slvt input pair at 26 fins to keep its current density. The case now settles in 0.35 us at tt, 0.50 us at ss and 0.24 us at ff, from 0 V and from vdd (`benches/bias.py --preset`). The buffer costs about 35 uW at tt.

The loop filter switches vc1 directly to vmid. Through R1 alone, C1 would settle with a time constant of 0.46 us at ss.
