#!/usr/bin/env python3
"""Model header for design runs outside sign-off, matching the kit's combined library."""
import argparse
import os
import sys

CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ff_hot": ("ff", 1.98, 85, "low", "low"),
    # further corners of the design review's runs
    "sf85": ("sf", 1.8, 85, "typical", "typical"),
    "ss_lowres": ("ss", 1.62, -40, "low", "low"),
    "ff_highres": ("ff", 1.98, -40, "high", "high"),
    "ss_typres": ("ss", 1.62, -40, "typical", "typical"),
}


def header(process, vdd, temp, res, cap, mismatch=False, seed=1):
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    param_res = "nom" if res == "typical" else res
    param_cap = "nom" if cap == "typical" else cap
    lines = [
        f"* {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{process}.spice",
        f".include {root}/continuous/parameters_res_{param_res}.spice",
        f".include {root}/continuous/parameters_cap_{param_cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {root}/continuous/models_{part}.spice")
    lines += [
        f".include {root}/corners/{process}.spice",
        f".include {root}/corners/{process}/specialized_cells.spice",
        f".include {root}/rescap/res_{res}__cap_{cap}.spice",
        f".include {root}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", help="a name in CORNERS, or 'custom'")
    parser.add_argument("--process", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=["typical", "high", "low"])
    parser.add_argument("--cap", choices=["typical", "high", "low"])
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    if args.corner in CORNERS:
        process, vdd, temp, res, cap = CORNERS[args.corner]
    elif args.corner == "custom":
        process, vdd, temp, res, cap = "tt", 1.8, 27, "typical", "typical"
    else:
        sys.exit(f"header.py: unknown corner {args.corner}")
    process = args.process or process
    vdd = args.vdd if args.vdd is not None else vdd
    temp = args.temp if args.temp is not None else temp
    res = args.res or res
    cap = args.cap or cap
    sys.stdout.write(header(process, vdd, temp, res, cap, args.mismatch, args.seed))


if __name__ == "__main__":
    main()
