hoyden-gap chop_seq's port cells as transistors, the sequencer's state from sources
.param period=5u edge=100p clk_to_q=600p

* mode times, which the measures below repeat: chopping, hold A from the rising edge at
* 27.5 us, hold B from the falling edge at 55 us, chopping again from the rising edge at 82.5 us
.param hold_a=27.5u hold_b=55u chop_again=82.5u

* input pins through the bench's source impedance
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
Rclk clk_src clk 5k
Cclk clk 0 0.2p
Rrst vdd rst_n 5k
Rchop_en vdd chop_en 5k
Rphase phase 0 5k
Rbias_ok vdd bias_ok 5k

* input buffers, as the flow placed them
Xclkbuf_0_clk clk 0 0 vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_8
Xclkbuf_regs_0_clk clk 0 0 vdd vdd clk_regs sky130_fd_sc_hd__clkbuf_8
Xinput1 bias_ok 0 0 vdd vdd net1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xinput2 chop_en 0 0 vdd vdd net2 sky130_fd_sc_hd__clkdlybuf4s15_1
Xinput3 phase 0 0 vdd vdd net3 sky130_fd_sc_hd__clkdlybuf4s15_1
Xinput4 rst_n 0 0 vdd vdd net4 sky130_fd_sc_hd__clkdlybuf4s15_1

* the clock leaf from its own clock-tree buffer, fed by an ideal edge in step with clk
Vleaf leaf_src 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Xclkbuf_1_0__f_clk leaf_src 0 0 vdd vdd leaf sky130_fd_sc_hd__clkbuf_8

* sequencer state, each a clock-to-output delay after the leaf edge that loads it
* (low_level on rising edges, high_level on falling ones)
Vlow_level low_level 0 PWL(0 0 {hold_a+clk_to_q} 0 {hold_a+clk_to_q+edge} {vdd}
+ {hold_b-period/2+clk_to_q} {vdd} {hold_b-period/2+clk_to_q+edge} 0)
Vhigh_level high_level 0 PWL(0 {vdd} {hold_b+clk_to_q} {vdd} {hold_b+clk_to_q+edge} 0
+ {chop_again-period/2+clk_to_q} 0 {chop_again-period/2+clk_to_q+edge} {vdd})

* the chop multiplexer and the output cell, into a copy of bgr_clkgen's input inverter
X_123_ low_level high_level leaf 0 0 vdd vdd net5 sky130_fd_sc_hd__mux2_1
Xoutput5 net5 0 0 vdd vdd chop sky130_fd_sc_hd__clkdlybuf4s15_1
Xload_p chop_n chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xload_n chop_n chop 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(leaf) v(low_level) v(high_level) v(net5) v(chop)
tran 10p 100u 0 2n
let supply = vecmax(v(vdd))
let half = supply/2
echo "vdd_v = $&supply"

* no dip through vdd/2 across the clk edges of either hold
meas tran chop_hold_a_min_v min v(chop) from=28u to=54.5u
meas tran chop_hold_b_max_v max v(chop) from=55.5u to=82u
meas tran mux_hold_a_min_v min v(net5) from=28u to=54.5u
meas tran mux_hold_b_max_v max v(net5) from=55.5u to=82u

* each state change against the leaf edge that loads it
meas tran leaf_a when v(leaf)=$&half rise=1 td=26.5u
meas tran low_a when v(low_level)=$&half rise=1 td=26.5u
meas tran leaf_b when v(leaf)=$&half rise=1 td=51.5u
meas tran low_b when v(low_level)=$&half fall=1 td=51.5u
meas tran leaf_c when v(leaf)=$&half fall=1 td=54u
meas tran high_c when v(high_level)=$&half fall=1 td=54u
meas tran leaf_d when v(leaf)=$&half fall=1 td=79u
meas tran high_d when v(high_level)=$&half rise=1 td=79u

* the multiplexer and output cell from the leaf while chopping
meas tran chop_rise_delay trig v(leaf) val=$&half rise=2 targ v(chop) val=$&half rise=2
meas tran chop_fall_delay trig v(leaf) val=$&half fall=2 targ v(chop) val=$&half fall=2

echo "chop_hold_a_min_v = $&chop_hold_a_min_v"
echo "chop_hold_b_max_v = $&chop_hold_b_max_v"
echo "mux_hold_a_min_v = $&mux_hold_a_min_v"
echo "mux_hold_b_max_v = $&mux_hold_b_max_v"
echo "leaf_a = $&leaf_a"
echo "low_a = $&low_a"
echo "leaf_b = $&leaf_b"
echo "low_b = $&low_b"
echo "leaf_c = $&leaf_c"
echo "high_c = $&high_c"
echo "leaf_d = $&leaf_d"
echo "high_d = $&high_d"
echo "chop_rise_delay = $&chop_rise_delay"
echo "chop_fall_delay = $&chop_fall_delay"
wrdata interface.txt v(clk) v(leaf) v(low_level) v(high_level) v(net5) v(chop)
.endc
.end
