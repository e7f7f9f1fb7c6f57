# MAJOR

MAJOR is a sub-sampling ring PLL for the receive macro of a serial-link chip. From a 250 to 300 MHz
reference it makes eight evenly spaced phases of a 4.0 to 4.8 GHz ring, shared by the phase
interpolators of four receive lanes. It is a pre-layout design on the ASAP7 predictive FinFET models
at 0.7 V.

In lock the reference edge samples two complementary ring phases directly, after an RC shaper has
turned their edges into ramps, and a pulse-gated transconductor pumps the loop filter. No divider
sits in the locked path. A PFD and charge pump acquire frequency through a TSPC divide-by-16, and a
dead zone switched into the PFD hands the loop over to sub-sampling.

```
              +--------+ samp  +------+ vsp,vsn +------+       +-------------+ vctrl +------+ n0..n7 +--------------+
 ref ---+---->| pulser |------>| sspd |-------->| sscp |------>| loop_filter |------>| ring |------->| phase_buffer |--> ph0..ph7
        |     |        |--pulse------------------>|      |  +-->|  R, C1, C2  |       |      |        |  x8          |    to lanes
        |     +--------+       +------+           +------+  |   +-------------+       +------+        +--------------+
        |                         ^ taps of n0, n4          |                           |  ^ band[2:0]
        |                         +-------------------------|------------------ tap x8 -+  |
        |                      +-----+  up,dn  +----+       |                                |
        +--------------------->| pfd |-------->| cp |-------+                                |
                               +-----+         +----+                                        |
                                  ^ fbk   +-------+   tap of n2                              |
                                  +-------| div16 |<------------                             |
                                          +-------+                                          |
                                              | fbk8        control (logic, not built yet) --+
```

## Results

RESULTS

## Using it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3 with
numpy, scipy, pytest and matplotlib, and the sign-off command `signoff`. The design is signed off by
`signoff run signoff/major.toml` alone, and only a run whose last line is `SIGNOFF PASS` is signed
off. Until then every open item stands in signoff/pending with its reason.

On a fresh machine, this sets up the Python packages and runs the main job, the transistor closed
loop at the typical corner with both wire settings:

    python3 -m pip install numpy scipy pytest matplotlib && make loop

This builds everything, runs the tests and the whole sign-off, and is what CI runs:

    make check

| Target | What it runs |
|---|---|
| `make sizing` | gm/ID and inverter delay tables from ngspice sweeps, into build/sizing/ |
| `make test` | the tests of the measurement and simulation code |
| `make loop` | the transistor closed loop at tt, wire 1 and 2 |
| `make ring` | the ring bench at every corner |
| `make signoff` | the whole sign-off |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit for each block, and major.sp, the top level that connects them |
| model/behavioural/ | behavioural stand-ins with the same ports, on which the loop was first closed |
| benches/ | the sign-off benches (ring, loop, pfd, bias) and block benches |
| major/ | the Python package: ngspice runner, measurements, ring tuning |
| sizing/ | the generator of the sizing tables |
| signoff/ | major.toml, the locked limits and the pending list |
| tests/ | pytest, with cases/ written here |
| doc/ | design_review.rst and notes/ on design failures |
