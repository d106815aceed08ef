# bgr_amp gain bench: unsettled operating point at ss_cold

## What failed

The first version of the gain bench gave 83 dB at tt and 77 dB at ff_hot, but -138 dB at ss_cold, with vg at 3.5 mV and inp at 0 V while the mirror unit's load sat at 0.96 V.

## Cause

The bench broke its loop for ac with a 1e9 H inductor into inp and fed the test signal through a 1e3 F capacitor. At ss_cold the operating point did not converge from nodesets taken from tt, ngspice went through gmin and source stepping to its transient fallback, and with those time constants the fallback returned a state that was not a dc solution at all.

## Fix

The test voltage now sits in series between the mirror unit's load and inp, so the dc loop is an ordinary wire and the gain is vg over the voltage at inp. The nodesets are the ss_cold values. From these, plain Newton iterations reach the live state at all three corners, while from the tt values ss_cold does not.

## Run that shows it

`signoff sim signoff/bgr_amp.toml gain --corner ss_cold` gives vg at 0.418 V and 86.8 dB, and its log shows no stepping or transient fallback. tt gives 82.9 dB and ff_hot 76.5 dB.
