# Drift bench: a false operating point of the filter passed as a figure

## What failed

On seed-7 sample 70022, run through the drift bench with every cell from its schematic at tt, phase B at 85 C solved to vref = -8.87e8 V. The bench's live-state checks (bias_ok and the PTAT drop across R0) passed, because the core itself was live, and the post script printed a drift of 5.9e12 ppm/C as a figure.

## Cause

res_xhigh_po in the filter is a behavioural resistor, and the operating point can settle on a solution where the filter's nodes sit far from vr. The checks read only the core, so nothing looked at the filter's output against its input.

## Fix

The drift deck writes vr beside vref at every point. The post script gives no drift, with a note, where a point's vref lies more than 1 mV from vr (the filter carries no DC current) or outside the rails. Tests cover a point far off, one just past 1 mV in the other phase, one above the supply, and one inside the bar that is kept. On the final circuit the 30 drift samples of `make model` all gave figures.
