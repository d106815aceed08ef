hoyden-gap model inputs: the chopped residual of vr, bgr_clkgen clocked from an ideal clk
.include header.spice
.include cells.spice
.include cells/bgr_core.spice
.include cells/bgr_top.spice

* clk_level holds a static phase; chopping=1 runs clk at 200 kHz from the state left by phase B
.param clk_level=1 chopping=0 powerup=1

Vdd vdd 0 dc {vdd} PWL(0 {vdd*(1-powerup)} 1u {vdd})
Vclk clk 0 PULSE({(1-chopping)*clk_level*vdd} {(chopping+(1-chopping)*clk_level)*vdd} 2.5u 1n 1n 2.499u 5u)

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12
.include benches/static_start.inc

.control
* static phases, B last so that its live state starts the chopped run with clk low
let level = 1
foreach phase a b
  alterparam clk_level = $&level
  benches/static_start
  save all
  op
  let vr_point = v(xdut.vr)
  let ptat_point = v(xdut.vb) - v(xdut.vx)
  echo "vr_static_{$phase}_v = $&vr_point"
  echo "ptat_static_{$phase}_v = $&ptat_point"
  let level = 0
end
let vr_static = (op1.v(xdut.vr) + op2.v(xdut.vr)) / 2
set vr_static = "$&vr_static"

* vr's mean over the last five of ten periods
alterparam chopping = 1
alterparam powerup = 0
reset
save v(xdut.vr) v(xdut.vb) v(xdut.vx)
tran 10n 50u 0 20n
meas tran vr_chopped avg v(xdut.vr) from=25u to=50u
let ptat_drop = v(xdut.vb) - v(xdut.vx)
meas tran ptat_chopped avg ptat_drop from=25u to=50u
let residual = vr_chopped - $vr_static
echo "vr_chopped_v = $&vr_chopped"
echo "chop_residual_v = $&residual"
echo "ptat_chopped_v = $&ptat_chopped"
.endc
.end
