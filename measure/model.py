"""The real-number model's parameters from block simulations, the model against the transistors,
and the mismatch-yield record: python3 -m measure.model KIND."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .data import MeasureError, check_time, read_log_values, read_table, run_folder
from .figures import box_drift_ppm
from .post import PTAT_LIVE_V, refuse_transient_op

# R1a and R1b are ten units of R0's size in bgr_res
R1_OVER_R0 = 10.0

# the filter's fit runs up to the chop frequency, where the ripple is taken
FILTER_FIT_HZ = 200e3

# bias_ok reads as a logic level only above this supply, and a fall counts down to half of it
LOGIC_SUPPLY_V = 1.0

DRIFT_TEMPS_C = np.linspace(-40.0, 85.0, 11)
NOMINAL_TEMP_C = 27.0

PARAMETER_ORDER = (
    "temp_ref_c", "vdd_ref_v",
    "phase_a_v", "phase_a_tc1", "phase_a_tc2",
    "phase_b_v", "phase_b_tc1", "phase_b_tc2",
    "ptat_v", "supply_gain", "chop_residual_v",
    "filter_pole1_hz", "filter_pole2_hz",
    "vdd_on_v", "vdd_off_v", "t_bias_s",
)


# static phases

def read_static(path):
    """Static points as a dict of column arrays, the phase as 'a' or 'b'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    names = ("phase", "temp", "vdd", "vref", "vb", "vx", "bias_ok")
    if not lines or tuple(lines[0]) != names:
        raise MeasureError(f"{path}: header is not '{' '.join(names)}'")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header without data")
    for number, row in enumerate(rows, 2):
        if len(row) != len(names) or row[0] not in ("a", "b"):
            raise MeasureError(f"{path}:{number}: not a static point: {' '.join(row)}")
        try:
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
    points = {"phase": np.array([row[0] for row in rows])}
    for index, name in enumerate(names[1:], 1):
        points[name] = np.array([float(row[index]) for row in rows])
    return points


def check_live(points, path):
    """Every static point must have bias_ok high and the PTAT drop across R0."""
    dead = (points["bias_ok"] <= points["vdd"] / 2) | (points["vb"] - points["vx"] < PTAT_LIVE_V)
    if np.any(dead):
        where = ", ".join(f"{phase.upper()} at {temp:g} C, {vdd:g} V" for phase, temp, vdd in
                          zip(points["phase"][dead], points["temp"][dead], points["vdd"][dead]))
        raise MeasureError(f"{path}: not in the live state: {where}")


def fit_phase(temp, vref, temp_ref):
    """Quadratic in (temp - temp_ref): value, slope, curvature and the largest residual."""
    temp, vref = np.asarray(temp, dtype=float), np.asarray(vref, dtype=float)
    if len(np.unique(temp)) < 4:
        raise MeasureError(f"{len(np.unique(temp))} temperatures, fewer than 4, for a quadratic fit")
    offset = temp - temp_ref
    curvature, slope, value = np.polyfit(offset, vref, 2)
    residual = vref - np.polyval((curvature, slope, value), offset)
    return value, slope, curvature, float(np.max(np.abs(residual)))


def ptat_share(points, temp_ref):
    """PTAT part of vref at temp_ref, from the drop across R0 against the R1 current."""
    drop = points["vb"] - points["vx"]
    share = points["vref"] * drop / (drop + points["vb"] / R1_OVER_R0)
    kelvin = (points["temp"] + 273.15) / (temp_ref + 273.15)
    return float(np.sum(share * kelvin) / np.sum(kelvin * kelvin))


def static_parameters(points, temp_ref, vdd_ref):
    params, notes = {}, {}
    at_ref = np.isclose(points["vdd"], vdd_ref, atol=1e-6)
    others = ~at_ref
    if not np.any(others):
        raise MeasureError(f"no static point away from {vdd_ref:g} V for the supply term")
    gains = []
    fit_error = 0.0
    for phase in ("a", "b"):
        rows = at_ref & (points["phase"] == phase)
        value, slope, curvature, residual = fit_phase(points["temp"][rows], points["vref"][rows], temp_ref)
        params[f"phase_{phase}_v"] = value
        params[f"phase_{phase}_tc1"] = slope
        params[f"phase_{phase}_tc2"] = curvature
        fit_error = max(fit_error, residual)

        reference = rows & np.isclose(points["temp"], temp_ref)
        if np.count_nonzero(reference) != 1:
            raise MeasureError(f"phase {phase.upper()} has {np.count_nonzero(reference)} points at "
                               f"{temp_ref:g} C and {vdd_ref:g} V, not one")
        for index in np.flatnonzero(others & (points["phase"] == phase)):
            gains.append((points["vref"][index] - points["vref"][reference][0]) / (points["vdd"][index] - vdd_ref))
    if len(gains) < 2:
        raise MeasureError("the supply term needs a point away from the corner's supply in each phase")
    params["ptat_v"] = ptat_share({name: column[at_ref] for name, column in points.items()}, temp_ref)
    params["supply_gain"] = float(np.mean(gains))
    notes["fit_error_mv"] = fit_error * 1e3
    return params, notes


# filter

def filter_poles(frequency, response, fit_hz=FILTER_FIT_HZ):
    """Two real poles in Hz, lower first, of vref over vr at DC, fitted as 1 / (1 + a s + b s^2)."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    used = frequency <= fit_hz
    if np.count_nonzero(used) < 5:
        raise MeasureError(f"{np.count_nonzero(used)} points up to {fit_hz:g} Hz, fewer than 5")
    s = 2j * np.pi * frequency[used]

    # relative error: (c0 + a s + b s^2) h = 1
    h = response[used]
    rows = np.column_stack([h, s * h, s * s * h])
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([np.ones(len(h)), np.zeros(len(h))])
    (c0, a, b), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not (c0 > 0 and a > 0 and b > 0):
        raise MeasureError(f"filter fit 1/({c0:.4g} + {a:.4g} s + {b:.4g} s^2) is not a low-pass")
    discriminant = a * a - 4 * b * c0
    if discriminant <= 0:
        raise MeasureError("filter fit has complex poles, which an RC ladder cannot have")
    roots = sorted(((a - math.sqrt(discriminant)) / (2 * b), (a + math.sqrt(discriminant)) / (2 * b)))
    return roots[0] / (2 * math.pi), roots[1] / (2 * math.pi)


def read_filter(path):
    table = read_table(path, ("frequency", "response_re", "response_im"))
    frequency = table.column("frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{table.path}: frequency does not rise")
    return frequency, table.column("response_re") + 1j * table.column("response_im")


# start-up

def crossings(time, level, threshold):
    """(time, +1 or -1) where level crosses threshold, both arrays; threshold may vary."""
    above = level > threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        over0 = level[index] - threshold[index]
        over1 = level[index + 1] - threshold[index + 1]
        share = over0 / (over0 - over1) if over0 != over1 else 0.0
        found.append((time[index] + share * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def bias_edges(path):
    """Rises of bias_ok with the supply above LOGIC_SUPPLY_V, and falls above half of it."""
    table = read_table(path, ("time", "v(vdd)", "v(bias_ok)"))
    time = table.column("time")
    check_time(table.path, time)
    supply = table.column("v(vdd)")
    edges = crossings(time, table.column("v(bias_ok)"), supply / 2)
    rises = [when for when, sense in edges if sense > 0 and np.interp(when, time, supply) >= LOGIC_SUPPLY_V]
    falls = [when for when, sense in edges if sense < 0 and np.interp(when, time, supply) >= LOGIC_SUPPLY_V / 2]
    return table.path, time, supply, rises, falls


def startup_parameters(fast_path, slow_path):
    """bias_ok's delay from a fast ramp, and its supply thresholds from a slow ramp up and down."""
    path, time, supply, rises, _ = bias_edges(fast_path)
    if not rises:
        raise MeasureError(f"{path}: bias_ok never rises")
    full = time[np.argmax(supply >= 0.999 * supply.max())]
    t_bias = rises[0] - full
    if t_bias < 0:
        raise MeasureError(f"{path}: bias_ok rises before the supply is up")

    path, time, supply, rises, falls = bias_edges(slow_path)
    if not rises:
        raise MeasureError(f"{path}: bias_ok never rises")
    falls = [when for when in falls if when > rises[0]]
    if not falls:
        raise MeasureError(f"{path}: bias_ok does not fall on the way down")
    vdd_off = float(np.interp(falls[0], time, supply))

    # A threshold under vdd_off would let bias_ok rise where it must fall at once, so the
    # rise threshold is held at vdd_off or above. At ss_cold the slow ramp's rise comes
    # sooner after the supply than the fast ramp's, which would put it under.
    vdd_on = max(float(np.interp(rises[0] - t_bias, time, supply)), vdd_off)
    return {"vdd_on_v": vdd_on, "vdd_off_v": vdd_off, "t_bias_s": t_bias}


# chopped block

CHOP_NAMES = ("ptat_static_a_v", "ptat_static_b_v", "ptat_chopped_v", "chop_residual_v")


def chop_residual(path):
    """vr's chopped mean against the mean of its static phases, with the core live throughout."""
    values = read_log_values(path, CHOP_NAMES)
    dead = [name for name in CHOP_NAMES if name.startswith("ptat") and values[name] < PTAT_LIVE_V]
    if dead:
        raise MeasureError(f"{path}: the chopped block is not in its live state ({', '.join(dead)})")
    return values["chop_residual_v"]


def write_nodesets(nodes_path, out_path):
    """Nodesets for the chopped block (core, amplifier, filter) from bgr_top's node list."""
    nodes_path = Path(nodes_path)
    if not nodes_path.is_file():
        raise MeasureError(f"{nodes_path}: no such file")
    lines = [line.split() for line in nodes_path.read_text(errors="replace").splitlines()[1:] if line.strip()]
    kept = []
    for fields in lines:
        if len(fields) != 2 or not fields[0].startswith("xdut."):
            raise MeasureError(f"{nodes_path}: not a node and value: {' '.join(fields)}")
        name = fields[0][len("xdut."):]
        if re.match(r"(phi|vpt|bias_ok|xclkgen\.|xstartup\.)", name):
            continue
        float(fields[1])
        kept.append(f".nodeset v({name})={fields[1]}")
    if not any(line.startswith(".nodeset v(vg)=") for line in kept):
        raise MeasureError(f"{nodes_path}: no value for vg")
    Path(out_path).write_text("* generated by measure.model nodesets from the static run's node list\n"
                              + "\n".join(kept) + "\n")


def write_params(path, params, source):
    missing = [name for name in PARAMETER_ORDER if name not in params]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# generated by measure.model params from {source}"]
    lines += [f"{name} {params[name]:.10g}" for name in PARAMETER_ORDER]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] not in PARAMETER_ORDER:
            raise MeasureError(f"{path}:{number}: not a model parameter: {line}")
        params[fields[0]] = float(fields[1])
    missing = [name for name in PARAMETER_ORDER if name not in params]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return params


def params(args):
    folder = data_folder(args)
    refuse_transient_op(folder / "static")
    refuse_transient_op(folder / "chop")
    points = read_static(folder / "static" / "static.txt")
    check_live(points, folder / "static" / "static.txt")

    values, notes = static_parameters(points, args.temp, args.vdd)
    values["temp_ref_c"] = args.temp
    values["vdd_ref_v"] = args.vdd
    values["chop_residual_v"] = chop_residual(folder / "chop" / "run.log")
    pole1, pole2 = filter_poles(*read_filter(folder / "static" / "filter.txt"))
    values["filter_pole1_hz"], values["filter_pole2_hz"] = pole1, pole2
    values.update(startup_parameters(folder / "startup" / "startup_fast.txt",
                                     folder / "startup" / "startup_slow.txt"))
    corner = args.corner or os.environ.get("SIGNOFF_CORNER") or "an unnamed corner"
    write_params(folder / "model" / "model.params", values,
                 f"the block simulations at {corner}, {args.temp:g} C, {args.vdd:g} V")
    return [
        ("static_mean_v", (values["phase_a_v"] + values["phase_b_v"]) / 2),
        ("fit_error_mv", notes["fit_error_mv"]),
        ("chop_residual_mv", values["chop_residual_v"] * 1e3),
        ("filter_pole1_khz", pole1 / 1e3),
        ("filter_pole2_khz", pole2 / 1e3),
        ("t_bias_us", values["t_bias_s"] * 1e6),
        ("vdd_on_v", values["vdd_on_v"]),
        ("vdd_off_v", values["vdd_off_v"]),
    ]


def compare(args):
    folder = data_folder(args)
    model = read_log_values(folder / "model" / "run.log", ("model_vref_v", "model_ripple_uvpp"))
    tran = read_log_values(folder / "tran" / "post.log", ("vref_v", "ripple_uvpp"))
    return [
        ("vref_error_mv", abs(model["model_vref_v"] - tran["vref_v"]) * 1e3),
        ("model_vref_v", model["model_vref_v"]),
        ("tran_vref_v", tran["vref_v"]),
        ("model_ripple_uvpp", model["model_ripple_uvpp"]),
        ("tran_ripple_uvpp", tran["ripple_uvpp"]),
    ]


def nodesets(args):
    folder = data_folder(args)
    write_nodesets(folder / "static" / "nodes.txt", folder / "chop" / "chop_nodeset.inc")
    return []


# mismatch samples

MIRROR_LEGS = ("a", "b", "r")
RESISTOR_UNITS = {"r1a": 10, "r1b": 10, "r0": 1, "r3": 5}
SAMPLE_FIGURES = ("vref_v", "split_mv", "mirror_ratio", "r3_r0_ratio", "r3_r1_ratio", "r1a_r1b_ratio")


def mismatch(args):
    """One mismatch sample: its static phases, the output leg against legs A and B (the mean of the
    two phases, since each leg's drain moves with the split), and the core's resistor ratios, R1
    being the mean of R1a and R1b."""
    folder = data_folder(args)
    refuse_transient_op(folder)
    names = ["vref_a_v", "vref_b_v", "bias_ok_a_v", "bias_ok_b_v", "vdd_v"]
    names += [f"leg_{leg}_{phase}_a" for leg in MIRROR_LEGS for phase in ("a", "b")]
    names += [f"{resistor}_{unit:02d}_ohm" for resistor, count in RESISTOR_UNITS.items()
              for unit in range(1, count + 1)]
    log = read_log_values(folder / "run.log", names)
    low = [phase.upper() for phase in ("a", "b") if log[f"bias_ok_{phase}_v"] <= log["vdd_v"] / 2]
    if low:
        raise MeasureError(f"bias_ok is low in static phase {' and '.join(low)}")
    resistance = {resistor: sum(log[f"{resistor}_{unit:02d}_ohm"] for unit in range(1, count + 1))
                  for resistor, count in RESISTOR_UNITS.items()}
    r1 = (resistance["r1a"] + resistance["r1b"]) / 2
    return [
        ("vref_v", (log["vref_a_v"] + log["vref_b_v"]) / 2),
        ("split_mv", (log["vref_a_v"] - log["vref_b_v"]) * 1e3),
        ("mirror_ratio", np.mean([2 * log[f"leg_r_{phase}_a"] / (log[f"leg_a_{phase}_a"] + log[f"leg_b_{phase}_a"])
                                  for phase in ("a", "b")])),
        ("r3_r0_ratio", resistance["r3"] / resistance["r0"]),
        ("r3_r1_ratio", resistance["r3"] / r1),
        ("r1a_r1b_ratio", resistance["r1a"] / resistance["r1b"]),
    ]


def read_samples(folder):
    """Figures of every sample of a mismatch run, in sample order."""
    folder = Path(folder)
    runs = sorted(folder.glob("spec/model_mismatch/*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureError(f"{folder}: no mismatch samples under spec/model_mismatch")
    samples = []
    for run in runs:
        samples.append((run.name.rsplit("_", 1)[1], read_log_values(run / "post.log", SAMPLE_FIGURES)))
    return samples


def sample_errors(samples):
    """Each sample's mismatch in the model's terms, against the samples' mean ratios."""
    column = {name: np.array([figures[name] for _, figures in samples]) for name in SAMPLE_FIGURES}
    errors = {
        "offset_split_v": column["split_mv"] * 1e-3,
        "mirror_error": column["mirror_ratio"] / column["mirror_ratio"].mean() - 1,
        "r3_r0_error": column["r3_r0_ratio"] / column["r3_r0_ratio"].mean() - 1,
        "r3_r1_error": column["r3_r1_ratio"] / column["r3_r1_ratio"].mean() - 1,
        # (R1a - R1b) / R1 from R1a / R1b
        "r1a_r1b_error": 2 * (column["r1a_r1b_ratio"] / column["r1a_r1b_ratio"].mean() - 1)
        / (column["r1a_r1b_ratio"] / column["r1a_r1b_ratio"].mean() + 1),
    }
    return errors, column["vref_v"]


MISMATCH_TERMS = ("offset_split_v", "mirror_error", "r3_r0_error", "r3_r1_error", "r1a_r1b_error",
                  "other_offset_v")
DUTIES = (0.49, 0.50, 0.51)


def yield_temps():
    return np.concatenate([DRIFT_TEMPS_C, [NOMINAL_TEMP_C]])


def write_draws(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def read_results(path, count):
    """The yield bench's chopped means: per draw, the drift temperatures, then 27 C at each duty."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    width = len(DRIFT_TEMPS_C) + len(DUTIES)
    try:
        values = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if values.shape != (count, width):
        raise MeasureError(f"{path}: {values.shape[0]} rows of {values.shape[1]}, expected {count} of {width}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return values[:, :len(DRIFT_TEMPS_C)], values[:, len(DRIFT_TEMPS_C):]


def share_within(values, centre, half_width):
    return float(np.mean(np.abs(np.asarray(values) - centre) <= half_width))


VREF_TARGET_V = 0.600
VREF_HALF_WIDTH_V = 0.012
DRIFT_LIMIT_PPM = 60.0
DRIFT_STRETCH_PPM = 30.0
MIN_SAMPLES = 30


def run_yield_bench(work, params_path, rows, vdd):
    """The model's static equations on each row of mismatch terms, in Icarus."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "model.params").write_text(Path(params_path).read_text())
    write_draws(work / "draws.txt", rows)
    root = Path(__file__).resolve().parents[1]
    sources = [root / "model/hoyden_gap.sv", root / "rtl/chop_seq.sv", root / "model/yield_tb.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(work / "yield.vvp"), *map(str, sources)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasureError(f"the yield bench does not compile: {compile_run.stderr.strip()}")
    bench = subprocess.run(["vvp", "-n", "yield.vvp", "+draws=draws.txt", "+results=results.txt", f"+vdd={vdd}"],
                           cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(bench.stdout + bench.stderr)
    if bench.returncode != 0 or f"yield_tb: {len(rows)} draws" not in bench.stdout:
        raise MeasureError(f"the yield bench failed, see {work / 'run.log'}")
    return read_results(work / "results.txt", len(rows))


def yield_record(args):
    params_path = Path(args.params)
    values = read_params(params_path)
    if values["temp_ref_c"] != NOMINAL_TEMP_C:
        raise MeasureError(f"{params_path}: parameters for {values['temp_ref_c']:g} C, not the typical 27 C")
    samples = read_samples(args.mismatch)
    if len(samples) < MIN_SAMPLES:
        raise MeasureError(f"{args.mismatch}: {len(samples)} mismatch samples, fewer than {MIN_SAMPLES}")
    errors, measured = sample_errors(samples)
    work = Path(args.work)

    # the model on the samples' own terms; what it leaves of their static mean is drawn as the rest
    errors["other_offset_v"] = np.zeros(len(samples))
    rows = np.vstack([np.zeros(len(MISMATCH_TERMS)), np.column_stack([errors[term] for term in MISMATCH_TERMS])])
    _, duty_means = run_yield_bench(work / "samples", params_path, rows, values["vdd_ref_v"])
    nominal = duty_means[0, 1]
    model_static = duty_means[1:, 1] - values["chop_residual_v"]
    errors["other_offset_v"] = measured - model_static
    sigmas = {term: float(np.std(errors[term], ddof=1)) for term in MISMATCH_TERMS}

    generator = np.random.default_rng(args.seed)
    draws = generator.normal(0.0, [sigmas[term] for term in MISMATCH_TERMS], size=(args.draws, len(MISMATCH_TERMS)))
    curves, vref = run_yield_bench(work / "draws", params_path, draws, values["vdd_ref_v"])
    drift = np.array([box_drift_ppm(DRIFT_TEMPS_C, curve) for curve in curves])
    without_rest = vref[:, 1] - draws[:, MISMATCH_TERMS.index("other_offset_v")]
    write_yield(args, params_path, values, samples, errors, sigmas, measured, model_static, nominal, vref,
                without_rest, drift)
    return [
        ("yield_pct", 100 * share_within(vref[:, 1], VREF_TARGET_V, VREF_HALF_WIDTH_V)),
        ("vref_sigma_mv", float(np.std(vref[:, 1], ddof=1)) * 1e3),
        ("drift_median_ppm", float(np.median(drift))),
        ("drift_max_ppm", float(drift.max())),
    ]


def write_yield(args, params_path, values, samples, errors, sigmas, measured, model_static, nominal, vref,
                without_rest, drift):
    count = len(vref)
    difference = model_static - measured
    lines = [
        "Written by python3 -m measure.model yield (make model)",
        "",
        f"    {args.command or 'python3 -m measure.model yield'}",
        "",
        f"{count} draws of the model's static equations at 27 C and {values['vdd_ref_v']:g} V, with the typical",
        "corner's parameters (listed at the end) from",
        "",
        f"    {params_path}",
        "",
        "Each draw scatters the amplifier offset (as a static phase split), the mirror's output leg",
        "against legs A and B, the core's resistor ratios and the rest, each normal and independent",
        f"with the sigma measured on the mismatch samples below, from numpy's default_rng with seed {args.seed}.",
        "Vref is the chopped mean at 50 % clock duty, and at 49 and 51 %, the specification's clock",
        "limits. Drift is the box method over the chopped mean at 11 temperatures from -40 to 85 C, as",
        "the drift bench takes it.",
        "",
        f"The sigmas come from {len(samples)} mismatch samples of benches/model_mismatch.sp at tt, with every",
        "cell from its schematic, run by",
        "",
        f"    {args.mismatch_command or args.mismatch}",
        "",
        "Each sample gives both static phases, the mirror legs' currents and the core's unit",
        "resistors. Ratios are taken against the samples' mean, and R1 is the mean of R1a and R1b. The",
        "rest is what the model, given a sample's own split, mirror and resistor terms, leaves of that",
        "sample's static mean (the devices that the model does not name, such as the bipolars and the",
        "amplifier's load), drawn as one offset on both phases. The model's chopped mean has no term",
        "that grows with the split, which the transistors show on wide splits (make mc), so the draws",
        "leave it out.",
        "",
        "term              sigma",
        f"split             {sigmas['offset_split_v'] * 1e3:.3f} mV",
        f"mirror            {sigmas['mirror_error'] * 100:.4f} %",
        f"R3/R0             {sigmas['r3_r0_error'] * 100:.4f} %",
        f"R3/R1             {sigmas['r3_r1_error'] * 100:.4f} %",
        f"(R1a-R1b)/R1      {sigmas['r1a_r1b_error'] * 100:.4f} %",
        f"rest              {sigmas['other_offset_v'] * 1e3:.3f} mV",
        "",
        "Results",
        "",
        "figure                                           value",
        f"Vref without mismatch                            {nominal:.6f} V",
    ]
    for index, duty in enumerate(DUTIES):
        inside = share_within(vref[:, index], VREF_TARGET_V, VREF_HALF_WIDTH_V)
        lines.append(f"within 0.600 V +- 12 mV at {duty * 100:.0f} % duty             "
                     f"{inside * 100:.2f} % ({round(inside * count)} of {count})")
    at_half = vref[:, 1]
    lines += [
        f"Vref mean and sigma at 50 % duty                 {at_half.mean():.6f} V, {np.std(at_half, ddof=1) * 1e3:.3f} mV",
        f"Vref lowest and highest at 50 % duty             {at_half.min():.6f} V, {at_half.max():.6f} V",
        f"Vref sigma without the rest                      {np.std(without_rest, ddof=1) * 1e3:.3f} mV",
        f"drift mean and sigma                             {drift.mean():.2f} ppm/C, {np.std(drift, ddof=1):.2f} ppm/C",
        f"drift median, 99 %, 99.9 % and highest           {np.median(drift):.2f}, {np.percentile(drift, 99):.2f}, "
        f"{np.percentile(drift, 99.9):.2f}, {drift.max():.2f} ppm/C",
        f"drift at most 60 ppm/C (stretch 30)              {np.mean(drift <= DRIFT_LIMIT_PPM) * 100:.2f} % "
        f"({np.mean(drift <= DRIFT_STRETCH_PPM) * 100:.2f} %)",
        "",
        "The mismatch samples",
        "",
        "Each sample's terms, its static mean from the transistors, and the model's with those terms",
        "and no rest.",
        "",
        "sample  split mV  mirror %  R3/R0 %  R3/R1 %  R1a-R1b %  transistors V  model V   rest mV",
    ]
    for index, (name, _) in enumerate(samples):
        lines.append(f"{name:<7s} {errors['offset_split_v'][index] * 1e3:8.2f} {errors['mirror_error'][index] * 100:9.4f} "
                     f"{errors['r3_r0_error'][index] * 100:8.4f} {errors['r3_r1_error'][index] * 100:8.4f} "
                     f"{errors['r1a_r1b_error'][index] * 100:10.4f}  {measured[index]:.6f}       "
                     f"{model_static[index]:.6f}  {-difference[index] * 1e3:7.3f}")
    lines += [
        "",
        f"The static mean's sigma over these samples is {np.std(measured, ddof=1) * 1e3:.3f} mV from the transistors "
        f"and {np.std(model_static, ddof=1) * 1e3:.3f} mV",
        f"from the model without the rest. The rest averages {-difference.mean() * 1e3:.3f} mV and reaches "
        f"{np.max(np.abs(difference)) * 1e3:.3f} mV.",
        "",
        "Model parameters",
        "",
    ]
    lines += ["    " + line for line in Path(params_path).read_text().splitlines()]
    Path(args.out).write_text("\n".join(lines) + "\n")


CORNER_FIGURES = ("model_vref_v", "tran_vref_v", "vref_error_mv", "model_ripple_uvpp", "tran_ripple_uvpp",
                  "static_mean_v", "chop_residual_mv", "filter_pole1_khz", "filter_pole2_khz", "t_bias_us",
                  "vdd_on_v", "vdd_off_v", "fit_error_mv", "cpu_s")


def corners(args):
    """The record of the model bench at the CI corners."""
    folder = data_folder(args)
    rows = []
    for corner in args.corners.split(","):
        rows.append((corner, read_log_values(folder / "spec" / "model" / corner / "command.log", CORNER_FIGURES)))
    lines = [
        "Written by python3 -m measure.model corners (make model)",
        "",
        f"    {args.command or 'signoff sim signoff/bandgap.toml model'}",
        "",
        "The model bench at the CI corners, with the drawn core extracted. Each run first simulates",
        "the blocks at its corner: the static phases at five temperatures and at a second supply, the",
        "chopped amplifier in the core's loop with clock phases from the bench, the filter's .ac in",
        "place, and bias_ok on supply ramps. It derives the model's parameters from them, runs the",
        "model in Icarus with chop_seq chopping, and then runs the tran bench's own deck and",
        "measurement on the whole circuit, which the model has not seen. The error is the magnitude",
        "of the difference of the two Vrefs (at most 2 mV in the specification), and cpu is the",
        "command's own CPU time on one thread.",
        "",
        "corner    model V    tran V     error mV  ripple uVpp      static mean V  residual mV  "
        "poles kHz       fit mV  bias_ok us  on/off V     cpu s",
        "                                          model   tran",
    ]
    for corner, figures in rows:
        lines.append(
            f"{corner:<9s} {figures['model_vref_v']:.6f}   {figures['tran_vref_v']:.6f}   "
            f"{figures['vref_error_mv']:7.4f}   {figures['model_ripple_uvpp']:6.3f}  {figures['tran_ripple_uvpp']:6.3f}"
            f"   {figures['static_mean_v']:.6f}       {figures['chop_residual_mv']:6.3f}   "
            f"{figures['filter_pole1_khz']:5.2f} {figures['filter_pole2_khz']:6.2f}    {figures['fit_error_mv']:6.3f}"
            f"  {figures['t_bias_us']:6.1f}      {figures['vdd_on_v']:.2f}/{figures['vdd_off_v']:.2f}    "
            f"{figures['cpu_s']:5.1f}")
    lines += [
        "",
        "Without mismatch the two static phases are equal, so the model's ripple is only its rounding",
        "and the transistors' is the switches' own charge.",
    ]
    Path(args.out).write_text("\n".join(lines) + "\n")
    return [(f"vref_error_{corner}_mv", figures["vref_error_mv"]) for corner, figures in rows]


def data_folder(args):
    return run_folder(args.dir)


KINDS = {"nodesets": nodesets, "params": params, "compare": compare, "mismatch": mismatch,
         "yield": yield_record, "corners": corners}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="bench folder (default: SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="the corner's temperature in C (params)")
    parser.add_argument("--vdd", type=float, help="the corner's supply in V (params)")
    parser.add_argument("--corner", help="the corner's name (params; default: SIGNOFF_CORNER)")
    parser.add_argument("--params", help="the typical corner's model parameters (yield)")
    parser.add_argument("--mismatch", help="folder of a mismatch run of model_mismatch (yield)")
    parser.add_argument("--draws", type=int, default=10000, help="draws (yield)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draws (yield)")
    parser.add_argument("--work", default="build/model/yield", help="folder for the Icarus run (yield)")
    parser.add_argument("--out", help="the record (yield, corners)")
    parser.add_argument("--command", help="the command that made the record, to write in it (yield)")
    parser.add_argument("--mismatch-command", help="the command of the mismatch run, to write in it (yield)")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot", help="corners of the model bench (corners)")
    args = parser.parse_args(argv)
    if args.kind == "params" and (args.temp is None or args.vdd is None):
        parser.error("params needs --temp and --vdd")
    if args.kind == "yield" and (args.params is None or args.mismatch is None or args.out is None):
        parser.error("yield needs --params, --mismatch and --out")
    if args.kind == "corners" and args.out is None:
        parser.error("corners needs --out")

    try:
        figures = KINDS[args.kind](args)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.model {args.kind}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
