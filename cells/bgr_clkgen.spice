* bgr_clkgen, non-overlapping chop phases with delays starved from a PTAT copy

.subckt bgr_clkgen vdd vss clk va vbp bias_ok vpt phi1 phi1b phi2 phi2b

* PTAT copy
* The unit on vpt is pfet_01v8_lvt W=2 L=4 with its source at vdd. It carries Q1's PTAT
* current less the OTA's offset, 1.2 uA at tt (0.84 uA at ss_cold, 1.7 uA at ff_hot).
xmpt replica vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a long pfet_01v8 would pull vpt below the OTA tail at ss_cold
xqr vss vss replica sky130_fd_pr__pnp_05v5_W3p40L3p40

* OTA tail from vbp
xmtb1 tail_stack vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two vbp units in series for 0.5 uA
xmtb2 tail_bias vbp tail_stack vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtd tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W/L = 1 for a low Vdsat, see xmtail
xmtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; only 0.19 V of Vds at ff_hot, so W/L = 1 keeps Vdsat near 80 mV

* OTA
xmin1 mirror replica tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W*L for 2 mV offset
xmin2 vpt va tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 vpt mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpt vpt vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; dominant pole, about 90 degrees at 170 kHz
* With the core dead the OTA has no tail current and vpt would float, so the replica
* could show a PTAT current that is not there and fool the start-up. This leaker parks
* vpt at vdd then. A regular long device, because a short lvt one leaked enough at
* ff, 85 C to pull the copy 31 mV below va.
xmpark vpt vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS starving bias
xmpb nbias vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input buffers
xpc1 clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc1 clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc2 clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc2 clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk1 ok_n bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnk1 ok_n bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk2 ok_p ok_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnk2 ok_p ok_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase A gate, not(ok_p and (clk_n or back_b))
* While bias_ok is low, ok_p pulls gate_a high and ok_n pulls gate_b low with no delay
* cell in the way, so the loop itself rests in phase A and a release with clk low still
* waits for back_a.
xpa1 gate_a ok_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa2 stack_pa clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa3 gate_a back_b stack_pa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; late input next to the output
xna1 gate_a ok_p stack_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna2 stack_na clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna3 stack_na back_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase B gate, nor(clk_p, back_a, ok_n)
xpb1 stack_pb1 ok_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb2 stack_pb2 clk_p stack_pb1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb3 gate_b back_a stack_pb2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; late input next to the output
xnb1 gate_b ok_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2 gate_b clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb3 gate_b back_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay paths
xda1 vdd vss gate_a chain_a vpt nbias bgr_delay
xda2 vdd vss chain_a back_a vpt nbias bgr_delay
xdb1 vdd vss gate_b chain_b vpt nbias bgr_delay
xdb2 vdd vss chain_b back_b vpt nbias bgr_delay

* phase A drivers
xpa4 drive_a_n gate_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna4 drive_a_n gate_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa5 drive_a drive_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna5 drive_a drive_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa6 phi1 drive_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3.5 ns edges into 0.3 pF at ss_cold
xna6 phi1 drive_a_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa7 phi1b drive_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna7 phi1b drive_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase B drivers
xpb4 drive_b_n gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb4 drive_b_n gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb5 drive_b drive_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb5 drive_b drive_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb6 phi2 drive_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb6 phi2 drive_b_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb7 phi2b drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb7 phi2b drive_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bgr_clkgen
