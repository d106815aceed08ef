hoyden-gap start-up from a supply ramp, chopping from the first edge
.include cells/bgr_core.spice
.include cells/bgr_top.spice

.param tramp=1e-4

* the clock's source rides on the supply, so it never drives the pin above it
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vunit clk_unit 0 PULSE(0 1 2.5u 5n 5n 2.495u 5u)
Bclk clk_src 0 V = v(vdd)*v(clk_unit)
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(bias_ok) v(vdd)
tran 100n 2m 0 100n
let supply = vecmax(v(vdd))
echo "vdd_v = $&supply"
wrdata startup.txt v(vref) v(bias_ok)
.endc
.end
