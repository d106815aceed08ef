#!/usr/bin/env bash
# Supply paths of the psrr bench at its worst crossing and at tt, both static phases.
set -euo pipefail
design=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$design/.." && pwd)
run=${RUN_DIR:-/tmp/hg_runs}/psrr_paths
out=${RESULT:-$design/results/psrr_paths.txt}
jobs=${JOBS:-3}
crossings="fs_1.62_-40 tt_1.8_27"
mkdir -p "$run"
source "$design/static_setup.sh"

for crossing in $crossings; do
  IFS=_ read -r process vdd temp <<< "$crossing"
  for phase in A B; do
    dir=$run/${crossing}_$phase
    mkdir -p "$dir"
    write_static_setup "$dir" "$process" "$vdd" "$temp" "$phase"
    (cd "$dir" && ngspice -b "$design/psrr_paths.sp" > log.txt 2>&1 || true) &
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 0.5; done
  done
done
wait

python3 - "$run" "$out" $crossings <<'PY'
import pathlib
import sys

run, out, crossings = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3:]
rows = [("psrr_db", "PSRR at 1 Hz, dB", ".1f"), ("vr_mv_per_v", "vr, mV/V", "+.2f"),
        ("taps_mv_per_v", "taps, vb_t - va_t, mV/V", "+.3f"), ("leg_a_na_per_v", "leg A current, nA/V", "+.1f"),
        ("leg_b_na_per_v", "leg B current, nA/V", "+.1f"), ("leg_r_na_per_v", "leg R current, nA/V", "+.1f"),
        ("vsd_a_v", "Vsd of leg A, V", ".3f"), ("vsd_r_v", "Vsd of leg R, V", ".3f")]
columns, values = [], {}
for crossing in crossings:
    for phase in "AB":
        name = f"{crossing}_{phase}"
        log = (run / name / "log.txt").read_text(errors="replace")
        if "transient op" in log.lower():
            raise SystemExit(f"psrr_paths: {name} fell back to a transient operating point")
        found = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 3 and words[0] == "point":
                found[words[1]] = float(words[2])
        missing = [key for key, _, _ in rows if key not in found]
        if missing:
            raise SystemExit(f"psrr_paths: {name} printed no {', '.join(missing)}")
        columns.append(f"{crossing} {phase}")
        values[columns[-1]] = found

lines = [
    "Written by design/psrr_paths.sh (make design-psrr-paths), with design/psrr_paths_notes.txt",
    "",
    "The psrr bench's circuit in each static phase (schematic, typical resistors and",
    "capacitors, ngspice 45, .ac at 1 Hz with 1 V at vdd, from the static start), with the",
    "supply's small-signal response read at every leg of the mirror. A leg's current is the",
    "change of the drop across its degeneration, divided by the degeneration's DC resistance.",
    "",
    f"{'':26s}" + "".join(f"{column:>17s}" for column in columns),
]
for key, label, form in rows:
    lines.append(f"{label:26s}" + "".join(f"{format(values[column][key], form):>17s}" for column in columns))
out.write_text("\n".join(lines) + "\n")
print("\n".join(lines))
PY
{ echo; cat "$design/psrr_paths_notes.txt"; } >> "$out"
