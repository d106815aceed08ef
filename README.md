# hoyden-gap

hoyden-gap is a chopper-stabilised 0.600 V bandgap reference on SKY130 for the synthesizer and ADC of a sub-GHz radio. It runs from 1.62 to 1.98 V over −40 to 85 °C and drives a 10 pF load. A Banba current-mode core sums a PTAT and a CTAT current in one leg and turns them into 0.600 V across a resistor. A two-stage error amplifier holds the two BJT legs equal. Its input, its output and the A/B mirror legs are chopped at 200 kHz, so the offsets of the pair, the load and the mirror average out, and a second-order RC filter takes out the square wave that chopping leaves at the core's output.

This repository holds the schematic of every block as a hand-written ngspice subcircuit, the drawn core (the BJT array, the resistor array and the amplifier) as Magic scripts over the kit's device generators, the chop sequencer chop_seq in SystemVerilog with its testbenches and its run through the stock OpenROAD flow, a real-number model of the whole part, the sign-off benches, the measurement code, the design runs and the datasheet (doc/datasheet.md). The top level hoyden_gap puts chop_seq's routed gates ahead of bgr_top. The start-up bench still runs bgr_top with the bench's clock, because 2 ms of the part with the gates as transistors did not fit sign-off's time limit (see Open items).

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
| hoyden_gap | vdd vss clk rst_n chop_en phase vref ready | chop_seq's routed gates (sky130_fd_sc_hd) ahead of bgr_top, cells/hoyden_gap.spice, written by flow/gate_spice.py |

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

All figures below come from `signoff run signoff/bandgap.toml` in `.ci/run` on a clean clone of commit aad050b (2026-12-26, with an empty HOME, green in 10 min 12 s of wall time on eight cores). The run of 28f6b72 before it gave the same table to the printed digits in 9 min 16 s. Each is the worst over the row's corners (tt, ss_cold, ff_hot) or samples (30 mismatch samples at tt). Every transistor run simulated bgr_bjt, bgr_res and bgr_amp from their extraction and the other blocks from their schematics; signoff words each such row "on the schematic" because four blocks stay schematic, and the table tags that mix as extracted core. The logic and flow rows judge chop_seq in Icarus and in the flow's reports. The verdict was SIGNOFF PASS for every configuration. Only SIGNOFF PASS is signed off; the project's own open items in signoff/pending hold no row of the specification, and the stretch sigma, which gates nothing, is missed. The three drawn cells' own configurations passed in the same run.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Vref, chopping, typical | 0.588 to 0.612 V | 0.60032 V | tt | extracted core | met |
| Vref after start-up, every corner | 0.570 to 0.630 V | 0.59928 to 0.60037 V | all, 1 and 100 us ramps | extracted core, bgr_top with the bench's clock | met |
| Box-method drift | at most 60 ppm/C (stretch 30) | 22.6 ppm/C | ff_hot (18.0 at ss_cold) | extracted core | met, stretch met |
| Sigma of Vref over mismatch | at most 3 mV (stretch 1.5 mV) | 1.53 mV | tt, 30 samples | extracted core | met, stretch missed |
| Ripple into 10 pF | at most 500 uVpp | 0.48 uVpp | ff_hot | extracted core | met |
| Ripple at the worst mismatch sample | at most 500 uVpp | 81.3 uVpp | tt, sample 26 | extracted core | met |
| Non-overlap gap, 1.62 and 1.98 V | at least 5 ns | 12.9 ns | ff_hot, 1.62 V | extracted core | met |
| Complete chop periods in the window | exactly 20 | 20 | all | extracted core | met |
| Chopped against static mean, every sample | at most 3 mV | 0.87 mV | tt, sample 28 | extracted core | met |
| DC PSRR, worse static phase | at least 40 dB | 48.5 dB | ss_cold | extracted core | met |
| Supply current, typical | at most 40 uA | 21.05 uA | tt | extracted core | met |
| Settling to 1 % after a supply ramp | at most 1000 us | 412 us | ss_cold, 100 us ramp | extracted core, bgr_top with the bench's clock | met |
| Phase margin, both static phases | at least 45 deg | 74.1 deg | tt | extracted core | met |
| Model against transistors | at most 2 mV | 0.029 mV | ss_cold (0.00068 mV at ff_hot) | model against extracted core | met |
| chop_seq testbench around the model | 0 failures | 0 | RTL and flow netlist | Icarus | met |
| chop_seq unknown outputs after reset | 0 | 0 | RTL and flow netlist | Icarus | met |
| chop_seq routing violations | 0 | 0 | routed DRC and antenna | OpenROAD flow | met |
| chop_seq setup slack, 5 % derate | at least 0 ns | 17.13 ns | slow corner | OpenROAD flow | met |
| chop_seq hold slack, 5 % derate | at least 0 ns | 0.209 ns | fast corner | OpenROAD flow | met |

Without mismatch nothing is chopped but the switches' own charge, so the ripple row at the three corners says little about the filter; the corner ripple on mismatch samples and with a planted offset is under Corners and mismatch. The drift bench powers the reference up and solves its operating point at 11 temperatures from -40 to 85 C in each static phase (doc/failures/drift-sweep-convergence.md).

The same run planted three faults in copies of the project, and each was caught:

| Fault | Patch | Caught by |
|---|---|---|
| one of the four units of bgr_mirror's output leg left out | tests/faults/bgr_mirror_output_unit_left_out.patch | vref, 0.55294 V at tt (the model bench predicts 0.55291 V for it) |
| phase A's delay path bypassed at phase B's gate in bgr_clkgen | tests/faults/bgr_clkgen_delay_path_bypassed.patch | gap, 0.07 to 0.20 ns at every corner and both supplies |
| chop_seq's wait after bias_ok one period short, rebuilt through the flow | tests/faults/chop_seq_wait_short.patch | logic_bench, 16 failures (8 on the RTL, 8 on the gates) |

The layout fault of signoff/bgr_res.toml (one R1b unit drawn as a dummy) was caught by LVS.

One run of each bench at ss_cold takes 6.6 s (op), 44 s (drift), 8.1 s (psrr), 7.5 s (loop), 9.2 s (nocgen), 39 s (tran) and 89 s (startup) of CPU, from design/results/bench_cpu.txt. The model bench takes about 80 s a corner (design/results/model.txt).

## The chop sequencer

chop_seq (rtl/chop_seq.sv) drives bgr_clkgen's clock input. It keeps two registers, the level chop shows while clk is high and the level it shows while clk is low, and loads each in the half period in which the other is selected, so that a mode change lands on the edge whose level equals the new state. tb/chop_seq_tb.sv runs it around the real-number model, drives every mode change in both orders at random offsets to clk, drops bias_ok and asserts reset mid-run, and checks chop and ready against a cycle-exact reference and every chop pulse against 2,450 ns. tb/chop_seq_reset_tb.sv drives reset with every input unknown. The logic bench (benches/logic.sh) runs both testbenches on the RTL and on the flow's routed netlist with the kit's Verilog cell models.

`make flow` runs the stock OpenROAD flow on sky130hd (flow/run.sh, flow/config.mk, flow/chop_seq.sdc) with the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, a 5 % derate and a 0.1 ns hold margin, and flow/gate_spice.py writes the routed netlist as kit cells with hoyden_gap above it. The flow bench reads the routed DRC report, the antenna log and the slack of both corners from the flow's reports. The result is 107 cells with devices (24 flip-flops) on a 70 x 70 um die. A rebuild on eight cores gives the same netlist as the committed one, and sign-off compares the two on every run.

cells/hoyden_gap.spice is not simulated by any sign-off bench yet. 2 ms of the whole part with the 1,472 transistors of these gates took about 27 minutes of CPU at tt, never left phase A, and passed signoff's 30-minute limit at ss_cold (doc/failures/startup-gate-level-runtime.md). The start-up bench therefore still drives bgr_top with the bench's clock, and the item is in signoff/pending.

## The model

model/hoyden_gap.sv is a real-number model of the whole part with chop_seq inside it. It holds each static phase's Vref as a quadratic in temperature with a supply term, chops between them with chop from the sequencer, adds the chopped residual and the duty term, filters vr through the filter's two poles, and raises bias_ok from the supply. The model bench (benches/model.sh) simulates the blocks at the bench's corner (the static phases at five temperatures and a second supply, the chopped amplifier in the core's loop, the filter's .ac, bias_ok on supply ramps), writes the model's parameters, runs the model in Icarus and then runs the tran bench's deck on the whole circuit, which the model has not seen. `make model` adds 10,000 draws of the model over mismatch with the sigmas of a 30-sample run: every draw lies within 0.600 V +- 12 mV at 49, 50 and 51 % duty, the sigma is 1.54 mV, and the drift is at most 26.7 ppm/C (design/results/model_yield.txt).

## The drawn core

The core is drawn in Magic by three short scripts over the kit's device generators (layout/*.tcl, built into build/layout by `make layout`). Each cell has a sign-off configuration of its own (signoff/bgr_bjt.toml, bgr_res.toml, bgr_amp.toml) with DRC in the kit's KLayout deck and Magic's full rules, netgen LVS, capacitance extraction and one row measured on the cell alone at tt, ss_cold and ff_hot. In signoff/bandgap.toml each of them has its layout key, so every row of the reference simulates their extraction, while bgr_mirror, bgr_startup, bgr_clkgen, bgr_delay and bgr_filter stay schematic.

The figures below are from `make core` on commit 0eee88d, which runs `signoff run` on each cell's configuration (all three SIGNOFF PASS) and then op, drift and tran of the reference at tt on the extraction.

| Cell | Size | Wiring | Row on the cell alone | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| bgr_bjt | 32.5 x 32.5 um, 1,054 um2 | 13.7 fF | dVbe of Q1 against Q8 at 2 uA each, over VT ln 8 | 1.0123 | 1.0118 | 1.0131 | 0.98 to 1.02 |
| bgr_res | 58.9 x 202.8 um, 11,945 um2 | 118 fF | R1a over R0 at the core's currents | 10.000 | 10.000 | 10.000 | 9.9 to 10.1 |
| bgr_amp | 96.5 x 62.9 um, 6,069 um2 | 409 fF | open-loop DC gain in a static phase | 82.9 dB | 86.8 dB | 76.5 dB | at least 60 dB |

On the extraction at tt the reference gives 0.60014 V as the mean of its static phases (the same as the schematic), 0.60032 V chopping, 20.8 ppm/C of drift and 21.05 uA. The dVbe ratio sits 1.2 % above 1 because of the model's reverse Early voltage; a unit lost from Q8 would move it by 6 %. The resistor row reads exactly 10 because every unit is identical, so it guards the wiring more than the matching, which LVS covers too. The layout fault of signoff/bgr_res.toml (tests/faults/bgr_res_r1b_unit_left_out.patch) draws one R1b unit as a dummy and is caught by LVS.

| Cell | Placement | Plot |
|---|---|---|
| bgr_bjt | 5 x 5 pnp_05v5_W3p40L3p40 at the generator's 6.44 um pitch: Q1 in the middle, Q8 in the ring around it, 16 dummies outside | doc/layout_bgr_bjt.png |
| bgr_res | one row of 30 units, `D D a b a c b a b a b c a b z c b a c b a b a b c a b a D D` (a R1a, b R1b, c R3, z R0, D dummy), straps on metal2 and metal3 tracks above and below, substrate ring on vss | doc/layout_bgr_res.png |
| bgr_amp | input pair in eight fingers, ABBA with end dummies, in its own n-well on cs; loads ABBA; the second stage, Miller capacitor and nulling resistor to one side; bias resistors folded along the top edge; every inner net labelled under its schematic name | doc/layout_bgr_amp.png |

The plots come from `$PYTHON_EXE doc/plot_layout.py` after `make layout`. The amplifier's bias bank is interdigitated with its centroid 0.9 finger off centre, its PMOS row has no end dummies, and each device sits in a guard ring of its own. These cost area and a little matching, and no row depends on them.

## Corners and mismatch

`make corners` runs op, psrr, nocgen, tran and drift through `signoff sim design/corners.toml`, which adds the crossing corners to the sign-off configuration, at the 45 crossings of tt, ss, ff, sf and fs with 1.62, 1.8 and 1.98 V and -40, 27 and 85 C, all on the schematic with typical resistors and capacitors. The tran runs carry 12 mV planted on one side of the amplifier's input pair, so that there is an offset to chop. The last run took 51 CPU minutes, 8.3 minutes on seven cores, and every figure is within the specification's limits (design/results/corners.txt):

| Figure | Worst over the crossings | Where |
|---|---|---|
| Vref, mean of the static phases | 0.59722 to 0.60072 V | sf, 1.98 V, -40 C; fs, 1.98 V, 27 C |
| Ripple with 12 mV planted | 124 uVpp | ss, 1.62 V, -40 C |
| Phase gap | 18.4 ns | ss, 1.62 V, 85 C |
| DC PSRR | 41.3 dB | fs, 1.62 V, -40 C |
| Supply current | 21.4 uA | ss, 1.98 V, 27 C |
| Box-method drift | 23.2 ppm/C | sf, 1.98 V |

The PSRR at 1.62 V and -40 C is set by the mirror's output leg, not the amplifier: legs A and B keep only 0.44 V of Vsd there, and their larger output conductance leaves leg R to follow the supply (design/results/psrr_paths.txt). Every device that must be saturated keeps at least 54 mV above Vdsat at every crossing in both phases (design/results/headroom.txt). Each block's shortest bench at ss_cold, at ff_hot with 1.62 V, and with the passives against the transistors (ss with low R and C, ff with high) met every row (design/results/crossing_runs.txt).

`make mc SEED=7` runs op and tran on 100 mismatch samples at tt with the drawn core extracted. The last run (design/results/mc_seed7.txt) gives a sigma of 1.37 mV for the mean of the static phases and 1.47 mV for the chopped Vref, over a static phase split of 59 mV rms. The widest sample, 170 mV apart, chops to 2.09 mV from its static mean with 130 uVpp of ripple. On two samples (153 and 167 mV apart) tran gives no figure, because vr and vref still differ by 0.26 and 0.29 mV at the end of its window; they are listed in signoff/pending. Run again, the same seed gives the same samples to the printed digits and seed 8 gives others (design/results/mc_repeat.txt). The specification binds sigma on the schematic: the first 30 seed-7 samples with every cell from its schematic give 1.71 mV (design/results/mc_seed7_schematic_op.txt), and the sign-off's own 30 samples 1.53 mV on the extracted core, so the 3 mV row is met on every draw and the 1.5 mV stretch on some.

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
| gate-spice | flow, then copies the gate netlist to cells/hoyden_gap.spice | cells/hoyden_gap.spice |
| model | the model bench at tt, ss_cold and ff_hot, then 10,000 draws of the model over mismatch | design/results/model.txt, model_yield.txt |
| datasheet | the datasheet's runs, its plots and its generated tables | doc/datasheet.md, doc/datasheet/*.png |
| design-runs | every design run below, each also a target of its own | design/results/ |

The design runs are design-headroom (every device's saturation margin at the 45 crossings), design-crossings (each block's shortest bench at slow and cold, fast and hot at 1.62 V, and the passives against the transistors), design-ripple-mismatch, design-plant-ripple, design-filter, design-duty, design-startup-held, design-startup-phases, design-chop-gaps, design-mirror-offset, design-amp, design-clkgen, design-delay-cell and design-bench-cpu.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | every bench and design run |
| Magic, netgen, KLayout | the drawn core, its DRC, LVS and extraction (run by signoff), and the layout plots |
| sky130A under PDK_ROOT | device models and Magic's device generators |
| OpenROAD-flow-scripts (FLOW_HOME), Yosys, OpenROAD | chop_seq's flow (flow/run.sh) |
| Icarus Verilog 13 | chop_seq's testbenches and the real-number model |
| Python 3 with numpy, pytest and matplotlib | measurements (measure/), the model's parameters, the datasheet's plots and the tests, installed into build/venv by `make venv` |

The measurements need numpy only. scipy, which the plan names for them, is not used and not installed.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and hoyden_gap.spice generated from the flow |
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
