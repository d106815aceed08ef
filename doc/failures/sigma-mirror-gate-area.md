# Sigma: a larger mirror slowed the loop and the chopping

## What failed

The contribution table (design/results/sigma_contributions.txt) put the mirror's devices first, 0.69 mV from leg R and 0.57 mV from legs A and B out of 1.39 mV. With 4 x 10/20 um units a leg, four times the gate area at the same W/L, the sign-off's 30 samples gave 1.37 mV against the 1.35 mV aim, and the loop's phase margin at tt fell from 74 to 52 degrees, and to 48 degrees once bgr_res had its 2.85 um units. With 4 x 8/16 um units the margin came back to 57 degrees, but on seed-7 sample 70052, whose static phases are 170 mV apart, tran put the chopped Vref 3.34 mV from the static mean, over the specification's 3 mV.

## Cause

Every mirror gate hangs on vg, the second stage's output. Four times the gate area lowered the output pole, and at each chop edge the second stage must swing vg through the larger capacitance, so the transitions of vr became slower and less symmetric. The chopping error grows with the square of a sample's split. On sample 70052, 5/10 um devices with every other change in place gave 2.24 mV, and 8/16 um devices with the old 1.41 um degeneration gave 3.34 mV, so the gate area is the cause, not the resistors.

## Fix

The mirror devices stay at 5/10 um. The terms that cost no speed were taken instead: the degeneration and every bgr_res unit are now 2.85/345 um res_high_po, four times the area at the same resistance (bgr_res redrawn). The resistor groups held 40 % of the variance. The sign-off's 30 samples then give 1.07 mV, and the phase margin at tt is 70 degrees.
