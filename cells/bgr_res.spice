* Banba core resistors, res_high_po units of about 40 kohm
* Written by cells/gen_bgr_res.py; edit the script, not this file.
.subckt bgr_res va vb vx vr va_t vb_t vss

* R1a and R1b, 10 units, amplifier taps 9 units above vss
XR1a_01 va va_t vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1a_02 va_t r1a_2 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1a_03 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1a_04 r1a_3 r1a_4 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1a_05 r1a_4 r1a_5 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1a_06 r1a_5 r1a_6 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1a_07 r1a_6 r1a_7 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1a_08 r1a_7 r1a_8 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1a_09 r1a_8 r1a_9 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1a_10 r1a_9 vss vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_01 vb vb_t vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_02 vb_t r1b_2 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_03 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_04 r1b_3 r1b_4 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_05 r1b_4 r1b_5 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_06 r1b_5 r1b_6 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_07 r1b_6 r1b_7 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_08 r1b_7 r1b_8 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_09 r1b_8 r1b_9 vss sky130_fd_pr__res_high_po w=2.85 l=345
XR1b_10 r1b_9 vss vss sky130_fd_pr__res_high_po w=2.85 l=345

* R0, 1 unit
XR0_01 vb vx vss sky130_fd_pr__res_high_po w=2.85 l=345

* R3, 5 units
XR3_01 vr r3_1 vss sky130_fd_pr__res_high_po w=2.85 l=335.8
XR3_02 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=2.85 l=335.8
XR3_03 r3_2 r3_3 vss sky130_fd_pr__res_high_po w=2.85 l=335.8
XR3_04 r3_3 r3_4 vss sky130_fd_pr__res_high_po w=2.85 l=335.8
XR3_05 r3_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=335.8

* end dummies
XRD01 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=345
XRD02 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=345
XRD03 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=345
XRD04 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=345
.ends bgr_res
