* bgr_delay step response
.include ../cells/bgr_delay.spice
.include ../cells/bgr_clkgen.spice

* iptat comes from run_delay_cell.sh
vdd vdd 0 {vdd}
vcell vcell 0 {vdd}

* starving bias as in bgr_clkgen
xmpt vpt vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
iptat vpt 0 {iptat}
xmpb nbias vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock buffer and phase B gate as in bgr_clkgen, other inputs low
vclk clks 0 pulse(0 {vdd} 1u 10n 10n 2.49u 5u)
rclk clks clk 5k
cclk clk 0 0.2p
xpc1 clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc1 clk_n clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc2 clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc2 clk_p clk_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1 stack_pb1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb2 stack_pb2 clk_p stack_pb1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb3 in 0 stack_pb2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb1 in 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2 in clk_p 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb3 in 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase B driver input on the gate output
xpb4 drive_b_n in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb4 drive_b_n in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell under test on its own supply, then the next cell
xdut vcell 0 in out vpt nbias bgr_delay
xnext vdd 0 out out2 vpt nbias bgr_delay

.tran 0.1n 11.5u 0 2n

.control
set num_threads=1
save vdd in out out2 xdut.mid i(vcell)
run

meas tran vsup find v(vdd) at=1n
let vh = vsup/2

* in falls at 6.0 us, rises at 8.5 us
meas tran in_fall when v(in)=$&vh fall=1 td=5.5u
meas tran in_rise when v(in)=$&vh rise=1 td=8u
meas tran out_rise when v(out)=$&vh rise=1 td=5.5u
meas tran out_fall when v(out)=$&vh fall=1 td=8u
let delay_in_rise_ns = (out_fall - in_rise)*1e9
let delay_in_fall_ns = (out_rise - in_fall)*1e9

* levels 200 ns after each edge and just before the next
let t_high = in_rise + 200n
let t_low = in_fall + 200n
let t_high_end = in_rise + 2.48u
let t_low_end = in_rise - 20n
meas tran mid_high find v(xdut.mid) at=$&t_high
meas tran mid_low find v(xdut.mid) at=$&t_low
meas tran mid_high_end find v(xdut.mid) at=$&t_high_end
meas tran mid_low_end find v(xdut.mid) at=$&t_low_end
meas tran out_low find v(out) at=$&t_high
meas tran out_high find v(out) at=$&t_low

* static current in each state
let t1 = in_rise + 1u
let t2 = in_rise + 2.4u
let t3 = in_fall + 1u
let t4 = in_fall + 2.4u
meas tran idd_in_high avg i(vcell) from=$&t1 to=$&t2
meas tran idd_in_low avg i(vcell) from=$&t3 to=$&t4
let static_na_in_high = -idd_in_high*1e9
let static_na_in_low = -idd_in_low*1e9

print delay_in_rise_ns delay_in_fall_ns mid_high mid_low mid_high_end mid_low_end out_high out_low static_na_in_high static_na_in_low
.endc
.end
