hoyden-gap start-up from a supply ramp, with chop_seq's logic in Icarus inside the run
.include cells/bgr_core.spice
.include cells/bgr_top.spice
.include cells/hoyden_gap.spice

.param tramp=1e-4

* every input rides on the supply through its source's impedance, so none drives a pin
* above it; reset is released a tenth of the way up the ramp
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vclk_unit clk_unit 0 PULSE(0 1 2.5u 5n 5n 2.495u 5u)
Bclk clk_src 0 V = v(vdd)*v(clk_unit)
Rclk clk_src clk 5k
Cclk clk 0 0.2p
Vrst_unit rst_unit 0 PWL(0 0 {tramp/10} 0 {tramp/10+5n} 1)
Brst rst_src 0 V = v(vdd)*v(rst_unit)
Rrst rst_src rst_n 5k
Rchop_en vdd chop_en 5k
Rphase phase 0 5k

Xdut vdd 0 clk rst_n chop_en phase vref ready hoyden_gap
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72
Cready ready 0 20f

* The port cells sit idle between clk edges, so their devices are bypassed while their
* voltages stand still; with the chop edges taking small steps anyway, 500 ns is the longest step.
.option bypass=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.bias_ok) v(xdut.chop) v(ready) v(vdd)
tran 100n 2m 0 500n
let supply = vecmax(v(vdd))
echo "vdd_v = $&supply"
wrdata startup.txt v(vref) v(xdut.bias_ok) v(xdut.chop) v(ready)
.endc
.end
