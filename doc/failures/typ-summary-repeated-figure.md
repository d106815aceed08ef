# make typ's summary stopped on a figure printed twice

## What failed

After tran began estimating the chopped mean twice, `signoff sim` printed its repeated figure as a range (`vr_chopped=0.60016..0.60018`). measure/report.py took every figure as one number, so `make typ` ran its simulations and then failed in the summary step with "unreadable figure". CI did not see it, because it does not run `make typ`.

## Fix

The summary reads a range as a pair, uses only the figures it prints, and fails with "printed more than once" where one of those is a range. It also lists chop's first fall and ready from the start-up runs. Tests cover a range in an unused figure, a range in a used one and a garbled range. The fix was checked on the logs of the failed `make typ` in the clean clone of 3922a62.
