# Phase buffer in the settling run

The settling run replaces the ring, its phase buffers and the div16 by behavioural stand-ins fitted at the corner. The phase buffer's stand-in switched at vdd/2. The transistor buffer switches near the middle of the ring's swing from its footer to vdd, about 0.49 V at tt.

After the ring's resize the footer sits higher at ff, and n0 of the transistor placement run swung from 0.383 to 0.738 V, above vdd/2 (0.3675 V) all the time. In the settling run's placement, ph0 then stayed between 0.53 and 0.735 V, no edge was found, and the loop bench stopped at ff at both wire settings in the sign-off run of CI at commit 61f479f, while the transistor placement run and the ten-cycle run at the same point showed full phase-line swing and 16 ph0 edges a cycle.

The settling run now takes `model/behavioural/phase_buffer_fitted.sp`, which switches at the middle of the fitted ring levels (ring_low and ring_high). Rerunning the failed placement deck with it gave ph0 from 0.00005 to 0.735 V. The loop bench also stops with a plain error, not a traceback, when ph0 does not toggle in the placement run.
