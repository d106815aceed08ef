Design review
=============

The design review of the plan found fourteen faults (R1 to R14), and a second reading of the plan added four cases (S1 to S4). The review of the first landing added L1 to L7, and the review of the work orders for the corners, the drawn core, the model and the logic added W1 to W5. The review of the second and third landings added T1 to T10, of which T1 to T4, T9 and T10 are taken here, with N3 from the review of the plan beyond the specification and O3 to O5 from the review of the work orders beyond it. Each row gives the failing case, its severity, the fix taken into the design and the test or run that covers it. The last column says what that test has shown so far and names the run. Rows that are still open are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A long pfet_01v8 mirror needs about 1.43 V of Vsg at 3 uA at ss, -40 C, so vg sits near 0.2 V at 1.62 V and the second stage is in triode.
     - blocks psrr, stability, function
     - Mirror in pfet_01v8_lvt (5/10 um units, four a leg) with about 0.36 V of res_high_po degeneration.
     - op headroom print at the 45 crossings (make design-headroom)
     - Run, met. design/headroom.sh at all 45 crossings of tt, ss, ff, sf and fs with 1.62, 1.8 and 1.98 V and -40, 27 and 85 C, both phases: every device that must be saturated keeps at least 50 mV, the least being the input pair with 54.1 mV at fs, 85 C (design/results/headroom.txt). The clock generator OTA tail first had 32.9 mV at ff_hot and was widened, and the pair first had 10 mV at fs, 85 C (L1).
   * - R2
     - Amplifier inputs at 0.80 V squeeze the tail and input switches at ss_cold, and the pair at ff_hot.
     - blocks psrr, stability
     - Inputs read taps at 0.9 of R1a and R1b (9 of 10 units, moved from 0.8 for L1); NMOS input switches with half-size dummies; wide nfet_01v8_lvt load.
     - as R1; psrr and loop at the corners
     - Run, met at the 45 crossings (design/results/headroom.txt); psrr and loop at the corners in the sign-off run.
   * - R3
     - With a fixed diode load the load mismatch is not chopped and adds 2.5 mV sigma.
     - blocks sigma
     - Output chopper between the pair drains and the load gate line and second-stage gate, so the load devices take turns as the diode.
     - 5 mV planted on one load device at tt, both static phases
     - Run, not met, explained (L7). With the taps at 0.9, 5 mV on one load device moves the static mean by -1.57 mV, about -1.2 mV of it from the amplifier, against a 0.1 mV aim (design/results/load_plant.txt). Its share of sigma is 0.17 mV rms, so no fix is made; listed in signoff/pending.
   * - R4
     - Mirror mismatch was understated; A against B is the largest term.
     - blocks sigma
     - Make-before-break A/B leg chopper; degenerated output leg.
     - 1 mV planted on one leg at tt (design/mirror_offset.sh)
     - Run. 1 mV on the gates of leg A or B moves the static mean by +0.59 mV and 1 mV on leg R by -1.18 mV, with an ideal amplifier (design/results/mirror_offset.txt).
   * - R5
     - A start-up that releases on leg current leaves a second steady state near Vref = 0.3 V.
     - blocks function, startup
     - Release on the PTAT share (replica pnp copy against 1/20 of a leg copy) with a pull-down on vg.
     - startup held in each phase with 0, +-3 and +-15 mV planted on a pair device
     - Run, met. design/startup_held.sh reaches the live state in all 100 runs: ss_cold, tt, ss/1.62 V/-40 C with low and with typical resistors and capacitors, and ff/1.98 V/-40 C with high ones, both phases, both ramps (1 and 100 us), with 0, +-3 and +-15 mV planted on one side of the pair (design/results/startup_held.txt). The first start-up failed this test (doc/failures/startup-dead-state.md).
   * - R6
     - The clock generator has no valid phases until the core is up.
     - blocks startup, function
     - bias_ok forces phase A at the outputs and holds the NOR loop in phase A.
     - startup from t = 0 at ss_cold, both ramps
     - Run, met. design/startup_phases.sh at ss_cold and tt, both ramps: phase A is held whenever bias_ok is low with vdd at its final value, and no two phases overlap; both phases are low only while vdd is below about 0.9 V.
   * - R7
     - The ported delay cell has no swing at ss, -40 C, 1.62 V with wells at the rails.
     - blocks gap, chopping
     - Inverted PMOS n-well at its source, inverted NMOS body at its source, restoring inverter on long nfet_01v8 and pfet_01v8.
     - delay-cell step at four corners (design/run_delay_cell.sh)
     - Run. design/run_delay_cell.sh at the four corners: the inverted stage swings 0.35 to 1.18 V 200 ns after the edges at ss_cold, and the static current is at most 2.2 % of the PTAT current (ff_hot).
   * - R8
     - The smallest gap falls at ff, 85 C, 1.62 V.
     - costs margin on gap
     - Gap row at 1.62 and 1.98 V at every corner; 10 ns target at ff, 85 C, 1.62 V.
     - nocgen at both supplies at every corner
     - Run, met. nocgen gives at least 12.9 ns at the CI corners, at ff_hot and 1.62 V (the sign-off run of c0696e4); the crossing runs give 12.9 ns at ff_hot and 1.62 V and 16.6 ns at ss with low resistors and capacitors (design/results/crossing_runs.txt), and make corners at least 18.4 ns over the 45 crossings (typical resistors and capacitors).
   * - R9
     - The ripple budget was thin at ff_hot.
     - blocks ripple
     - Pair W*L near 15 um^2; R3 counted in the filter.
     - filter .ac at three corners; tran at ff_hot with 12 mV planted
     - Run, met. The filter's .ac in place (design/filter_ac.sp, the core's output leg and R3 into bgr_filter into 10 pF, extracted core) attenuates 200 kHz by 63.9 dB at tt, 68.2 dB at ss_cold and 59.1 dB at ff_hot (design/results/filter_ac.txt). tran with 12 mV planted on one pair gate (schematic) gives 120 uVpp at tt, 75 uVpp at ss_cold and 205 uVpp at ff_hot, under the 350 uVpp aim (design/results/plant_ripple.txt). make corners gives at most 124 uVpp with the plant over the 45 crossings, at ss, 1.62 V, -40 C (design/results/corners.txt).
   * - R10
     - Without mismatch a circuit that does not chop passes every row, and a settling time taken against the run's own end cannot fail.
     - binding rows could pass on a wrong circuit
     - Rows chopping and chopping_mismatch; startup gives a settling time only if the last 200 us stay within 0.1 % with bias_ok high.
     - tran and startup benches; a planted patch holding one phase
     - The chopping row and the startup gate are in the benches and their tests. The planted circuit faults are two [[fault]] entries of signoff/bandgap.toml. One leaves a unit of the mirror's output leg out, which the vref row catches (tran at tt gives 0.55294 V). The other bypasses phase A's delay path at phase B's gate, which the gap row catches (0.07 to 0.20 ns at every corner and supply in the sign-off run of aad050b). A patch that holds the clock generator in one phase and a start-up weakened to settle late are not built.
   * - R11
     - ngspice's transient fallback hands back an unsettled operating point.
     - binding rows could pass on a wrong state
     - op, psrr and loop give no figure after the fallback or with bias_ok low; drift gives none on more than 0.1 mV of hysteresis.
     - measure.post tests; the benches at every corner
     - Covered by tests of measure.post: op, psrr, loop, tran and drift refuse the fallback and give no figure with bias_ok low. ngspice's temperature sweep could not hold the live state (doc/failures/drift-sweep-convergence.md), so drift powers up at each of 11 temperatures instead of sweeping both ways, and gives nothing if any point is without its PTAT current across R0.
   * - R12
     - chop_seq made a runt on going to held high, and ready ignored a stopped clock.
     - minor
     - Each mode change on the edge whose level equals the new state; ready gated by bias_ok.
     - chop_seq pulse-width monitor in tb/chop_seq_tb.sv, on the RTL and on the flow's gate netlist
     - Run, met. The testbench drives each of the six mode transitions at least 13 times at random offsets to clk (seed 7) around the real-number model, with bias_ok dropped and reset asserted mid-run. A cycle-exact reference and the monitor (no chop pulse under 2,450 ns) give 0 failures on both netlists (the logic bench). ready falls within 20 ns of bias_ok. A reset testbench with every input unknown gives 0 unknown outputs. Of eleven RTL mutants run in a copy outside the project, ten were caught. The one left is logically equivalent (a redundant term in the low-level register's input).
   * - R13
     - CI time over budget.
     - costs the 30-minute aim
     - tran starts the filter at the static mean; faults aim at single runs.
     - bench CPU times recorded
     - Run, met. design/bench_cpu.sh times one run of each bench at ss_cold (design/results/bench_cpu.txt); tran takes 38.5 s against its 40 s benchmark. .ci/run on a clean clone of c0696e4, with the drawn core and its three configurations, took 6 min 52 s on eight cores (44 CPU minutes). With the flow, the model bench and the three planted faults, .ci/run on a clean clone of aad050b took 10 min 12 s on eight cores (9 min 16 s for 28f6b72). The start-up bench with chop_seq's gates did not fit this budget (doc/failures/startup-gate-level-runtime.md).
   * - R14
     - A break-before-make leg chopper leaves va and vb without current during the gap.
     - costs ripple
     - The leg chopper uses the overlapping complements phi1b and phi2b.
     - tran at tt through the gaps
     - Run. design/chop_gaps.sh at tt: phi1b and phi2b are never both low; va and vb move by up to 49 and 64 mV for under 100 ns at each edge and stay within 0.42 mV elsewhere.
   * - S1
     - tran started the filter at the static mean and read Vref before it had moved to the chopped mean.
     - binding rows could pass on a wrong value
     - tran runs 5 chopped periods, presets the filter to vr's chopped mean, then measures; no figure unless vr and vref agree within 0.2 mV.
     - tran bench; measure.post tests
     - Fixed. The tran bench averages vr over periods 5 to 10 of a chopped run, presets the filter to it and holds vref there until 45 us, one period before its 20-period window; no figure unless vr and vref agree within 0.2 mV (tests of measure.post). The release was at 25 us until the drawn core's widest sample fell 0.2002 mV short of that check (doc/failures/tran-clamp-release.md).
   * - S2
     - The chopped mean moves with the clock's duty cycle (offset times duty error), which nothing specified.
     - costs accuracy
     - The clock at clk is specified at 200 kHz, 50 +- 1 % duty (L2).
     - tran at 49, 50 and 51 % duty on the widest of the 30 samples (make design-duty)
     - Run, met. On sample 26 (static phases 106 mV apart, extracted core) the chopped error is 1.60, 0.58 and 0.42 mV at 49, 50 and 51 %, within the 3 mV chopping limit, and the chopped Vref moves by +1.01 mV per % of duty (design/results/duty.txt).
   * - S3
     - A negative chopping or model error of any size passed its row.
     - binding rows could pass on a wrong circuit
     - chop_error_mv is an absolute value; the model error will be one too.
     - measure.post tests with errors of either sign
     - Fixed. chop_error_mv and the model bench's vref_error_mv are magnitudes, each tested with errors of either sign (tests/test_measure_post.py, tests/test_model.py).
   * - S4
     - No block owned the wait after bias_ok, and counting it in the clock generator blocked a hold of phase B.
     - costs function
     - chop_seq counts the wait and holds clk high; bgr_clkgen forces phase A only while bias_ok is low.
     - clkgen bench with bias_ok rising while clk is low
     - Run, met. bgr_clkgen forces phase A only while bias_ok is low, and a release with clk low keeps the gap (design/results/clkgen.txt, the _ok_low cases). chop_seq holds chop high until bias_ok has been high for 16 clk periods, which the logic bench checks cycle by cycle. The logic fault ends the wait a period early and gives 16 failures, 8 on the RTL and 8 on the gates rebuilt through the flow (the sign-off run of aad050b). The start-up bench still runs bgr_top with the bench's clock, so the wait is not simulated on transistors (signoff/pending, hoyden_gap).
   * - L1
     - The input pair has 10 mV of Vds - Vdsat at fs, 85 C.
     - costs gain and CMRR at a covered corner
     - Taps at 0.9 of R1, which lift the pair's gates and source by 58 mV at 85 C (doc/failures/amp-pair-headroom-fs-hot.md).
     - headroom table at all 45 crossings, both phases
     - Run, met. Least margin 54.1 mV, the input pair at fs, 85 C (design/results/headroom.txt).
   * - L2
     - The chopped mean follows the clock's duty cycle, which nothing specified.
     - costs accuracy
     - clk is specified at 200 kHz, 50 +- 1 % duty.
     - tran at 49 and 51 % on the widest of 30 samples
     - Run, met. 1.60 mV at 49 % and 0.42 mV at 51 %, +1.01 mV per % (design/results/duty.txt).
   * - L3
     - Ripple at the corners was measured with no offset to chop.
     - binding row could pass on a wrong circuit
     - None to the row; corner ripple is read on mismatch samples and with a planted offset.
     - tran on 30 samples at ss_cold, ff_hot and the worst crossing; the filter's .ac; the 12 mV plant at ff_hot
     - Run, met. On 30 samples of the extracted core every sample gives its figures; the worst ripple is 137 uVpp at ff_hot, 51 uVpp at ss_cold and 85 uVpp at ss, 1.62 V, -40 C (the crossing with the largest planted ripple), all on sample 26, and the worst chopping error 0.91 mV (design/results/ripple_mismatch.txt). The filter and the plant as R9.
   * - L4
     - PSRR falls from 75 dB at tt to 48.5 dB at ss_cold.
     - costs margin
     - Found: the output leg, not the amplifier. At low supply and cold, legs A and B keep only 0.44 V of Vsd against 0.65 V for leg R, so their output conductances differ and the loop leaves leg R to follow the supply. Recorded as the limit; a cascode on every leg has no room at 1.62 V.
     - supply response of every leg at fs, 1.62 V, -40 C; psrr at the 45 crossings
     - Run, met with 1.3 dB to spare. Leg R moves by -44 nA/V against +2 nA/V in legs A and B, which gives -8.6 mV/V at vr (design/results/psrr_paths.txt); the worst crossing is 41.3 dB at fs, 1.62 V, -40 C (design/results/corners.txt).
   * - L5
     - The benches were 80 % generated copies of the static start.
     - costs every reader
     - One generated node list (benches/static_start.inc) and one script (benches/static_start) that every deck calls by name.
     - deck length; one run of each bench at tt before and after
     - Done. The sign-off decks are 26 to 84 lines. op, psrr, loop, tran and drift give the same figures to the printed digits, and nocgen's gap differs by step-size jitter (design/results/static_start_check.txt).
   * - L6
     - The delay cell shared a file, and the loop bench kept its own copy of bgr_top.
     - a copy drifts
     - cells/bgr_delay.spice; the loop bench instantiates an opened bgr_top_loop.
     - tests/test_loop_netlist.py
     - Done. The test holds the loop copy to cells/bgr_top.spice apart from the break, and catches a changed wire load.
   * - L7
     - 5 mV on one load device leaves -2.0 mV in the static mean.
     - costs sigma a little
     - Explained: in the phase where the planted load is the diode, the first stage must supply the plant at the second stage's gate, and its gain of about 12 leaves 5/12 mV at the taps. No fix, since the term is 0.17 mV rms at Vref.
     - op in both phases with 5 mV on a load device, taps at 0.9
     - Run. -1.57 mV of mean, about -1.2 mV from the amplifier (design/results/load_plant.txt).
   * - W1
     - The static start gives nodesets to inner nets that an extraction renames or merges.
     - voids every extracted run
     - bgr_amp labels every inner net on metal under its schematic name; bgr_res and bgr_bjt inner nets are left out of the static start.
     - one op at tt with the layout keys in, then the sign-off run
     - Run, met. op at tt on the extraction gives 0.60014 V, as on the schematic, with no missing vector.
   * - W2
     - A circuit fault planted in a drawn cell's schematic changes nothing that is simulated, since the extraction stands in for it.
     - faults check cannot fail
     - Circuit faults go into cells that stay schematic, and a resistor slip goes into the layout script as the layout fault.
     - the two circuit faults of signoff/bandgap.toml and the layout fault of signoff/bgr_res.toml
     - Run. One of the four units of bgr_mirror's output leg left out cuts the leg's current by 7.9 % and moves Vref from 0.60032 to 0.55294 V (tran at tt), and the model bench predicts 0.55291 V for it. Phase A's delay path bypassed in bgr_clkgen leaves a gap of 0.07 to 0.20 ns. Both were caught in the sign-off run of aad050b. In the sign-off run of 3922a62 both were caught again, the mirror fault at 0.55282 V. The model bench now simulates the faulted circuit and fits the model to it, so the model falls with the mirror fault and its own rows pass.
   * - W3
     - Corner ripple on an extraction has no offset to chop.
     - binding row unshown at the corners
     - Extracted corner ripple is read on mismatch samples; the 12 mV plant stays a schematic run.
     - as L3
     - Run, as L3.
   * - W4
     - A circuit-2 fault in the mirror or amplifier choppers shows only on the 30-sample chopping row.
     - a fault reruns 30 transients at every corner
     - Circuit 2 is aimed at the clock generator and caught by the gap row in single runs.
     - nocgen with the planted patch
     - Run. 0.07 to 0.20 ns against the 5 ns limit, in single nocgen runs at each corner and supply (the sign-off run of aad050b). Bypassing only one of the two delay cells inverts the feedback, and the clock generator stops chopping, so nocgen gives no figure.
   * - W5
     - The logic bench and the gate netlist depended on files that other benches write.
     - logic rows fail in a clean clone
     - make check builds the flow and the gate netlist before signoff run. The logic bench reads its own fixed parameter file (tests/cases/logic_model.params). A [[rebuilt]] entry compares the committed cells/hoyden_gap.spice with the one just built, and the model bench prints its error under as_printed.
     - .ci/run on a clean clone
     - Done. .ci/run on a clean clone of aad050b built the flow and the gate netlist, and the rebuilt check found it equal to the committed one (built on 2 cores, rebuilt on 8). The logic and flow rows were met there. The kit's gates carry no junction areas in their SPICE, so the port cells that the start-up bench runs as transistors are taken from the kit's layout with their capacitance extracted, and a second [[rebuilt]] entry holds cells/chop_seq_inner.v to the flow's (both passed in the sign-off run of 3922a62).
   * - T1
     - The kit's flip-flops simulated as transistors in ngspice change state before their clock edge, so the gate-level start-up stalled and the sequencer never ran with the analog.
     - blocks the sequencer's row in the whole part
     - hoyden_gap keeps the flow's port buffers as kit transistors and runs the logic between them in Icarus through XSPICE d_cosim (cells/chop_seq_inner.v, compiled by make cosim); the start-up bench runs hoyden_gap with rst_n, chop_en and phase through 5 kohm.
     - startup at tt, ss_cold and ff_hot with both ramps; the interface run (make design-interface)
     - Run, met. On hoyden_gap the part starts and chops at every corner and ramp, ready rises 1327 to 1428 us after the ramp and Vref at that rise is within 0.008 mV of its final value (the sign-off run of 3922a62). The interface cells as transistors keep chop at least 0.81 V from vdd/2 through both holds (design/results/interface.txt). The bench's CPU is about 2.6 times the bench clock's, listed in signoff/pending. nocgen's gap at ff_hot and 1.62 V moves by 0.4 ns with the maximum step halved and quartered (design/results/gap_step.txt).
   * - T2
     - The model was compared where it had been fitted, so a constant 0.600 V passed its row at every corner.
     - binding row cannot fail on a wrong model
     - The static phases are fitted at -40, 27 and 85 C and the supply at 1.62 and 1.98 V; the model bench compares the model at -10 and 55 C and at the other supply (1.7 V at tt), and prints a constant's error at the same points.
     - model bench at the three corners; the project's row model_against_constant
     - Run, met. Worst model error 0.038, 0.231 and 0.258 mV against a constant's 0.515, 1.115 and 1.382 mV at tt, ss_cold and ff_hot, in the sign-off run of 3922a62 and in make model on the same circuit (design/results/model.txt).
   * - T3
     - On mismatch the model's named terms explained 62 % of the variance, the yield draws lost their correlation, and no transistor drift over mismatch existed.
     - the yield record was checked against nothing
     - Eight named terms (phase split, Q8 against Q1 as a PTAT share, the amplifier offset left by chopping, output leg against A and B, R3/R0, R3/R1, R1a against R1b, the R1 tap fractions) drawn with the samples' covariance; a drift run on 30 mismatch samples.
     - make model (design/results/model_yield.txt)
     - Run, partly met. The terms explain 97 % of the samples' variance, and the drawn sigma of 1.288 mV lies within the 95 % interval of the samples' 1.330 mV (1.059 to 1.788 mV). The drift means agree (20.96 against 21.58 ppm/C), but the draws' drift sigma of 1.63 ppm/C lies below the transistors' interval of 2.81 to 4.75 ppm/C, listed in signoff/pending as model-drift-spread.
   * - T4
     - The model's block decks carried typed-in clock timing, a supply term from one supply, and one bias_ok threshold in place of two.
     - model wrong at the extreme corners
     - The chopped block is bgr_top with bgr_clkgen from an ideal clk at the corner; the supply term comes from both supplies; both thresholds are kept.
     - model bench at the three corners
     - Run. bias_ok's on and off thresholds differ at ss_cold and ff_hot (1.44/1.48 V and 1.31/0.94 V, design/results/model.txt).
   * - T9
     - The stretch sigma was missed on the sign-off's 30 samples (1.526 mV), and no contribution table existed.
     - stretch row missed
     - A contribution table by device group; the mirror's gates could not grow (vg's capacitance cost phase margin and chopping on wide-split samples), so the resistors, 40 % of the variance, moved to 2.85 um units of four times the area, in bgr_res (redrawn) and the mirror's degeneration.
     - make design-sigma; op on the 30 sign-off samples; make mc SEED=7
     - Run, met. Mirror leg R 0.689 mV, legs A and B 0.568 mV, R1b 0.531, R1a 0.500, BJT ratio 0.408 mV (design/results/sigma_contributions.txt, before the change). After it, 1.070 mV on the 30 sign-off samples and 1.099 mV on 100 seed-7 samples against the 1.35 mV aim (design/results/mc_seed7.txt).
   * - T10
     - PSRR at fs, 1.62 V, -40 C kept 1.3 dB of margin, and two of 100 seed-7 samples gave no tran figure.
     - thin margin; a bench that can fail on a legal part
     - tran holds the filter's middle node for its first 11.25 us and estimates the chopped mean twice before the measured run. For PSRR, three attempts were made and none taken (longer mirror devices, a drain resistor on leg R, the same at 49 kohm).
     - psrr at the 45 crossings (make corners); tran on 100 seed-7 samples (make mc SEED=7)
     - Run. PSRR stays 41.28 dB at that crossing, listed in signoff/pending with the attempts (design/results/psrr_paths.txt). tran gives a figure on the five widest seed-7 samples (design/results/tran_wide_split.txt) and on all 100 in make mc (design/results/mc_seed7.txt).
   * - N3
     - The model would still be compared where it was fitted or where a constant passes.
     - model row cannot fail
     - As T2, and make model compares the chopped Vref of the three widest-split samples at 45, 50 and 55 % duty.
     - make model (design/results/model_duty.txt)
     - Run. The model is within 0.32 mV of the transistors on those nine runs, where a constant is up to 8.8 mV off (design/results/model_duty.txt).
   * - O3
     - A CI row cannot pick a mismatch sample.
     - steps built on one sample cannot run in CI
     - The model's CI figure stays on nominal unfitted points, and the duty comparison on the widest samples is in make model.
     - model bench; make model
     - Done, as T2 and N3.
   * - O4
     - The co-simulated start-up could take 90 CPU minutes a corner set and meet signoff's 30-minute limit a run.
     - CI past its aim; a stopped run fails
     - One ss_cold run timed first, then profiled: bypass of idle devices and a 500 ns longest step; the bench's limit set to 60 minutes.
     - design/results/bench_cpu.txt; CI's wall time
     - Run. 608 s a start-up run at ss_cold against 231 s for the bench clock on the same machine and day, 2.6 times against the aim of about 2, listed in signoff/pending (doc/failures/startup-cosim-cpu.md).
   * - O5
     - Half a constant's error at every compared point would flip where the curve crosses 0.600 V.
     - a flaky gate
     - The row compares the model's worst error over the unfitted points with the constant's worst over the same points.
     - model bench
     - Done. The worst ratio is 0.207 at ss_cold against 0.5 (the sign-off run of 3922a62).
