hoyden-gap operating point, both static chop phases
.include cells/bgr_core.spice
.include cells/bgr_top.spice

.param clk_level=1

* supply and held clock
* DC for the operating points, a 1 us ramp for the power-up transients
Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
Vclk clk_src 0 {clk_level*vdd}
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

* rshunt gives leakage-held nodes (delay cells, filter taps) a 1 Tohm path, so the
* temperature sweep converges by Newton at every point; it moves vref by about 2 uV
.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12
.include benches/static_start.inc

.control
* phase A with the clock held high, then phase B held low
let level = 1
foreach phase a b
  alterparam clk_level = $&level
  benches/static_start
  save all
  op
  let vref_point = v(vref)
  let bias_point = v(bias_ok)
  let idd_point = -i(vdd)*1e6
  echo "vref_{$phase}_v = $&vref_point"
  echo "bias_ok_{$phase}_v = $&bias_point"
  echo "idd_{$phase}_ua = $&idd_point"
  let level = 0
end
let supply = v(vdd)
echo "vdd_v = $&supply"
.endc
.end
