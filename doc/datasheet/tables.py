#!/usr/bin/env python3
"""Rewrite the generated parts of doc/datasheet.md from the last sign-off run and the datasheet's runs."""
import argparse
import datetime
import hashlib
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from sources import (
    ROOT,
    SourceError,
    case_folder,
    delay_cell,
    duty_sensitivity,
    limits,
    log_values,
    mismatch_samples,
    pending,
    run_record,
    signoff_report,
    signoff_values,
)

DATASHEET = ROOT / "doc" / "datasheet.md"
SIGNOFF = ROOT / "build" / "signoff"
REPORT = SIGNOFF / "bandgap" / "report.json"
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
PENDING = ROOT / "signoff" / "pending"
DELAY_CELL = ROOT / "design" / "results" / "delay_cell.txt"
DUTY = ROOT / "design" / "results" / "duty.txt"
MISMATCH = ROOT / "design" / "results" / "mc_seed7.txt"
DRAWN = ("bgr_bjt", "bgr_res", "bgr_amp")
SCRIPT = "doc/datasheet/tables.py"

# figures of command benches, which simulate no cells.spice of their own
COMMAND_TAGS = {"model": "model", "logic": "model", "flow": "extracted"}
# rows shown in another unit than their bench prints
DISPLAY = {"sigma": ("mV", 1e3), "sigma_stretch": ("mV", 1e3)}
UNIT_NAMES = {"uV": "uVpp"}

# the step run's times, from design/delay_cell.sp: 200 ns after the edge, and 20 ns before the
# next edge of a 5 us clock
STEP_EARLY_S = 200e-9
STEP_LATE_S = 2.48e-6


class Problems(list):
    def add(self, text, label="no figure"):
        self.append(text)
        return f"{label} ({text})"


def number(value, unit=""):
    if value is None:
        return ""
    if unit == "V":
        return f"{value:.5f}"
    if value != 0 and abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def limit_text(row, unit, scale):
    low, high = row.get("min"), row.get("max")
    shown = [None if value is None else number(value * scale) for value in (low, high)]
    suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        if low == high:
            return f"exactly {shown[0]}{suffix}"
        return f"{shown[0]} to {shown[1]}{suffix}"
    if high is not None:
        return f"at most {shown[1]}{suffix}"
    return f"at least {shown[0]}{suffix}"


def short(text):
    """A report item's text without its list of printed names and its pointer to the log."""
    text = re.sub(r" \(only: [^)]*\)", "", text)
    text = re.sub(r"; see \S+", "", text)
    return text.replace(str(ROOT) + "/", "")


def frequency(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def netlist_tag(cells_spice):
    """What a run simulated, read from the cells.spice that signoff wrote for it."""
    text = Path(cells_spice).read_text(errors="replace")
    extracted = sorted(set(re.findall(r"^\* (\w+), extracted by Magic", text, re.MULTILINE)))
    return "extracted core" if extracted else "schematic", extracted


def bench_tag(bench, spec_folder):
    if bench in COMMAND_TAGS:
        return COMMAND_TAGS[bench], []
    cells = sorted(Path(spec_folder, bench).glob("*/cells.spice"))
    if not cells:
        return "", []
    return netlist_tag(cells[0])


def run_folder(spec_folder, bench, where):
    """The run folder of a row's worst case, under the sign-off run's spec folder."""
    corner = where.split(",")[0].strip()
    case = re.sub(r"[ =]+", "_", corner)
    if "sigma of" in where or "samples" in where:
        if list(Path(spec_folder, bench).glob(f"{case}_sample_*")):
            return f"{bench}/{case}_sample_*"
    if Path(spec_folder, bench, case).is_dir():
        return f"{bench}/{case}"
    return bench


def stretch_status(report, name):
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(rf"stretch row {re.escape(name)}, (met|missed)", note)
        if match:
            return match.group(1) + " (stretch)"
    return None


# sign-off rows

def performance(report, values, rows, pending_rows, problems, spec_folder=REPORT.parent / "spec"):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    lines = ["| Row | Limit | Figure | Worst at | Tag | Run | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        unit, scale = DISPLAY.get(name, (UNIT_NAMES.get(row.get("unit", ""), row.get("unit", "")), 1.0))
        figure = report["figures"].get(f"spec.{name}")
        tag, _ = bench_tag(bench, spec_folder)
        item = items.get(name, {})
        key = f"bandgap:spec:{name}"
        about = row.get("about", name)
        if row.get("stretch") and "stretch" not in about:
            about += ", stretch"

        if figure is None:
            if key in pending_rows or item.get("pending"):
                status = f"pending: {pending_rows.get(key) or item['pending']}"
            else:
                status = problems.add(f"{name}: {short(item.get('text') or 'the sign-off run gave none')}")
            lines.append(f"| {about} | {limit_text(row, unit, scale)} |  |  | {tag} | {bench} | {status} |")
            continue

        entries = values.get(name, [])
        where = min(entries, key=lambda entry: abs(entry[1] - figure))[0] if entries else ""
        if row.get("stretch"):
            status = stretch_status(report, name) or problems.add(f"{name}: no stretch note in the report", "no verdict")
        elif item.get("status") == "pass":
            status = "met"
        elif key in pending_rows:
            status = f"pending: {pending_rows[key]}"
        else:
            status = problems.add(f"{name}: {short(item.get('text', 'no verdict in the report'))}", "missed")
        lines.append(f"| {about} | {limit_text(row, unit, scale)} | {number(figure * scale, unit)} {unit}".rstrip()
                     + f" | {where} | "
                     f"{tag} | {run_folder(spec_folder, bench, where) if where else bench} | {status} |")
    return "\n".join(lines)


def signoff_run(report):
    stamp = datetime.datetime.fromtimestamp(REPORT.stat().st_mtime, datetime.timezone.utc)
    changed = []
    for path, digest in sorted(report["inputs"].items()):
        file = ROOT / path
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(path)
    notes = report["checks"]["spec"].get("notes", [])
    schematic = next((note.split(":")[0] for note in notes if "simulated from the SPICE netlist" in note), "")
    drawn = sorted(path.split("/")[-1].removesuffix(".gds") for path in report["inputs"] if path.endswith(".gds"))
    text = [f"The rows come from `signoff run signoff/bandgap.toml`, whose report "
            f"(build/signoff/bandgap/report.json) was written at {stamp:%Y-%m-%d %H:%M} UTC with the verdict "
            f"SIGNOFF {report['verdict']}."]
    if drawn:
        text.append(f"That run simulated {', '.join(drawn)} from their extraction and {schematic} from their "
                    "schematics with estimated wire loads, which the Tag column calls the extracted core.")
    if changed:
        text.append(f"These inputs have changed since that run: {', '.join(changed)}.")
    else:
        text.append("Every cell, bench and layout that the run read is unchanged since.")
    return " ".join(text)


# pins and operation

def duty_note():
    sensitivity, split = duty_sensitivity(DUTY)
    text = (f"The chopped Vref moves by {sensitivity:+.2f} mV for each percent that clk spends high above 50 %, "
            f"on the sign-off sample whose static phases are {split:.1f} mV apart (design/results/duty.txt, tran "
            f"at 49, 50 and 51 % duty). The shift is proportional to the split of the static phases.")
    samples, statistics = mismatch_samples(MISMATCH)
    if "split" in statistics:
        rms, largest = statistics["split"]["rms_mv"], statistics["split"]["largest_mv"]
        text += (f" Over the {len(samples)} seed-7 mismatch samples the split is {rms:.0f} mV rms and {largest:.0f} mV at most, "
                 f"which scales to about {abs(sensitivity) * rms / split:.2f} mV rms and "
                 f"{abs(sensitivity) * largest / split:.2f} mV at most for each percent.")
    return text


def output_resistance(runs):
    folder = case_folder(runs, "noise", "noise", "tt")
    zout = log_values(folder / "run.log", ("zout_mohm",))["zout_mohm"]
    return (f"The output resistance at vref is {zout:.2f} Mohm at 1 Hz (design/noise.sp at tt), so a DC load "
            f"of 1 nA would move Vref by {zout:.1f} mV.")


# curves

def figure_caption(entry, what):
    run = entry["run"]
    return (f"{what} Made by `{run['command']}` ({run['finished']}, {run['cpu_s']:.0f} s of CPU"
            + (f", exit {run['exit']}" if run["exit"] else "") + ").")


def curves(summary, runs, problems):
    parts = []

    def need(name):
        if name not in summary:
            reason = summary.get("failures", {}).get(name, "doc/datasheet/plots.py did not draw it")
            problems.add(f"plot {name} is missing: {reason}")
            parts.append(f"The {name} plot is missing: {reason}.")
            return None
        return summary[name]

    entry = need("vref_temperature")
    if entry:
        drift = ", ".join(f"{corner} {data['drift_ppm']:.1f} ppm/C" for corner, data in entry["corners"].items())
        tag = run_tag(runs, "drift", "drift")
        parts.append(f"![Vref against temperature](datasheet/vref_temperature.png)\n\n"
                     + figure_caption(entry, f"Vref against temperature, the mean of the two static phases at "
                                             f"{entry['corners']['tt']['points']} temperatures, {tag}. "
                                             f"Box-method drift: {drift}."))
    entry = need("vref_supply")
    if entry:
        tag = run_tag(runs, "supply", "op")
        parts.append(f"![Vref against supply](datasheet/vref_supply.png)\n\n"
                     + figure_caption(entry, f"Vref (mean of the static phases) and supply current against vdd at "
                                             f"tt, {tag}. Vref moves by {entry['line_uv_per_v']:.0f} uV/V from "
                                             f"1.62 to 1.98 V."))
    entry = need("chopping")
    if entry:
        tag = run_tag(runs, "tran", "tran")
        parts.append(f"![Chopped vr and Vref](datasheet/chopping.png)\n\n"
                     + figure_caption(entry, f"The switch gates, vr and Vref over four chop periods at tt, from the "
                                             f"start of the measured window, {tag}. With no mismatch only the switches' "
                                             f"own charge is chopped: vr spans {entry['vr_peak_to_peak_mv']:.1f} mV "
                                             f"and Vref keeps {entry['ripple_uvpp']:.2f} uVpp of ripple around "
                                             f"{entry['vref_v']:.5f} V. The rows take the ripple with mismatch from "
                                             f"the sign-off samples."))
    entry = need("startup")
    if entry:
        tag = run_tag(runs, "startup", "startup")
        ramps = sorted(entry["ramps"].values(), key=lambda ramp: ramp["tramp_us"])
        settled = [f"{ramp['settle_us']:.0f} us after a {ramp['tramp_us']:g} us ramp"
                   for ramp in ramps if ramp["settle_us"] is not None]
        text = f"Vref settles to 1 % {' and '.join(settled)}." if settled else ""
        for ramp in ramps:
            if ramp["settle_us"] is None:
                reasons = "; ".join(short(note) for note in ramp["notes"]) or "it printed none"
                text += f" The bench gave no settling time for the {ramp['tramp_us']:g} us ramp ({reasons})."
        parts.append(f"![Start-up](datasheet/startup.png)\n\n"
                     + figure_caption(entry, f"Start-up of {entry['top']} from a supply ramp at tt with the clock "
                                             f"running from the first edge, {tag}. {text.strip()}"))
    entry = need("mismatch")
    if entry:
        statistics = entry["statistics"]
        text = (f"Vref over {entry['samples']} mismatch samples at tt (seed 7), from {entry['source']} "
                f"(`make mc SEED=7`, the drawn core extracted). The mean of the static phases has a sigma of "
                f"{statistics['mean']['sigma_mv']:.2f} mV")
        if "chopped" in statistics:
            text += f" and the chopped Vref {statistics['chopped']['sigma_mv']:.2f} mV"
        if entry["without_chopped"]:
            text += (f". tran gave no chopped figure on samples "
                     f"{', '.join(str(sample) for sample in entry['without_chopped'])}")
        parts.append("![Mismatch histogram](datasheet/mismatch.png)\n\n" + text + ".")
    return "\n\n".join(parts)


def run_tag(runs, name, bench):
    cells = sorted((Path(runs) / name / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        return "netlist unknown"
    tag, extracted = netlist_tag(cells[0])
    return f"{tag} ({', '.join(extracted)} extracted)" if extracted else tag


def supply_table(summary, report):
    lines = []
    current = report["figures"].get("spec.current")
    if current is not None:
        lines.append(f"Chopping at tt, 1.8 V and 27 C the reference draws {current:.2f} uA (the current row). "
                     "The static operating points of the supply run draw the following, with the clock held:")
    else:
        lines.append("The sign-off run gave no supply current. The static operating points of the supply run draw "
                     "the following, with the clock held:")
    lines += ["", "| vdd | Vref | Supply current |", "|---|---|---|"]
    for point in summary.get("vref_supply", {}).get("points", []):
        lines.append(f"| {point['vdd_v']:.2f} V | {point['vref_v']:.6f} V | {point['idd_ua']:.2f} uA |")
    return "\n".join(lines)


def startup_table(values, problems):
    settle = {where: value for where, value, _, _ in values.get("startup", [])}
    final = {where: value for where, value, _, _ in values.get("function", [])}
    if not final:
        problems.add("the sign-off run gave no start-up figures")
        return "The sign-off run gave no start-up figures."
    lines = ["| Corner | Supply ramp | Settling to 1 % | Vref after start-up |", "|---|---|---|---|"]
    for where in final:
        corner, _, ramp = where.partition(" tramp=")
        try:
            ramp_us = float(ramp) * 1e6
        except ValueError:
            raise SourceError(f"start-up case {where!r} names no supply ramp") from None
        time = f"{settle[where]:.0f} us" if where in settle else "none"
        lines.append(f"| {corner} | {ramp_us:g} us | {time} | {final[where]:.5f} V |")
    return "\n".join(lines)


# noise

def noise_table(summary, problems):
    entry = summary.get("noise")
    if not entry:
        reason = summary.get("failures", {}).get("noise", "doc/datasheet/plots.py did not make it")
        problems.add(f"the noise estimate is missing: {reason}")
        return f"The noise estimate is missing: {reason}."
    low, high = entry["frequency_range_hz"]
    lines = [f"![Noise density at Vref](datasheet/noise.png)", "",
             figure_caption(entry, f"Output noise density at Vref, static phase A at tt, {frequency(low)} to "
                                   f"{frequency(high)}."), "",
             "| Figure | Estimate |", "|---|---|"]
    for spot, density in entry["spots_nv"].items():
        lines.append(f"| density at {frequency(float(spot))} | {density:,.0f} nV/sqrt(Hz) |")
    for band in entry["bands"]:
        lines.append(f"| {frequency(band['low_hz'])} to {frequency(band['high_hz'])} | {band['uv_rms']:.1f} uV rms |")
    lines += ["", "| Block | Share, whole band | Of it flicker |", "|---|---|---|"]
    for name, group in entry["groups"].items():
        if group["devices"]:
            lines.append(f"| {'other devices' if name == 'other' else name} | {microvolts(group['uv_rms'])} | "
                         f"{microvolts(group['flicker_uv_rms'])} |")
    amplifier = entry["groups"].get("bgr_amp", {}).get("flicker_uv_rms", 0.0)
    rest = math.sqrt(max(entry["total_uv_rms"] ** 2 - amplifier ** 2, 0.0))
    lines += ["", f"Without the amplifier's flicker noise, which chopping moves up to 200 kHz in operation, the "
                  f"whole band would hold about {rest:.0f} uV rms of the {entry['total_uv_rms']:.0f} uV rms."]
    return "\n".join(lines)


def microvolts(value):
    return "under 0.1 uV rms" if value < 0.1 else f"{value:.1f} uV rms"


# delay cell

def follower_table(runs):
    folder = case_folder(runs, "follower", "follower", "ss_cold")
    text = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("follower ")]
    if len(rows) < 3 or rows[0][0] != "current_a":
        raise SourceError(f"{folder}/run.log: no follower table")
    names = rows[0]
    data = []
    for fields in rows[1:]:
        if len(fields) != len(names):
            raise SourceError(f"{folder}/run.log: a follower row has {len(fields)} fields, the header {len(names)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise SourceError(f"{folder}/run.log: follower row not numeric: {' '.join(fields)}") from None
    values = np.array(data)
    if np.any(np.diff(values[:, 0]) <= 0) or np.any(np.diff(values[:, 1:], axis=0) <= 0):
        raise SourceError(f"{folder}/run.log: follower Vgs does not rise with current")
    log = log_values(folder / "run.log", ("vdd_v", "mid_capacitance_ff"))
    return {name: values[:, index] for index, name in enumerate(names)}, log["vdd_v"], log["mid_capacitance_ff"] * 1e-15


def level_after(current, vgs, capacitance, starving, start_drop, time):
    """A follower's drop from its driven rail at `time` after its input switched.

    The follower carries the starving current until its Vgs falls to the value for that current,
    then creeps in subthreshold, charging the node with the current that its own Vgs allows, so
    the time to reach a drop v is C times the integral of dv / I(v) from the start.
    """
    if starving > current[-1] * 1.001:
        raise SourceError("the starving current lies above the follower table")
    drops = np.linspace(start_drop, vgs[0], 4000)
    flow = np.minimum(np.exp(np.interp(drops, vgs, np.log(current))), starving)
    steps = capacitance * np.abs(np.diff(drops)) * (1 / flow[1:] + 1 / flow[:-1]) / 2
    elapsed = np.concatenate(([0.0], np.cumsum(steps)))
    if elapsed[-1] < time:
        raise SourceError(f"the follower table ends before {time:g} s of creep")
    return float(np.interp(time, elapsed, drops))


def derived_levels(table, vdd, capacitance, starving, kind):
    """High and low levels of the inverted stage at the step run's two times, for one kind of follower."""
    current = table["current_a"]
    vgs_n, vsg_p = table[f"vgs_n_{kind}"], table[f"vsg_p_{kind}"]
    low_end, high_end = vsg_p[-1], vdd - vgs_n[-1]
    # the start level only sets how long the slew lasts, so two passes settle it
    for _ in range(2):
        levels = {}
        for label, time in (("early", STEP_EARLY_S), ("late", STEP_LATE_S)):
            levels[f"high_{label}"] = vdd - level_after(current, vgs_n, capacitance, starving, vdd - low_end, time)
            levels[f"low_{label}"] = level_after(current, vsg_p, capacitance, starving, high_end, time)
        low_end, high_end = levels["low_late"], levels["high_late"]
    return levels


def creep_slope(table, kind, device):
    """n VT from the follower table between 1 and 10 nA, V."""
    current = table["current_a"]
    vgs = table[f"{device}_{kind}"]
    return float((np.interp(np.log(1e-8), np.log(current), vgs) - np.interp(np.log(1e-9), np.log(current), vgs))
                 / math.log(10))


def delay_derivation(runs):
    table, vdd, capacitance = follower_table(runs)
    step = delay_cell(DELAY_CELL)
    if "ss_cold" not in step:
        raise SourceError(f"{DELAY_CELL}: no ss_cold row")
    measured = step["ss_cold"]
    starving = measured["iptat"]
    source = derived_levels(table, vdd, capacitance, starving, "source")
    rail = derived_levels(table, vdd, capacitance, starving, "rail")
    regular = derived_levels(table, vdd, capacitance, starving, "regular")

    def swing(levels, label):
        return levels[f"high_{label}"] - levels[f"low_{label}"]

    lines = [f"Followers alone at ss_cold (doc/datasheet/follower.sp, vdd {vdd:.2f} V, {run_tag(runs, 'follower', 'follower')}):",
             "", "| Current | Vgs NMOS, body at source | Vsg PMOS, body at source | Vgs NMOS, body at rail "
                 "| Vsg PMOS, body at rail | Vgs nfet_01v8 | Vsg pfet_01v8 |", "|---|---|---|---|---|---|---|"]
    for index, current in enumerate(table["current_a"]):
        cells = " | ".join(f"{table[name][index]:.3f} V" for name in ("vgs_n_source", "vsg_p_source", "vgs_n_rail",
                                                                    "vsg_p_rail", "vgs_n_regular", "vsg_p_regular"))
        lines.append(f"| {current * 1e9:g} nA | {cells} |")
    slope_n = creep_slope(table, "source", "vgs_n")
    slope_p = creep_slope(table, "source", "vsg_p")
    lines += ["", f"The capacitance at mid is {capacitance * 1e15:.1f} fF (the same run, .ac at 100 MHz) and the "
                  f"starving current {starving * 1e6:.2f} uA (the step run's PTAT current at ss_cold). Between 1 and "
                  f"10 nA the followers' Vgs rises by nVT = {slope_n * 1e3:.1f} mV (NMOS) and {slope_p * 1e3:.1f} mV "
                  f"(PMOS) for each factor of e in current.", "",
              "| Level at ss_cold | Derived | Step run | Wells at the rails, derived | Regular devices, derived |",
              "|---|---|---|---|---|"]
    for label, time, key in (("early", STEP_EARLY_S, ""), ("late", STEP_LATE_S, "_end")):
        when = f"{time * 1e9:.0f} ns"
        lines.append(f"| mid high, {when} after the edge | {source[f'high_{label}']:.3f} V | "
                     f"{measured[f'mid_high{key}']:.3f} V | {rail[f'high_{label}']:.3f} V | "
                     f"{regular[f'high_{label}']:.3f} V |")
        lines.append(f"| mid low, {when} after the edge | {source[f'low_{label}']:.3f} V | "
                     f"{measured[f'mid_low{key}']:.3f} V | {rail[f'low_{label}']:.3f} V | "
                     f"{regular[f'low_{label}']:.3f} V |")
        lines.append(f"| remaining swing, {when} | {swing(source, label):.3f} V | "
                     f"{measured[f'mid_high{key}'] - measured[f'mid_low{key}']:.3f} V | {swing(rail, label):.3f} V | "
                     f"{swing(regular, label):.3f} V |")
    second = swing(source, "early") - (vdd - source["high_early"]) - source["low_early"]
    lines += ["", f"A second inverted stage, as in the published cell, would take off the same two drops again and "
                  f"leave {second * 1e3:.0f} mV at {STEP_EARLY_S * 1e9:.0f} ns. The step run's delays at ss_cold are "
                  f"{measured['delay_rise_ns']:.1f} ns (input rising) and {measured['delay_fall_ns']:.1f} ns "
                  f"(falling), with {measured['static_high_na']:.2f} nA of static current."]
    error = max(abs(swing(source, label) - (measured[f"mid_high{key}"] - measured[f"mid_low{key}"]))
                for label, key in (("early", ""), ("late", "_end")))
    return "\n".join(lines), error


def delay_corners():
    step = delay_cell(DELAY_CELL)
    lines = ["| Corner | PTAT current | Delay, input rising | Delay, input falling | mid high / low, 200 ns "
             "| Restored high / low | Static current | Of the PTAT current |", "|---|---|---|---|---|---|---|---|"]
    for corner, row in step.items():
        lines.append(f"| {corner} | {row['iptat'] * 1e6:.2f} uA | {row['delay_rise_ns']:.2f} ns | "
                     f"{row['delay_fall_ns']:.2f} ns | {row['mid_high']:.3f} / {row['mid_low']:.3f} V | "
                     f"{row['out_high']:.3f} / {row['out_low']:.3f} V | "
                     f"{max(row['static_high_na'], row['static_low_na']):.2f} nA | {row['leak_pct']:.2f} % |")
    return "\n".join(lines)


# layout

def layout_table(problems):
    lines = ["| Cell | Area | DRC | LVS |", "|---|---|---|---|"]
    plots = []
    total = 0.0
    for cell in DRAWN:
        path = SIGNOFF / cell / "report.json"
        try:
            report = signoff_report(path)
        except SourceError as error:
            problems.add(str(error))
            lines.append(f"| {cell} | no report |  |  |")
            continue
        area = report["figures"].get(f"{cell}.area_um2")
        if area is None:
            problems.add(f"{path}: no {cell}.area_um2")
            lines.append(f"| {cell} | no area |  |  |")
            continue
        total += area
        checks = report["checks"]
        drc = "; ".join(item["text"] for item in checks.get("drc", {}).get("items", [])) or "not run"
        lvs = "; ".join(item["text"] for item in checks.get("lvs", {}).get("items", [])) or "not run"
        lines.append(f"| {cell} | {area:,.0f} um2 | {drc} | {lvs} |")
        if not (ROOT / "doc" / f"layout_{cell}.png").is_file():
            problems.add(f"doc/layout_{cell}.png is missing")
        plots.append(f"![{cell}](layout_{cell}.png)\n\n{cell} as drawn (build/layout/{cell}.gds, plotted by "
                     "doc/plot_layout.py).")
    lines.append(f"| drawn core | {total:,.0f} um2 |  |  |")
    return "\n\n".join(["\n".join(lines)] + plots)


# runs and open items

def runs_table(runs, problems):
    lines = ["| Run | Command | Finished | CPU | Exit |", "|---|---|---|---|---|"]
    total = 0.0
    for name in ("drift", "supply", "tran", "startup", "noise", "follower"):
        try:
            record = run_record(runs, name)
        except SourceError as error:
            problems.add(str(error))
            lines.append(f"| {name} | no record |  |  |  |")
            continue
        total += record["cpu_s"]
        exit_text = str(record["exit"]) + ("" if record["exit"] == 0 else f", see build/datasheet/{name}.log")
        lines.append(f"| {name} | `{record['command']}` | {record['finished']} | {record['cpu_s']:.0f} s | {exit_text} |")
    lines += ["", f"Together the runs took {total:.0f} s of CPU."]
    return "\n".join(lines)


def open_items(entries):
    if not entries:
        return "signoff/pending is empty."
    lines = ["| Item | Reason |", "|---|---|"]
    lines += [f"| {key} | {reason} |" for key, reason in entries.items()]
    return "\n".join(lines)


# the document

def marker(name):
    return (f"<!-- generated by {SCRIPT}: {name} -->", f"<!-- end of generated {name} -->")


def fill(text, blocks):
    for name, body in blocks.items():
        begin, end = marker(name)
        pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.DOTALL)
        if len(pattern.findall(text)) != 1:
            raise SourceError(f"{DATASHEET}: expected one pair of markers for {name}")
        text = pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "datasheet"))
    parser.add_argument("--datasheet", default=str(DATASHEET))
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    problems = Problems()
    blocks = {}

    def block(name, make):
        try:
            blocks[name] = make()
        except SourceError as error:
            problems.add(f"{name}: {error}")
            blocks[name] = f"Not generated: {error}"

    summary_path = runs / "curves.json"
    summary = json.loads(summary_path.read_text()) if summary_path.is_file() else {}
    if not summary:
        problems.add(f"{summary_path}: no plots; run doc/datasheet/plots.py first")

    try:
        report = signoff_report(REPORT)
        values = signoff_values(REPORT.parent / "spec" / "values.csv")
        rows = limits(LIMITS)
        entries = pending(PENDING)
    except SourceError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    pending_rows = {key: reason for key, reason in entries.items() if key.startswith("bandgap:spec:")}

    block("sign-off run", lambda: signoff_run(report))
    block("performance", lambda: performance(report, values, rows, pending_rows, problems))
    block("duty", duty_note)
    block("output resistance", lambda: output_resistance(runs))
    block("curves", lambda: curves(summary, runs, problems))
    block("supply current", lambda: supply_table(summary, report))
    block("start-up", lambda: startup_table(values, problems))
    block("noise", lambda: noise_table(summary, problems))
    derivation = {}

    def derive():
        text, error = delay_derivation(runs)
        derivation["error"] = error
        return text

    block("delay cell derivation", derive)
    block("delay cell corners", delay_corners)
    block("layout", lambda: layout_table(problems))
    block("runs", lambda: runs_table(runs, problems))
    block("open items", lambda: open_items(entries))

    path = Path(args.datasheet)
    try:
        path.write_text(fill(path.read_text(), blocks))
    except (OSError, SourceError) as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {len(blocks)} generated parts")
    if "error" in derivation:
        print(f"delay cell: derived swing within {derivation['error'] * 1e3:.0f} mV of the step run at ss_cold")
    for problem in problems:
        print(f"tables: error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
