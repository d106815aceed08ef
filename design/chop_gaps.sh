#!/usr/bin/env bash
# va, vb and the leg-chopper gates through the chop gaps, tt, clock running.
set -euo pipefail
design=$(cd "$(dirname "$0")" && pwd)
cells=$design/../cells
run=${RUN_DIR:-/tmp/hg_runs}/chop_gaps
out=$design/results/chop_gaps.txt
mkdir -p "$run" "$design/results"

python3 "$design/header.py" tt > "$run/header.sp"
{
    echo ".include header.sp"
    for cell in bgr_bjt bgr_res bgr_mirror bgr_core bgr_amp bgr_startup bgr_delay bgr_clkgen bgr_filter bgr_top; do
        echo ".include $cells/$cell.spice"
    done
} > "$run/setup.sp"
cd "$run"
/usr/bin/time -f "%U %S" -o cpu.txt ngspice -b "$design/chop_gaps.sp" > log.txt 2>&1 || true

python3 - "$run" "$out" <<'EOF'
import pathlib
import sys

import numpy as np

run, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
window = 100e-9
first, last, half = 10e-6, 40e-6, 2.5e-6

user, system = (run / "cpu.txt").read_text().split()[-2:]
cpu = float(user) + float(system)
log = (run / "log.txt").read_text()
data = np.loadtxt(run / "gaps.txt", skiprows=1)
time, va, vb, phi1, phi2, phi1b, phi2b, clk, vdd, bias_ok = (data[:, k] for k in range(10))
supply = vdd[-1]
threshold = supply / 2

# sample times plus every crossing of the four gate lines
levels = [signal - threshold for signal in (phi1, phi2, phi1b, phi2b)]
edges = [time]
for level in levels:
    sign = level > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    fraction = level[index] / (level[index] - level[index + 1])
    edges.append(time[index] + fraction * (time[index + 1] - time[index]))
grid = np.unique(np.concatenate(edges))
start, stop = grid[:-1], grid[1:]
middle = (start + stop) / 2
width = stop - start
high = [np.interp(middle, time, signal) > threshold for signal in (phi1, phi2, phi1b, phi2b)]
inside = (middle >= first) & (middle < last)

gap_flag = ~high[0] & ~high[1]
padded = np.concatenate(([False], gap_flag, [False]))
change = np.nonzero(padded[1:] != padded[:-1])[0]
gaps = [(start[a], stop[b - 1]) for a, b in zip(change[::2], change[1::2]) if first <= start[a] < last]



def time_mean(values, mask):
    step = np.diff(time[mask])
    return np.sum(0.5 * (values[mask][1:] + values[mask][:-1]) * step) / step.sum()


span = (time >= first) & (time < last)
difference = va - vb
mean_a, mean_b, mean_d = (time_mean(v, span) for v in (va, vb, difference))

near = np.zeros_like(time, dtype=bool)
rows = []
worst = [0.0, 0.0, 0.0]
lag_edges, lag_longest, problems = 0, 0.0, []
for edge in np.arange(first, last, half):
    close = (time >= edge - window) & (time <= edge + window)
    near |= close
    excursion = [1e3 * np.max(np.abs(v[close] - m)) for v, m in ((va, mean_a), (vb, mean_b), (difference, mean_d))]
    worst = [max(w, e) for w, e in zip(worst, excursion)]
    swing = [1e3 * (np.max(v[close]) - m) for v, m in ((va, mean_a), (vb, mean_b))]
    swing += [1e3 * (np.min(v[close]) - m) for v, m in ((va, mean_a), (vb, mean_b))]
    mine = [g for g in gaps if edge - window <= g[0] <= edge + window]
    if len(mine) != 1:
        problems.append(f"edge at {1e6 * edge:.1f} us: {len(mine)} gaps within 100 ns")
        rows.append(f"{1e6 * edge:7.2f}  {len(mine)} gaps")
        continue
    begin, end = mine[0]
    in_gap = (middle >= begin) & (middle < end)
    either_low = in_gap & (~high[2] | ~high[3])
    low_time = width[either_low].sum()
    if low_time > 0:
        lag_edges += 1
        lag_longest = max(lag_longest, low_time)
        if start[either_low][0] > begin + 1e-12:
            problems.append(f"edge at {1e6 * edge:.1f} us: phi1b or phi2b low inside the gap, not at its start")
    samples = (time >= begin) & (time <= end)
    line_min = [min(np.interp(begin, time, s), np.interp(end, time, s), s[samples].min(initial=supply))
                for s in (phi1b, phi2b)]
    if end > edge + window:
        problems.append(f"edge at {1e6 * edge:.1f} us: gap ends {1e9 * (end - edge):.1f} ns after the edge")
    kind = "rise" if np.interp(edge + 1e-6, time, clk) > threshold else "fall"
    rows.append(f"{1e6 * edge:7.2f}  {kind:4s} {1e9 * (begin - edge):6.1f} {1e9 * (end - begin):6.2f} "
                f"{swing[0]:7.2f} {swing[2]:7.2f} {swing[1]:7.2f} {swing[3]:7.2f} {excursion[2]:7.2f} "
                f"{line_min[0]:7.3f} {line_min[1]:7.3f} {1e9 * low_time:6.2f}")

quiet = span & ~near
quiet_excursion = [1e3 * np.max(np.abs(v[quiet] - m)) for v, m in ((va, mean_a), (vb, mean_b), (difference, mean_d))]
legs_open = inside & ~high[2] & ~high[3]
open_time = width[legs_open].sum()
if open_time > 0:
    problems.append(f"phi1b and phi2b both below vdd/2 for {1e9 * open_time:.2f} ns in all")
if lag_edges:
    problems.append(f"phi1b or phi2b below vdd/2 at the start of {lag_edges} of {len(rows)} gaps, "
                    f"for at most {1e9 * lag_longest:.2f} ns, while the other one was high")
if "transient op" in log.lower():
    problems.append("initial operating point fell back to a transient op")

lines = [
    "Written by design/chop_gaps.sh",
    "",
    "bgr_top at tt (1.8 V, 27 C) with the sign-off tran stimulus (200 kHz clock through 5 kohm",
    "into 0.2 pF, first edge at 2.5 us), filter started at 0.6 V, 40 us, max step 2 ns, one",
    "thread. Every clock edge from 10 us to 37.5 us is read. The excursion is the largest",
    "distance from the mean over 10 to 40 us within 100 ns of the edge. Gate levels are read",
    "against vdd/2 with crossings placed by linear interpolation.",
    "",
    f"mean va {mean_a:.6f} V, mean vb {mean_b:.6f} V, mean va - vb {1e6 * mean_d:.2f} uV",
    f"largest excursion near an edge: va {worst[0]:.3f} mV, vb {worst[1]:.3f} mV, va - vb {worst[2]:.3f} mV",
    f"largest excursion elsewhere: va {quiet_excursion[0]:.3f} mV, vb {quiet_excursion[1]:.3f} mV, "
    f"va - vb {quiet_excursion[2]:.3f} mV",
    f"time with phi1b and phi2b both below vdd/2, 10 to 40 us: {1e9 * open_time:.2f} ns",
    f"CPU time: {cpu:.1f} s",
    "",
    "Per clock edge. start is the gap's start after the edge and gap its length (phi1 and phi2",
    "both below vdd/2), in ns. The swings are the highest and lowest va and vb against their",
    "means, and va-vb the largest excursion of the difference, in mV, within 100 ns of the edge.",
    "The gate minima are the lowest phi1b and phi2b in V during the gap, and low the time in ns",
    "in the gap with either of them below vdd/2.",
    "edge_us  clk   start    gap   va_up va_down   vb_up vb_down   va-vb phi1b_min phi2b_min low",
    *rows,
    "",
    "Problems",
    *(problems or ["none"]),
]
out.write_text("\n".join(lines) + "\n")
EOF
cat "$out"
