hoyden-gap box-method drift, both static chop phases
.include cells/bgr_core.spice
.include cells/bgr_top.spice

.param clk_level=1

* DC for the operating points, a 1 us ramp for the power-up transient
Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
Vclk clk_src 0 {clk_level*vdd}
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12
.include benches/static_start.inc

.control
* Every temperature is its own power-up and operating point. A dc temperature sweep lost
* Newton at single steps, fell back into dead states and read up to 2 mV off the
* operating point where it did converge, so it is not used. Each point prints vb - vx,
* the drop across R0 that carries Q8's PTAT current, as its live-state check.
let level = 1
foreach phase a b
  alterparam clk_level = $&level
  echo "temp vref ptat bias_ok vr" > drift_{$phase}.txt
  foreach t -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
    * benches/static_start, with the temperature set again after each reset, which drops it
    alterparam start_fresh = 1
    reset
    option temp=$t
    benches/static_power_up
    alterparam start_fresh = 0
    reset
    option temp=$t
    save all
    op
    let vref_point = v(vref)
    let ptat_point = v(xdut.vb) - v(xdut.vx)
    let bias_point = v(bias_ok)
    let vr_point = v(xdut.vr)
    echo "$t $&vref_point $&ptat_point $&bias_point $&vr_point" >> drift_{$phase}.txt
  end
  let level = 0
end
let supply = v(vdd)
echo "vdd_v = $&supply"
.endc
.end
