#!/usr/bin/env bash
# tran on the widest-split mismatch samples of one seed at tt, each with signoff's own deck.
# The samples are read from an op run of SAMPLES samples (OP_DIR reuses one already made).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
seed=${SEED:-7}
samples=${SAMPLES:-100}
count=${COUNT:-5}
jobs=${JOBS:-3}
run=${RUN_DIR:-/tmp/hg_runs}/tran_wide_split
out=$root/design/results/tran_wide_split.txt
mkdir -p "$run"
cd "$root"

# static phases of every sample
op=${OP_DIR:-$run/op}
if [ -z "${OP_DIR:-}" ]; then
    signoff sim signoff/bandgap.toml op --corner tt --samples "$samples" --seed "$seed" -j "$jobs" \
        --out "$op" > "$run/op.log" 2>&1 || true
fi
found=$(ls -d "$op"/spec/op/tt_sample_* 2>/dev/null | wc -l)
[ "$found" -eq "$samples" ] || { echo "tran_wide_split.sh: $found op runs in $op for $samples samples" >&2; exit 1; }
widest=$(for folder in "$op"/spec/op/tt_sample_*; do
    split=$(sed -n 's/^vref_split_mv = //p' "$folder/post.log")
    [ -n "$split" ] || { echo "tran_wide_split.sh: no split in $folder" >&2; exit 1; }
    echo "${split#-} ${folder##*_}"
done | sort -g | tail -"$count")

# signoff's nominal tran deck, then each sample's seed
signoff sim signoff/bandgap.toml tran --corner tt --samples 0 --out "$run/nominal" > "$run/nominal.log" 2>&1 || true
[ -f "$run/nominal/spec/tran/tt/run.sp" ] || { echo "tran_wide_split.sh: no nominal tran deck" >&2; exit 1; }
post=$(sed -n 's/^post = "\(python3 -m measure.post tran[^"]*\)"/\1/p' signoff/bandgap.toml)
while read -r split sample; do
    dir=$run/sample_$sample
    rm -rf "$dir"
    cp -r "$run/nominal/spec/tran/tt" "$dir"
    cp "$run/nominal/spice/.spiceinit" "$dir/"
    rm -f "$dir/post.log" "$dir/tran.txt"
    sed -i -e "s/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/" -e "s/^\.option seed=.*/.option seed=$sample/" "$dir/run.sp"
    grep -q "^\.option seed=$sample" "$dir/run.sp" || { echo "tran_wide_split.sh: no seed line in the tran deck" >&2; exit 1; }
    ( (cd "$dir" && ngspice -b run.sp > run.log 2>&1) && SIGNOFF_DIR=$dir $post > "$dir/post.log" 2>&1 || true) &
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 1; done
done <<< "$widest"
wait

{
    echo "Written by design/tran_wide_split.sh (make design-tran-wide-split)"
    echo
    echo "tran at tt on the $count samples of seed $seed (of $samples) with the widest static phase split"
    echo "in op. The deck is signoff's tran deck of this commit with each sample's seed, and the"
    echo "drawn core is extracted. vr_vref_mv is the bench's settling check (at most 0.2 mV, or no"
    echo "vref, ripple or chopping error is given), chop_error_mv the chopped Vref against the mean"
    echo "of the static phases (the specification's limit is 3 mV)."
    echo
    echo "sample  split mV  vref_v    static mean  chop_error_mv  ripple_uvpp  vr_vref_mv"
    while read -r split sample; do
        dir=$run/sample_$sample
        value() { local found; found=$(sed -n "s/^$1 = //p" "$dir/post.log" "$dir/run.log" 2>/dev/null | tail -1); echo "${found:--}"; }
        printf "%-6s  %-8.1f  %-8s  %-11s  %-13s  %-11s  %s\n" "$sample" "$split" "$(value vref_v)" \
            "$(value vref_static_v)" "$(value chop_error_mv)" "$(value ripple_uvpp)" "$(value vr_vref_mv)"
    done <<< "$widest"
} > "$out"
cat "$out"
# a sample without a chopped Vref fails the run
! awk 'NR > 8 && $3 == "-" {found = 1} END {exit !found}' "$out"
