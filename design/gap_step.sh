#!/usr/bin/env bash
# nocgen's gap at its worst corner (ff_hot at 1.62 V) with the maximum step at 5, 2.5 and 1.25 ns
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${RUN_DIR:-/tmp/hg_runs}/gap_step
out=$root/design/results/gap_step.txt
jobs=${JOBS:-3}
cd "$root"

# the bench's own deck with only its maximum step changed
mkdir -p build/gap_step "$run"
grep -q '^tran 1n 30u 0 5n$' benches/nocgen.sp || { echo "gap_step.sh: nocgen.sp's tran line has changed" >&2; exit 1; }
sed 's/^tran 1n 30u 0 5n$/tran 1n 30u 0 2.5n/' benches/nocgen.sp > build/gap_step/nocgen_half.sp
sed 's/^tran 1n 30u 0 5n$/tran 1n 30u 0 1.25n/' benches/nocgen.sp > build/gap_step/nocgen_quarter.sp

commit=$(git rev-parse --short HEAD)
status=0
signoff sim design/gap_step.toml nocgen nocgen_half nocgen_quarter --corner ff_hot --at vdd=1.62 --samples 0 \
    -j "$jobs" --out "$run/sim" > "$run/sim.log" 2>&1 || status=$?

{
    echo "Written by design/gap_step.sh (make design-gap-step) on commit $commit"
    echo
    echo "signoff sim design/gap_step.toml nocgen nocgen_half nocgen_quarter --corner ff_hot --at vdd=1.62"
    echo "nocgen's deck at ff_hot and 1.62 V, the gap row's worst case, with the maximum step of its"
    echo "transient at 5 ns (the bench), 2.5 ns and 1.25 ns. signoff sim exited with $status."
    echo
    grep -E "^nocgen(_half|_quarter)? " "$run/sim.log" | sort
} > "$out"
cat "$out"
grep -qE "^nocgen_quarter .*gap_ns" "$run/sim.log" || { echo "gap_step.sh: no gap at the quarter step" >&2; exit 1; }
