# Start-up bench with chop_seq's gates: too slow for sign-off, and no chopping

## What failed

The startup bench was moved to hoyden_gap, with chop_seq's routed netlist (107 sky130_fd_sc_hd cells, 1,472 transistors) ahead of bgr_top and each kit cell simulated from the kit's layout with its capacitance extracted. Four runs at tt and ss_cold (both ramps, `signoff sim ... startup --corner tt,ss_cold`, four at once) gave:

| Run | Result |
|---|---|
| tt, 1 us and 100 us ramps | finished after about 27 minutes of CPU each; Vref 0.60016 V, but chop stayed high for the whole 2 ms and ready never rose, so no settling time |
| ss_cold, both ramps | stopped by signoff's 30-minute limit |

The same 2 ms with bgr_top alone took 89 s at ss_cold.

## Cause

The stall is the simulator's, not the design's. The kit's flip-flops simulated as transistors in ngspice change state before their clock. With the bench's tolerances the steps after a clock edge are 0.7 to 2.4 ns, so the whole path from clk through the clock tree into a flip-flop switches inside one step. Registers then flip before their clock leaf moves, twice in one edge or on the wrong edge, and the counters skip or stall. Each tighter setting (chgtol, gear, cshunt) gave another wrong count. The time itself is the device evaluations of the 1,472 transistors, about 26 ms a timepoint without the extraction and 80 ms with it.

## Fix

The start-up bench runs hoyden_gap with chop_seq's logic in Icarus inside the ngspice run (XSPICE d_cosim). flow/gate_spice.py splits the routed netlist at the port buffers the flow placed. The two clkbuf_8 on clk, the four clkdlybuf4s15_1 on rst_n, chop_en, phase and bias_ok, and the clkdlybuf4s15_1 that drive chop and ready stay kit transistors, extracted from the kit's layout. The cells between them are written as cells/chop_seq_inner.v, which the Makefile compiles with the kit's cell Verilog into build/cosim. An adc_bridge at vdd/2 of the corner's supply feeds the logic, and a dac_bridge with 100 ps edges drives the output buffers, so bgr_clkgen sees a real gate's edge at chop.

The first co-simulated run took 1,120 s of CPU at ss_cold, which has a note of its own (Co-simulated start-up). With the port cells bypassed while idle and a 500 ns maximum step, the part starts and chops at every corner (`signoff sim signoff/bandgap.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 2` on commit ce0f885, 5,297 s of CPU for the six runs on a shared machine):

| Corner | Ramp | bias_ok | chop's first fall | ready | Vref at ready against 2 ms | Vref, last 200 us | Settling to 1 % |
|---|---|---|---|---|---|---|---|
| tt | 1 us | 45.2 us | 140.0 us | 1332.5 us | +0.008 mV | 0.60036 V | 264 us |
| tt | 100 us | 118.8 us | 215.0 us | 1407.5 us | +0.003 mV | 0.60036 V | 318 us |
| ss_cold | 1 us | 52.3 us | 145.0 us | 1337.5 us | +0.005 mV | 0.59948 V | 358 us |
| ss_cold | 100 us | 141.0 us | 235.0 us | 1427.5 us | −0.002 mV | 0.59948 V | 412 us |
| ff_hot | 1 us | 39.7 us | 135.0 us | 1327.5 us | +0.002 mV | 0.59914 V | 181 us |
| ff_hot | 100 us | 104.8 us | 200.0 us | 1392.5 us | −0.001 mV | 0.59914 V | 247 us |

The tt figures of the 1 us ramp agree with the co-simulated run of the design review (bias_ok 45.2 us, chop's first fall 140.0 us, ready 1332.5 us). At every corner chop first falls 93 to 96 us after bias_ok (the synchroniser and the 16-period wait, rounded to clk edges), and ready rises 1,285 to 1,289 us after bias_ok, which is 256 periods and the synchroniser.

The port cells alone run as transistors for 20 clk periods in design/interface.sp (`make design-interface`), where chop shows no dip through vdd/2 in either hold (design/results/interface.txt).
