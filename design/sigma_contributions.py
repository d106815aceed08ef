#!/usr/bin/env python3
"""make design-sigma: sigma of Vref (mean of the static phases) by device group, from the op
bench on the sign-off's mismatch samples with one group's mismatch left in at a time."""
import argparse
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
from corners import figures  # noqa: E402

# group: (cell, instance pattern)
GROUPS = {
    "mirror leg R": [("bgr_mirror", r"XMR\d")],
    "mirror legs A and B": [("bgr_mirror", r"XM[AB]\d")],
    "degeneration of leg R": [("bgr_mirror", r"XRR\d")],
    "degeneration of legs A and B": [("bgr_mirror", r"XR[AB]\d")],
    "BJT ratio": [("bgr_bjt", r"XQ")],
    "R1a": [("bgr_res", r"XR1a_")],
    "R1b": [("bgr_res", r"XR1b_")],
    "R0": [("bgr_res", r"XR0_")],
    "R3": [("bgr_res", r"XR3_")],
    "amplifier pair": [("bgr_amp", r"XM[12][ab]")],
    "amplifier load and cascodes": [("bgr_amp", r"XM[LC][12]\b")],
}
# A kit device's mismatch is divided by sqrt(mult), and mult enters nothing else, so a
# huge mult takes a device out of the draw without changing any other device's draw.
SILENT = "mult=1e12"
KIT_DEVICE = re.compile(r"^(X\S+)\s.*\bsky130_fd_pr__\w+")


def in_group(cell, instance, patterns):
    return any(cell == group_cell and re.match(pattern, instance) for group_cell, pattern in patterns)


def group_cells(folder, patterns, rest=False):
    """A copy of cells/ in which only the group's devices keep their mismatch; with rest,
    only the devices of no named group keep it."""
    folder.mkdir(parents=True, exist_ok=True)
    kept = 0
    for path in sorted((ROOT / "cells").glob("*.spice")):
        lines = []
        for line in path.read_text().splitlines():
            match = KIT_DEVICE.match(line)
            if match:
                named = any(in_group(path.stem, match.group(1), group) for group in GROUPS.values())
                keep = (not named) if rest else in_group(path.stem, match.group(1), patterns)
                if keep:
                    kept += 1
                else:
                    line = f"{line} {SILENT}"
            lines.append(line)
        (folder / path.name).write_text("\n".join(lines) + "\n")
    if kept == 0:
        raise SystemExit(f"sigma_contributions: no device kept in {folder}")
    return kept


def run_group(name, cells, out, samples, jobs):
    command = ["signoff", "sim", "signoff/bandgap.toml", "op", "--corner", "tt", "--samples", str(samples),
               "--schematic", "-j", str(jobs), "--out", str(out)]
    if cells is not None:
        command += ["-D", f"cells={cells.relative_to(ROOT)}"]
    with open(out.parent / f"{out.name}.log", "w") as log:
        subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return read_group(name, out, samples)


def read_group(name, out, samples):
    """vref_v of every sample's op run, by sample folder; a missing run or figure is an error."""
    runs = sorted((out / "spec/op").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != samples:
        raise SystemExit(f"sigma_contributions: {name}: {len(runs)} op runs for {samples} samples")
    values = {}
    for path in runs:
        value = figures(path).get("vref_v")
        if value is None:
            raise SystemExit(f"sigma_contributions: {name}: no vref_v in {path}")
        values[path.name] = value
    return values


def summarize(table, every):
    """Each group's sigma, the all-device sigma, the groups' root sum of squares and the rms
    of the all-device deviation less the summed group deviations, all in mV."""
    keys = sorted(every)
    for name, values in table.items():
        if sorted(values) != keys:
            raise SystemExit(f"sigma_contributions: {name} ran other samples than the all-device run")
    deviation = {name: np.array([values[key] for key in keys]) - np.mean(list(values.values()))
                 for name, values in table.items()}
    sigma = {name: 1e3 * np.std(value, ddof=1) for name, value in deviation.items()}
    whole = np.array([every[key] for key in keys])
    total = 1e3 * np.std(whole, ddof=1)
    root_sum = float(np.sqrt(sum(value ** 2 for value in sigma.values())))
    residual = whole - whole.mean() - sum(deviation.values())
    return sigma, total, root_sum, 1e3 * float(np.sqrt(np.mean(residual ** 2)))


def cells_commit():
    """The commit whose cells ran, with a mark where cells/ differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "cells", "layout"], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode or changed.returncode:
        raise SystemExit("sigma_contributions: git could not name the commit of the cells")
    return head.stdout.strip() + (" with uncommitted changes to cells/ or layout/" if changed.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/sigma_contributions")
    parser.add_argument("--result", default="design/results/sigma_contributions.txt")
    args = parser.parse_args()
    out = ROOT / args.out
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    commit = cells_commit()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()

    plan = [(name, patterns, False) for name, patterns in GROUPS.items()] + [("the rest", [], True)]
    table, kept = {}, {}
    for index, (name, patterns, rest) in enumerate(plan):
        folder = out / f"group{index:02d}"
        kept[name] = group_cells(folder / "cells", patterns, rest)
        table[name] = run_group(name, folder / "cells", folder / "run", args.samples, args.jobs)
        print(f"{name}: {kept[name]} devices, sigma {1e3 * np.std(list(table[name].values()), ddof=1):.3f} mV",
              flush=True)
    every = run_group("every device", None, out / "every", args.samples, args.jobs)

    sigma, total, root_sum, residual = summarize(table, every)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (cpu.ru_utime - before.ru_utime) + (cpu.ru_stime - before.ru_stime)

    lines = [
        "Written by design/sigma_contributions.py (make design-sigma)",
        "",
        f"signoff sim signoff/bandgap.toml op --corner tt --samples {args.samples} --schematic, once with",
        "every device's mismatch and once for each group with only that group's mismatch left in",
        f"(every other kit device given {SILENT}, which divides its draw by 1e6 and changes",
        "nothing else). The samples are the sign-off's own seeds, so each group's run draws the",
        "same numbers for its devices as the all-device run. Every cell is simulated from its",
        "schematic. The figure is op's vref_v, the mean of the two static phases, at tt.",
        f"Cells and layouts of commit {commit}.",
        "",
        "group                          devices  sigma mV  share of variance",
    ]
    for name in table:
        lines.append(f"{name:30s} {kept[name]:7d}  {sigma[name]:8.3f}  {100 * sigma[name] ** 2 / total ** 2:6.1f} %")
    lines += [
        "",
        f"root sum of squares of the groups   {root_sum:.3f} mV",
        f"every device at once                {total:.3f} mV",
        f"sum of the group deviations against the all-device deviation, rms difference {residual:.3f} mV",
        "",
        f"CPU {cpu_s:.0f} s, wall {time.time() - start:.0f} s",
    ]
    (ROOT / args.result).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
