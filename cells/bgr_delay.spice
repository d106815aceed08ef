* Inverted-CMOS delay cell: a follower stage with NMOS and PMOS exchanged, then a starved inverter
.subckt bgr_delay vdd vss in out vpt nbias

* inverted stage
* Both followers have their bodies at mid (n-well and isolated p-well), because with
* wells at the rails the body effect leaves no swing at ss, -40 C, 1.62 V.
xmnf top1 in mid mid sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W=1 for less Vgs at ss_cold
xmpf bottom1 in mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W=1 for less Vsg at ss_cold
xmps1 top1 vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; vpt unit, one PTAT current
xmns1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nbias unit, one PTAT current
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; sets the delay, 13 ns gap at ff, 85 C, 1.62 V

* restoring inverter
xmps2 top2 vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr out mid top2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L=0.18 trips mid-swing at ss_cold, leaks 2 % of IPTAT at ff_hot
xmnr out mid bottom2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, off at the low reduced level
xmns2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bgr_delay
