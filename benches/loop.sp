hoyden-gap main loop gain at vg, both static chop phases
.include cells/bgr_core.spice

.param clk_level=1 inject_current=0

* DC for the operating points, a 1 us ramp for the power-up transient
Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
Vclk clk_src 0 {clk_level*vdd}
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top_loop
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

* bgr_top opened between the amplifier output and vg
* tests/test_loop_netlist.py holds this copy to cells/bgr_top.spice
.subckt bgr_top_loop vdd vss clk vref bias_ok
Xcore vdd vss vg va vb vx vr va_t vb_t phi1b phi2b bgr_core
Xamp vdd vss vb_t va_t vg_amp vbp phi1 phi1b phi2 phi2b bgr_amp
Xstartup vdd vss vg vpt bias_ok bgr_startup
Xclkgen vdd vss clk va vbp bias_ok vpt phi1 phi1b phi2 phi2b bgr_clkgen
Xfilter vr vref vss bgr_filter
Cw_vg vg vss 30f
Cw_va va vss 20f
Cw_vb vb vss 20f
Cw_vat va_t vss 20f
Cw_vbt vb_t vss 20f
Cw_vr vr vss 20f
Cw_vbp vbp vss 30f
Cw_vpt vpt vss 20f
Cw_bias bias_ok vss 20f
Cw_phi1 phi1 vss 60f
Cw_phi1b phi1b vss 60f
Cw_phi2 phi2 vss 60f
Cw_phi2b phi2b vss 60f

* Tian's double injection: a voltage run and a current run
Vinject vg_amp vg dc 0 ac {1-inject_current}
Iinject vss vg_amp dc 0 ac {inject_current}
.ends bgr_top_loop

* rshunt gives leakage-held nodes (delay cells, filter taps) a 1 Tohm path, so the
* temperature sweep converges by Newton at every point; it moves vref by about 2 uV
.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12
.include benches/static_start.inc

.control
let level = 1
foreach phase a b
  alterparam clk_level = $&level
  alterparam inject_current = 0
  benches/static_start
  save all
  op
  let bias_point = v(bias_ok)
  echo "bias_ok_{$phase}_v = $&bias_point"

  * voltage run, then current run
  ac dec 20 10 100meg
  set voltage_run = $curplot
  alterparam inject_current = 1
  reset
  ac dec 20 10 100meg
  set current_run = $curplot
  let iv = {$voltage_run}.i(v.xdut.vinject)
  let vv = {$voltage_run}.v(xdut.vg_amp)
  let ic = {$current_run}.i(v.xdut.vinject)
  let vc = {$current_run}.v(xdut.vg_amp)
  let gain = -1/(1-1/(2*(iv*vc-vv*ic)+vv+ic))
  let gain_db = db(gain)
  let gain_deg = 180/pi*cph(gain)
  let dc_gain = real(gain[0])
  meas ac ugf when gain_db=0 fall=1
  meas ac phase_ugf find gain_deg at=ugf
  let pm = 180 + phase_ugf
  echo "dc_loop_gain_{$phase} = $&dc_gain"
  echo "ugf_{$phase}_hz = $&ugf"
  echo "pm_{$phase}_deg = $&pm"
  let level = 0
end
let supply = op1.v(vdd)
echo "vdd_v = $&supply"
.endc
.end
