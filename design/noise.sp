hoyden-gap noise at vref in static phase A, an estimate from .noise
.include cells/bgr_core.spice
.include cells/bgr_top.spice

.param clk_level=1

Vdd vdd 0 dc {vdd} ac 1 PWL(0 0 1u {vdd})
Vclk clk_src 0 {clk_level*vdd}
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

* test current for the output resistance, off during .noise
Iload 0 vref dc 0 ac 0

* res_xhigh_po body noise
* The kit draws the body of res_xhigh_po as a behavioural resistor, which is silent in
* .noise. Each filter unit (w 0.69, l 95) gets its thermal noise back from a resistor of
* the body's value, turned into a current of 4kT/R across the unit by a transconductance.
.param rx_body={sw_sky130_fd_pr__res_xhigh_po_rs*(95-0.0592)/(0.69-0.056+2*sw_polycd)}
Rnx1 nx1 0 {rx_body}
Gnx1 xdut.vr xdut.xfilter.r1f_1 nx1 0 {1/rx_body}
Rnx2 nx2 0 {rx_body}
Gnx2 xdut.xfilter.r1f_1 xdut.xfilter.mid nx2 0 {1/rx_body}
Rnx3 nx3 0 {rx_body}
Gnx3 xdut.xfilter.mid xdut.xfilter.r2f_1 nx3 0 {1/rx_body}
Rnx4 nx4 0 {rx_body}
Gnx4 xdut.xfilter.r2f_1 xdut.xfilter.r2f_2 nx4 0 {1/rx_body}
Rnx5 nx5 0 {rx_body}
Gnx5 xdut.xfilter.r2f_2 xdut.xfilter.r2f_3 nx5 0 {1/rx_body}
Rnx6 nx6 0 {rx_body}
Gnx6 xdut.xfilter.r2f_3 xdut.xfilter.r2f_4 nx6 0 {1/rx_body}
Rnx7 nx7 0 {rx_body}
Gnx7 xdut.xfilter.r2f_4 xdut.xfilter.r2f_5 nx7 0 {1/rx_body}
Rnx8 nx8 0 {rx_body}
Gnx8 xdut.xfilter.r2f_5 xdut.xfilter.r2f_6 nx8 0 {1/rx_body}
Rnx9 nx9 0 {rx_body}
Gnx9 xdut.xfilter.r2f_6 vref nx9 0 {1/rx_body}

* KLU breaks .noise
.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12 sparse
.include benches/static_start.inc

.control
set wr_singlescale
set wr_vecnames
benches/static_start
save all
op
let vref_point = v(vref)
let bias_point = v(bias_ok)
let supply = v(vdd)
echo "vref_v = $&vref_point"
echo "bias_ok_v = $&bias_point"
echo "vdd_v = $&supply"
noise v(vref) vdd dec 20 0.1 10meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_totals.txt

* output resistance at 1 Hz, where the load capacitance is still open
alter @vdd[acmag] = 0
alter @iload[acmag] = 1
ac lin 1 1 1
let zout = mag(v(vref))/1e6
echo "zout_mohm = $&zout"
.endc
.end
