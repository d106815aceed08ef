#!/usr/bin/env bash
# CPU time of one run of each sign-off bench at ss_cold, one thread (design review, R13)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${RUN_DIR:-/tmp/hg_runs}/bench_cpu
out=$root/design/results/bench_cpu.txt
mkdir -p "$run"
cd "$root"

commit=$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- benches cells signoff || echo " with local changes")

rows=()
for bench in op drift psrr loop nocgen tran startup; do
    /usr/bin/time -f "%U %S" -o "$run/$bench.time" \
        signoff sim signoff/bandgap.toml "$bench" --corner ss_cold --samples 0 -j 1 --out "$run/$bench" \
        > "$run/$bench.log" 2>&1 || true
    runs=$(find "$run/$bench/spec/$bench" -mindepth 1 -maxdepth 1 -type d | wc -l)
    cpu=$(awk '{print $1 + $2}' "$run/$bench.time")
    rows+=("$(printf "%-8s %5d %9.1f %9.1f" "$bench" "$runs" "$cpu" "$(echo "$cpu $runs" | awk '{print $1 / $2}')")")
done

{
    echo "Written by design/bench_cpu.sh on commit $commit"
    echo
    echo "CPU time (user + system) of signoff sim for each bench at ss_cold with one core, which"
    echo "includes ngspice, Icarus inside it, the post script and signoff's own work. nocgen and"
    echo "startup make two runs each (vdd 1.62 and 1.98 V; ramps of 1 and 100 us). startup runs"
    echo "hoyden_gap with chop_seq's logic in Icarus and its port cells as transistors, the others"
    echo "bgr_top with the bench's clock. The machine was shared with other work, so the times"
    echo "compare within this table better than with earlier ones."
    echo
    echo "bench     runs   total_s   per_run_s"
    printf "%s\n" "${rows[@]}"
} > "$out"
cat "$out"
