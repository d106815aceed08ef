* hoyden-gap supply paths of the psrr bench in static phase A
.include setup.sp

Vdd vdd 0 dc {vdd} ac 1 PWL(0 0 1u {vdd})
Vclk clk_src 0 {clk_level*vdd}
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12

.control
set num_threads=1
benches/static_start
save all
op

* each leg's degeneration as a resistance, from its drop and its current
let drop_a = v(vdd) - v(xdut.xcore.xmirror.sa)
let drop_r = v(vdd) - v(xdut.xcore.xmirror.sr)
let current_a = abs(@m.xdut.xcore.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt[id]) * 4
let current_r = abs(@m.xdut.xcore.xmirror.xmr1.msky130_fd_pr__pfet_01v8_lvt[id]) * 4
let resistance_a = drop_a / current_a
let resistance_r = drop_r / current_r
let vsd_a = v(xdut.xcore.xmirror.sa) - v(xdut.xcore.xmirror.ma)
let vsd_r = v(xdut.xcore.xmirror.sr) - v(xdut.vr)
echo "point vsd_a_v $&vsd_a"
echo "point vsd_r_v $&vsd_r"
echo "point vref_v $&v(vref)"

ac lin 1 1 1
let vr_gain = 1e3 * real(v(xdut.vr))
let tap_gain = 1e3 * real(v(xdut.vb_t) - v(xdut.va_t))
let leg_a = 1e9 * real(1 - v(xdut.xcore.xmirror.sa)) / op1.resistance_a
let leg_b = 1e9 * real(1 - v(xdut.xcore.xmirror.sb)) / op1.resistance_a
let leg_r = 1e9 * real(1 - v(xdut.xcore.xmirror.sr)) / op1.resistance_r
let psrr = -db(v(vref))
echo "point vr_mv_per_v $&vr_gain"
echo "point taps_mv_per_v $&tap_gain"
echo "point leg_a_na_per_v $&leg_a"
echo "point leg_b_na_per_v $&leg_b"
echo "point leg_r_na_per_v $&leg_r"
echo "point psrr_db $&psrr"
.endc
.end
