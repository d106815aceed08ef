# Duty record: a split gain from the model bench's chopped block

On the two widest samples (128 and 119 mV between the phases, of either sign) the model first
sat 1.23 to 1.35 mV above the transistors' chopped Vref at every duty, and 0.26 to 0.29 mV
above on the third (81 mV), because its chopped residual did not grow with the split (`make
model-duty` on commit b6938ef). A gain for that growth was then
taken from the model bench at tt on the schematic with 8 mV planted on one side of the
amplifier's pair (`make model-duty` on commit bae1ed9). Its chopped block gave a residual of
+4.49 mV on the planted 104 mV split against +0.23 mV without it, the gain came out positive,
and the model's worst error rose to 7.8 mV.

The chopped block measures vr's mean 25 to 50 us after it starts chopping from the static
phase B. With 104 mV between the phases vr has not reached its chopped state that early.
The tran deck, whose window starts at 50 us of a second run preset to the first one's mean,
gives -0.52 mV on the same planted copy.

The gain now comes from the tran deck with and without the plant, as the duty runs measure
the transistors: -0.0713 V per V squared. The model's worst error on the three samples is
0.337 mV against 8.042 mV for a constant 0.600 V (design/results/model_duty.txt,
`make model-duty` on commit d48c4d9). Without mismatch the chopped block's 0.231 mV and the
tran deck's 0.252 mV agree, so the model bench keeps its chopped block for the residual.
