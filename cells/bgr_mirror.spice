* Banba core mirror: legs A, B and R with source degeneration, A/B leg chopper
.subckt bgr_mirror vdd vss vg da db dr phi1b phi2b

* leg A degeneration, 3 x 40 kohm, about 0.36 V at 3 uA
* units of four times a core resistor's area, for matching (design/results/sigma_contributions.txt)
XRA1 vdd sa1 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRA2 sa1 sa2 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRA3 sa2 sa vss sky130_fd_pr__res_high_po w=2.85 l=345
* leg A, 4 units of 8/16 um, n-well at the leg source
* Same W/L as a 5/10 unit, so the same Vsg within 1 mV at the corners, which the amplifier's
* bias unit and the start-up's leg copy, both 5/10, rely on.
XMA1 ma vg sa sa sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 ma vg sa sa sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3 ma vg sa sa sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4 ma vg sa sa sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* leg B
XRB1 vdd sb1 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRB2 sb1 sb2 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRB3 sb2 sb vss sky130_fd_pr__res_high_po w=2.85 l=345
XMB1 mb vg sb sb sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 mb vg sb sb sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 mb vg sb sb sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 mb vg sb sb sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* leg R, into vr
XRR1 vdd sr1 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRR2 sr1 sr2 vss sky130_fd_pr__res_high_po w=2.85 l=345
XRR3 sr2 sr vss sky130_fd_pr__res_high_po w=2.85 l=345
XMR1 mr vg sr sr sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR2 mr vg sr sr sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR3 mr vg sr sr sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR4 mr vg sr sr sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* leg R's drain resistor, about 50 kohm
* Legs A and B drain at Vbe, 0.2 V above vr when cold and level with it when hot. Dropping
* leg R's Vsd by 0.15 V meets them halfway, so the three legs' output conductances match
* and the supply no longer steers leg R against A and B (design/results/psrr_paths.txt).
XRD mr dr vss sky130_fd_pr__res_high_po w=2.85 l=431.3

* A/B chopper, make-before-break on the overlapping complements
* straight in phase A (phi2b high), crossed in phase B (phi1b high)
XSA1 ma phi2b da vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB1 mb phi2b db vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA2 ma phi1b db vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB2 mb phi1b da vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bgr_mirror
