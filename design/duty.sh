#!/usr/bin/env bash
# Chopped error against the clock's duty cycle on one mismatch sample at tt (design review, L2).
# The sample is the one of the 30 sign-off samples with the largest static phase split, read
# from an op run of all 30; its tran deck is signoff's nominal one with that sample's seed.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${RUN_DIR:-/tmp/hg_runs}/duty
out=$root/design/results/duty.txt
mkdir -p "$run"
cd "$root"

# the 30 samples' static phases
signoff sim signoff/bandgap.toml op --corner tt --samples 30 -j "${JOBS:-4}" --out "$run/op30" > "$run/op30.log" 2>&1 || true
worst=$(for folder in "$run"/op30/spec/op/tt_sample_*; do
    split=$(sed -n 's/^vref_split_mv = //p' "$folder/post.log")
    echo "${split#-} ${folder##*_}"
done | sort -g | tail -1)
read -r split sample <<< "$worst"
[ -n "$sample" ] || { echo "duty.sh: no sample split found in $run/op30" >&2; exit 1; }

# signoff's nominal tran deck, then that sample's seed and three duty cycles
signoff sim signoff/bandgap.toml tran --corner tt --samples 0 --out "$run/nominal" > "$run/nominal.log" 2>&1 || true
post=$(sed -n 's/^post = "\(python3 -m measure.post tran[^"]*\)"/\1/p' signoff/bandgap.toml)
for duty in 0.49 0.50 0.51; do
    dir=$run/duty_$duty
    rm -rf "$dir"
    cp -r "$run/nominal/spec/tran/tt" "$dir"
    cp "$run/nominal/spice/.spiceinit" "$dir/"
    sed -i -e "s/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/" -e "s/^\.option seed=.*/.option seed=$sample/" \
        -e "s/^\.param duty=0.5$/.param duty=$duty/" "$dir/run.sp"
    grep -q "^\.param duty=$duty" "$dir/run.sp" || { echo "duty.sh: no duty parameter in the tran deck" >&2; exit 1; }
    ( (cd "$dir" && ngspice -b run.sp > run.log 2>&1) && SIGNOFF_DIR=$dir $post > "$dir/post.log" 2>&1 || true) &
done
wait

{
    echo "Written by design/duty.sh"
    echo
    echo "tran at tt on sample $sample of the 30 sign-off samples, the one with the largest static"
    echo "phase split ($split mV in op), with the clock at clk held to 49, 50 and 51 % duty. The deck is"
    echo "signoff's tran deck of this commit with that sample's seed; the drawn core is extracted."
    echo "The chopping limit is 3 mV of chopped Vref against the mean of the static phases."
    echo
    echo "duty  vref_v    static mean  chop_error_mv  ripple_uvpp  vr_vref_mv"
    for duty in 0.49 0.50 0.51; do
        dir=$run/duty_$duty
        value() { local found; found=$(sed -n "s/^$1 = //p" "$dir/post.log" "$dir/run.log" | tail -1); echo "${found:--}"; }
        printf "%s  %-8s  %-11s  %-13s  %-11s  %s\n" "$duty" "$(value vref_v)" "$(value vref_static_v)" \
            "$(value chop_error_mv)" "$(value ripple_uvpp)" "$(value vr_vref_mv)"
    done
} > "$out"
python3 - "$out" <<'PY'
import re, sys
path = sys.argv[1]
rows = {}
for line in open(path):
    words = line.split()
    if len(words) >= 2 and re.fullmatch(r"0\.\d\d", words[0]):
        try:
            rows[words[0]] = float(words[1])
        except ValueError:
            pass
with open(path, "a") as handle:
    if "0.49" in rows and "0.51" in rows:
        slope = (rows["0.51"] - rows["0.49"]) / 2 * 1e3
        handle.write(f"\nSensitivity of the chopped Vref: {slope:+.3f} mV per % of duty (from 49 to 51 %).\n")
    else:
        handle.write("\nNo sensitivity: a duty run gave no vref_v (see the run folders).\n")
PY
cat "$out"
