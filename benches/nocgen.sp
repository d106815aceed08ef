hoyden-gap chop phase gap at the switch gates
.include cells/bgr_core.spice
.include cells/bgr_top.spice

* clk_level is the held level for the power-up; chopping=1 runs the clock
* powerup=1 ramps the supply from 0 for the power-up transient, 0 starts it at vdd
.param clk_level=0 chopping=0 powerup=1

Vdd vdd 0 dc {vdd} PWL(0 {vdd*(1-powerup)} 1u {vdd})
Vclk clk_src 0 PULSE({(1-chopping)*clk_level*vdd} {(chopping+(1-chopping)*clk_level)*vdd} 2.5u 5n 5n 2.495u 5u)
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

.option itl1=500 itl2=500
.include benches/static_start.inc

.control
set wr_singlescale
set wr_vecnames

* the chopped run starts from phase B's live state, as its clock starts low
benches/static_start
alterparam chopping=1
alterparam powerup=0
reset
save v(xdut.phi1) v(xdut.phi2) v(bias_ok) v(vdd)
tran 1n 30u 0 5n
let supply = v(vdd)[0]
echo "vdd_v = $&supply"
echo "nocgen_start_s = 5e-6"
wrdata nocgen.txt v(xdut.phi1) v(xdut.phi2)
.endc
.end
