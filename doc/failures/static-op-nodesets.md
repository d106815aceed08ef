# Static operating points fell back to a transient at the corners

## What failed

The op, psrr, loop and tran decks set nodesets on a few nodes at their tt values. At ss_cold and ff_hot phase B fell back to ngspice's transient operating point (vref 0.848 V at ss_cold in one run), and at ss_cold the op bench still fell back after the nodesets were taken from a power-up transient, because only nine nodes were set. In the first whole sign-off run psrr at ff_hot, loop at ss_cold and 3 of 30 mismatch samples of op were refused for the fallback. The nocgen bench, whose chopped transient started from an operating point on the same tt nodesets, did not chop at all at ss_cold and 1.62 V.

## Cause

In a static phase several nodes of the clock generator (its NOR gates and the delay cells' inverted stages) and the start-up's logic are held only by leakage, and the amplifier's inner nodes start at 0 V without a nodeset. Newton from a partial guess did not find them at every corner; gmin and source stepping failed in ngspice's HSPICE mode.

## Fix

benches/gen_static_start.py flattens bgr_top from the cells and writes a nodeset for every one of its 122 nodes, and the control block that fills them: each deck powers the circuit up in the held phase with a 100 µs transient from 0 V (uic, so no operating point is needed at t = 0), copies the end state into the nodesets, resets and solves. With it op converged by Newton at tt, ss_cold and ff_hot in both phases, with no gmin stepping, and psrr at ff_hot and loop at ss_cold were met (signoff sim, one corner each). nocgen now starts its chopped run from the power-up's end state in phase B and gives a 30.2 ns gap at ss_cold and 1.62 V (signoff sim nocgen at that corner).

Later finding: the power-up did not start from 0 V as written above. ngspice takes nodesets as initial conditions under uic, so it started from 0.9 V on every node at a deck's first call and from the last end state after that. The static start now lives in benches/static_start and powers up from the same 0.9 V state every time (doc/failures/static-start-initial-state.md).
