# hoyden-gap

hoyden-gap is a chopper-stabilised 0.600 V bandgap reference on SKY130 for the synthesizer and ADC of a sub-GHz radio. It runs from 1.62 to 1.98 V over −40 to 85 °C and drives a 10 pF load. A Banba current-mode core sums a PTAT and a CTAT current in one leg and turns them into 0.600 V across a resistor. A two-stage error amplifier holds the two BJT legs equal. Its input, its output and the A/B mirror legs are chopped at 200 kHz, so the offsets of the pair, the load and the mirror average out, and a second-order RC filter takes out the square wave that chopping leaves at the core's output.

This repository holds the schematic of every block as a hand-written ngspice subcircuit, the drawn core (the BJT array, the resistor array and the amplifier) as Magic scripts over the kit's device generators, the chop sequencer chop_seq in SystemVerilog with its testbenches and its run through the stock OpenROAD flow, a real-number model of the whole part, the sign-off benches, the measurement code, the design runs and the datasheet (doc/datasheet.md). The top level hoyden_gap puts chop_seq's routed netlist ahead of bgr_top, and the start-up bench runs it whole: the sequencer's logic runs in Icarus inside the ngspice run, and its port cells are kit transistors between the logic and the analog.

## Block diagram

```
                      ┌──────────┐  chop  ┌────────────┐  phi1, phi1b, phi2, phi2b
 clk, rst_n, ────────►│ chop_seq │───────►│ bgr_clkgen │───────────┬──────────────────┐
 chop_en, phase       │ (gates)  │        └────────────┘           │                  │
 ready ◄──────────────│          │          ▲ bias_ok   ▲ va, vbp  ▼                  ▼
                      └──────────┘          │           └─────── bgr_amp ── vg ──► bgr_core ── vr ──► bgr_filter ──► vref (10 pF)
                           ▲ bias_ok        │                      ▲ va_t, vb_t      │
                           └────────────────┴── bgr_startup        └─────────────────┘
                                                (holds vg low until the PTAT share is there)
```

| Block | Ports | Contents |
|---|---|---|
| bgr_core | vdd vss vg va vb vx vr va_t vb_t phi1b phi2b | bgr_mirror, bgr_bjt and bgr_res |
| bgr_mirror | vdd vss vg da db dr phi1b phi2b | three degenerated pfet_01v8_lvt legs and the make-before-break A/B leg chopper |
| bgr_bjt | e1 e8 vss | 1 + 8 pnp_05v5_W3p40L3p40 in a 3×3 common centroid with dummies |
| bgr_res | va vb vx vr va_t vb_t vss | res_high_po units: R1a and R1b with taps at 0.9, R0, R3 and dummies (written by cells/gen_bgr_res.py) |
| bgr_amp | vdd vss inp inn vg vbp phi1 phi1b phi2 phi2b | chopped two-stage Miller amplifier, biased from the core current, exports vbp |
| bgr_startup | vdd vss vg vpt bias_ok | PTAT-share detector, power-on kick and a slowly released pull-down on vg |
| bgr_clkgen | vdd vss clk va vbp bias_ok vpt phi1 phi1b phi2 phi2b | PTAT copy, non-overlapping clock generator with two delay cells in each feedback path, phase A forced while bias_ok is low |
| bgr_delay | vdd vss in out vpt nbias | the inverted-CMOS delay cell: one inverted stage on lvt devices and a starved restoring inverter |
| bgr_filter | in out vss | R1f, C1f, R2f, C2f of res_xhigh_po and cap_mim_m3_1 |
| bgr_top | vdd vss clk vref bias_ok | the reference |
| chop_seq | clk rst_n chop_en phase bias_ok chop ready | chop sequencer, rtl/chop_seq.sv, routed by the stock OpenROAD flow on sky130hd |
| hoyden_gap | vdd vss clk rst_n chop_en phase vref ready | chop_seq ahead of bgr_top: the flow's port buffers as sky130_fd_sc_hd transistors and the logic between them through XSPICE d_cosim (cells/hoyden_gap.spice and cells/chop_seq_inner.v, written by flow/gate_spice.py) |

## Pins

The pins of hoyden_gap. doc/datasheet.md gives the sequencer's modes and timing in full.

| Pin | Level | Notes |
|---|---|---|
| vdd | 1.62 to 1.98 V | about 21 uA at tt |
| vss | 0 V | substrate and the BJTs' collectors |
| clk | 0 to vdd, 200 kHz, 50 +- 1 % duty | chop clock, which must run while the part is on. Each 1 % of duty error moves the chopped Vref by up to about 1 mV on a part whose static phases are 100 mV apart (design/results/duty.txt) |
| rst_n | 0 to vdd, active low | asynchronous reset of chop_seq, which then holds phase A |
| chop_en | 0 to vdd | high chops; low holds the phase that `phase` selects (low A, high B) |
| phase | 0 to vdd | |
| vref | 0.600 V | into 10 pF, no DC load: the output resistance is 2.89 Mohm at tt (design/noise.sp), so 1 nA would move Vref by 2.9 mV |
| ready | 0 to vdd | high 256 clk periods after reset, the rise of bias_ok or the last mode change; falls with bias_ok |

bias_ok is internal. It rises once the core carries its PTAT current, and while it is low bgr_clkgen forces phase A and chop_seq holds chop high. chop_seq waits 16 clk periods after bias_ok before it chops. Each mode change lands on the clk edge whose level equals the new state, so no pulse on chop is shorter than half a clock period.

## Results

All figures below come from `signoff run signoff/bandgap.toml` in `.ci/run` on a clean clone of commit 3922a62 (2026-12-26, with an empty HOME), which was green in 43 min 14 s of wall time and 206 CPU minutes on eight cores. That is over the 30-minute aim, and the machine was shared: `make mc` and `make model` ran beside it, at the lowest priority for its last 15 minutes. The six start-up runs on hoyden_gap took most of it. A second run on a clean clone of 9f3c3e6, whose changes after 3922a62 are the typ summary's reading of repeated figures and recorded results, was green in 35 min 3 s (213 CPU minutes) with nothing else on the machine, 260 tests passed and the same table to the printed digits. Each figure is the worst over the row's corners (tt, ss_cold, ff_hot) or samples (30 mismatch samples at tt). Every transistor run simulated bgr_bjt, bgr_res and bgr_amp from their extraction and the other blocks from their schematics, and the start-up runs chop_seq's logic in Icarus inside ngspice. signoff words each such row "on the schematic" because five blocks stay schematic, and the table tags that mix as extracted core. The logic and flow rows judge chop_seq in Icarus and in the flow's reports. The verdict was SIGNOFF PASS for every configuration, with 258 tests passed. Only SIGNOFF PASS is signed off. The project's own open items in signoff/pending hold no row of the specification.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Vref, chopping, typical | 0.588 to 0.612 V | 0.60018 V | tt | extracted core | met |
| Vref after start-up, every corner | 0.570 to 0.630 V | 0.59912 to 0.60021 V | all, 1 and 100 us ramps | extracted core, hoyden_gap with chop_seq | met |
| Box-method drift | at most 60 ppm/C (stretch 30) | 22.8 ppm/C | ff_hot (17.9 at ss_cold) | extracted core | met, stretch met |
| Sigma of Vref over mismatch | at most 3 mV (stretch 1.5 mV) | 1.07 mV | tt, 30 samples | extracted core | met, stretch met |
| Ripple into 10 pF | at most 500 uVpp | 0.55 uVpp | ff_hot | extracted core | met |
| Ripple at the worst mismatch sample | at most 500 uVpp | 81.1 uVpp | tt, sample 26 | extracted core | met |
| Non-overlap gap, 1.62 and 1.98 V | at least 5 ns | 12.7 ns | ff_hot, 1.62 V | extracted core | met |
| Complete chop periods in the window | exactly 20 | 20 | all | extracted core | met |
| Chopped against static mean, every sample | at most 3 mV | 0.83 mV | tt, sample 28 | extracted core | met |
| DC PSRR, worse static phase | at least 40 dB | 48.6 dB | ss_cold | extracted core | met |
| Supply current, typical | at most 40 uA | 21.05 uA | tt | extracted core | met |
| Settling to 1 % after a supply ramp | at most 1000 us | 412 us | ss_cold, 100 us ramp | extracted core, hoyden_gap with chop_seq | met |
| Phase margin, both static phases | at least 45 deg | 70.1 deg | ss_cold | extracted core | met |
| Model against transistors, unfitted points | at most 2 mV | 0.258 mV | ff_hot (0.231 at ss_cold, 0.038 at tt) | model against extracted core | met |
| Model error over a constant 0.600 V's (the project's row) | at most 0.5 | 0.207 | ss_cold (0.187 at ff_hot, 0.074 at tt) | model against extracted core | met |
| chop_seq testbench around the model | 0 failures | 0 | RTL and flow netlist | Icarus | met |
| chop_seq unknown outputs after reset | 0 | 0 | RTL and flow netlist | Icarus | met |
| chop_seq routing violations | 0 | 0 | routed DRC and antenna | OpenROAD flow | met |
| chop_seq setup slack, 5 % derate | at least 0 ns | 17.13 ns | slow corner | OpenROAD flow | met |
| chop_seq hold slack, 5 % derate | at least 0 ns | 0.209 ns | fast corner | OpenROAD flow | met |

The start-up runs on hoyden_gap give the sequencer's own times. bias_ok rises, chop_seq waits its 16 periods, and ready rises 256 periods after chopping starts:

| Corner | Ramp | bias_ok | chop's first fall | ready | Vref at ready against its final value | Settling to 1 % |
|---|---|---|---|---|---|---|
| tt | 1 us | 45.2 us | 140.0 us | 1332.5 us | +0.008 mV | 264 us |
| tt | 100 us | 118.8 us | 215.0 us | 1407.5 us | -0.004 mV | 318 us |
| ss_cold | 1 us | 52.3 us | 145.0 us | 1337.5 us | +0.010 mV | 359 us |
| ss_cold | 100 us | 141.0 us | 235.0 us | 1427.5 us | -0.005 mV | 412 us |
| ff_hot | 1 us | 39.7 us | 135.0 us | 1327.5 us | -0.008 mV | 182 us |
| ff_hot | 100 us | 104.8 us | 200.0 us | 1392.5 us | +0.001 mV | 248 us |

Without mismatch nothing is chopped but the switches' own charge, so the ripple row at the three corners says little about the filter; the corner ripple on mismatch samples and with a planted offset is under Corners and mismatch. The drift bench powers the reference up and solves its operating point at 11 temperatures from -40 to 85 C in each static phase (doc/failures/drift-sweep-convergence.md), and gives no figure where a point's vref leaves vr or the rails, a false operating point of the filter.

The same run planted three faults in copies of the project, and each was caught:

| Fault | Patch | Caught by |
|---|---|---|
| one of the four units of bgr_mirror's output leg left out | tests/faults/bgr_mirror_output_unit_left_out.patch | vref, 0.55282 V at tt. The model bench simulates the faulted circuit and fits the model to it, so the model falls with it and the model's rows still pass |
| phase A's delay path bypassed at phase B's gate in bgr_clkgen | tests/faults/bgr_clkgen_delay_path_bypassed.patch | gap, 0.07 to 0.20 ns at every corner and both supplies |
| chop_seq's wait after bias_ok one period short, rebuilt through the flow | tests/faults/chop_seq_wait_short.patch | logic_bench, 16 failures (8 on the RTL, 8 on the gates) |

The layout fault of signoff/bgr_res.toml (one R1b unit drawn as a dummy) was caught by LVS.

One run of each bench at ss_cold takes 13.6 s (op), 104 s (drift), 14.0 s (psrr), 14.7 s (loop), 20.0 s (nocgen), 81 s (tran) and 608 s (startup) of CPU on the shared machine of commit 40daaee, against 231 s for the start-up of bgr_top with the bench's clock there (design/results/bench_cpu.txt). tran takes 1.33 times its former CPU since its filter start changed. The model bench takes 133 to 147 s a corner in the run above.

## The chop sequencer

chop_seq (rtl/chop_seq.sv) drives bgr_clkgen's clock input. It keeps two registers, the level chop shows while clk is high and the level it shows while clk is low, and loads each in the half period in which the other is selected, so that a mode change lands on the edge whose level equals the new state. tb/chop_seq_tb.sv runs it around the real-number model, drives every mode change in both orders at random offsets to clk, drops bias_ok and asserts reset mid-run, and checks chop and ready against a cycle-exact reference and every chop pulse against 2,450 ns. tb/chop_seq_reset_tb.sv drives reset with every input unknown. The logic bench (benches/logic.sh) runs both testbenches on the RTL and on the flow's routed netlist with the kit's Verilog cell models.

`make flow` runs the stock OpenROAD flow on sky130hd (flow/run.sh, flow/config.mk, flow/chop_seq.sdc) with the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, a 5 % derate and a 0.1 ns hold margin, and flow/gate_spice.py writes hoyden_gap from the routed netlist. The flow bench reads the routed DRC report, the antenna log and the slack of both corners from the flow's reports. The result is 107 cells with devices (24 flip-flops) on a 70 x 70 um die. A rebuild on two cores gives the same files as the committed ones.

flow/gate_spice.py splits the routed netlist at the flow's port buffers. The two clkbuf_8 on clk, the clkdlybuf4s15_1 on rst_n, chop_en, phase and bias_ok, and the clkdlybuf4s15_1 that drive chop and ready stay kit cells, simulated from the kit's layout with their capacitance extracted. The 99 cells between them are written as cells/chop_seq_inner.v, which the Makefile compiles with Icarus and the kit's cell Verilog into build/cosim/chop_seq_inner.vvp (`make cosim`), and hoyden_gap runs them through one d_cosim instance. Its inputs cross adc_bridges at half the corner's supply and its two outputs leave through dac_bridges with 100 ps edges into the output buffers, which run on vdd, so bgr_clkgen sees a real gate's edge and is never driven above its supply during a ramp. Both generated files are committed, and sign-off compares each with the one the flow has just built. We do not simulate the whole gate netlist as transistors, because the kit's flip-flops as transistors in ngspice change state before their clock edge with every tolerance tried (doc/failures/startup-gate-level-runtime.md).

The start-up bench feeds clk, rst_n, chop_en and phase through 5 kohm each, releases rst_n a tenth of the way up the supply ramp, and prints bias_ok's rise, chop's first fall (the end of the sequencer's wait), ready's rise and Vref's error at that rise. A 2 ms run costs about 2.6 times the CPU of the same run with the bench's clock, because chop's real edge needs about 2.5 times the timepoints a period (doc/failures/startup-cosim-cpu.md), so the bench sets a 60-minute limit and the CPU aim stays in signoff/pending. tran keeps bgr_top with the bench's clock: its static phases are operating points with clk held, which chop_seq cannot give before clock edges have passed its synchronizer, and a co-simulated chop period costs more than the 1.5 times tran's CPU that we allow it.

The interface cells alone were run as transistors for 20 clk periods at tt and ss_cold (`make design-interface`, design/results/interface.txt): the input buffers, the clock leaf's buffer, the chop multiplexer and the output cell, with the sequencer's state from sources 0.6 ns after the leaf edge that loads it, chopping, then holding A, then B. chop stays at least 0.81 V from vdd/2 through both holds, the multiplexer's output dips by at most 8.2 mV at a clock edge, and chop follows the leaf by 0.35 to 0.86 ns.

## The model

model/hoyden_gap.sv is a real-number model of the whole part with chop_seq inside it. Each static phase's Vref is a quadratic in temperature, split into a PTAT share and the rest so that mismatch can scale each, with a linear supply term. While chopping, vr follows chop from the sequencer between the two phases with the chopped residual on top, the filter's two poles turn it into vref, and bias_ok follows the supply with the start-up's two thresholds and its delay.

The model copies its parameters from block simulations at the bench's corner (benches/model.sh): bgr_top's static phases at -40, 27 and 85 C and at 1.62 and 1.98 V at 27 C, the chopped residual of vr from bgr_top with bgr_clkgen clocked by an ideal 200 kHz clk, the filter's poles from an .ac of the filter in place, and bias_ok's thresholds and delay from supply ramps. What it predicts is Vref where it was not fitted: the model bench runs the model in Icarus and compares its static mean with the transistors' at -10 and 55 C and at the other end of the supply range (1.7 V at tt, whose 1.8 V lies between the ends), beside a constant 0.600 V. The model row takes the model's worst error there, and the project's row model_against_constant holds it to at most half the constant's worst. At ss_cold and ff_hot the supply term is fitted on that corner's own process, because a run at one corner cannot see another's results.

`make model` adds three records. model_duty.txt compares the chopped Vref of the three widest-split of 30 mismatch samples at 45, 50 and 55 % clock duty, where a constant is several millivolts off, with the model given each sample's two static phases. model_yield.txt draws eight named mismatch terms (the phase split, Q8 against Q1 as a PTAT share, the amplifier offset that chopping leaves, the output leg against legs A and B, R3/R0, R3/R1, R1a against R1b and the R1 tap fractions) with the covariance of the 30 samples, checks the drawn sigma against the samples' 95 % interval, and holds the drift of 10,000 draws against a drift run on 30 samples of the transistors. The last `make model`, on the circuit of commit 3922a62 (its model-yield step run with the drift samples six at a time), gave the model's worst unfitted error as 0.038, 0.231 and 0.258 mV against the constant's 0.515, 1.115 and 1.382 mV at tt, ss_cold and ff_hot (design/results/model.txt, the same as the sign-off run). On the duty runs the model was within 0.32 mV of the transistors where a constant was up to 8.8 mV off (model_duty.txt). The drawn sigma was 1.288 mV against the samples' 1.330 mV, whose 95 % interval is 1.059 to 1.788 mV, and the terms explain 97 % of the samples' variance. All 10,000 draws lay within 0.600 V +- 12 mV at 49, 50 and 51 % duty. The draws' drift has the transistors' mean (20.96 against 21.58 ppm/C) but too narrow a spread (1.63 against 3.53 ppm/C), which stays in signoff/pending (model_yield.txt).

## The drawn core

The core is drawn in Magic by three short scripts over the kit's device generators (layout/*.tcl, built into build/layout by `make layout`). Each cell has a sign-off configuration of its own (signoff/bgr_bjt.toml, bgr_res.toml, bgr_amp.toml) with DRC in the kit's KLayout deck and Magic's full rules, netgen LVS, capacitance extraction and one row measured on the cell alone at tt, ss_cold and ff_hot. In signoff/bandgap.toml each of them has its layout key, so every row of the reference simulates their extraction, while bgr_mirror, bgr_startup, bgr_clkgen, bgr_delay and bgr_filter stay schematic.

The rows below are from the cells' own `signoff run` in the CI run of 3922a62 named under Results (all three SIGNOFF PASS). bgr_res was redrawn there in 2.85 um units of four times the former area, to meet the stretch sigma. The sizes are the cells' boundaries and the wiring the extraction's capacitance.

| Cell | Size | Wiring | Row on the cell alone | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| bgr_bjt | 32.5 x 32.5 um, 1,054 um2 | 13.7 fF | dVbe of Q1 against Q8 at 2 uA each, over VT ln 8 | 1.0123 | 1.0118 | 1.0131 | 0.98 to 1.02 |
| bgr_res | 102.1 x 377.8 um, 38,573 um2 | 166 fF | R1a over R0 at the core's currents | 10.000 | 10.000 | 10.000 | 9.9 to 10.1 |
| bgr_amp | 96.5 x 62.9 um, 6,069 um2 | 409 fF | open-loop DC gain in a static phase | 82.9 dB | 86.8 dB | 76.5 dB | at least 60 dB |

On the extraction at tt the reference gives 0.60018 V chopping and 21.05 uA (the CI run above). The dVbe ratio sits 1.2 % above 1 because of the model's reverse Early voltage; a unit lost from Q8 would move it by 6 %. The resistor row reads exactly 10 because every unit is identical, so it guards the wiring more than the matching, which LVS covers too. The layout fault of signoff/bgr_res.toml (tests/faults/bgr_res_r1b_unit_left_out.patch) draws one R1b unit as a dummy and is caught by LVS.

| Cell | Placement | Plot |
|---|---|---|
| bgr_bjt | 5 x 5 pnp_05v5_W3p40L3p40 at the generator's 6.44 um pitch: Q1 in the middle, Q8 in the ring around it, 16 dummies outside | doc/layout_bgr_bjt.png |
| bgr_res | one row of 30 units, `D D a b a c b a b a b c a b z c b a c b a b a b c a b a D D` (a R1a, b R1b, c R3, z R0, D dummy), straps on metal2 and metal3 tracks above and below, substrate ring on vss | doc/layout_bgr_res.png |
| bgr_amp | input pair in eight fingers, ABBA with end dummies, in its own n-well on cs; loads ABBA; the second stage, Miller capacitor and nulling resistor to one side; bias resistors folded along the top edge; every inner net labelled under its schematic name | doc/layout_bgr_amp.png |

The plots come from `$PYTHON_EXE doc/plot_layout.py` after `make layout`. The amplifier's bias bank is interdigitated with its centroid 0.9 finger off centre, its PMOS row has no end dummies, and each device sits in a guard ring of its own. These cost area and a little matching, and no row depends on them.

## Corners and mismatch

`make corners` runs op, psrr, nocgen, tran and drift through `signoff sim design/corners.toml`, which adds the crossing corners to the sign-off configuration, at the 45 crossings of tt, ss, ff, sf and fs with 1.62, 1.8 and 1.98 V and -40, 27 and 85 C, all on the schematic with typical resistors and capacitors. The tran runs carry 12 mV planted on one side of the amplifier's input pair, so that there is an offset to chop. The table in design/results/corners.txt is from the circuit of commit bffe15c (the 2.85 um resistor units): op, psrr, nocgen and drift run at commit cef4d79, tran again at 87ada2d, whose tran took 53 CPU minutes. Every figure is within the specification's limits:

| Figure | Worst over the crossings | Where |
|---|---|---|
| Vref, mean of the static phases | 0.59705 to 0.60054 V | sf, 1.98 V, -40 C; fs, 1.98 V, 27 C |
| Ripple with 12 mV planted | 124 uVpp | ss, 1.62 V, -40 C |
| Phase gap | 17.9 ns | fs, 1.62 V, 85 C |
| DC PSRR | 41.3 dB | fs, 1.62 V, -40 C |
| Supply current | 21.4 uA | ss, 1.98 V, 27 C |
| Box-method drift | 23.2 ppm/C | sf, 1.98 V |

The PSRR at 1.62 V and -40 C is set by the mirror's output leg, not the amplifier. Legs A and B keep only about 0.43 V of Vsd there, and their larger output conductance leaves leg R to follow the supply. Three attempts to raise it to 46 dB (longer mirror devices, a drain resistor on leg R at two values) each cost another row or failed at the hot crossings, and none is in the design (design/results/psrr_paths.txt). The gap at the worst sign-off case (ff_hot at 1.62 V) is 12.90, 13.02 and 13.29 ns with nocgen's maximum step at 5, 2.5 and 1.25 ns, so the bench's figure is the circuit's within 0.4 ns (design/results/gap_step.txt). Every device that must be saturated keeps at least 54 mV above Vdsat at every crossing in both phases (design/results/headroom.txt). Each block's shortest bench at ss_cold, at ff_hot with 1.62 V, and with the passives against the transistors (ss with low R and C, ff with high) met every row (design/results/crossing_runs.txt, on the circuit before the 2.85 um units).

`make mc SEED=7` runs op and tran on 100 mismatch samples at tt with the drawn core extracted. The last run, on commit d6e5f88 (the circuit of the CI run), gives a sigma of 1.10 mV for the mean of the static phases and 1.24 mV for the chopped Vref, over a static phase split of 59 mV rms, and tran gives a figure on every sample (design/results/mc_seed7.txt, 218 CPU minutes on a shared machine). The widest sample, 170 mV apart, chops to 2.24 mV from its static mean with 130 uVpp of ripple. The chopping error grows with the square of the split and would reach the specification's 3 mV near 180 mV, about 3.3 sigma of the pair's offset. Run again, the same seed gives the same samples to the printed digits and seed 8 gives others (design/results/mc_repeat.txt, on the circuit before the 2.85 um units). The specification binds sigma on the schematic: the sign-off's 30 samples give 1.118 mV with every cell from its schematic (`signoff sim signoff/bandgap.toml op --corner tt --samples 30 --schematic` on the circuit of bffe15c, printed and not kept in design/results) and 1.070 mV on the extracted core (the CI run above), so the 3 mV row and the 1.5 mV stretch are met with margin.

The stretch sigma was reached by resistor area, not by the mirror. Sigma by device group on the sign-off's 30 samples, before the change (design/results/sigma_contributions.txt, `make design-sigma`), put mirror leg R first with 0.69 mV, legs A and B at 0.57 mV, R1b and R1a at 0.53 and 0.50 mV and the BJT ratio at 0.41 mV, out of 1.39 mV. More gate area on the mirror slowed the loop (phase margin 48 to 57 degrees at tt) and pushed the widest seed-7 sample's chopping error to 3.34 mV, because every mirror gate hangs on vg (doc/failures/sigma-mirror-gate-area.md). The resistors held 40 % of the variance, so the mirror's degeneration and every bgr_res unit became 2.85 um wide res_high_po of four times the area at the same resistance.

Since nothing is chopped without an offset, ripple on the extracted core at the corners is read on the 30 sign-off samples (design/results/ripple_mismatch.txt): at most 137 uVpp at ff_hot, 51 uVpp at ss_cold and 85 uVpp at ss, 1.62 V, -40 C (the crossing with the most planted ripple), all on sample 26, and every sample's chopped Vref within 0.92 mV of its static mean. With 12 mV planted on the schematic the ripple is 120 uVpp at tt, 75 uVpp at ss_cold and 205 uVpp at ff_hot (design/results/plant_ripple.txt), and the filter in place attenuates 200 kHz by 64, 68 and 59 dB there (design/results/filter_ac.txt).

## Set-up

Two commands do all the set-up on a fresh machine with the tools below. The first builds the layouts and runs the reference at typical, reporting Vref, supply current and start-up, each tagged with the netlist it ran on:

    make typ

The second runs the tests, builds the layouts and chop_seq's flow, and runs `signoff run` on every configuration in signoff/:

    make check

Both build their Python environment in build/venv first. CI runs `.ci/run`, which installs the system packages it uses, calls `make check` and prints the open items.

## Make targets

| Target | What it runs | Result |
|---|---|---|
| typ | tran and startup at tt | printed |
| check | the tests, the layouts, the flow and `signoff run` on every configuration in signoff/ | printed |
| layout | the three Magic scripts | build/layout/*.gds |
| core | the layouts, their own sign-off, and op, drift and tran at tt on the extraction | printed |
| corners | the benches at the 45 crossings of process, supply and temperature | design/results/corners.txt |
| mc SEED=7 | op and tran on 100 mismatch samples at tt with that seed (SAMPLES=N for another count) | design/results/mc_seed7.txt |
| flow | chop_seq through the stock OpenROAD flow on sky130hd (slow and fast Liberty, 5 % derate), then its gate netlist as SPICE | build/flow |
| gate-spice | flow, then copies hoyden_gap and the logic's Verilog to cells/ | cells/hoyden_gap.spice, cells/chop_seq_inner.v |
| cosim | compiles cells/chop_seq_inner.v with the kit's cell Verilog for d_cosim (every target that runs hoyden_gap needs it) | build/cosim/chop_seq_inner.vvp |
| model | model-bench (the model bench at tt, ss_cold and ff_hot), model-samples (30 mismatch samples of the blocks), model-duty (the three widest samples at 45, 50 and 55 % duty) and model-yield (a drift run on 30 samples, then 10,000 draws of the model) | design/results/model.txt, model_duty.txt, model_yield.txt |
| datasheet | the datasheet's runs, its plots and its generated tables | doc/datasheet.md, doc/datasheet/*.png |
| design-runs | every design run below, each also a target of its own | design/results/ |

The design runs are design-headroom (every device's saturation margin at the 45 crossings), design-crossings (each block's shortest bench at slow and cold, fast and hot at 1.62 V, and the passives against the transistors), design-ripple-mismatch, design-plant-ripple, design-filter, design-duty, design-startup-held, design-startup-phases, design-chop-gaps, design-mirror-offset, design-amp, design-clkgen, design-delay-cell, design-bench-cpu, design-sigma (sigma by device group), design-psrr-paths (the supply's path to vr at the worst crossing), design-tran-wide-split (tran on the five widest seed-7 samples), design-gap-step (nocgen's gap with the maximum step halved and quartered) and design-interface (chop_seq's port cells as transistors).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | every bench and design run |
| Magic, netgen, KLayout | the drawn core, its DRC, LVS and extraction (run by signoff), and the layout plots |
| sky130A under PDK_ROOT | device models and Magic's device generators |
| OpenROAD-flow-scripts (FLOW_HOME), Yosys, OpenROAD | chop_seq's flow (flow/run.sh) |
| Icarus Verilog 13 | chop_seq's testbenches, the real-number model, and chop_seq's logic inside the start-up run (ngspice's d_cosim with its ivlng library) |
| Python 3 with numpy, pytest and matplotlib | measurements (measure/), the model's parameters, the datasheet's plots and the tests, installed into build/venv by `make venv` |

The measurements need numpy only. scipy, which the plan names for them, is not used and not installed.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and hoyden_gap.spice with chop_seq_inner.v generated from the flow |
| rtl/, tb/ | chop_seq and its testbenches |
| flow/ | the flow's script, configuration and constraints, and the gate-netlist writer |
| model/ | the real-number model and its testbenches |
| mk/ | the make rules of the flow, the model and the datasheet |
| layout/ | the Magic scripts of the drawn core |
| benches/ | sign-off benches (op, drift, psrr, loop, nocgen, tran, startup, and one for each drawn cell), the static start (its node list and the scripts that fill it) and its generator |
| measure/ | post scripts of the benches and the `make typ` and `make core` summaries |
| signoff/ | bandgap.toml (leaf cells, benches), bandgap.limits.toml (the specification's limits), one configuration a drawn cell, and pending |
| design/ | design runs outside sign-off, corners.toml (the crossing corners), results in design/results |
| doc/ | datasheet.md and its plots and scripts (doc/datasheet/), design_review.rst (the review's faults and what their tests show), failures/ (one note a design failure), the layout plots and their script |
| tests/ | pytest tests of measure/, the flow's report reader, the gate-netlist writer, the model's parameters, the datasheet's scripts and the loop bench's netlist; inputs in tests/cases; the planted faults in tests/faults |

## Open items

signoff/pending lists every row of the specification that is not met, with its best figure and the reason, and every part not built yet. CI prints it at the end of every run.
