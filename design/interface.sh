#!/usr/bin/env bash
# chop_seq's port cells as kit transistors, 20 clk periods at tt and ss_cold
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${RUN_DIR:-/tmp/hg_runs}/interface
out=$root/design/results/interface.txt
mkdir -p "$(dirname "$run")"
cd "$root"

figure() { printf '%s\n' "$line" | grep -oE "(^|[ ,:])$1=[^,]+" | head -1 | sed 's/.*=//' || true; }

commit=$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- design cells benches || echo " with local changes")

status=0
signoff sim design/interface.toml interface --corner tt,ss_cold --samples 0 -j 1 --out "$run" > "$run.log" 2>&1 || status=$?
cat "$run.log"

# one row a corner from signoff's figure lines; a missing figure stays visible as "none"
rows=()
accepted=yes
for corner in tt ss_cold; do
    line=$(grep -E "^interface $corner: " "$run.log" || true)
    values=()
    for name in state_after_leaf_ns hold_a_margin_v hold_b_margin_v chop_dip_mv mux_dip_mv chop_rise_delay_ns chop_fall_delay_ns; do
        value=$(figure "$name")
        values+=("${value:-none}")
    done
    if ! awk -v lead="${values[0]}" -v a="${values[1]}" -v b="${values[2]}" \
        'BEGIN { exit !(lead + 0 > 0 && a + 0 > 0 && b + 0 > 0 && lead != "none" && a != "none" && b != "none") }'; then
        accepted=no
    fi
    rows+=("$(printf "%-8s %8s %8s %8s %8s %8s %8s %8s" "$corner" "${values[@]}")")
done

{
    echo "Written by design/interface.sh from signoff sim design/interface.toml interface --corner tt,ss_cold"
    echo "on commit $commit"
    echo
    echo "The input buffers, the clock leaf's buffer, the chop multiplexer and the output cell run as the"
    echo "kit's transistors, extracted from the kit's layout, for 20 clk periods (chopping, hold A from"
    echo "27.5 us, hold B from 55 us, chopping from 82.5 us). high_level and low_level come from sources"
    echo "0.6 ns after the leaf edge that loads each (low_level on rising edges, high_level on falling"
    echo "ones). No flip-flop is simulated, so none can move early, but the run still reads every state"
    echo "change and its leaf edge from the waveforms at vdd/2, and lead is the shortest time from a leaf"
    echo "edge to the state change it loads. A run is accepted only where lead is positive and chop stays"
    echo "on its side of vdd/2 through both holds. The margins are chop's distance from vdd/2 in each hold,"
    echo "the dips are the largest excursion of chop and of the multiplexer's output from the held level,"
    echo "and the delays run from the leaf to chop while chopping."
    echo
    echo "corner    lead_ns  holdA_v  holdB_v  chop_mV   mux_mV  rise_ns  fall_ns"
    printf "%s\n" "${rows[@]}"
    echo
    echo "accepted: $accepted (signoff exit status $status)"
} > "$out"
cat "$out"
[ "$accepted" = yes ] && [ "$status" = 0 ]
