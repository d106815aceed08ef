# tran gave no figure on two wide-split samples

## What failed

`make mc SEED=7` gave no chopped Vref or ripple for samples 70047 and 70095, whose static phases are 167 and 153 mV apart, because vr and vref still differed by 0.29 and 0.26 mV over the window against the bench's 0.2 mV check.

## Cause

Each chopped run starts from the operating point of static phase B, so on a wide-split sample vr averages up to 12 mV below its chopped mean over the first period. The filter's middle node took that in, then handed it back to vr through R1f over the filter's slow pole, so vr's mean still rose by about 0.9 mV between 5 and 140 us. The 25 to 50 us estimate that presets the filter was low by the same tail, and vref fell after its release at 45 us. A second estimate alone did not help, because it started from the same state (0.23 mV was left on a sample whose phases were 194 mV apart).

## Fix

Every chopped run now holds the filter's middle node at the preset for its first 11.25 us, and releases it mid-phase, where the node's triangle crosses its mean. The chopped mean is estimated twice, the second time from the first estimate, before the measured run. On the five seed-7 samples with the widest split, 132 to 170 mV, vr and vref then agree to within 0.084 mV (`make design-tran-wide-split`, design/results/tran_wide_split.txt), and on the 30 sign-off samples to within 0.039 mV. The bench simulates 250 us instead of 200 us.
