#!/usr/bin/env python3
"""make corners: the sign-off benches at every crossing of process, supply and temperature.

Runs signoff sim on design/corners.toml, which adds the crossing corners to the sign-off
configuration, and tabulates the figures that the benches print into design/results/corners.txt.
"""
import argparse
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.data import MeasureError, read_table  # noqa: E402
from measure.figures import folded_ripple_pp, window_mean  # noqa: E402

CONFIG = "design/corners.toml"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = ["1.62", "1.8", "1.98"]
TEMPERATURES = ["-40", "27", "85"]
PLANT = 0.012
PERIOD, SETTLE, PERIODS = 5e-6, 10, 20
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# the specification's limits that a crossing figure is held to
LIMITS = {"vref_static": (0.570, 0.630), "vref_chopped": (0.570, 0.630), "ripple_uvpp": (None, 500),
          "gap_ns": (5, None), "psrr_db": (40, None), "drift_ppm": (None, 60)}


def run(bench, corners, at, out, jobs, extra=()):
    """One signoff sim call; returns its CPU seconds (children) and exit code."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--schematic", "-j", str(jobs), "--out", str(out), *extra]
    for name, values in at.items():
        command += ["--at", f"{name}={','.join(values)}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    with open(out.parent / f"{out.name}.log", "w") as log:
        code = subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, time.time() - start, code


def planted_cells(folder):
    """A copy of cells/ with PLANT volts in series with the gates of the input device on the
    inp side of bgr_amp (both fingers), as in the design review's ripple check."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "cells").glob("*.spice"):
        shutil.copy(path, folder / path.name)
    amp = (ROOT / "cells/bgr_amp.spice").read_text()
    planted, count = re.subn(r"^(XM1[ab] d1) g1 ", r"\1 g1p ", amp, flags=re.M)
    if count != 2:
        raise SystemExit(f"corners: found {count} input devices on g1 in bgr_amp, not 2")
    planted = planted.replace(".ends bgr_amp", f"Vplant g1p g1 {PLANT}\n.ends bgr_amp")
    (folder / "bgr_amp.spice").write_text(planted)
    return folder


def figures(folder):
    """name = value lines of a run's deck and post script; an unparsed value is an error."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SystemExit(f"{path}: unparsed figure line '{line.strip()}'")
    return values


def folder_of(out, bench, process, vdd, temp=None):
    """The run folder of one crossing; signoff names it CORNER_NAME_VALUE_... in its own order."""
    wanted = {"vdd": float(vdd)}
    if temp is not None:
        wanted["temp"] = float(temp)
    for path in (out / "spec" / bench).glob("*"):
        corner = re.split(r"_(?:plant_pair|temp|vdd)_", path.name)[0]
        found = {key: float(value) for key, value in re.findall(r"_(temp|vdd)_(-?[\d.]+)", path.name)}
        if corner == process and found == wanted:
            return path
    return None


def planted_ripple(folder):
    """Ripple and means of the planted tran run, read from its waveform with the bench's own
    measurement, also where the bench itself gave no figure (see the notes in the table)."""
    table = read_table(folder / "tran.txt", ("time", "v(vref)", "v(xdut.vr)"))
    time_s = table.column("time")
    t_start = SETTLE * PERIOD
    t_stop = t_start + PERIODS * PERIOD
    vref = window_mean(time_s, table.column("v(vref)"), t_start, t_stop)
    vr = window_mean(time_s, table.column("v(xdut.vr)"), t_start, t_stop)
    ripple = folded_ripple_pp(time_s, table.column("v(vref)"), PERIOD, t_start, PERIODS)
    return vref, vr, ripple * 1e6


def mark(name, value):
    low, high = LIMITS.get(name, (None, None))
    if value is None:
        return "n/a"
    if (low is not None and value < low) or (high is not None and value > high):
        return "FAIL"
    return ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--reuse", action="store_true", help="tabulate the last runs without running")
    parser.add_argument("--benches", default="op,psrr,nocgen,tran,drift", help="which to run, with commas")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    crossing = {"vdd": SUPPLIES, "temp": TEMPERATURES}
    planted = planted_cells(out / "planted_cells").relative_to(ROOT)
    plan = [
        ("op", crossing, ()),
        ("psrr", crossing, ()),
        ("nocgen", crossing, ()),
        ("tran", crossing, ("-D", f"cells={planted}")),
        ("drift", {"vdd": SUPPLIES}, ()),
    ]
    cpu = {}
    for bench, at, extra in plan:
        if args.reuse or bench not in args.benches.split(","):
            continue
        seconds, wall, code = run(bench, PROCESSES, at, out / bench, args.jobs, extra)
        cpu[bench] = (seconds, wall, code)
        print(f"{bench}: {seconds:.0f} s CPU, {wall:.0f} s wall, exit {code}", flush=True)

    rows, failures, missing = [], [], []
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                where = f"{process}_{vdd}_{temp}"
                op = figures(folder_of(out / "op", "op", process, vdd, temp) or out)
                psrr = figures(folder_of(out / "psrr", "psrr", process, vdd, temp) or out)
                gap = figures(folder_of(out / "nocgen", "nocgen", process, vdd, temp) or out)
                tran_folder = folder_of(out / "tran", "tran", process, vdd, temp)
                tran = figures(tran_folder) if tran_folder else {}
                try:
                    vref_chopped, vr_mean, ripple = planted_ripple(tran_folder) if tran_folder else (None,) * 3
                except MeasureError as error:
                    vref_chopped, vr_mean, ripple = None, None, None
                    missing.append(f"{where} tran: {error}")
                entry = {"vref_static": op.get("vref_v"), "vref_split_mv": op.get("vref_split_mv"),
                         "vref_chopped": vref_chopped, "ripple_uvpp": ripple,
                         "vr_vref_mv": None if vr_mean is None else abs(vr_mean - vref_chopped) * 1e3,
                         "gap_ns": gap.get("gap_ns"), "psrr_db": psrr.get("psrr_db"),
                         "idd_ua": tran.get("idd_ua")}
                for name, value in entry.items():
                    if value is None:
                        missing.append(f"{where}: no {name}")
                    elif mark(name, value) == "FAIL":
                        failures.append(f"{where}: {name} = {value:.6g}")
                rows.append((where, entry))

    drift_rows = []
    for process in PROCESSES:
        for vdd in SUPPLIES:
            drift = figures(folder_of(out / "drift", "drift", process, vdd) or out)
            value = drift.get("drift_ppm")
            if value is None:
                missing.append(f"{process}_{vdd}: no drift_ppm")
            elif mark("drift_ppm", value) == "FAIL":
                failures.append(f"{process}_{vdd}: drift_ppm = {value:.4g}")
            drift_rows.append((process, vdd, value, drift.get("drift_a_ppm"), drift.get("drift_b_ppm")))

    def text(value, form):
        return "-" if value is None else format(value, form)

    lines = [
        "Written by design/corners.py (make corners)",
        "",
        "The sign-off benches at every crossing of process (tt ss ff sf fs), supply (1.62, 1.8,",
        "1.98 V) and temperature (-40, 27, 85 C), with typical resistors and capacitors, through",
        f"signoff sim {CONFIG} --schematic --samples 0. Every figure is schematic.",
        "vref static is op's mean of the two static phases, clean. The tran runs carry 12 mV",
        "in series with the gates of the inp-side input device of bgr_amp (a planted copy of",
        "the cells), so that there is an offset to chop: vref chopped, ripple and idd come from",
        "those runs, and",
        "ripple is read from the run's waveform with the tran bench's own measurement over the",
        "same 20 periods. vr-vref is the difference of the window means of vr and vref; where",
        "it is over 0.2 mV the sign-off bench itself gives no vref or ripple figure, and the",
        "table still shows the waveform's. gap is nocgen's smallest phase gap, psrr the worse",
        "static phase at 1 Hz.",
        "",
        "crossing        vref static  split mV  vref chopped  ripple uVpp  vr-vref mV  gap ns  psrr dB  idd uA",
    ]
    for where, entry in rows:
        lines.append(f"{where:15s} {text(entry['vref_static'], '11.6f')}  {text(entry['vref_split_mv'], '8.3f')}  "
                     f"{text(entry['vref_chopped'], '12.6f')}  {text(entry['ripple_uvpp'], '11.2f')}  "
                     f"{text(entry['vr_vref_mv'], '10.3f')}  {text(entry['gap_ns'], '6.2f')}  "
                     f"{text(entry['psrr_db'], '7.1f')}  {text(entry['idd_ua'], '6.2f')}")
    lines += ["", "Box-method drift, -40 to 85 C, mean of the static phases (ppm/C)",
              "process  vdd    drift   phase A  phase B"]
    for process, vdd, value, drift_a, drift_b in drift_rows:
        lines.append(f"{process:8s} {vdd:5s} {text(value, '6.2f')}  {text(drift_a, '7.2f')}  {text(drift_b, '7.2f')}")

    def worst(name, sense):
        found = [(entry[name], where) for where, entry in rows if entry[name] is not None]
        return (max if sense == "max" else min)(found) if found else (None, "-")

    lines += ["", "Worst over the crossings"]
    for name, sense in (("vref_static", "min"), ("vref_static", "max"), ("ripple_uvpp", "max"),
                        ("gap_ns", "min"), ("psrr_db", "min"), ("idd_ua", "max")):
        value, where = worst(name, sense)
        lines.append(f"{name:12s} {sense}  {text(value, '.6g')}  at {where}")
    found = [(value, f"{process}_{vdd}") for process, vdd, value, _, _ in drift_rows if value is not None]
    if found:
        value, where = max(found)
        lines.append(f"drift_ppm    max  {value:.4g}  at {where}")
    lines += ["", "Against the specification's limits"]
    lines += failures or ["every figure within its limit"]
    lines += ["", "Missing figures"]
    lines += missing or ["none"]
    if cpu:
        lines += ["", "CPU of this run, signoff sim and its ngspice runs (s)"]
        lines += [f"{bench:8s} {seconds:7.0f} CPU  {wall:6.0f} wall  exit {code}"
                  for bench, (seconds, wall, code) in cpu.items()]
        lines.append(f"total    {sum(c for c, _, _ in cpu.values()):7.0f} CPU  {sum(w for _, w, _ in cpu.values()):6.0f} wall")
    result = ROOT / "design/results/corners.txt"
    if args.reuse and result.exists():
        old = result.read_text().split("\nCPU of this run")
        if len(old) == 2:
            lines += ["", "CPU of this run" + old[1].rstrip("\n")]
    result.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-40:]))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
