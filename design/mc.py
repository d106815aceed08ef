#!/usr/bin/env python3
"""make mc: fixed-seed mismatch at tt, per sample the static phases, their mean, the chopped
Vref and the ripple, then the sigma and the worst sample; written to design/results/mc_seedN.txt."""
import argparse
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import worst_sample  # noqa: E402

sys.path.insert(0, str(ROOT / "design"))
from corners import figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--config", default="signoff/bandgap.toml")
    parser.add_argument("--result", help="default design/results/mc_seedN.txt")
    parser.add_argument("--schematic", action="store_true", help="the drawn cells' schematics, not their extraction")
    parser.add_argument("--op-only", action="store_true", help="static phases only, no chopped run")
    parser.add_argument("--reuse", action="store_true",
                        help="tabulate the runs already in build/ without running; an unfinished tran run is listed as not run")
    args = parser.parse_args()
    out = ROOT / "build" / f"mc_seed{args.seed}{'_schematic' if args.schematic else ''}"
    benches = ["op"] if args.op_only else ["op", "tran"]
    result = pathlib.Path(args.result) if args.result else ROOT / f"design/results/mc_seed{args.seed}.txt"

    command = ["signoff", "sim", args.config, *benches, "--corner", "tt", "--samples", str(args.samples),
               "--seed", str(args.seed), "-j", str(args.jobs), "--out", str(out)]
    if args.schematic:
        command.append("--schematic")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    out.parent.mkdir(parents=True, exist_ok=True)
    if args.reuse:
        code = "not run, runs reused"
    else:
        with open(out.parent / f"mc_seed{args.seed}.log", "w") as log:
            code = subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    samples = sorted({path.name for path in (out / "spec/op").glob("tt_sample_*")},
                     key=lambda name: int(name.rsplit("_", 1)[1]))
    if len(samples) != args.samples:
        raise SystemExit(f"mc: {len(samples)} op runs for {args.samples} samples; see {out}")
    rows, missing, not_run = [], [], []
    for name in samples:
        op = figures(out / "spec/op" / name)
        # post.log is written once ngspice has finished, so a run without it never ended
        finished = args.op_only or (out / "spec/tran" / name / "post.log").exists()
        if not finished:
            not_run.append(name.rsplit("_", 1)[1])
        tran = figures(out / "spec/tran" / name) if finished and not args.op_only else {}
        row = {"sample": name.rsplit("_", 1)[1], "vref_a": op.get("vref_a_v"), "vref_b": op.get("vref_b_v"),
               "mean": op.get("vref_v"), "chopped": tran.get("vref_v"), "ripple": tran.get("ripple_uvpp"),
               "chop_error": tran.get("chop_error_mv"), "vr_vref": tran.get("vr_vref_mv")}
        for key in ("mean",) if args.op_only or not finished else ("mean", "chopped", "ripple"):
            if row[key] is None:
                missing.append(f"sample {row['sample']}: no {key}"
                               + (f" (vr and vref differ by {row['vr_vref']:.3f} mV)" if row["vr_vref"] else ""))
        rows.append(row)

    def text(value, form):
        return "-" if value is None else format(value, form)

    lines = [
        f"Written by design/mc.py (make mc SEED={args.seed})",
        "",
        f"signoff sim {' '.join(command[2:3] + benches)} --corner tt --samples {args.samples} --seed {args.seed}"
        + (" --schematic:" if args.schematic else ":"),
        "mismatch of every device at tt, 1.8 V, 27 C, "
        + ("every cell from its schematic." if args.schematic else "the drawn core (bgr_bjt, bgr_res, bgr_amp) from its extraction.")
        + " Phase A and B are the static",
        "operating points with the clock held high and low, mean is their average (the sigma",
        "row's figure), chopped is tran's Vref over 20 chop periods and ripple its folded",
        "peak-to-peak. The same seed draws the same samples.",
        "",
        "sample  phase A V   phase B V   mean V      chopped V   ripple uVpp  chop error mV",
    ]
    for row in rows:
        lines.append(f"{row['sample']:6s}  {text(row['vref_a'], '.6f'):10s}  {text(row['vref_b'], '.6f'):10s}  "
                     f"{text(row['mean'], '.6f'):10s}  {text(row['chopped'], '.6f'):10s}  "
                     f"{text(row['ripple'], '11.2f')}  {text(row['chop_error'], '13.3f')}")

    lines += ["", "Statistics"]
    for key, label in (("mean", "mean of the static phases"), ("chopped", "chopped Vref")):
        values = np.array([row[key] for row in rows if row[key] is not None])
        if values.size > 1:
            lines.append(f"{label:26s} n = {values.size:3d}  average {values.mean():.6f} V  "
                         f"sigma {1e3 * values.std(ddof=1):.3f} mV")
    split = np.array([abs(row["vref_a"] - row["vref_b"]) for row in rows
                      if row["vref_a"] is not None and row["vref_b"] is not None])
    if split.size:
        lines.append(f"{'static phase split':26s} rms {1e3 * np.sqrt(np.mean(split ** 2)):.2f} mV, "
                     f"largest {1e3 * split.max():.2f} mV")
    for key, sense, unit in (("ripple", "max", "uVpp"), ("chop_error", "max", "mV")):
        present = [row for row in rows if row[key] is not None]
        if present:
            index, _ = worst_sample([row[key] for row in present], sense)
            lines.append(f"worst {key:20s} {present[index][key]:.4g} {unit} at sample {present[index]['sample']}")
    means = [row for row in rows if row["mean"] is not None]
    if means:
        centre = np.mean([row["mean"] for row in means])
        index, _ = worst_sample([abs(row["mean"] - centre) for row in means], "max")
        lines.append(f"worst mean, farthest from the average: {means[index]['mean']:.6f} V at sample "
                     f"{means[index]['sample']}")
    lines += ["", "Samples without a figure"] + (missing or ["none"])
    if not_run:
        lines += ["", f"tran did not finish on {len(not_run)} of {len(samples)} samples (the run was stopped): "
                  + " ".join(not_run)]
    lines += ["", "runs reused from build/, CPU not measured" if args.reuse else
              f"CPU {cpu:.0f} s, wall {time.time() - start:.0f} s, signoff sim exit {code}"]
    result.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-14:]))
    return 0 if code in (0, "not run, runs reused") and not missing and not not_run else 1


if __name__ == "__main__":
    sys.exit(main())
