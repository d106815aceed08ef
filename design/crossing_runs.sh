#!/usr/bin/env bash
# Each block's shortest bench at the crossings the ranges allow: slow and cold, fast and hot at
# 1.62 V, and the passives against the transistors (ss with low resistors and capacitors, ff
# with high). op holds the core, amplifier and start-up, nocgen the clock generator,
# filter_ac the filter and startup the whole start-up from a supply ramp.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${RUN_DIR:-/tmp/hg_runs}/crossings
out=$root/design/results/crossing_runs.txt
jobs=${JOBS:-6}
mkdir -p "$run"
cd "$root"

benches=(op nocgen filter_ac startup)
signoff sim design/corners.toml "${benches[@]}" --corner ss_cold,ss_lowrc,ff_highrc --samples 0 -j "$jobs" \
    --out "$run/corners" > "$run/corners.log" 2>&1 || true
signoff sim design/corners.toml "${benches[@]}" --corner ff_hot --at vdd=1.62 --samples 0 -j "$jobs" \
    --out "$run/ff_hot_1v62" > "$run/ff_hot_1v62.log" 2>&1 || true

{
    echo "Written by design/crossing_runs.sh"
    echo
    echo "signoff sim design/corners.toml op nocgen filter_ac startup, on the drawn core's extraction"
    echo "and the other blocks' schematics, at ss_cold (ss, 1.62 V, -40 C, R and C high),"
    echo "ss_lowrc (ss, 1.62 V, -40 C, R and C low), ff_highrc (ff, 1.98 V, 85 C, R and C high)"
    echo "and ff_hot at 1.62 V (ff, 85 C, R and C low). Each line is what the bench printed."
    echo
    grep -hE "^(op|nocgen|filter_ac|startup) " "$run/corners.log" "$run/ff_hot_1v62.log" | sort
    echo
    echo "Rows of the specification at these crossings"
    grep -hE "^row " "$run/corners.log" "$run/ff_hot_1v62.log" | sort | uniq
} > "$out"
cat "$out"
