# Pump mismatch bench

The pump bench judges the sub-sampling pump under threshold mismatch without a transient run for every seed. The nominal detector characteristic is run once at the lock point, and its held vsp - vsn at each reference edge is mapped through the DC transfer of 20 mismatched copies of the sscp and its bias. Each copy's mapped Kss scales the characteristic's own Kss by its ratio to the mapped Kss of the unmismatched copy, and the loop equations give the bandwidth and phase margin at every lock point of every seed.

## Bias spread

The first runs of the bench failed the phase margin at tt and ff and the largest bandwidth at ff
(wire 2). The bias block's constant-gm core and cascode gate were drawn with one and two fins,
so their threshold sigma was 11 to 15 mV, and the current into the sscp ranged widely over the
seeds (wire 1):

| Corner | Copy 0 (uA) | Lowest seed (uA) | Highest seed (uA) | Least phase margin (deg) |
|---|---|---|---|---|
| tt | 10.23 | 1.21 (seed 8) | 14.17 | 56.2 |
| ss | 10.93 | 2.90 (seed 8) | 13.28 | 70.1 |
| ff | 10.26 | 1.46 (seed 8) | 15.91 | 46.3 |

An operating point of seed 8's bias copy alone, with one draw removed at a time, gave 6.2 uA
without the +31 mV on Nm1 (2 fins), 2.7 uA without the -29 mV on Ncas_bias (1 fin) and 2.5 uA
without the +21 mV on Nm3 (2 fins). The core and the output reference now run at eight times
the current in eight times the fins, so every node voltage and output current stays as it was.
Over 100 seeds of the bias block alone at tt (a scratch DC run), the sigma of its sscp output
fell from 27.6 to 11.5% and its worst seed from 12 to 75% of nominal. With that bias the
bench meets every row at every corner; the sign-off run gives the figures of record.

## Operating point of the copies

At ff (-40 C) a sweep of vsp - vsn over 1.5 times the peak-to-peak sampled swing either way (-+1.25 V) put the pump inputs up to 0.3 V beyond both rails. The operating point of the 21 copies then failed at the first point with a time step too small, and a sweep from zero outwards failed further out (0.87 V at wire 2) in the same way. The sweep now reaches 1.5 times the largest sampled value of vsp - vsn, so the inputs stay within the rails at every corner. Each sweep starts at zero difference and runs outwards, every bias copy starts from .nodeset values of the nominal bias operating point, and Newton is allowed 500 iterations for the operating point and 200 at each sweep point (itl1, itl2). None of these moves a converged solution.

## Header of the run folder

The characteristic run writes a header.spice into its folder that includes the corner header. Given signoff's own run folder, that file replaced signoff's header with an include of itself, and ngspice crashed (exit code -11) with an empty log. The characteristic runs in a folder of its own.
