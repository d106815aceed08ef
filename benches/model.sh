#!/usr/bin/env bash
# Model bench: block simulations at the corner, the model in Icarus, the model against the
# transistors at the static points it was not fitted to
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run by signoff}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_TEMP:?}" "${SIGNOFF_VDD:?}"

fail() {
    echo "model.sh: $*" >&2
    exit 1
}

# one deck in a folder of its own, with the corner's header and netlist beside it
run_deck() {
    local name=$1 deck=$2
    mkdir -p "$dir/$name"
    ln -sf "$SIGNOFF_HEADER" "$dir/$name/header.spice"
    ln -sf "$SIGNOFF_NETLIST" "$dir/$name/cells.spice"
    cp "$root/$deck" "$dir/$name/run.sp"
    (cd "$dir/$name" && ngspice -b run.sp > run.log 2>&1) || fail "$deck: ngspice failed, see $dir/$name/run.log"
    if grep -qi '^error' "$dir/$name/run.log"; then
        fail "$deck: $(grep -i -m 1 '^error' "$dir/$name/run.log")"
    fi
}

# static points, fitted and compared
mkdir -p "$dir/static" "$dir/model"
python3 -m measure.model points --temp "$SIGNOFF_TEMP" --vdd "$SIGNOFF_VDD" --out "$dir/static/points.inc" \
    || fail "no static points"
run_deck static benches/model_static.sp

# chopped residual, bias_ok against the supply
run_deck chop benches/model_chop.sp
run_deck startup benches/model_startup.sp

# parameters
python3 -m measure.model params --dir "$dir" --temp "$SIGNOFF_TEMP" --vdd "$SIGNOFF_VDD" > "$dir/params.log" \
    || fail "no model parameters"

# the model, chopping at the corner, then its static mean at the compared points
iverilog -g2012 -o "$dir/model/model.vvp" model/hoyden_gap.sv rtl/chop_seq.sv model/model_tb.sv \
    > "$dir/model/compile.log" 2>&1 || fail "the model does not compile, see $dir/model/compile.log"
(cd "$dir/model" && vvp -n model.vvp +vdd="$SIGNOFF_VDD" +temp="$SIGNOFF_TEMP" > run.log 2>&1) \
    || fail "the model run failed, see $dir/model/run.log"
iverilog -g2012 -o "$dir/model/points.vvp" model/hoyden_gap.sv rtl/chop_seq.sv model/points_tb.sv \
    >> "$dir/model/compile.log" 2>&1 || fail "the points bench does not compile, see $dir/model/compile.log"
(cd "$dir/model" && vvp -n points.vvp +points=compare.in +results=compare.out > points.log 2>&1) \
    || fail "the points bench failed, see $dir/model/points.log"

cat "$dir/params.log"
python3 -m measure.model compare --dir "$dir" || fail "no comparison"
cat "$dir/model/compare.txt"

# CPU of every step above, one thread each; times must not run in a pipe, whose subshell has no children
times > "$dir/times.txt"
awk 'NR == 2 {split($1, user_time, "m"); split($2, system_time, "m")
    printf "cpu_s = %.1f\n", user_time[1] * 60 + user_time[2] + system_time[1] * 60 + system_time[2]}' "$dir/times.txt"
