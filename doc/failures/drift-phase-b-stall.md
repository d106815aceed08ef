# Drift: phase B power-ups stalled at ss, 1.98 V

## What failed

In make corners, drift gave no figure at ss, 1.98 V. Every power-up transient of phase B stopped with "timestep too small", and each operating point then came from ngspice's transient fallback, which the bench refuses.

## Cause

ngspice takes nodesets as initial conditions under uic. The static start copies each power-up's end state into the nodesets, so phase B's first power-up, at -40 C, started from phase A's live state at 85 C with the supply at 0 V. From that start the transient stalled; once it had, the next point started from the stalled state, and so on down the sweep. Phase B alone, or phase A, ran clean. The static start's own comment had said the power-up started from 0 V, which was not so.

## Fix

Phase B sweeps from 85 C down to -40 C, so each power-up starts from the neighbouring temperature's state, as phase A's do. The post script pairs the phases by temperature. The static start's comment now says where the power-up starts. A power-up from true 0 V (nodesets scaled to zero for it) needed a reset before the transient, and that reset dropped the temperature set in the control block, so it was not kept.

## Run that shows it

`signoff sim design/corners.toml drift --corner ss --at vdd=1.98 --schematic` gives 21.03 ppm/C, and make corners gives a figure at all 15 process and supply pairs (design/results/corners.txt).
