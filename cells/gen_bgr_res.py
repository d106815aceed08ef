#!/usr/bin/env python3
"""Types out cells/bgr_res.spice, the core's unit-resistor array."""
import sys

# 2.85 um units, four times the area of 1.41 um ones at the same resistance: at 1.41 um
# R1a, R1b, R0 and R3 held 40 % of sigma's variance (design/results/sigma_contributions.txt)
UNIT = "sky130_fd_pr__res_high_po w=2.85 l=345"
# R3 units are 2.7 % short to set 0.600 V with whole-unit R1/R0 ratios
R3_UNIT = "sky130_fd_pr__res_high_po w=2.85 l=335.8"
R1_UNITS = 10
# taps at 0.9 of R1: at fs, 85 C the pair's source sits only 70 mV above the load's
# Vgs with taps at 0.8, and the extra 58 mV at the gates keeps 54 mV of Vds - Vdsat
R1_TAP = 9
R0_UNITS = 1
R3_UNITS = 5
DUMMIES = 2


def chain(name, top, bottom, count, taps=None, unit=UNIT):
    taps = taps or {}
    nodes = [top]
    for index in range(1, count):
        nodes.append(taps.get(count - index, f"{name.lower()}_{index}"))
    nodes.append(bottom)
    return [f"X{name}_{index + 1:02d} {nodes[index]} {nodes[index + 1]} vss {unit}" for index in range(count)]


def main():
    lines = [
        "* Banba core resistors, res_high_po units of about 40 kohm",
        "* Written by cells/gen_bgr_res.py; edit the script, not this file.",
        ".subckt bgr_res va vb vx vr va_t vb_t vss",
        "",
        f"* R1a and R1b, {R1_UNITS} units, amplifier taps {R1_TAP} units above vss",
        *chain("R1a", "va", "vss", R1_UNITS, {R1_TAP: "va_t"}),
        *chain("R1b", "vb", "vss", R1_UNITS, {R1_TAP: "vb_t"}),
        "",
        f"* R0, {R0_UNITS} unit",
        *chain("R0", "vb", "vx", R0_UNITS),
        "",
        f"* R3, {R3_UNITS} units",
        *chain("R3", "vr", "vss", R3_UNITS, unit=R3_UNIT),
        "",
        "* end dummies",
        *[f"XRD{index + 1:02d} vss vss vss {UNIT}" for index in range(2 * DUMMIES)],
        ".ends bgr_res",
    ]
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
