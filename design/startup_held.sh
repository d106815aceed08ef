#!/usr/bin/env bash
# Start-up with the clock held in each phase and offsets planted on one pair device (R5),
# at the four corners the design review names.
set -euo pipefail
design=$(cd "$(dirname "$0")" && pwd)
cells=$design/../cells
run=${RUN_DIR:-/tmp/hg_runs}/startup_held
out=$design/results/startup_held.txt
mkdir -p "$run" "$design/results"

simulate() {
    local corner=$1 phase=$2 plant=$3 ramp=$4
    local dir=$run/${corner}_${phase}_${plant}_$ramp
    local tstop=400u
    [ "$ramp" = 1u ] || tstop=500u
    mkdir -p "$dir"
    python3 "$design/header.py" "$corner" > "$dir/header.sp"
    # M1 (both fingers) gets its gate through the planted source
    sed -e 's/^\(XM1[ab] d1\) g1 /\1 g1p /' \
        -e "s/^\.ends bgr_amp/Vplant g1p g1 ${plant}m\n&/" "$cells/bgr_amp.spice" > "$dir/bgr_amp.spice"
    {
        echo ".include header.sp"
        for cell in bgr_bjt bgr_res bgr_mirror bgr_core; do echo ".include $cells/$cell.spice"; done
        echo ".include bgr_amp.spice"
        for cell in bgr_startup bgr_delay bgr_clkgen bgr_filter bgr_top; do echo ".include $cells/$cell.spice"; done
        if [ "$phase" = A ]; then echo ".param clk_level=1"; else echo ".param clk_level=0"; fi
        echo ".param tramp=$ramp"
    } > "$dir/setup.sp"
    # the control section takes no parameters, so the stop time is written into a copy
    sed "s/TSTOP/$tstop/" "$design/startup_held.sp" > "$dir/run.sp"
    (cd "$dir" && /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b run.sp > tran.log 2>&1 || true)
}

cases=()
for corner in ss_cold tt ss_lowres ff_highres ss_typres; do
    for phase in A B; do
        for ramp in 1u 100u; do
            for plant in 0 3 -3 15 -15; do cases+=("$corner $phase $plant $ramp"); done
        done
    done
done
for case in "${cases[@]}"; do
    # shellcheck disable=SC2086
    simulate $case &
    while [ "$(jobs -rp | wc -l)" -ge "${JOBS:-2}" ]; do sleep 0.5; done
done
wait

python3 - "$run" "$out" "${cases[@]}" <<'PY'
import pathlib
import sys

import numpy as np

run, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
rows, problems, total_cpu = [], [], 0.0
R0_KOHM = 40.0  # one res_high_po unit, typical; the criterion below has a wide margin
for case in sys.argv[3:]:
    corner, phase, plant, ramp = case.split()
    folder = run / f"{corner}_{phase}_{plant}_{ramp}"
    user, system = (folder / "cpu.txt").read_text().split()[-2:]
    total_cpu += float(user) + float(system)
    try:
        data = np.loadtxt(folder / "startup.txt", skiprows=1)
    except (OSError, ValueError) as error:
        problems.append(f"{case}: no waveform ({error})")
        continue
    time, vref, bias_ok, vdd, vg, vr, vb, vx = data.T
    end = time[-1]
    bias_high = bias_ok[-1] > vdd[-1] / 2
    level = (bias_ok > vdd / 2) & (vdd > 1.0)
    edges = np.nonzero(np.diff(level.astype(int)))[0]
    rise_us = 1e6 * time[edges[-1] + 1] if len(edges) else float("nan")
    late = int(np.sum(time[edges] > end - 200e-6))
    ptat_mv = 1e3 * (vb[-1] - vx[-1])
    earlier = np.interp(end - 50e-6, time, vr)
    drift_mv = 1e3 * (vr[-1] - earlier)
    reached = bias_high and late == 0 and ptat_mv > 20 and abs(drift_mv) < 1
    if not reached:
        problems.append(f"{corner} phase {phase}, {plant} mV, ramp {ramp}: not reached (bias_ok "
                        f"{'high' if bias_high else 'low'}, {late} late edges, vb - vx {ptat_mv:.1f} mV, "
                        f"vr moved {drift_mv:.2f} mV in the last 50 us)")
    rows.append(f"{corner:10s} {phase:5s} {plant:>5s} {ramp:5s} {vr[-1]:8.4f} {vg[-1]:7.3f} {ptat_mv:7.1f} "
                f"{'high' if bias_high else 'LOW':6s} {rise_us:7.1f} {len(edges):5d} {late:4d} {drift_mv:8.3f} "
                f"{'yes' if reached else 'NO':7s} {float(user) + float(system):6.1f}")

lines = [
    "Written by design/startup_held.sh",
    "",
    "bgr_top from a supply ramp (1 us, run 400 us; 100 us, run 500 us), max step 100 ns, one",
    "thread, all nodes from 0 V (uic), the clock held high (phase A) or low (phase B) from t = 0",
    "by a source that rides on the supply. The plant is a source in series with the gate of M1",
    "(both fingers, XM1a and XM1b) of bgr_amp. Corners: ss_cold; tt; ss, 1.62 V, -40 C with low",
    "resistors and capacitors (ss_lowres), and with typical ones (ss_typres); ff, 1.98 V, -40 C",
    "with high ones (ff_highres).",
    "",
    "vr and vg are read at the end. vb - vx is the drop across R0, which carries Q8's PTAT",
    "current: about 50 mV in the live state and near 0 in the state with both BJTs off. rise",
    "is when bias_ok last went high, edges counts its edges once vdd is above 1 V and late",
    "those in the last 200 us; vr_50us is how far vr moved over the last 50 us. Reached means",
    "bias_ok high, no late edge, vb - vx above 20 mV and vr within 1 mV over the last 50 us.",
    "",
    "corner     phase plant ramp  vr_end   vg_end  vb-vx  bias_ok rise_us edges late vr_50us  reached cpu_s",
    "                 mV          V        V       mV             us                  mV",
    *rows,
    "",
    f"CPU time, {len(sys.argv) - 3} transients: {total_cpu:.1f} s",
    "",
    "Problems",
    *(problems or ["none"]),
]
out.write_text("\n".join(lines) + "\n")
PY
cat "$out"
