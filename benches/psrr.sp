hoyden-gap DC supply rejection, both static chop phases
.include cells/bgr_core.spice
.include cells/bgr_top.spice

.param clk_level=1

* DC for the operating points, a 1 us ramp for the power-up transient
Vdd vdd 0 dc {vdd} ac 1 PWL(0 0 1u {vdd})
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
* 1 Hz stands for DC; the clock's source follows the supply only through Rclk
let level = 1
foreach phase a b
  alterparam clk_level = $&level
  benches/static_start
  save all
  op
  let bias_point = v(bias_ok)
  echo "bias_ok_{$phase}_v = $&bias_point"
  ac lin 1 1 1
  let psrr_point = -db(v(vref))
  echo "psrr_{$phase}_db = $&psrr_point"
  let level = 0
end
let supply = op1.v(vdd)
echo "vdd_v = $&supply"
.endc
.end
