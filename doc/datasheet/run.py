#!/usr/bin/env python3
"""Run one signoff sim for the datasheet and record its command, exit status and CPU time."""
import argparse
import datetime
import json
import pathlib
import resource
import subprocess
import sys
import time


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", required=True, help="the run's name, also its folder under --runs")
    parser.add_argument("--runs", required=True, help="the datasheet's run folder")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- then the signoff sim command")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")

    runs = pathlib.Path(args.runs)
    runs.mkdir(parents=True, exist_ok=True)
    stamp = runs / f"{args.name}.run"
    stamp.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    with open(runs / f"{args.name}.log", "w") as log:
        status = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    record = {
        "name": args.name,
        "command": " ".join(command),
        "exit": status,
        "cpu_s": round((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), 1),
        "wall_s": round(time.time() - start, 1),
        "finished": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    (runs / f"{args.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{args.name}: exit {status}, {record['cpu_s']} s CPU, {record['wall_s']} s wall")

    # A failed run is stamped too: ngspice gives the same result on the same inputs, and the
    # plots and tables judge whether the run left what they need.
    stamp.write_text(record["finished"] + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
