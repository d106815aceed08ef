* hoyden-gap saturation margins in one static phase
.include setup.sp

* supply and held clock; DC for the operating point, a 1 us ramp for the power-up
Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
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

* state of the reference
let idd_ua = -1e6*i(vdd)
let leg_ua = 4e6*abs(@m.xdut.xcore.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "node vdd $&v(vdd)"
echo "node vref $&v(vref)"
echo "node vr $&v(xdut.vr)"
echo "node vg $&v(xdut.vg)"
echo "node va $&v(xdut.va)"
echo "node vb $&v(xdut.vb)"
echo "node va_t $&v(xdut.va_t)"
echo "node vbp $&v(xdut.vbp)"
echo "node cs $&v(xdut.xamp.cs)"
echo "node nl $&v(xdut.xamp.nl)"
echo "node nb $&v(xdut.xamp.nb)"
echo "node vpt $&v(xdut.vpt)"
echo "node bias_ok $&v(bias_ok)"
echo "node phi1 $&v(xdut.phi1)"
echo "node phi2 $&v(xdut.phi2)"
echo "node phi1b $&v(xdut.phi1b)"
echo "node phi2b $&v(xdut.phi2b)"
echo "node share $&v(xdut.xstartup.share)"
echo "node idd_ua $&idd_ua"
echo "node leg_ua $&leg_ua"

* device lines: block, device, vds, vdsat, vgs, vth, id
foreach dev xma1 xma2 xma3 xma4 xmb1 xmb2 xmb3 xmb4 xmr1 xmr2 xmr3 xmr4
  let vds = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let vth = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vth]
  let id = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "mos mirror $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xsa1 xsb1 xsa2 xsb2
  let vds = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vth = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let id = @m.xdut.xcore.xmirror.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "mos mirror $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xmpb xmpd xmt1 xmt2 xm1a xm1b xm2a xm2b xmp2a xmp2b xmp2c xmp2d
  let vds = @m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let vth = @m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vth]
  let id = @m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "mos amp $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xmnb1 xmnb2 xmnb3 xmnb4 xmnm1 xmnm2 xmnm3 xmnm4 xmnm5 xml1 xml2 xmc1 xmc2 xmn2a xmn2b xmn2c xmn2d xmc3a xmc3b xmc3c xmc3d xsi1 xsi2 xsi3 xsi4 xso1 xso2 xso3 xso4
  let vds = @m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vth = @m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let id = @m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "mos amp $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xmpt xmleg
  let vds = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let vth = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vth]
  let id = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "mos startup $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xmn1 xmn2 xmn3 xmn4 xmn5 xmsink xmi1n xmi2n xmpd xmsw xmfade xmk2n xmk3n
  let vds = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let vgs = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8[vgs]
  let vth = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8[vth]
  let id = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8[id]
  echo "mos startup $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xmleak xmk1n
  let vds = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vth = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let id = @m.xdut.xstartup.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "mos startup $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xmi1p xmi2p xmku xmk1p xmk2p xmk3p
  let vds = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  let vgs = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8[vgs]
  let vth = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8[vth]
  let id = @m.xdut.xstartup.{$dev}.msky130_fd_pr__pfet_01v8[id]
  echo "mos startup $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xmpt xmtb1 xmtb2 xml1 xml2 xmpb
  let vds = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let vth = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vth]
  let id = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "mos clkgen $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xmin1 xmin2
  let vds = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vth = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let id = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "mos clkgen $dev $&vds $&vdsat $&vgs $&vth $&id"
end
foreach dev xmtd xmtail xmnb
  let vds = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let vgs = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8[vgs]
  let vth = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8[vth]
  let id = @m.xdut.xclkgen.{$dev}.msky130_fd_pr__nfet_01v8[id]
  echo "mos clkgen $dev $&vds $&vdsat $&vgs $&vth $&id"
end
.endc
.end
