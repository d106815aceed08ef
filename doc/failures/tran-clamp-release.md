# tran gave no figure on the widest mismatch sample

With the drawn core in, `signoff run` missed ripple_mismatch and chopping_mismatch on one of
the 30 samples at tt (sample 26, whose static phases split by 106 mV). The bench printed
vr_vref_mv = 0.2002 against its 0.2 mV settling check and gave no ripple or chopping error.

Cause: the measured run holds vref at the preset for 25 us and then lets go, but vr is still
recovering from the restart of the chopped run then. A 600 us run of that sample showed vref
reaching vr's mean to within 5 uV only after about 250 us, through the filter's slow pole.
A clamp on the filter's middle node as well made it worse (0.30 mV), because the middle
node then carries no ripple at the release and takes a step.

Fix: vref is held until 45 us, one period before the 20-period window at 50 us, and the
middle node stays free. On the same sample vr and vref then agree to 0.117 mV, the chopping
error is 0.58 mV and the ripple 81 uVpp. Releases at 40 and 48.75 us gave 0.133 and
0.100 mV with the same ripple to 0.2 uVpp, so the figures do not hang on the instant.
