* Banba core mirror: legs A, B and R with source degeneration, A/B leg chopper
.subckt bgr_mirror vdd vss vg da db dr phi1b phi2b

* leg A degeneration, 3 x 40 kohm, about 0.36 V at 3 uA
* 2.85 um units for matching, as in bgr_res (design/results/sigma_contributions.txt)
XRA1 vdd sa1 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRA2 sa1 sa2 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRA3 sa2 sa vss sky130_fd_pr__res_high_po w=2.85 l=345
* leg A, 4 units of 5/10 um, n-well at the leg source
XMA1 ma vg sa sa sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA2 ma vg sa sa sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA3 ma vg sa sa sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA4 ma vg sa sa sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* leg B
XRB1 vdd sb1 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRB2 sb1 sb2 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRB3 sb2 sb vss sky130_fd_pr__res_high_po w=2.85 l=345
XMB1 mb vg sb sb sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 mb vg sb sb sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3 mb vg sb sb sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB4 mb vg sb sb sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* leg R, into vr
XRR1 vdd sr1 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRR2 sr1 sr2 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRR3 sr2 sr vss sky130_fd_pr__res_high_po w=2.85 l=345
XMR1 dr vg sr sr sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2 dr vg sr sr sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR3 dr vg sr sr sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR4 dr vg sr sr sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* A/B chopper, make-before-break on the overlapping complements
* straight in phase A (phi2b high), crossed in phase B (phi1b high)
XSA1 ma phi2b da vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB1 mb phi2b db vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA2 ma phi1b db vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB2 mb phi1b da vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bgr_mirror
