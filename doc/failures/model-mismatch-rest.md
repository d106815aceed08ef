# Model: the named mismatch terms missed a third of the spread

The yield record of commit 3aa83a4 drew the phase split, the mirror's output leg and three
resistor ratios, and added a flat rest of 1.055 mV rms to reach the 1.709 mV sigma of the
30 seed-7 samples on the schematic. Adding the bipolar ratio and the amplifier's load did
not close the gap. The load first entered as the threshold of ML2 less that of ML1, but
chopping flips that difference between the phases, so it moved only the split.

Two offsets at the amplifier's taps are not flipped by chopping. One is the amplifier's own,
from its loads against the stage behind its output chopper. The other comes from the taps
themselves, which sit below the first unit of R1a and of R1b, so a mismatch of the two tap
fractions holds va and vb apart in both phases. The second alone is 0.86 mV rms at Vref.

The mismatch deck now reads va_t less vb_t in both phases, and the unit resistors give the
two tap fractions. Both offsets reach Vref by the slope of the samples' phase split against
their tap split (-6.52 V/V). With them the named terms explain 98 % of the samples'
variance, the rest is 0.24 mV rms, and the drawn sigma of 1.680 mV lies within the samples'
95 % interval of 1.361 to 2.299 mV (design/results/model_yield.txt, the yield step of
`make model-yield` on commit 1250f54).
