"""Readers for the datasheet: its own runs, the last sign-off run and the design results."""
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.data import MeasureError, read_log_values, read_table  # noqa: E402


class SourceError(Exception):
    """An input that the datasheet cannot be written from."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SourceError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SourceError(f"{where}: {text!r} is not finite")
    return value


# datasheet runs

def run_record(runs, name):
    """The command, exit status and CPU time that doc/datasheet/run.py recorded for a run."""
    path = Path(runs) / f"{name}.json"
    if not path.is_file():
        raise SourceError(f"{path}: no record of run {name}; make datasheet runs it")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SourceError(f"{path}: {error}") from None
    for key in ("command", "exit", "cpu_s", "wall_s", "finished"):
        if key not in record:
            raise SourceError(f"{path}: no {key}")
    return record


def run_cases(runs, name, bench):
    """The case folders (one a corner and --at value) of a bench in a datasheet run."""
    folder = Path(runs) / name / "spec" / bench
    cases = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not cases:
        raise SourceError(f"{folder}: run {name} left no {bench} data")
    return cases


def case_folder(runs, name, bench, case):
    folder = Path(runs) / name / "spec" / bench / case
    if not folder.is_dir():
        raise SourceError(f"{folder}: run {name} left no data for {case}")
    return folder


def sim_notes(runs, name):
    """What signoff sim said about a run's cases, beyond their figures."""
    path = Path(runs) / f"{name}.log"
    if not path.is_file():
        return []
    return [line.strip() for line in path.read_text(errors="replace").splitlines()
            if line.strip() and not line.startswith(("row ", "Not a sign-off"))]


def data_file(runs, name, folder, filename):
    """A file that a run's deck writes, or the reason the run gave for its absence."""
    path = Path(folder) / filename
    if not path.is_file():
        case = Path(folder).name.replace("_tramp_", " tramp=").replace("_vdd_", " vdd=")
        said = [note for note in sim_notes(runs, name) if note.split(":")[0].endswith(case)]
        raise SourceError(f"run {name} left no {filename} at {Path(folder).name}"
                          + (f" ({said[0].split(': ', 1)[-1]})" if said else ""))
    return path


def table(path, columns):
    try:
        return read_table(path, columns)
    except MeasureError as error:
        raise SourceError(str(error)) from None


def log_values(path, names):
    try:
        return read_log_values(path, names)
    except MeasureError as error:
        raise SourceError(str(error)) from None


def post_figures(folder):
    """Every `name = number` that the bench's post script printed."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = _number(match.group(2), path)
    return figures


def post_errors(folder):
    path = Path(folder) / "post.log"
    if not path.is_file():
        return []
    return [line.strip() for line in path.read_text(errors="replace").splitlines()
            if ": error:" in line or ": note:" in line]


def at_values(command, name):
    """The values of --at NAME=... in a recorded command."""
    match = re.search(rf"--at\s+{re.escape(name)}=(\S+)", command)
    if not match:
        raise SourceError(f"no --at {name}= in {command!r}")
    return [_number(text, command) for text in match.group(1).split(",")]


# design results

def mismatch_samples(path):
    """Per-sample table and statistics of design/mc.py's result."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = [index for index, line in enumerate(lines) if line.split()[:3] == ["sample", "phase", "A"]]
    if len(header) != 1:
        raise SourceError(f"{path}: no sample table header")

    samples = []
    for number, line in enumerate(lines[header[0] + 1:], header[0] + 2):
        if not line.strip():
            break
        fields = line.split()
        if len(fields) != 7 or not fields[0].isdigit():
            raise SourceError(f"{path}:{number}: not a sample row: {line.strip()}")
        where = f"{path}:{number}"
        row = {"sample": int(fields[0])}
        for key, text in zip(("phase_a", "phase_b", "mean"), fields[1:4]):
            row[key] = _number(text, where)
        for key, text in zip(("chopped", "ripple_uvpp", "chop_error_mv"), fields[4:7]):
            row[key] = None if text == "-" else _number(text, where)
        samples.append(row)
    if len(samples) < 2:
        raise SourceError(f"{path}: fewer than two samples")

    statistics = {}
    for line in lines:
        match = re.match(r"(mean of the static phases|chopped Vref)\s+n =\s*(\d+)\s+average (\S+) V\s+sigma (\S+) mV",
                         line)
        if match:
            key = "mean" if match.group(1).startswith("mean") else "chopped"
            statistics[key] = {"n": int(match.group(2)), "average": _number(match.group(3), path),
                               "sigma_mv": _number(match.group(4), path)}
        match = re.match(r"static phase split\s+rms (\S+) mV, largest (\S+) mV", line)
        if match:
            statistics["split"] = {"rms_mv": _number(match.group(1), path), "largest_mv": _number(match.group(2), path)}
    if "mean" not in statistics:
        raise SourceError(f"{path}: no statistics line for the mean of the static phases")

    # the table and the file's own statistics must agree
    means = np.array([row["mean"] for row in samples])
    if means.size != statistics["mean"]["n"] or abs(1e3 * means.std(ddof=1) - statistics["mean"]["sigma_mv"]) > 0.002:
        raise SourceError(f"{path}: the sample table does not match its statistics line")
    return samples, statistics


def delay_cell(path):
    """design/results/delay_cell.txt, one dict a corner."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    rows = [line for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 2:
        raise SourceError(f"{path}: no corner rows")
    names = rows[0].split()
    if names[:2] != ["corner", "iptat"]:
        raise SourceError(f"{path}: header does not start with corner iptat")
    corners = {}
    for number, line in enumerate(rows[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise SourceError(f"{path}: row {number} has {len(fields)} fields, header {len(names)}")
        row = {"corner": fields[0], "iptat": _number(fields[1].removesuffix("u"), path) * 1e-6}
        for key, text in zip(names[2:], fields[2:]):
            row[key] = _number(text, f"{path}: {fields[0]} {key}")
        corners[fields[0]] = row
    return corners


def duty_sensitivity(path):
    """The chopped Vref's sensitivity to the clock's duty cycle in mV per %, and the split of the sample it was run on."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    match = re.search(r"Sensitivity of the chopped Vref: ([-+]?\d+\.\d+) mV per % of duty", text)
    split = re.search(r"largest static\s+phase split \((\d+\.?\d*) mV in op\)", text)
    if not match or not split:
        raise SourceError(f"{path}: no sensitivity line or no phase split")
    return float(match.group(1)), float(split.group(1))


# the last sign-off run

def signoff_report(path):
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no sign-off report; run make signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SourceError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise SourceError(f"{path}: no {key}")
    if "spec" not in report["checks"]:
        raise SourceError(f"{path}: no spec check")
    return report


def signoff_values(path):
    """spec/values.csv of a sign-off run: a list of (where, value, unit, netlist) for each row."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SourceError(f"{path}: unexpected columns {reader.fieldnames}")
        values = {}
        for number, entry in enumerate(reader, 2):
            values.setdefault(entry["row"], []).append(
                (entry["where"], _number(entry["value"], f"{path}:{number}"), entry["unit"], entry["netlist"]))
    return values


def limits(path):
    """The [[spec]] rows of a limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SourceError(f"{path}: {error}") from None
    rows = data.get("spec", [])
    if not rows:
        raise SourceError(f"{path}: no [[spec]] rows")
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise SourceError(f"{path}: a row lacks its name, figure or limit: {row}")
    return rows


def pending(path):
    """signoff/pending as a dict of key to reason."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SourceError(f"{path}:{number}: a key without a reason")
        entries[parts[0]] = parts[1].strip()
    return entries


# noise

def noise_totals(path):
    """Integrated output noise of each device from ngspice's noise2 plot, in V rms."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    totals = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        name, _, value = line.partition(" = ")
        totals[name.strip()] = _number(value.strip(), f"{path}:{number}")
    if "onoise_total" not in totals:
        raise SourceError(f"{path}: no onoise_total")
    return totals


# ngspice splits each device's noise into parts under the device's own name
NOISE_PARTS = re.compile(r"[._](1overf|thermal|id|rd|rs|igs|igd|igb|ib|ic|rb|re|rc|fn|rbdb|rbpb|rbpd|rbps|rbsb)$")


def noise_devices(totals):
    """Total of each device, without its parts; their root sum of squares must give the total."""
    devices = {name: value for name, value in totals.items()
               if name != "onoise_total" and not NOISE_PARTS.search(name)}
    combined = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not devices or abs(combined - totals["onoise_total"]) > 1e-3 * totals["onoise_total"]:
        raise SourceError(f"device noise adds up to {combined:.4g} V, the total is {totals['onoise_total']:.4g} V")
    return devices


def device_flicker(totals, device):
    for name in (f"{device}_1overf", f"{device}.1overf"):
        if name in totals:
            return totals[name]
    return 0.0
