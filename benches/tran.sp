hoyden-gap chopped transient: Vref, ripple, supply current, chopping
.include cells/bgr_core.spice
.include cells/bgr_top.spice

* clk_level is the held level for the static phases; chopping=1 runs the clock
* powerup=1 ramps the supply from 0 for the power-up transients, 0 starts it at vdd
.param clk_level=1 chopping=0 powerup=1 filter_start=0.6 clamp=0

* design runs only: the clock's duty cycle
.param duty=0.5

* supply and 200 kHz chop clock through its source impedance
Vdd vdd 0 dc {vdd} PWL(0 {vdd*(1-powerup)} 1u {vdd})
Vclk clk_src 0 PULSE({(1-chopping)*clk_level*vdd} {(chopping+(1-chopping)*clk_level)*vdd} 2.5u 5n 5n {duty*5u-5n} 5u)
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

* vref clamp for the measured run
* Started from a static operating point, vr takes some periods to reach its chopped state,
* and with mismatch that start moved vref by 0.4 mV through the filter's slow pole. The
* measured run holds vref at the preset for the first 45 us, then lets go (1e15 ohm), one
* period before the window. A release at 25 us left the largest of 30 samples 0.2 mV off.
Sclamp vref vclamp clamp_gate 0 clamp_switch
Vclamp vclamp 0 {filter_start}
Vclamp_gate clamp_gate 0 PWL(0 {clamp} 45u {clamp} 45.01u 0)
.model clamp_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

* filter middle clamp for the first two periods of every chopped run
* Started from static phase B, vr averages up to 12 mV off its chopped mean over the first
* period on wide-split samples. A free middle node took that in and handed it back to vr and
* vref over the filter's slow pole. The release falls mid-phase, where the node's triangle
* crosses its mean.
Smid xdut.xfilter.mid vclamp mid_gate 0 clamp_switch
Vmid_gate mid_gate 0 PWL(0 {chopping} 11.25u {chopping} 11.26u 0)

.option reltol=1e-4 itl1=500 itl2=500
.include benches/static_start.inc
.ic v(xdut.xfilter.mid)={filter_start} v(vref)={filter_start}

.control
set wr_singlescale
set wr_vecnames

* static phases; phase B last, so that its live state seeds the chopped runs, which
* start with the clock low
let level = 1
foreach phase a b
  alterparam clk_level = $&level
  benches/static_start
  save all
  op
  let bias_point = v(bias_ok)
  let vref_point = v(vref)
  echo "bias_ok_static_{$phase}_v = $&bias_point"
  echo "vref_static_{$phase}_v = $&vref_point"
  let level = 0
end
let vref_static = (op1.v(vref) + op2.v(vref))/2
let supply = v(vdd)
set vref_static = "$&vref_static"
echo "vref_static_v = $&vref_static"
echo "vdd_v = $&supply"

* chopping, filter preset to the static mean; vr's chopped mean over the last
* five whole periods of 50 us
alterparam chopping=1
alterparam powerup=0
alterparam filter_start = $vref_static
reset
save v(xdut.vr)
tran 10n 50u 0 20n
meas tran vr_chopped avg v(xdut.vr) from=25u to=50u

* once more from that mean
* The filter draws current from vr while its preset is off vr's mean, which takes the first
* estimate 0.4 mV off on a sample whose chopped mean sits 4 mV from its static mean.
alterparam filter_start = $&vr_chopped
reset
save v(xdut.vr)
tran 10n 50u 0 20n
meas tran vr_chopped avg v(xdut.vr) from=25u to=50u

* filter preset to vr's chopped mean and vref held there for 45 us; from 50 us, 20 periods
* to measure
alterparam filter_start = $&vr_chopped
alterparam clamp = 1
reset
save v(vref) v(xdut.vr) v(xdut.phi1) v(xdut.phi2) i(vdd)
tran 10n 150u 0 20n
wrdata tran.txt v(vref) v(xdut.vr) v(xdut.phi1) v(xdut.phi2) i(vdd)
.endc
.end
