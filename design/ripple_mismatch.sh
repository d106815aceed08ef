#!/usr/bin/env bash
# Ripple and chopping error on the 30 mismatch samples at ss_cold and ff_hot, and at the
# crossing with the largest planted ripple in design/results/corners.txt, on the drawn
# core's extraction (design review, L3 and W3). Without mismatch nothing is chopped.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${RUN_DIR:-/tmp/hg_runs}/ripple_mismatch
out=$root/design/results/ripple_mismatch.txt
jobs=${JOBS:-6}
mkdir -p "$run"
cd "$root"

worst=$(sed -n 's/^ripple_uvpp *max *[0-9.e+-]* *at \([a-z]*\)_\([0-9.]*\)_\(-*[0-9]*\)$/\1 \2 \3/p' design/results/corners.txt)
read -r process vdd temp <<< "$worst"
[ -n "$temp" ] || { echo "ripple_mismatch.sh: no worst ripple crossing in design/results/corners.txt" >&2; exit 1; }

signoff sim signoff/bandgap.toml tran --corner ss_cold,ff_hot --samples 30 -j "$jobs" --out "$run/corners" \
    > "$run/corners.log" 2>&1 || true
signoff sim design/corners.toml tran --corner "$process" --at vdd="$vdd" --at temp="$temp" --samples 30 -j "$jobs" \
    --out "$run/crossing" > "$run/crossing.log" 2>&1 || true

python3 - "$run" "$out" "$process $vdd V $temp C" <<'PY'
import pathlib, re, sys
run, out, crossing = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
figure = re.compile(r"^(\w+) = (\S+)\s*$")
lines = ["Written by design/ripple_mismatch.sh", "",
         "tran on 30 mismatch samples (signoff sim --samples 30, the sign-off's seeds) at ss_cold,",
         f"ff_hot and {crossing}, the crossing with the largest planted ripple in the corner table.",
         "The drawn core is extracted. Limits: ripple 500 uVpp, chopping error 3 mV.", "",
         "where                 samples  ripple worst uVpp  at sample  chop error worst mV  at sample  no figure"]
for folder in (run / "corners", run / "crossing"):
    groups = {}
    for sample in sorted((folder / "spec/tran").glob("*_sample_*")):
        where = sample.name.rsplit("_sample_", 1)[0]
        values = {}
        for name in ("post.log",):
            path = sample / name
            if path.exists():
                for text in path.read_text(errors="replace").splitlines():
                    match = figure.match(text.strip())
                    if match:
                        values[match.group(1)] = float(match.group(2))
        groups.setdefault(where, []).append((sample.name.rsplit("_", 1)[1], values))
    for where, samples in sorted(groups.items()):
        ripple = [(v["ripple_uvpp"], s) for s, v in samples if "ripple_uvpp" in v]
        error = [(v["chop_error_mv"], s) for s, v in samples if "chop_error_mv" in v]
        missing = [s for s, v in samples if "ripple_uvpp" not in v or "chop_error_mv" not in v]
        worst_ripple = max(ripple) if ripple else (float("nan"), "-")
        worst_error = max(error) if error else (float("nan"), "-")
        lines.append(f"{where:21s} {len(samples):7d}  {worst_ripple[0]:17.1f}  {worst_ripple[1]:>9s}  "
                     f"{worst_error[0]:19.3f}  {worst_error[1]:>9s}  {', '.join(missing) or 'none'}")
out.write_text("\n".join(lines) + "\n")
print("\n".join(lines))
PY
