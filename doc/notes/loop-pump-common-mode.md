# Sub-sampling pump gain in the macro was 1.8 times the block figure

The transistor loop at tt, wire 2, settled from a -36 ps phase step through zero near cycle 8 and
overshot by 2.2 ps at cycle 12, which fits about 1.8 times the loop gain of the block figures (Kss
0.101 uA/rad from `benches/ssblocks.py`, Kvco 5.19 GHz/V from the ring bench).

## Runs

All at tt, schematic, band 4, vctrl held at 0.339 V.

| Run | Figure | Value |
|---|---|---|
| ring fine gain on the whole macro, two open-loop runs 10 mV apart (`benches/loop.py`) | Kvco | 5.21 GHz/V |
| `benches/ssblocks.py` characteristic with the bias block feeding the sscp instead of a 10 uA source | current at the falling crossing | equal to the 10 uA run within 0.1 nA once the bias had started |
| detector and pump characteristic in the whole macro (`benches/characteristic.sp`) | slope at the unstable crossing, in A/rad | 0.176 uA/rad, against about 0.11 uA/rad at the same crossing of the block bench |
| same | common mode of vsp and vsn | 0.39 to 0.61 V, against 0.17 to 0.51 V in the block bench |
| sscp alone, differential input at a common mode of 0.35, 0.45 and 0.50 V | gm | 5.33, 8.91 and 12.0 uS |

The walk of that macro run covered only half a ring period and missed the stable crossing, so its
slope was read at the other one, where the block bench gives a similar slope to its stable one.
The bias and the ring gain were not the cause. In the macro the taps are driven by ring nodes that
swing from 0 to about 0.42 V, so their outputs are high for most of the cycle and the shapers sit
higher than in the block bench, whose taps are driven rail to rail with 25 ps edges. At a 0.5 V
common mode the pmos input pair of the sscp left its tail sources with about 20 mV, and in triode
they set the transconductance instead of the 200 kOhm degeneration.

## Fix

The sscp now has an nmos input pair with split nmos tails, pmos diode loads and the same pulse-gated
output mirrors, so the sampled common mode keeps the tails in saturation. gm at tt is 4.84 uS at a
0.35 V common mode and 4.31 uS at 0.50 V (16-fin pair, 220 kOhm degeneration, pulse width taken as
392 ps). Below about 0.3 V the tails enter triode and gm rises again (7.3 uS at 0.25 V).

With the final ring (footer-starved, taps centred on its swing) the sampled common mode in the
macro is 0.37 V at tt, and the characteristic in the macro gave 0.094 uA/rad at its stable
crossing with 220 kOhm (`MAJOR_LOCK_POINT=4,0.351 python3 benches/loop.py characteristic`, tt,
wire 1, band 4, 713 s of one core). The degeneration is now 240 kOhm, which scales that to about
0.087 uA/rad.

The block bench still drives its taps with ideal edges and measures at the common mode that this
gives. The figure that the model should fit is the characteristic in the whole macro, which
`python3 benches/loop.py characteristic` prints as kss_ua_per_rad at the corner it is run at.
