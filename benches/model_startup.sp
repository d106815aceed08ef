hoyden-gap model inputs: bias_ok against the supply, clock held in phase A
.include header.spice
.include cells.spice
.include cells/bgr_core.spice
.include cells/bgr_top.spice

* a ramp to the supply in {rise}, held, then down to 0 V in {fall} from {hold}
.param supply={vdd} rise=1u hold=1 fall=100u

Vdd vdd 0 PWL(0 0 {rise} {supply} {hold} {supply} {hold+fall} 0)
* the held clock rides on the supply, through its source impedance
Bclk clk_src 0 V = v(vdd)
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

.option reltol=1e-4 itl1=500 itl2=500 rshunt=1e12
.include benches/static_start.inc

.control
set wr_singlescale
set wr_vecnames

* from the fresh state, as every power-up of the static start
* fast power-up: bias_ok's delay once the supply is there
alterparam start_fresh = 1
reset
save v(vdd) v(bias_ok) v(xdut.vr)
tran 100n 150u 0 100n uic
wrdata startup_fast.txt v(vdd) v(bias_ok) v(xdut.vr)

* slow ramp up and down: the supply where bias_ok rises and where it falls
alterparam rise = 100u
alterparam hold = 250u
reset
save v(vdd) v(bias_ok) v(xdut.vr)
tran 100n 400u 0 100n uic
wrdata startup_slow.txt v(vdd) v(bias_ok) v(xdut.vr)
.endc
.end
