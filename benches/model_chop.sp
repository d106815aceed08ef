hoyden-gap model inputs: the chopped amplifier in the core's loop, clock phases from the bench
.include header.spice
.include cells.spice
.include cells/bgr_core.spice

* nodesets from the whole circuit's live state in phase A (written by measure.model)
.include chop_nodeset.inc

* level_a = 1 holds phase A, 0 phase B; chopping = 1 runs both phases at 200 kHz
.param level_a=1 chopping=0 supply={vdd}
.param period=5u gap=25n edge=0.3n

Vdd vdd 0 {supply}

Xcore vdd 0 vg va vb vx vr va_t vb_t phi1b phi2b bgr_core
Xamp vdd 0 vb_t va_t vg vbp phi1 phi1b phi2 phi2b bgr_amp
Xfilter vr vref 0 bgr_filter
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

* the wire loads that bgr_top gives these nets
Cw_vg vg 0 30f
Cw_va va 0 20f
Cw_vb vb 0 20f
Cw_vat va_t 0 20f
Cw_vbt vb_t 0 20f
Cw_vr vr 0 20f
Cw_vbp vbp 0 30f
Cw_phi1 phi1 0 60f
Cw_phi1b phi1b 0 60f
Cw_phi2 phi2 0 60f
Cw_phi2b phi2b 0 60f

* Clock phases in place of bgr_clkgen, each through 1 kohm with 0.3 ns edges and a 25 ns
* gap, as its drivers give at tt. Chopping starts in phase B at t = 0, so the operating
* point is the static phase B; phase A runs from period/2 to period - gap.
.param high_a={(1-chopping)*level_a*supply}
.param high_b={(1-chopping)*(1-level_a)*supply}
Vphi1 phi1_src 0 PULSE({high_a} {high_a+chopping*supply} {period/2} {edge} {edge} {period/2-gap-edge} {period})
Vphi1b phi1b_src 0 PULSE({high_b+chopping*supply} {high_b} {period/2} {edge} {edge} {period/2-gap-edge} {period})
Vphi2 phi2_src 0 PULSE({high_b+chopping*supply} {high_b} {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
Vphi2b phi2b_src 0 PULSE({high_a} {high_a+chopping*supply} {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
Rphi1 phi1_src phi1 1k
Rphi1b phi1b_src phi1b 1k
Rphi2 phi2_src phi2 1k
Rphi2b phi2b_src phi2b 1k

.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* static phases
let level = 1
foreach phase a b
  alterparam level_a = $&level
  reset
  save all
  op
  let vr_point = v(vr)
  let ptat_point = v(vb) - v(vx)
  echo "vr_static_{$phase}_v = $&vr_point"
  echo "ptat_static_{$phase}_v = $&ptat_point"
  let level = 0
end

* chopping from the static phase B, vr's mean over the last five of ten periods
alterparam level_a = 0
alterparam chopping = 1
reset
save v(vr) v(vb) v(vx)
tran 10n 50u 0 20n
meas tran vr_chopped avg v(vr) from=25u to=50u
let ptat_drop = v(vb) - v(vx)
meas tran ptat_chopped avg ptat_drop from=25u to=50u
echo "vr_chopped_v = $&vr_chopped"
let residual = vr_chopped - (op1.v(vr) + op2.v(vr)) / 2
echo "chop_residual_v = $&residual"
echo "ptat_chopped_v = $&ptat_chopped"
.endc
.end
