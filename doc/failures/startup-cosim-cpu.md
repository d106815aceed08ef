# Co-simulated start-up: far more CPU than the bench clock

## What failed

The first start-up run on hoyden_gap with chop_seq's logic in Icarus took 1,120 s of CPU for the 1 us ramp at ss_cold, against 89 s recorded earlier for the same 2 ms of bgr_top with the bench's clock. It finished inside signoff's 30-minute limit, but far from the aim of about twice the bench clock.

## Cause

Two things cost the time, both read from ngspice's `rusage` on the first 400 us of the ss_cold run with the 100 us ramp (build/profile, not kept). Each chop period takes about 290 timepoints against 117 with the bench's clock. chop now comes from a real gate (clkdlybuf4s15_1) with an edge of a few hundred ps, while the bench's clock reached bgr_clkgen through 5 kohm and 0.2 pF with a time constant of 1 ns, and the fast edge holds the steps near 30 ps for about 1.5 ns after each clk edge. The 88 transistors of the port cells also add about 57 % to the load time of every iteration, although they switch only at clk edges.

| 400 us at ss_cold, 100 us ramp | Iterations | Accepted timepoints | Load time |
|---|---|---|---|
| bgr_top, bench clock | 38,175 | 8,350 | 26.3 s |
| hoyden_gap as first run | 66,355 | 14,141 | 71.8 s |
| unit delay of 10 ps in the logic | 66,704 | 14,170 | |
| dac_bridge edges of 500 ps | 67,073 | 13,855 | |
| trtol = 14 | 66,355 | 14,141 | |
| port cells other than clk's and chop's left out | 66,289 | 14,146 | 58.8 s |
| `.option bypass=1` | 66,653 | 14,160 | 42.4 s |
| maximum step 500 ns | 61,392 | 11,311 | 54.7 s |

The unit delay, the bridge edges and trtol change nothing, so the steps are not set by the logic's events or by truncation error. Vref at 400 us moved by at most 3.5 uV between these runs.

## Fix

The startup bench sets `.option bypass=1` and a 500 ns maximum step, and keeps every port cell as a transistor. The port cells also moved from the kit's schematic to its extracted layout. Against the first run (1 us ramp at ss_cold), Vref at 2 ms moved from 0.59946 to 0.59948 V, bias_ok from 52.31 to 52.28 us and the settling time from 358.5 to 358.4 us, while chop's first fall and ready's rise did not move. One ss_cold run then takes 608 s of CPU in design/results/bench_cpu.txt (`make design-bench-cpu` on commit 40daaee), and took 831 s in an earlier timing beside more work. On the same machine on the same day, bgr_top with the bench's clock took 231 s for the 100 us ramp at ss_cold (`signoff sim` of the previous startup deck), so the co-simulated run costs 2.6 to 3.6 times as much, against an aim of about 2. The bench's time limit is 60 minutes, about four times the wall time of one run, and the CPU aim stays open in signoff/pending.
