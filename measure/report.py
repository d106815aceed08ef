"""Summaries of `signoff sim` logs: python3 -m measure.report typ TRAN_LOG STARTUP_LOG, or
python3 -m measure.report core LOG."""
import re
import sys
from pathlib import Path

from .data import MeasureError

# the cells that have a layout; a run on their extraction is tagged extracted
DRAWN = ("bgr_bjt", "bgr_res", "bgr_amp")
SCHEMATIC_CELLS = re.compile(r"Schematic of (?P<cells>.*?)(?: and (?P<more>\d+) more)?; runs in (?P<out>\S+)")

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<figures>.*)$")


def bench_runs(path):
    """Figures of each run in a `signoff sim` log, and the netlist kind it names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    runs = []
    netlist = None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("Not a sign-off."):
            netlist = netlist_kind(line, path)
            continue
        match = LINE.match(line)
        if not match or "=" not in match["figures"]:
            continue
        figures = {}
        for item in match["figures"].split(", "):
            name, _, value = item.partition("=")
            try:
                # signoff sim prints a figure that a run printed more than once as its range, low..high
                figures[name.strip()] = tuple(float(part) for part in value.split("..")) if ".." in value \
                    else float(value)
            except ValueError:
                raise MeasureError(f"{path}: unreadable figure {item!r}") from None
        runs.append((match["bench"], match["at"].strip(), figures))
    if not runs:
        raise MeasureError(f"{path}: no bench run found")
    if netlist is None:
        raise MeasureError(f"{path}: the log does not say which netlist ran")
    return runs, netlist


def netlist_kind(line, path):
    """schematic, or extracted where every drawn cell ran from its layout."""
    match = SCHEMATIC_CELLS.search(line)
    if not match:
        return "extracted" if "xtract" in line else "schematic"
    named = {cell.strip() for cell in match["cells"].split(",")}
    if named & set(DRAWN):
        return "schematic"
    if match["more"]:
        # the line names only some cells: read the run's netlists
        folder = Path(match["out"]).parent / "netlists"
        if not folder.is_dir():
            raise MeasureError(f"{path}: the log does not say which netlist ran, and {folder} is missing")
        if any((folder / f"{cell}.schematic.spice").exists() for cell in DRAWN):
            return "schematic"
    return "extracted"


def pick(runs, name, path, bench=None):
    values = [(at, figures[name]) for run_bench, at, figures in runs
              if name in figures and bench in (None, run_bench)]
    if not values:
        raise MeasureError(f"{path}: no {name}")
    for at, value in values:
        if isinstance(value, tuple):
            raise MeasureError(f"{path}: {name} was printed more than once ({value[0]:g} to {value[-1]:g})")
    return values


def typ(tran_log, startup_log):
    rows = []
    runs, netlist = bench_runs(tran_log)
    for label, name, unit in (("Vref, chopping", "vref_v", "V"), ("Supply current", "idd_ua", "uA"),
                              ("Ripple into 10 pF", "ripple_uvpp", "uVpp")):
        for at, value in pick(runs, name, tran_log):
            rows.append((label, at, value, unit, netlist))
    runs, netlist = bench_runs(startup_log)
    for label, name, unit in (("Vref after start-up", "vref_v", "V"), ("Start-up settling to 1 %", "settle_us", "us"),
                              ("chop's first fall", "chop_fall_us", "us"), ("ready", "ready_us", "us")):
        for at, value in pick(runs, name, startup_log):
            rows.append((label, at, value, unit, netlist))

    print(f"{'figure':28} {'condition':16} {'value':>12} {'unit':6} netlist")
    for label, at, value, unit, netlist in rows:
        print(f"{label:28} {at or 'tt':16} {value:12.6g} {unit:6} {netlist}")


def core(log):
    runs, netlist = bench_runs(log)
    print(f"{'figure':28} {'value':>12} {'unit':6} netlist")
    for label, bench, name, unit in (("Vref, static phases' mean", "op", "vref_v", "V"),
                                     ("Box-method drift", "drift", "drift_ppm", "ppm/C"),
                                     ("Vref, chopping", "tran", "vref_v", "V"),
                                     ("Ripple into 10 pF", "tran", "ripple_uvpp", "uVpp"),
                                     ("Supply current", "tran", "idd_ua", "uA")):
        for at, value in pick(runs, name, log, bench):
            print(f"{label:28} {value:12.6g} {unit:6} {netlist}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not ((len(argv) == 3 and argv[0] == "typ") or (len(argv) == 2 and argv[0] == "core")):
        print("usage: python3 -m measure.report typ TRAN_LOG STARTUP_LOG | core LOG", file=sys.stderr)
        return 2
    try:
        typ(argv[1], argv[2]) if argv[0] == "typ" else core(argv[1])
    except MeasureError as error:
        print(f"measure.report: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
