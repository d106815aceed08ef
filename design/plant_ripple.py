#!/usr/bin/env python3
"""tran with 12 mV planted on one side of the amplifier's input pair at tt, ss_cold and ff_hot
(design review, R9), schematic, into design/results/plant_ripple.txt."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import corners  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def main():
    out = ROOT / "build/plant_ripple"
    cells = corners.planted_cells(out / "planted_cells").relative_to(ROOT)
    command = ["signoff", "sim", corners.CONFIG, "tran", "--corner", ",".join(CORNERS), "--samples", "0",
               "--schematic", "-D", f"cells={cells}", "-j", "3", "--out", str(out / "runs")]
    with open(out / "runs.log", "w") as log:
        subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    lines = ["Written by design/plant_ripple.py", "",
             f"tran on a copy of the cells with {corners.PLANT * 1e3:g} mV in series with the gates of the inp-side",
             "input device of bgr_amp, schematic (signoff sim design/corners.toml tran --schematic",
             "-D cells=...). Ripple and the means are read from the waveform over the bench's 20-period",
             "window with its own measurement. The static phases are the bench's operating points.", "",
             "corner    phase A V   phase B V   vref V     vr - vref mV  ripple uVpp"]
    failed = False
    for corner in CORNERS:
        folder = out / "runs/spec/tran" / corner
        values = corners.figures(folder)
        try:
            vref, vr, ripple = corners.planted_ripple(folder)
        except Exception as error:  # a missing or garbled waveform is a failed run
            lines.append(f"{corner:9s} no waveform: {error}")
            failed = True
            continue
        lines.append(f"{corner:9s} {values.get('vref_static_a_v', float('nan')):.5f}     "
                     f"{values.get('vref_static_b_v', float('nan')):.5f}     {vref:.6f}   "
                     f"{(vr - vref) * 1e3:+8.3f}     {ripple:8.1f}")
    (ROOT / "design/results/plant_ripple.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
