# Start-up bench with chop_seq's gates: too slow for sign-off, and no chopping

## What failed

The startup bench was moved to hoyden_gap, with chop_seq's routed netlist (107 sky130_fd_sc_hd cells, 1,472 transistors) ahead of bgr_top and each kit cell simulated from the kit's layout with its capacitance extracted. Four runs at tt and ss_cold (both ramps, `signoff sim ... startup --corner tt,ss_cold`, four at once) gave:

| Run | Result |
|---|---|
| tt, 1 us and 100 us ramps | finished after about 27 minutes of CPU each; Vref 0.60016 V, but chop stayed high for the whole 2 ms and ready never rose, so no settling time |
| ss_cold, both ramps | stopped by signoff's 30-minute limit |

The same 2 ms with bgr_top alone takes 89 s at ss_cold (design/results/bench_cpu.txt).

## Cause

Not all of it is found. The time is the gates' device evaluations. A 400 us run of the same deck without the extraction took 240 s of analysis for 9,369 timepoints, 26 ms a point. Once chopping, the clock's edges through the clock tree and 24 flip-flops need about 130 timepoints a period. In the four parallel runs above, with the extraction, a point took about 80 ms. Those runs already had a 500 ns maximum step and a clock tree without its dummy load and with clkbuf_2 buffers (8 % fewer transistors). `.option bypass=1` cut the analysis of a 250 us run by 18 % with Vref within 60 uV, which is far from enough.

chop_seq's netlist alone, with the kit's cell SPICE, chopped as intended after its wait in a 150 us run. In the whole part it never left phase A, and the netlist with the smaller clock tree stalled at the first clock edge when run alone. Neither was traced to its cause.

## Fix

None yet for the gates. The startup bench runs bgr_top with the bench's clock again, so the function and startup rows are judged as before and the sequencer is judged in Icarus on its RTL and its flow netlist (the logic bench). The flow keeps its stock clock tree, whose netlist is the one that ran in ngspice. hoyden_gap.spice is generated and committed, and the hoyden_gap item stays in signoff/pending.
