hoyden-gap model inputs: static chop phases against temperature and supply, filter in place
.include header.spice
.include cells.spice
.include cells/bgr_core.spice
.include cells/bgr_top.spice

* points.inc sets point_temps and point_supplies, one pair a point, and the corner's point
.include points.inc

.param clk_level=1 supply={vdd}

* DC for the operating points, a 1 us ramp for the power-up transients
Vdd vdd 0 dc {supply} PWL(0 0 1u {supply})
Vclk clk_src 0 {clk_level*supply}
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

* test current for the filter's .ac; a chopped offset reaches vr as the output leg's current
Iripple 0 xdut.vr dc 0 ac 1

.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12
.include benches/static_start.inc

.control
set wr_singlescale
set wr_vecnames
echo "phase temp vdd vref vb vx bias_ok" > static.txt

* every point is its own power-up and operating point, as in the drift bench
let level = 1
foreach phase a b
  alterparam clk_level = $&level
  let index = 0
  foreach t $point_temps
    let index = index + 1
    alterparam supply = $point_supplies[$&index]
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
    let vb_point = v(xdut.vb)
    let vx_point = v(xdut.vx)
    let bias_point = v(bias_ok)
    let supply_point = v(vdd)
    echo "$phase $t $&supply_point $&vref_point $&vb_point $&vx_point $&bias_point" >> static.txt

    * filter response to a current at vr, at the corner's point in phase A
    if index = $point_corner
      if level = 1
        ac dec 20 10 1meg
        let response = v(vref) / v(xdut.vr)[0]
        let response_re = real(response)
        let response_im = imag(response)
        wrdata filter.txt response_re response_im
      end
    end
  end
  let level = 0
end
.endc
.end
