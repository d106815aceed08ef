#!/usr/bin/env bash
# Saturation margins of bgr_top in both static phases at the 45 crossings of process,
# supply and temperature (typical resistors and capacitors).
set -euo pipefail
design=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$design/.." && pwd)
run=${RUN_DIR:-/tmp/hg_runs}/headroom
out=$design/results/headroom.txt
jobs=${JOBS:-6}
mkdir -p "$run" "$design/results"
source "$design/static_setup.sh"

for process in tt ss ff sf fs; do
  for vdd in 1.62 1.8 1.98; do
    for temp in -40 27 85; do
      for phase in A B; do
        dir=$run/${process}_${vdd}_${temp}_$phase
        mkdir -p "$dir"
        write_static_setup "$dir" "$process" "$vdd" "$temp" "$phase"
        (cd "$dir" && /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b "$design/headroom.sp" > log.txt 2>&1 || true) &
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 0.5; done
      done
    done
  done
done
wait

python3 - "$run" "$out" <<'EOF'
import pathlib
import sys

run, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
limit = 0.050

# phase in which each switch's gate line is high
switches = {
    ("mirror", "xsa1"): "A", ("mirror", "xsb1"): "A", ("mirror", "xsa2"): "B", ("mirror", "xsb2"): "B",
    ("amp", "xsi1"): "A", ("amp", "xsi2"): "A", ("amp", "xsi3"): "B", ("amp", "xsi4"): "B",
    ("amp", "xso1"): "A", ("amp", "xso2"): "A", ("amp", "xso3"): "B", ("amp", "xso4"): "B",
}
logic = {("startup", d) for d in ("xmi1n", "xmi1p", "xmi2n", "xmi2p", "xmpd", "xmleak", "xmsw", "xmfade",
                                   "xmku", "xmk1n", "xmk1p", "xmk2n", "xmk2p", "xmk3n", "xmk3p")}
by_construction = {
    ("startup", "xmpt"): "detector pull-up, in triode once the PTAT share outweighs the sink",
    ("clkgen", "xmtb1"): "lower unit of the two-unit series tail source",
}

summary, faults, expected_worst = [], [], {}
total_cpu = 0.0
crossings = [f"{p}_{v}_{t}" for p in ("tt", "ss", "ff", "sf", "fs")
             for v in ("1.62", "1.8", "1.98") for t in ("-40", "27", "85")]
worst_crossing, worst_device = {}, {}
for corner in crossings:
    for phase in "AB":
        name = f"{corner}_{phase}"
        log = (run / name / "log.txt").read_text()
        user, system = (run / name / "cpu.txt").read_text().split()[-2:]
        cpu = float(user) + float(system)
        total_cpu += cpu
        node = {}
        for text in log.splitlines():
            words = text.split()
            if len(words) == 3 and words[0] == "node":
                node[words[1]] = float(words[2])
        fallback = "transient op" in log.lower()
        stepping = "gmin stepping" in log.lower() or "source stepping" in log.lower()
        live = node.get("bias_ok", 0) > 0.9 * node.get("vdd", 1) and node.get("leg_ua", 0) > 1.5
        state = "FAILED, transient op" if fallback else ("live" if live else "NOT LIVE")
        summary.append(f"{corner:14s} {phase:5s} {node.get('vref', 0):9.6f} {node.get('vg', 0):7.4f} "
                       f"{node.get('va', 0):7.4f} {node.get('leg_ua', 0):7.3f} {node.get('idd_ua', 0):7.2f} "
                       f"{node.get('bias_ok', 0):7.3f}  {'gmin' if stepping else 'newton':11s} {state:8s} {cpu:6.1f}")
        if fallback or not live:
            faults.append(f"{corner} phase {phase}: no valid operating point")
            continue
        for text in log.splitlines():
            words = text.split()
            if len(words) != 8 or words[0] != "mos":
                continue
            block, device = words[1], words[2]
            vds, vdsat, vgs, vth = (abs(float(w)) for w in words[3:7])
            margin = vds - vdsat
            key = (block, device)
            margin_text, mark = "-", ""
            if key in switches:
                role = "switch"
                status = "on" if switches[key] == phase else "off"
            elif key in logic:
                role = "logic"
                status = "on" if float(words[5]) > vth else "off"
            else:
                role = "analog"
                status = "sat"
                margin_text = f"{1e3 * margin:.1f}"
                if margin < limit:
                    mark = "<50mV"
                    status = "triode"
                    entry = f"{corner} phase {phase}, {block} {device}: {1e3 * margin:.1f} mV"
                    if key in by_construction:
                        held = (margin, corner, phase)
                        expected_worst[key] = min(expected_worst.get(key, held), held)
                    else:
                        faults.append(entry)
            if role == "analog" and key not in by_construction:
                entry = (margin, corner, phase, block, device)
                worst_crossing[corner] = min(worst_crossing.get(corner, entry), entry)
                worst_device[key] = min(worst_device.get(key, entry), entry)

lines = [
    "Written by design/headroom.sh",
    "",
    "bgr_top operating point in each static phase (clock held high for phase A, low for",
    "phase B) at tt, ss, ff, sf and fs, 1.62, 1.8 and 1.98 V, -40, 27 and 85 C, typical",
    "resistors and capacitors, schematic, ngspice 45, one thread, reltol 1e-5, rshunt 1e12.",
    "Every node's nodeset comes from a 100 us power-up transient in the held phase at the",
    "same crossing, as in the sign-off benches (benches/static_start).",
    "",
    "Operating points (V, uA)",
    "crossing       phase vref      vg      va      leg_ua  idd_ua  bias_ok  convergence state     cpu_s",
    *summary,
    f"CPU time, {len(summary)} runs: {total_cpu:.1f} s",
    "",
    "Margins below 50 mV that need attention",
    *(faults or ["none"]),
    "",
    "Margins below 50 mV by construction",
    *(f"{b} {d}: {1e3 * m:.1f} mV at worst ({c}, phase {ph}), {by_construction[(b, d)]}"
      for (b, d), (m, c, ph) in expected_worst.items()),
    "",
    "Smallest margin at each crossing in mV, |Vds| - |Vdsat| over every device that must",
    "stay saturated (switches, logic and the two devices above left out), both phases",
    "crossing       margin  phase block    device",
    *(f"{c:14s} {1e3 * m:7.1f}  {ph:5s} {b:8s} {d}" for c, (m, _, ph, b, d) in worst_crossing.items()),
    "",
    "Smallest margin of each device over the 45 crossings and both phases, in mV",
    "block    device   margin  crossing       phase",
    *(f"{b:8s} {d:8s} {1e3 * m:6.1f}  {c:14s} {ph}" for (m, c, ph, b, d) in sorted(worst_device.values())),
]
out.write_text("\n".join(lines) + "\n")
EOF
sed -n '/Margins below/,/^$/p' "$out"
