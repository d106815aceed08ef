# Corners: an offset planted by alter stalled the start

## What failed

The first make corners planted 12 mV on the amplifier's input pair with ngspice's alter on the threshold shift (delvto) of XM1a and XM1b, applied after each reset of the tran bench. At every ss crossing the tran bench's operating point then came from the transient fallback. Moving the alter ahead of the static start's power-up made it worse: at ss, 1.62 V, -40 C the power-up ended with the core off and bias_ok high in phase B, and with vg at ground in phase A.

## Cause

Not found. The same end states came with a plant of 1 uV, and without the alter the power-up reached the live state, so the alter itself, not the offset, changed the transient. Those tests powered up from 0 V on every node, a start that later failed on its own at ff, 1.62 V, -40 C (doc/failures/static-start-initial-state.md), so the two may be related. The first corner runs had also applied the plant only after an unplanted power-up, whose end state is 80 mV away at vr.

## Fix

make corners plants the offset the way the earlier design runs did: a copy of the cells in which a 12 mV source sits in series with the gates of XM1a and XM1b, passed to signoff sim with -D cells=... (bandgap.toml names its schematic folder through that variable). The held start-up runs (design/startup_held.sh) start bgr_top from 0 V with plants of 0, +-3 and +-15 mV the same way, at ss, 1.62 V, -40 C with typical resistors too.

## Run that shows it

make corners gives both static phases live and a ripple figure at all 45 crossings (design/results/corners.txt).
