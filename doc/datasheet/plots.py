#!/usr/bin/env python3
"""The datasheet's plots from its runs in build/datasheet, and a summary of each for its caption."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sources import (  # noqa: E402
    ROOT,
    SourceError,
    at_values,
    case_folder,
    data_file,
    device_flicker,
    log_values,
    mismatch_samples,
    noise_devices,
    noise_totals,
    post_errors,
    post_figures,
    run_cases,
    run_record,
    table,
)

OUT = ROOT / "doc" / "datasheet"
MISMATCH = ROOT / "design" / "results" / "mc_seed7.txt"
DRIFT_CORNERS = ("tt", "ss_cold", "ff_hot")
PNG_LIMIT = 100_000

# the tran bench's window, as its post arguments in signoff/bandgap.toml
CHOP_PERIOD = 5e-6
CHOP_SETTLE_PERIODS = 10
CHOP_SHOWN_PERIODS = 4

# integration bands of the noise estimate, Hz
NOISE_BANDS = ((0.1, 10.0), (10.0, 1e4), (0.1, 1e7))
NOISE_SPOTS = (10.0, 1e3, 1e4)


def save(figure, name):
    path = OUT / name
    figure.savefig(path, dpi=100, metadata={"Software": "doc/datasheet/plots.py"})
    plt.close(figure)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise SourceError(f"{path}: {size} bytes, over {PNG_LIMIT}")
    return path.relative_to(ROOT).as_posix()


def record(runs, name):
    entry = run_record(runs, name)
    return {key: entry[key] for key in ("command", "exit", "cpu_s", "finished")}


def vref_temperature(runs):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    corners = {}
    for corner in DRIFT_CORNERS:
        folder = case_folder(runs, "drift", "drift", corner)
        phases = []
        for phase in ("a", "b"):
            data = table(data_file(runs, "drift", folder, f"drift_{phase}.txt"), ("temp", "vref"))
            order = np.argsort(data.column("temp"))
            phases.append((data.column("temp")[order], data.column("vref")[order]))
        if not np.array_equal(phases[0][0], phases[1][0]):
            raise SourceError(f"{folder}: phases A and B at different temperatures")
        temp, vref = phases[0][0], (phases[0][1] + phases[1][1]) / 2
        figures = post_figures(folder)
        if "drift_ppm" not in figures:
            raise SourceError(f"{folder}: the drift bench gave no drift_ppm ({'; '.join(post_errors(folder))})")
        axis.plot(temp, vref * 1e3, marker="o", markersize=3, label=f"{corner}, {figures['drift_ppm']:.1f} ppm/C")
        corners[corner] = {"drift_ppm": figures["drift_ppm"], "vref_min_v": float(vref.min()),
                           "vref_max_v": float(vref.max()), "points": int(temp.size)}
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("Vref, mean of the static phases (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(title="box-method drift")
    figure.tight_layout()
    return {"file": save(figure, "vref_temperature.png"), "run": record(runs, "drift"), "corners": corners}


def vref_supply(runs):
    run = record(runs, "supply")
    expected = at_values(run["command"], "vdd")
    points = []
    for folder in run_cases(runs, "supply", "op"):
        log = log_values(folder / "run.log", ("vref_a_v", "vref_b_v", "idd_a_ua", "idd_b_ua", "bias_ok_a_v",
                                              "bias_ok_b_v", "vdd_v"))
        if min(log["bias_ok_a_v"], log["bias_ok_b_v"]) <= log["vdd_v"] / 2:
            raise SourceError(f"{folder}: bias_ok is low in a static phase")
        points.append((log["vdd_v"], (log["vref_a_v"] + log["vref_b_v"]) / 2, (log["idd_a_ua"] + log["idd_b_ua"]) / 2))
    points.sort()
    supplies = np.array([point[0] for point in points])
    if supplies.size != len(expected) or not np.allclose(supplies, sorted(expected), atol=1e-6):
        raise SourceError(f"supply run: points at {supplies.tolist()} V, asked for {expected}")
    vref = np.array([point[1] for point in points])
    idd = np.array([point[2] for point in points])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(supplies, (vref - 0.6) * 1e6, marker="o")
    top.set_ylabel("Vref - 600 mV (uV)")
    top.grid(True, alpha=0.3)
    bottom.plot(supplies, idd, marker="o", color="tab:red")
    bottom.set_ylabel("supply current (uA)")
    bottom.set_xlabel("vdd (V)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    return {"file": save(figure, "vref_supply.png"), "run": run,
            "points": [{"vdd_v": float(s), "vref_v": float(v), "idd_ua": float(i)} for s, v, i in points],
            "line_uv_per_v": float((vref[-1] - vref[0]) / (supplies[-1] - supplies[0]) * 1e6)}


def chopping(runs):
    folder = case_folder(runs, "tran", "tran", "tt")
    data = table(data_file(runs, "tran", folder, "tran.txt"), ("time", "v(vref)", "v(xdut.vr)", "v(xdut.phi1)", "v(xdut.phi2)"))
    time = data.column("time")
    start = CHOP_SETTLE_PERIODS * CHOP_PERIOD
    stop = start + CHOP_SHOWN_PERIODS * CHOP_PERIOD
    shown = (time >= start) & (time <= stop)
    if time[-1] < stop or np.count_nonzero(shown) < 100:
        raise SourceError(f"{folder}/tran.txt: ends at {time[-1]:.3g} s, before the shown window")
    figures = post_figures(folder)
    for name in ("vref_v", "ripple_uvpp", "vr_mean_v"):
        if name not in figures:
            raise SourceError(f"{folder}: the tran bench gave no {name} ({'; '.join(post_errors(folder))})")

    microseconds = (time[shown] - start) * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    axes[0].plot(microseconds, data.column("v(xdut.phi1)")[shown], label="phi1 (phase A)")
    axes[0].plot(microseconds, data.column("v(xdut.phi2)")[shown], label="phi2 (phase B)")
    axes[0].set_ylabel("switch gates (V)")
    axes[0].legend(loc="center right", fontsize="small")
    vr = data.column("v(xdut.vr)")[shown]
    vref = data.column("v(vref)")[shown]
    axes[1].plot(microseconds, (vr - figures["vr_mean_v"]) * 1e3, color="tab:green")
    axes[1].set_ylabel("vr - its mean (mV)")
    axes[2].plot(microseconds, (vref - figures["vref_v"]) * 1e6, color="tab:purple")
    axes[2].set_ylabel("Vref - its mean (uV)")
    axes[2].set_xlabel("time from the start of the measured window (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    return {"file": save(figure, "chopping.png"), "run": record(runs, "tran"),
            "vref_v": figures["vref_v"], "ripple_uvpp": figures["ripple_uvpp"],
            "vr_peak_to_peak_mv": float((vr.max() - vr.min()) * 1e3)}


def startup(runs):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    ramps = {}
    for folder in run_cases(runs, "startup", "startup"):
        path = data_file(runs, "startup", folder, "startup.txt")
        data = table(path, ("time", "v(vref)"))
        bias_name = next((name for name in ("v(xdut.bias_ok)", "v(bias_ok)") if name in data.names), None)
        if bias_name is None:
            raise SourceError(f"{path}: no bias_ok column")
        if "_tramp_" not in folder.name:
            raise SourceError(f"{folder}: not a run of one supply ramp")
        tramp_us = float(folder.name.split("_tramp_", 1)[1]) * 1e6
        time_us = data.column("time") * 1e6
        top.plot(time_us, data.column("v(vref)") * 1e3, label=f"{tramp_us:g} us ramp")
        bottom.plot(time_us, data.column(bias_name), label=f"bias_ok, {tramp_us:g} us ramp")
        if "v(ready)" in data.names:
            bottom.plot(time_us, data.column("v(ready)"), linestyle="--", label=f"ready, {tramp_us:g} us ramp")
        figures = post_figures(folder)
        ramps[f"{tramp_us:g}"] = {"tramp_us": tramp_us, "settle_us": figures.get("settle_us"),
                                  "vref_v": figures.get("vref_v"), "notes": post_errors(folder)}
    deck = (folder / "run.sp").read_text(errors="replace") if (folder / "run.sp").is_file() else ""
    top_level = "hoyden_gap" if re.search(r"^x\S*\s.*\bhoyden_gap\s*$", deck, re.MULTILINE | re.IGNORECASE) else "bgr_top"
    top.set_ylabel("Vref (mV)")
    top.set_ylim(0, 700)
    top.legend(fontsize="small")
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("(V)")
    bottom.set_xlabel("time from the start of the supply ramp (us)")
    bottom.legend(fontsize="small")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    return {"file": save(figure, "startup.png"), "run": record(runs, "startup"), "ramps": ramps, "top": top_level}


def mismatch(runs, path=MISMATCH):
    samples, statistics = mismatch_samples(path)
    means = np.array([row["mean"] for row in samples]) * 1e3
    chopped = np.array([row["chopped"] for row in samples if row["chopped"] is not None]) * 1e3
    low, high = math.floor(min(means.min(), chopped.min()) * 2) / 2, math.ceil(max(means.max(), chopped.max()) * 2) / 2
    bins = np.arange(low, high + 0.25, 0.5)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    sigma = {key: entry["sigma_mv"] for key, entry in statistics.items() if "sigma_mv" in entry}
    axis.hist(means, bins=bins, alpha=0.6,
              label=f"mean of the static phases, {means.size} samples, sigma {sigma['mean']:.2f} mV")
    axis.hist(chopped, bins=bins, histtype="step", linewidth=1.5,
              label=f"chopped, {chopped.size} samples" + (f", sigma {sigma['chopped']:.2f} mV" if "chopped" in sigma else ""))
    axis.set_xlabel("Vref (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize="small")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    missing = [row["sample"] for row in samples if row["chopped"] is None]
    return {"file": save(figure, "mismatch.png"), "source": Path(path).relative_to(ROOT).as_posix()
            if Path(path).is_relative_to(ROOT) else str(path),
            "samples": len(samples), "statistics": statistics, "without_chopped": missing}


def band_rms(frequency, density, low, high):
    """rms of a noise density over a band, taking the power as a power law of frequency between points."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9) or not low < high:
        raise SourceError(f"the noise spectrum does not cover {low:g} to {high:g} Hz")
    log_f, log_p = np.log(frequency), np.log(density ** 2)
    edges = np.log([max(low, frequency[0]), min(high, frequency[-1])])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    points_f = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    points_p = np.interp(points_f, log_f, log_p)
    f1, f2 = np.exp(points_f[:-1]), np.exp(points_f[1:])
    p1 = np.exp(points_p[:-1])
    ratio = f2 / f1
    exponent = (points_p[1:] - points_p[:-1]) / (points_f[1:] - points_f[:-1])
    flat = np.abs(exponent + 1) < 1e-9
    power = np.where(flat, p1 * f1 * np.log(ratio),
                     p1 * f1 / np.where(flat, 1.0, exponent + 1) * (ratio ** (exponent + 1) - 1))
    return float(math.sqrt(np.sum(power)))


def noise(runs):
    folder = case_folder(runs, "noise", "noise", "tt")
    log_text = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    if "Using KLU" in log_text or "Using SPARSE" not in log_text:
        raise SourceError(f"{folder}/run.log: .noise must run on the SPARSE solver, because KLU breaks it")
    if "transient op" in log_text.lower():
        raise SourceError(f"{folder}/run.log: the operating point came from ngspice's transient fallback")
    log = log_values(folder / "run.log", ("vref_v", "bias_ok_v", "vdd_v"))
    if log["bias_ok_v"] <= log["vdd_v"] / 2:
        raise SourceError(f"{folder}: bias_ok is low, so the core is not in its live state")

    data = table(data_file(runs, "noise", folder, "noise_spectrum.txt"), ("frequency", "onoise_spectrum"))
    frequency, density = data.column("frequency"), data.column("onoise_spectrum")
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise SourceError(f"{folder}/noise_spectrum.txt: frequency not rising or density not positive")
    totals = noise_totals(folder / "noise_totals.txt")
    devices = noise_devices(totals)
    groups = noise_groups(devices, totals)
    whole = band_rms(frequency, density, frequency[0], frequency[-1])
    if abs(whole - totals["onoise_total"]) > 0.02 * totals["onoise_total"]:
        raise SourceError(f"{folder}: the spectrum integrates to {whole:.4g} V, ngspice's total is "
                          f"{totals['onoise_total']:.4g} V")

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(frequency, density * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density at Vref (nV/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    spots = {f"{spot:g}": float(np.exp(np.interp(np.log(spot), np.log(frequency), np.log(density))))
             for spot in NOISE_SPOTS}
    bands = [{"low_hz": low, "high_hz": high, "uv_rms": band_rms(frequency, density, low, high) * 1e6}
             for low, high in NOISE_BANDS]
    return {"file": save(figure, "noise.png"), "run": record(runs, "noise"), "vref_v": log["vref_v"],
            "spots_nv": {key: value * 1e9 for key, value in spots.items()}, "bands": bands,
            "total_uv_rms": totals["onoise_total"] * 1e6, "groups": groups,
            "frequency_range_hz": [float(frequency[0]), float(frequency[-1])]}


NOISE_GROUPS = (
    ("bgr_bjt", ("q.xdut.xcore.xbjt.",)),
    ("bgr_res (res_high_po)", ("r.xdut.xcore.xres.",)),
    ("bgr_mirror", ("m.xdut.xcore.xmirror.", "r.xdut.xcore.xmirror.")),
    ("bgr_amp", ("m.xdut.xamp.", "r.xdut.xamp.", "c.xdut.xamp.")),
    ("bgr_filter (res_xhigh_po)", ("r.xdut.xfilter.", "rnx")),
    ("bgr_startup", ("m.xdut.xstartup.", "r.xdut.xstartup.")),
    ("bgr_clkgen", ("m.xdut.xclkgen.", "q.xdut.xclkgen.", "r.xdut.xclkgen.")),
)


def noise_groups(devices, totals):
    """Root sum of squares of each block's devices, with the flicker part; every device must fall in a block."""
    groups = {name: {"uv_rms": 0.0, "flicker_uv_rms": 0.0, "devices": 0} for name, _ in NOISE_GROUPS}
    groups["other"] = {"uv_rms": 0.0, "flicker_uv_rms": 0.0, "devices": 0}
    for device, value in devices.items():
        bare = device.removeprefix("onoise_total").lstrip("._")
        group = next((name for name, prefixes in NOISE_GROUPS if bare.startswith(prefixes)), "other")
        groups[group]["uv_rms"] += value ** 2
        groups[group]["flicker_uv_rms"] += device_flicker(totals, device) ** 2
        groups[group]["devices"] += 1
    for entry in groups.values():
        entry["uv_rms"] = math.sqrt(entry["uv_rms"]) * 1e6
        entry["flicker_uv_rms"] = math.sqrt(entry["flicker_uv_rms"]) * 1e6
    poly = [name for name in ("bgr_res (res_high_po)", "bgr_filter (res_xhigh_po)") if groups[name]["uv_rms"] <= 0]
    if poly:
        raise SourceError(f"the poly resistors of {', '.join(poly)} make no noise in .noise")
    return groups


PLOTS = {"vref_temperature": vref_temperature, "vref_supply": vref_supply, "chopping": chopping,
         "startup": startup, "noise": noise, "mismatch": mismatch}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "datasheet"))
    args = parser.parse_args(argv)
    runs = Path(args.runs)

    summary, failures = {}, {}
    for name, plot in PLOTS.items():
        try:
            summary[name] = plot(runs)
            print(summary[name]["file"])
        except SourceError as error:
            failures[name] = str(error).replace(str(ROOT) + "/", "")
            # no stale plot is left beside a datasheet that says it is missing
            (OUT / f"{name}.png").unlink(missing_ok=True)
    summary["failures"] = failures

    (runs / "curves.json").write_text(json.dumps(summary, indent=1) + "\n")
    for name, failure in failures.items():
        print(f"plots: error: {name}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
