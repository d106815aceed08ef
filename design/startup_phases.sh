#!/usr/bin/env bash
# Chop phases from t = 0 during start-up, sign-off start-up stimulus, ss_cold and tt, both ramps.
set -euo pipefail
design=$(cd "$(dirname "$0")" && pwd)
cells=$design/../cells
run=${RUN_DIR:-/tmp/hg_runs}/startup_phases
out=$design/results/startup_phases.txt
mkdir -p "$run" "$design/results"

simulate() {
    local corner=$1 ramp=$2
    local dir=$run/${corner}_$ramp
    mkdir -p "$dir"
    python3 "$design/header.py" "$corner" > "$dir/header.sp"
    {
        echo ".include header.sp"
        for cell in bgr_bjt bgr_res bgr_mirror bgr_core bgr_amp bgr_startup bgr_delay bgr_clkgen bgr_filter bgr_top; do
            echo ".include $cells/$cell.spice"
        done
        echo ".param tramp=$ramp"
    } > "$dir/setup.sp"
    cd "$dir"
    /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b "$design/startup_phases.sp" > log.txt 2>&1 || true
}

# two ngspice processes at a time
for corner in ss_cold tt; do
    simulate "$corner" 1u &
    simulate "$corner" 100u &
    wait
done

python3 - "$run" "$out" <<'EOF'
import pathlib
import sys

import numpy as np

run, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
missing_limit = 100e-9
logic_supply = 1.0


def refine(time, signals):
    """Sample times plus every vdd/2 crossing, so states hold between neighbours."""
    edges = [time]
    for level in signals:
        sign = level > 0
        index = np.nonzero(sign[1:] != sign[:-1])[0]
        fraction = level[index] / (level[index] - level[index + 1])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.unique(np.concatenate(edges))


def intervals(start, stop, flag):
    """Runs of consecutive segments where flag is set, as (begin, end)."""
    padded = np.concatenate(([False], flag, [False]))
    change = np.nonzero(padded[1:] != padded[:-1])[0]
    return [(start[a], stop[b - 1]) for a, b in zip(change[::2], change[1::2])]


def total(runs):
    return sum(end - begin for begin, end in runs)


rows, details, problems = [], [], []
total_cpu = 0.0
for corner in ("ss_cold", "tt"):
    for ramp in ("1u", "100u"):
        name = f"{corner}_{ramp}"
        folder = run / name
        user, system = (folder / "cpu.txt").read_text().split()[-2:]
        cpu = float(user) + float(system)
        total_cpu += cpu
        data = np.loadtxt(folder / "phases.txt", skiprows=1)
        time, phi1, phi2, bias_ok, vdd, vref, vg, vr, vpt, share, nleg = (data[:, k] for k in range(11))
        full = time[np.argmax(vdd >= 0.999 * vdd.max())]

        grid = refine(time, [phi1 - vdd / 2, phi2 - vdd / 2, bias_ok - vdd / 2])
        start, stop = grid[:-1], grid[1:]
        middle = (start + stop) / 2
        supply = np.interp(middle, time, vdd)
        high1 = np.interp(middle, time, phi1) > supply / 2
        high2 = np.interp(middle, time, phi2) > supply / 2
        ok = np.interp(middle, time, bias_ok) > supply / 2

        # bias_ok once the supply can run logic
        ok_runs = intervals(start, stop, ok & (supply >= logic_supply))
        first_rise = ok_runs[0][0] if ok_runs else float("nan")
        last_rise = ok_runs[-1][0] if ok_runs else float("nan")
        ok_at_end = bool(ok[-1])
        falls = sum(1 for begin, end in ok_runs if end < stop[-1])
        ok_edges = np.array([edge for run in ok_runs for edge in run])

        # phase A held while bias_ok is low; a short run against a bias_ok edge is the forcing transit
        not_held = intervals(start, stop, ~ok & ~(high1 & ~high2))
        transit = [r for r in not_held if r[1] - r[0] < missing_limit and len(ok_edges)
                   and min(np.min(np.abs(ok_edges - r[0])), np.min(np.abs(ok_edges - r[1]))) < 1e-12]
        not_held = [r for r in not_held if r not in transit]
        not_held_in_range = [r for r in not_held if r[0] >= full]

        overlap = intervals(start, stop, high1 & high2)
        both_low = intervals(start, stop, ~high1 & ~high2)
        missing = [r for r in both_low if r[1] - r[0] > missing_limit]
        missing_in_range = [r for r in missing if r[0] >= full]
        chopping_gaps = [r[1] - r[0] for r in both_low if r[1] - r[0] <= missing_limit and r[0] > last_rise]
        phase_b_runs = [r for r in intervals(start, stop, high2 & ~high1) if r[0] > last_rise]
        vref_end = np.mean(vref[time > time[-1] - 50e-6])

        rows.append(f"{corner:8s} {ramp:5s} {1e6 * first_rise:7.2f} {1e6 * last_rise:7.2f} {falls:5d} "
                    f"{'high' if ok_at_end else 'LOW':4s} {1e9 * total(not_held):9.1f} "
                    f"{1e9 * total(not_held_in_range):8.1f} {len(transit):4d} "
                    f"{1e9 * max((e - b for b, e in transit), default=0):7.1f} {1e9 * total(overlap):7.2f} "
                    f"{len(missing):4d} {1e9 * total(missing):9.1f} {len(missing_in_range):4d} "
                    f"{1e9 * total(missing_in_range):9.1f} {len(chopping_gaps):5d} "
                    f"{1e9 * min(chopping_gaps, default=float('nan')):6.1f} "
                    f"{1e9 * max(chopping_gaps, default=float('nan')):6.1f} {len(phase_b_runs):4d} "
                    f"{vref_end:7.4f} {cpu:6.1f}")

        def describe(label, runs, limit=8):
            lines = []
            for begin, end in runs[:limit]:
                centre = (begin + end) / 2
                level = "high" if np.interp(centre, time, bias_ok) > np.interp(centre, time, vdd) / 2 else "low"
                lines.append(f"  {label} {1e6 * begin:9.3f} to {1e6 * end:9.3f} us ({1e9 * (end - begin):9.1f} ns), "
                             f"vdd {np.interp(begin, time, vdd):.3f} to {np.interp(end, time, vdd):.3f} V, "
                             f"bias_ok {level} at its middle")
            if len(runs) > limit:
                lines.append(f"  ... and {len(runs) - limit} more")
            return lines

        details.append(f"{corner}, ramp {ramp} (vdd at its final value from {1e6 * full:.1f} us)")
        details.append("  time_us   vdd  bias_ok  share   nleg    vpt     vg      vr    phi1   phi2")
        for moment in (0.5, 1, 2, 5, 10, 16, 17, 20, 30, 50, 100, 150, 200, 250, 299):
            sample = [np.interp(moment * 1e-6, time, s) for s in (vdd, bias_ok, share, nleg, vpt, vg, vr, phi1, phi2)]
            details.append(f"  {moment:7.1f} " + " ".join(f"{value:6.3f}" for value in sample))
        details += describe("not phase A while bias_ok low:", not_held)
        details += describe("both phases high:", overlap)
        details += describe("both phases low over 100 ns:", missing)
        details.append("")
        label = f"{corner}, ramp {ramp}"
        if overlap:
            problems.append(f"{label}: both phases high for {1e9 * total(overlap):.2f} ns")
        if missing_in_range:
            problems.append(f"{label}: {len(missing_in_range)} missing phases with vdd at its final value, "
                            f"{1e9 * total(missing_in_range):.1f} ns in all")
        if not_held_in_range:
            problems.append(f"{label}: phase A not held for {1e9 * total(not_held_in_range):.1f} ns "
                            "while bias_ok was low with vdd at its final value")
        if falls or not ok_at_end:
            problems.append(f"{label}: bias_ok falls after a rise: {falls}, {'high' if ok_at_end else 'low'} at 300 us")
        if vref_end < 0.5:
            problems.append(f"{label}: core not up, vref {vref_end:.4f} V over the last 50 us")

lines = [
    "Written by design/startup_phases.sh",
    "",
    "bgr_top from a supply ramp (PWL 0 to vdd in 1 us or 100 us) with the chopping 200 kHz",
    "clock from its first edge at 2.5 us, its source riding on the supply as in the sign-off",
    "start-up bench, 300 us, one thread, max step 10 ns. Phases are read at vdd/2 of the",
    "instantaneous supply, with crossings placed by linear interpolation, from t = 0. A run of",
    "both phases low that lasts over 100 ns counts as a missing phase, and shorter runs are the",
    "intended gaps.",
    "",
    "rise and last are the first and last times bias_ok went high with vdd above 1 V, and falls",
    "counts its falls after a rise. not_A is the time with bias_ok low and the outputs not in",
    "phase A (phi1 high, phi2 low), from t = 0 and with vdd at its final value (final). A run of",
    "under 100 ns that begins or ends at a bias_ok edge is the forcing transit, counted apart",
    "(transit, longest). Missing phases are counted from t = 0 and with vdd at its final value.",
    "gaps are the intended gaps after the last bias_ok rise, with their shortest and longest in",
    "ns, and B counts phase B intervals after the last rise. vref is the mean over the last 50 us.",
    "",
    "                      bias_ok            not_A_ns        transit  overlap missing from 0 missing final  gaps after last rise",
    "corner   ramp  rise_us last_us falls end  from_0    final   count  max_ns   ns   count     ns   count     ns   count  min   max    B   vref    cpu_s",
    *rows,
    "",
    f"CPU time, four runs: {total_cpu:.1f} s",
    "",
    "Node voltages at chosen times (V), and intervals (the first eight of each kind)",
    *details,
    "Problems",
    *(problems or ["none"]),
]
out.write_text("\n".join(lines) + "\n")
EOF
cat "$out"
