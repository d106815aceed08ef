# Amplifier: pair squeezed at fs, 85 C

## What failed

The headroom table left the input pair 10 mV above Vdsat at fs and 85 C, at 1.62, 1.8 and 1.98 V, against the 50 mV every saturated device must keep.

## Cause

The kit's fs corner lowers |Vt| of pfet_01v8_lvt and raises Vt of nfet_01v8_lvt. At 85 C the pair's source then sat only 55 mV above its gates, at 0.41 V, while the load's Vgs held the drains at 0.34 V. With taps at 0.8 of R1 the gates themselves were at 0.46 V.

## Fix

The taps moved to 0.9 of R1 (9 of 10 units above vss in bgr_res), which lifts the gates and the pair's source by about 58 mV at 85 C. At ss, -40 C the tail loses the same amount and keeps 310 mV. The offset gain from the taps to vr falls from 7.5 to 6.7.

## Run that shows it

`make design-headroom` at all 45 crossings, both phases: the pair keeps 54.1 mV at fs, 85 C, the smallest margin of any device (design/results/headroom.txt).
