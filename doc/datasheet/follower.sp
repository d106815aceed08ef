hoyden-gap delay cell followers alone: Vgs against current, body at the source and at the rail
* Sizes as xmnf and xmpf of cells/bgr_delay.spice.

.param iptat=0.9u

Vdd vdd 0 {vdd}

* body at the source, as in the cell
xmn_src vdd vdd sn_src sn_src sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
In_src sn_src 0 1n
xmp_src 0 0 sp_src sp_src sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ip_src vdd sp_src 1n

* body at the rail, as in the published cell
xmn_rail vdd vdd sn_rail 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
In_rail sn_rail 0 1n
xmp_rail 0 0 sp_rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ip_rail vdd sp_rail 1n

* regular-threshold devices of the same size, body at the source
xmn_reg vdd vdd sn_reg sn_reg sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
In_reg sn_reg 0 1n
xmp_reg 0 0 sp_reg sp_reg sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ip_reg vdd sp_reg 1n

* one delay cell with its input high, starved as in bgr_clkgen, for the capacitance at mid
xmpt vpt vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iptat vpt 0 {iptat}
xmpb nbias vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell vdd 0 vdd out vpt nbias bgr_delay
xnext vdd 0 out out2 vpt nbias bgr_delay
Imid 0 xcell.mid dc 0 ac 1

.option rshunt=1e12

.control
echo "follower current_a vgs_n_source vsg_p_source vgs_n_rail vsg_p_rail vgs_n_regular vsg_p_regular"
foreach current 1e-10 3e-10 1e-9 3e-9 1e-8 3e-8 1e-7 3e-7 9e-7
  alter @in_src[dc] = $current
  alter @ip_src[dc] = $current
  alter @in_rail[dc] = $current
  alter @ip_rail[dc] = $current
  alter @in_reg[dc] = $current
  alter @ip_reg[dc] = $current
  op
  let vgs_n_src = v(vdd) - v(sn_src)
  let vsg_p_src = v(sp_src)
  let vgs_n_rail = v(vdd) - v(sn_rail)
  let vsg_p_rail = v(sp_rail)
  let vgs_n_reg = v(vdd) - v(sn_reg)
  let vsg_p_reg = v(sp_reg)
  echo "follower $current $&vgs_n_src $&vsg_p_src $&vgs_n_rail $&vsg_p_rail $&vgs_n_reg $&vsg_p_reg"
end
let supply = v(vdd)
echo "vdd_v = $&supply"

* far above the follower's gm, where mid looks like its capacitance alone
ac lin 1 100meg 100meg
let mid_ff = 1e15/(2*pi*100e6*mag(v(xcell.mid)))
echo "mid_capacitance_ff = $&mid_ff"
.endc
.end
