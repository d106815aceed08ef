"""Routing and timing figures of chop_seq's flow: python3 -m measure.flow_report REPORTS."""
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DRC_REPORT = "5_route_drc.rpt"
ANTENNA_REPORT = "drt_antennas.log"
SLACK_REPORT = "6_corner_slack.rpt"
FINISH_REPORT = "6_finish.rpt"

# the finish report prints slack to two decimal places
FINISH_DIGITS_NS = 0.01


class ReportError(Exception):
    """A report that is missing or that cannot be read as expected."""


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace").splitlines()


def drc_violations(path):
    """Violations in the detailed router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(read_report(path), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise ReportError(f"{path}:{number}: not a DRC entry: {line.strip()!r}")
    return count


def antenna_violations(path):
    """Nets listed in check_antennas' report; an empty report has none."""
    nets = 0
    summary = None
    for number, line in enumerate(read_report(path), 1):
        if not line.strip():
            continue
        if re.match(r"Net:? ", line):
            nets += 1
        elif match := re.match(r"Number of nets violated: (\d+)$", line.strip()):
            summary = int(match.group(1))
        elif re.match(r"(Number of pins violated|Total number of signal nets): \d+$", line.strip()):
            continue
        elif not line[0].isspace() or nets == 0:
            raise ReportError(f"{path}:{number}: not an antenna entry: {line.strip()!r}")
    if summary is not None and summary != nets:
        raise ReportError(f"{path}: lists {nets} nets but its summary says {summary}")
    return nets


def corner_slack(path):
    """Worst setup and hold slack at each corner, in ns."""
    slack = {}
    pattern = re.compile(r"(\w+) setup_slack_ns (\S+) hold_slack_ns (\S+)$")
    for number, line in enumerate(read_report(path), 1):
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: not a slack line: {line.strip()!r}")
        corner = match.group(1)
        try:
            values = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise ReportError(f"{path}:{number}: slack is not a number: {line.strip()!r}") from None
        # OpenSTA reports a huge slack where no path is constrained
        if not all(abs(value) < 1e6 for value in values):
            raise ReportError(f"{path}:{number}: slack out of range, no path timed: {line.strip()!r}")
        if corner in slack:
            raise ReportError(f"{path}:{number}: corner {corner} given twice")
        slack[corner] = values
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    extra = sorted(set(slack) - set(CORNERS))
    if extra:
        raise ReportError(f"{path}: unexpected corner {', '.join(extra)}")
    return slack


def finish_slack(path):
    """The finish report's worst setup and hold slack over all corners, in ns."""
    lines = read_report(path)
    setup = hold = None
    section = None
    for line in lines:
        text = line.strip()
        if text.startswith("finish "):
            section = text
        elif match := re.match(r"worst slack max (\S+)$", text):
            setup = _number(path, match.group(1))
        elif section == "finish report_checks -path_delay min" and hold is None:
            if match := re.match(r"(\S+)\s+slack \((MET|VIOLATED)\)$", text):
                hold = _number(path, match.group(1))
    if setup is None or hold is None:
        raise ReportError(f"{path}: no worst setup slack or no worst hold path")
    return setup, hold


def _number(path, text):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{path}: slack is not a number: {text!r}") from None


def figures(reports):
    reports = Path(reports)
    drc = drc_violations(reports / DRC_REPORT)
    antennas = antenna_violations(reports / ANTENNA_REPORT)
    slack = corner_slack(reports / SLACK_REPORT)
    setup = min(values[0] for values in slack.values())
    hold = min(values[1] for values in slack.values())

    # the flow's own finish report must agree with the corner figures
    finish_setup, finish_hold = finish_slack(reports / FINISH_REPORT)
    for name, ours, theirs in (("setup", setup, finish_setup), ("hold", hold, finish_hold)):
        if abs(ours - theirs) > FINISH_DIGITS_NS:
            raise ReportError(f"worst {name} slack {ours:.4f} ns over the corners, "
                              f"but {theirs:.2f} ns in {FINISH_REPORT}")

    rows = [("violations", drc + antennas), ("drc_violations", drc), ("antenna_violations", antennas),
            ("setup_slack_ns", setup), ("hold_slack_ns", hold)]
    for corner in CORNERS:
        rows += [(f"setup_slack_{corner}_ns", slack[corner][0]), (f"hold_slack_{corner}_ns", slack[corner][1])]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow_report", description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder")
    args = parser.parse_args(argv)
    try:
        rows = figures(args.reports)
    except ReportError as error:
        print(f"measure.flow_report: error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
