hoyden-gap chop-ripple filter in place: the core's output leg and R3 into bgr_filter into 10 pF
.include cells/bgr_core.spice
.include cells/bgr_top.spice

.param clk_level=1

Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
Vclk clk_src 0 {clk_level*vdd}
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

* The chopped offset reaches vr as a square wave of the output leg's current, so a test
* current at vr sees the leg's own impedance, R3 and the filter as the circuit does.
Iripple 0 xdut.vr dc 0 ac 1

.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12
.include benches/static_start.inc

.control
benches/static_start
save all
op
ac dec 50 10 10meg
let h = v(vref) / v(xdut.vr)[0]
let h_db = db(h)
let h_deg = 180/pi*cph(h)
meas ac attenuation_200k_db find h_db at=200e3
meas ac attenuation_600k_db find h_db at=600e3
let vr_db = db(v(xdut.vr) / v(xdut.vr)[0])
meas ac vr_200k_db find vr_db at=200e3
meas ac corner_45_hz when h_deg=-45
meas ac corner_135_hz when h_deg=-135
let pole_product_khz = sqrt(corner_45_hz*corner_135_hz)/1e3
echo "pole_product_khz = $&pole_product_khz"
.endc
.end
