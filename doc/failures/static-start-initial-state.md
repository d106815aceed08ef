# Static start: power-ups that began from the last state

## What failed

Three runs gave no figure. In make corners, drift at ss, 1.98 V stalled in every power-up of phase B with "timestep too small", and each operating point then came from ngspice's transient fallback. On the drawn core, tran at ff_hot on mismatch sample 4 fell back in its phase B operating point. Both benches refuse the fallback.

## Cause

ngspice takes nodesets as initial conditions under uic. The static start copies each power-up's end state into the nodesets, so every power-up after a deck's first began from the last live state with the supply at 0 V: phase B from phase A's state, and drift's phase B at -40 C from phase A's state at 85 C. From those starts the transient stalled or ended away from the live state. The first power-up of each deck, from 0.9 V on every node, never failed. The static start's own comment had said it powered up from 0 V, which was not so.

## Fix

Every power-up now begins from that same fresh state: the nodesets carry a parameter start_fresh, which benches/static_start sets for the power-up (0.9 V on every copied node) and clears before the caller's operating point (the copied end state). A start from 0 V on every node was tried first and failed at ff, 1.62 V, -40 C, where the filter's res_xhigh_po took vr to about -600 V during the power-up. drift sets its temperature again after each reset, since reset drops a temperature set in the control block.

## Run that shows it

drift at ss, 1.98 V gives 21.03 ppm/C; tran on four samples at ff_hot gives every figure, sample 4 included; nocgen at ff, 1.62 V, -40 C gives 25.0 ns. make corners gives every figure at all 45 crossings (design/results/corners.txt).
