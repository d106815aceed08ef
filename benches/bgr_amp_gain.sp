* bgr_amp open-loop DC gain in both static chop phases

* Each amplifier closes its own loop through one core mirror unit, so it biases
* itself as in the core. A rising vg lowers the unit's current and its load
* voltage, which goes back to inp. The ac test voltage sits in series with inp,
* so the gain is vg over the voltage at inp while inn stays at its dc level.

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vcm inn 0 0.55

* phase A: phi1 = phi2b = vdd
Xa vdd 0 inp_a inn vg_a vbp_a high 0 0 high bgr_amp
XRa1 vdd sa1 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XRa2 sa1 sa2 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XRa3 sa2 sa 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XMa load_a vg_a sa sa sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLa1 load_a la1 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XLa2 la1 la2 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XLa3 la2 la3 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XLa4 la3 la4 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XLa5 la4 0 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
Vtest_a inp_a load_a dc 0 ac 1

* phase B: phi1b = phi2 = vdd
Xb vdd 0 inp_b inn vg_b vbp_b 0 high high 0 bgr_amp
XRb1 vdd sb1 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XRb2 sb1 sb2 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XRb3 sb2 sb 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XMb load_b vg_b sb sb sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb1 load_b lb1 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XLb2 lb1 lb2 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XLb3 lb2 lb3 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XLb4 lb3 lb4 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
XLb5 lb4 0 0 sky130_fd_pr__res_high_po w=0.35 l=157.5
Vtest_b inp_b load_b dc 0 ac 1

* start in the live state, not the one where vg sits at vdd and no bias flows
* These are the ss_cold values. Newton reaches tt and ff_hot from them too, but
* not ss_cold from the tt values, and the transient fallback leaves it unsettled.
.nodeset v(vg_a)=0.37 v(vbp_a)=0.72 v(xa.nb)=0.62 v(xa.cs)=0.97 v(xa.nl)=0.49 v(xa.n2)=0.49
.nodeset v(xa.d1)=0.49 v(xa.d2)=0.49 v(xa.g1)=0.55 v(xa.g2)=0.55 v(inp_a)=0.55 v(load_a)=0.55
.nodeset v(vg_b)=0.37 v(vbp_b)=0.72 v(xb.nb)=0.62 v(xb.cs)=0.97 v(xb.nl)=0.49 v(xb.n2)=0.49
.nodeset v(xb.d1)=0.49 v(xb.d2)=0.49 v(xb.g1)=0.55 v(xb.g2)=0.55 v(inp_b)=0.55 v(load_b)=0.55

.control
op
let supply_ua = -1e6*i(vdd)
echo "vg_a_v = $&v(vg_a)"
echo "vg_b_v = $&v(vg_b)"
echo "supply_ua = $&supply_ua"

ac dec 10 1m 10meg
let open_a_db = db(v(vg_a) / v(inp_a))
let open_b_db = db(v(vg_b) / v(inp_b))
meas ac gain_a_db find open_a_db at=1m
meas ac gain_b_db find open_b_db at=1m
let gain_db = (gain_a_db + gain_b_db - abs(gain_a_db - gain_b_db)) / 2
echo "gain_db = $&gain_db"
.endc
.end
