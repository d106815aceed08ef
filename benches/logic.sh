#!/bin/bash
# chop_seq testbenches in Icarus, on the RTL and on the flow's gate netlist
set -euo pipefail

root=$PWD
netlist=$root/build/flow/results/sky130hd/chop_seq/base/6_final.v
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
params=$root/tests/cases/logic_model.params
cd "${SIGNOFF_DIR:?}"

if [ ! -s "$netlist" ]; then
  echo "logic: no gate netlist at $netlist (make flow builds it)" >&2
  exit 1
fi

# the cell library goes last, because it leaves default_nettype none behind
rtl=("$root/rtl/chop_seq.sv")
gates=(-DFUNCTIONAL "-DUNIT_DELAY=#1" "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")

# run NAME TOP FIGURE FILES...: prints the run's figure, or fails
run() {
  local name=$1 top=$2 figure=$3
  shift 3
  if ! iverilog -g2012 -o "$name.vvp" -s "$top" "$@" > "$name.compile.log" 2>&1; then
    cat "$name.compile.log" >&2
    echo "logic: $name did not compile" >&2
    return 1
  fi
  if ! vvp -n "$name.vvp" > "$name.log" 2>&1; then
    tail -20 "$name.log" >&2
    echo "logic: $name stopped with an error" >&2
    return 1
  fi
  local lines
  lines=$(grep -E "^$figure = [0-9]+$" "$name.log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
    tail -20 "$name.log" >&2
    echo "logic: $name printed no single '$figure = N' line" >&2
    return 1
  fi
  echo "${lines##* }"
}

model=("$root/tb/chop_seq_tb.sv" "$root/model/hoyden_gap.sv" "-Pchop_seq_tb.MODEL_PARAMS=\"$params\"")
reset=("$root/tb/chop_seq_reset_tb.sv")

failures_rtl=$(run bench_rtl chop_seq_tb failures "${model[@]}" "${rtl[@]}")
failures_gates=$(run bench_gates chop_seq_tb failures "${model[@]}" "${gates[@]}")
unknown_rtl=$(run reset_rtl chop_seq_reset_tb unknown_outputs "${reset[@]}" "${rtl[@]}")
unknown_gates=$(run reset_gates chop_seq_reset_tb unknown_outputs "${reset[@]}" "${gates[@]}")

echo "failures_rtl = $failures_rtl"
echo "failures_gates = $failures_gates"
echo "unknown_outputs_rtl = $unknown_rtl"
echo "unknown_outputs_gates = $unknown_gates"
echo "failures = $((failures_rtl + failures_gates))"
echo "unknown_outputs = $((unknown_rtl + unknown_gates))"
