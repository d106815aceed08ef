#!/usr/bin/env bash
# The ripple filter in place at the three CI corners (design review, R9)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${RUN_DIR:-/tmp/hg_runs}/filter_ac
out=$root/design/results/filter_ac.txt
mkdir -p "$run"
cd "$root"
signoff sim design/corners.toml filter_ac --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out "$run" > "$run.log" 2>&1
{
    echo "Written by design/filter_ac.sh"
    echo
    echo "design/filter_ac.sp: bgr_top in static phase A, a 1 A test current into vr, .ac from 10 Hz"
    echo "to 10 MHz. The current sees the output leg, R3 and bgr_filter into the 10 pF load as a chopped"
    echo "offset does. attenuation is |vref(f)| over vr at DC, in dB; corner_45 and corner_135 are where"
    echo "the phase of vref crosses -45 and -135 degrees, and pole_product their geometric mean. The"
    echo "drawn core is extracted (signoff sim design/corners.toml filter_ac)."
    echo
    grep -E "^filter_ac " "$run.log"
} > "$out"
cat "$out"
