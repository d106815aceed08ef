hoyden-gap model yield inputs: static phases and the devices behind each mismatch term, one sample
.include cells/bgr_core.spice
.include cells/bgr_top.spice

.param clk_level=1

Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
Vclk clk_src 0 {clk_level*vdd}
Rclk clk_src clk 5k
Cclk clk 0 0.2p

Xdut vdd 0 clk vref bias_ok bgr_top
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=72

.option reltol=1e-5 itl1=500 itl2=500 rshunt=1e12
.include benches/static_start.inc

.control
* device probes name schematic devices, so run with --schematic
let level = 1
foreach phase a b
  alterparam clk_level = $&level
  benches/static_start
  save all
  op
  let vref_point = v(vref)
  let bias_point = v(bias_ok)
  echo "vref_{$phase}_v = $&vref_point"
  echo "bias_ok_{$phase}_v = $&bias_point"

  * mirror legs, four units each
  foreach leg a b r
    let leg_current = 0
    foreach unit 1 2 3 4
      let leg_current = leg_current + abs(@m.xdut.xcore.xmirror.xm{$leg}{$unit}.msky130_fd_pr__pfet_01v8_lvt[id])
    end
    echo "leg_{$leg}_{$phase}_a = $&leg_current"
  end

  * bipolars, Q1 on va and the eight units of Q8 on vx
  let q1_current = abs(@q.xdut.xcore.xbjt.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie])
  let q8_current = 0
  foreach unit a b c d e f g h
    let q8_current = q8_current + abs(@q.xdut.xcore.xbjt.xq8{$unit}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie])
  end
  let q1_emitter = v(xdut.va)
  let q8_emitter = v(xdut.vx)
  echo "q1_{$phase}_a = $&q1_current"
  echo "q8_{$phase}_a = $&q8_current"
  echo "q1_emitter_{$phase}_v = $&q1_emitter"
  echo "q8_emitter_{$phase}_v = $&q8_emitter"

  * the amplifier's input, whose offset chopping flips in one part and leaves in the other
  let tap_offset = v(xdut.va_t) - v(xdut.vb_t)
  echo "tap_offset_{$phase}_v = $&tap_offset"
  let level = 0
end
let supply = v(vdd)
echo "vdd_v = $&supply"

* core resistors, each unit its head and body
set units = ( r1a_01 r1a_02 r1a_03 r1a_04 r1a_05 r1a_06 r1a_07 r1a_08 r1a_09 r1a_10 )
set units = ( $units r1b_01 r1b_02 r1b_03 r1b_04 r1b_05 r1b_06 r1b_07 r1b_08 r1b_09 r1b_10 )
set units = ( $units r0_01 r3_01 r3_02 r3_03 r3_04 r3_05 )
foreach unit $units
  let unit_ohm = @r.xdut.xcore.xres.x{$unit}.rbody[resistance] + @r.xdut.xcore.xres.x{$unit}.rhead[resistance]
  echo "{$unit}_ohm = $&unit_ohm"
end
.endc
.end
