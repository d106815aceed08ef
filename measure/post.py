"""Post-processing of the sign-off benches: python3 -m measure.post KIND."""
import argparse
import sys
from pathlib import Path

import numpy as np

from .data import MeasureError, check_sweep, check_time, read_log_values, read_table, run_folder
from .figures import (
    box_drift_ppm,
    chop_error_mv,
    count_chop_periods,
    crossing_times,
    folded_ripple_pp,
    min_gap_ns,
    phase_gaps,
    window_mean,
)

# the drop across R0 in the live state is 35 to 75 mV at the corners, and near 0 with both
# BJTs off
PTAT_LIVE_V = 0.020
VR_VREF_LIMIT_MV = 0.2
# the filter carries no DC current, so a static point whose vref leaves vr is a false solution
# of the filter's res_xhigh_po (seen at -8.9e8 V on one mismatch sample at 85 C)
STATIC_VR_VREF_LIMIT_MV = 1.0
DRIFT_RANGE_C = (-40.0, 85.0)
STARTUP_TAIL_S = 200e-6
MIN_GAP_COUNT = 4


def drift(folder, args, notes):
    refuse_transient_op(folder)
    log = read_log_values(folder / "run.log", ("vdd_v",))
    phases = {}
    for phase in ("a", "b"):
        table = read_table(folder / f"drift_{phase}.txt", ("temp", "vref", "ptat", "bias_ok", "vr"))
        temp = table.column("temp")
        check_sweep(table.path, temp)
        if temp.min() > DRIFT_RANGE_C[0] or temp.max() < DRIFT_RANGE_C[1]:
            raise MeasureError(f"{table.path}: points do not reach {DRIFT_RANGE_C[0]:g} to {DRIFT_RANGE_C[1]:g} C")
        dead = temp[(table.column("bias_ok") <= log["vdd_v"] / 2) | (table.column("ptat") < PTAT_LIVE_V)]
        if len(dead):
            notes.append(f"phase {phase.upper()} is not in its live state at {', '.join(f'{t:g}' for t in dead)} C "
                         f"(bias_ok low or under {PTAT_LIVE_V * 1e3:g} mV across R0), so no drift is given")
            return []
        vref = table.column("vref")
        false = temp[(np.abs(vref - table.column("vr")) > STATIC_VR_VREF_LIMIT_MV * 1e-3)
                     | (vref <= 0) | (vref >= log["vdd_v"])]
        if len(false):
            notes.append(f"phase {phase.upper()} has vref off vr or outside the rails at "
                         f"{', '.join(f'{t:g}' for t in false)} C, a false operating point, so no drift is given")
            return []
        # the phases are averaged point by point, paired by temperature whatever the sweep order
        order = np.argsort(temp)
        phases[phase] = (temp[order], table.column("vref")[order])

    temp_a, v_a = phases["a"]
    temp_b, v_b = phases["b"]
    if temp_a.shape != temp_b.shape or np.any(temp_a != temp_b):
        raise MeasureError("phases A and B were not run at the same temperatures")
    return [
        ("drift_ppm", box_drift_ppm(temp_a, (v_a + v_b) / 2)),
        ("drift_a_ppm", box_drift_ppm(temp_a, v_a)),
        ("drift_b_ppm", box_drift_ppm(temp_b, v_b)),
    ]


def tran(folder, args, notes):
    refuse_transient_op(folder)
    table = read_table(folder / "tran.txt", ("time", "v(vref)", "v(xdut.vr)", "v(xdut.phi1)", "v(xdut.phi2)", "i(vdd)"))
    log = read_log_values(folder / "run.log", ("vref_static_v", "vdd_v", "bias_ok_static_a_v", "bias_ok_static_b_v"))
    time = table.column("time")
    check_time(table.path, time)
    vref = table.column("v(vref)")

    t_start = args.settle * args.period
    t_stop = t_start + args.periods * args.period
    vref_v = window_mean(time, vref, t_start, t_stop)
    vr_mean_v = window_mean(time, table.column("v(xdut.vr)"), t_start, t_stop)
    ripple = folded_ripple_pp(time, vref, args.period, t_start, args.periods)
    periods = count_chop_periods(time, table.column("v(xdut.phi1)"), table.column("v(xdut.phi2)"),
                                 log["vdd_v"] / 2, t_start, t_stop)
    idd = abs(window_mean(time, table.column("i(vdd)"), t_start, t_stop))
    vr_vref_mv = abs(vr_mean_v - vref_v) * 1e3

    figures = [
        ("vr_vref_mv", vr_vref_mv),
        ("vr_mean_v", vr_mean_v),
        ("chop_periods", periods),
        ("idd_ua", idd * 1e6),
    ]
    if vr_vref_mv > VR_VREF_LIMIT_MV:
        notes.append(f"vr and vref differ by {vr_vref_mv:.3g} mV, over {VR_VREF_LIMIT_MV} mV, "
                     "so the filter has not settled and no vref, ripple or chopping error is given")
        return figures
    figures += [("vref_v", vref_v), ("ripple_uvpp", ripple * 1e6)]
    # the chopping error is taken against the static mean, which needs both phases live
    if static_phases_live(log, notes, "bias_ok_static_{}_v"):
        figures.append(("chop_error_mv", chop_error_mv(vref_v, log["vref_static_v"])))
    return figures


def nocgen(folder, args, notes):
    table = read_table(folder / "nocgen.txt", ("time", "v(xdut.phi1)", "v(xdut.phi2)"))
    log = read_log_values(folder / "run.log", ("vdd_v", "nocgen_start_s"))
    time = table.column("time")
    check_time(table.path, time)

    gaps = phase_gaps(time, table.column("v(xdut.phi1)"), table.column("v(xdut.phi2)"),
                      log["vdd_v"] / 2, log["nocgen_start_s"], time[-1])
    if len(gaps) < MIN_GAP_COUNT:
        raise MeasureError(f"{table.path}: {len(gaps)} phase gaps after {log['nocgen_start_s']:g} s, "
                           f"fewer than {MIN_GAP_COUNT}, so the clock generator is not chopping")
    return [("gap_ns", min_gap_ns(gaps)), ("gap_count", len(gaps))]


def startup(folder, args, notes):
    table = read_table(folder / "startup.txt", ("time", "v(vref)", "v(xdut.bias_ok)", "v(xdut.chop)", "v(ready)"))
    log = read_log_values(folder / "run.log", ("vdd_v",))
    time = table.column("time")
    check_time(table.path, time)
    vref = table.column("v(vref)")
    bias_ok = table.column("v(xdut.bias_ok)")
    threshold = log["vdd_v"] / 2

    # final value and tail
    t_tail = time[-1] - STARTUP_TAIL_S
    final = window_mean(time, vref, t_tail, time[-1])
    figures = [("vref_v", final)]
    tail = time >= t_tail
    tail_vref = np.append(vref[tail], np.interp(t_tail, time, vref))
    tail_bias = np.append(bias_ok[tail], np.interp(t_tail, time, bias_ok))
    if np.min(tail_bias) <= threshold:
        notes.append("bias_ok is not high through the last 200 us, so no settling time is given")
        return figures

    # the sequencer from bias_ok's last rise
    bias_rises = crossing_times(time, bias_ok, threshold, 1)
    t_bias = bias_rises[-1] if len(bias_rises) else time[0]
    figures.append(("bias_ok_us", t_bias * 1e6))
    chop_falls = crossing_times(time, table.column("v(xdut.chop)"), threshold, -1)
    chop_falls = chop_falls[chop_falls > t_bias]
    if len(chop_falls):
        figures.append(("chop_fall_us", chop_falls[0] * 1e6))
    ready = table.column("v(ready)")
    ready_rises = crossing_times(time, ready, threshold, 1)
    ready_rises = ready_rises[ready_rises > t_bias]
    ready_high = len(ready_rises) > 0 and ready[-1] > threshold
    if ready_high:
        t_ready = ready_rises[-1]
        figures.append(("ready_us", t_ready * 1e6))
        figures.append(("vref_ready_error_mv", (np.interp(t_ready, time, vref) - final) * 1e3))
    if not len(chop_falls):
        notes.append("chop never falls after bias_ok rises, so the part never chops and no settling time is given")
        return figures
    if not ready_high:
        notes.append("ready does not rise after bias_ok and stay high, so no settling time is given")
        return figures
    if np.max(np.abs(tail_vref - final)) > 1e-3 * abs(final):
        notes.append("vref moves by more than 0.1 % in the last 200 us, so no settling time is given")
        return figures

    # last exit from the 1 % band
    band = 1e-2 * abs(final)
    outside = np.flatnonzero(np.abs(vref - final) > band)
    if len(outside) == 0:
        settle = time[0]
    else:
        index = outside[-1]
        error0 = abs(vref[index] - final) - band
        error1 = abs(vref[index + 1] - final) - band
        settle = time[index] + error0 / (error0 - error1) * (time[index + 1] - time[index])
    figures.append(("settle_us", settle * 1e6))
    return figures


def interface(folder, args, notes):
    names = ("vdd_v", "chop_hold_a_min_v", "chop_hold_b_max_v", "mux_hold_a_min_v", "mux_hold_b_max_v",
             "chop_rise_delay", "chop_fall_delay")
    edges = {"low_a": "leaf_a", "low_b": "leaf_b", "high_c": "leaf_c", "high_d": "leaf_d"}
    log = read_log_values(folder / "run.log", names + tuple(edges) + tuple(edges.values()))
    half = log["vdd_v"] / 2

    # the state comes from sources, so the run stands only if each of them moves after its leaf edge
    lead = min(log[state] - log[leaf] for state, leaf in edges.items())
    figures = [("state_after_leaf_ns", lead * 1e9)]
    if lead <= 0:
        notes.append("a state source moves before the clock leaf edge that loads it, so the run is not accepted")
        return figures
    return figures + [
        ("hold_a_margin_v", log["chop_hold_a_min_v"] - half),
        ("hold_b_margin_v", half - log["chop_hold_b_max_v"]),
        ("chop_dip_mv", max(log["vdd_v"] - log["chop_hold_a_min_v"], log["chop_hold_b_max_v"]) * 1e3),
        ("mux_dip_mv", max(log["vdd_v"] - log["mux_hold_a_min_v"], log["mux_hold_b_max_v"]) * 1e3),
        ("chop_rise_delay_ns", log["chop_rise_delay"] * 1e9),
        ("chop_fall_delay_ns", log["chop_fall_delay"] * 1e9),
    ]


def refuse_transient_op(folder):
    """ngspice's transient fallback hands back an unsettled operating point, so no figure is taken from it."""
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    if "transient op" in path.read_text(errors="replace").lower():
        raise MeasureError(f"{path}: the operating point came from ngspice's transient fallback")


def static_phases_live(log, notes, name="bias_ok_{}_v"):
    low = [phase for phase in ("a", "b") if log[name.format(phase)] <= log["vdd_v"] / 2]
    if low:
        notes.append(f"bias_ok is low in static phase {' and '.join(low).upper()}, "
                     "so the core is not in its live state and no figure is given")
    return not low


def op(folder, args, notes):
    refuse_transient_op(folder)
    log = read_log_values(folder / "run.log", ("vref_a_v", "vref_b_v", "bias_ok_a_v", "bias_ok_b_v", "vdd_v"))
    figures = [("vref_split_mv", (log["vref_a_v"] - log["vref_b_v"]) * 1e3)]
    if static_phases_live(log, notes):
        figures.append(("vref_v", (log["vref_a_v"] + log["vref_b_v"]) / 2))
    return figures


def psrr(folder, args, notes):
    refuse_transient_op(folder)
    log = read_log_values(folder / "run.log", ("psrr_a_db", "psrr_b_db", "bias_ok_a_v", "bias_ok_b_v", "vdd_v"))
    if not static_phases_live(log, notes):
        return []
    return [("psrr_db", min(log["psrr_a_db"], log["psrr_b_db"]))]


def loop(folder, args, notes):
    refuse_transient_op(folder)
    names = ("pm_a_deg", "pm_b_deg", "ugf_a_hz", "ugf_b_hz", "dc_loop_gain_a", "dc_loop_gain_b",
             "bias_ok_a_v", "bias_ok_b_v", "vdd_v")
    log = read_log_values(folder / "run.log", names)
    if not static_phases_live(log, notes):
        return []
    positive = [phase for phase in ("a", "b") if log[f"dc_loop_gain_{phase}"] <= 0]
    if positive:
        notes.append(f"the loop gain at low frequency is not negative feedback in phase "
                     f"{' and '.join(positive).upper()}, so no phase margin is given")
        return []
    return [
        ("pm_deg", min(log["pm_a_deg"], log["pm_b_deg"])),
        ("ugf_khz", max(log["ugf_a_hz"], log["ugf_b_hz"]) / 1e3),
    ]


KINDS = {"drift": drift, "tran": tran, "nocgen": nocgen, "startup": startup,
         "op": op, "psrr": psrr, "loop": loop, "interface": interface}


def data_folder(args):
    return run_folder(args.dir)


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post", description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="data folder, default $SIGNOFF_DIR")
    parser.add_argument("--period", type=float, default=5e-6, help="chop period in s (tran)")
    parser.add_argument("--settle", type=float, default=5, help="periods before the window (tran)")
    parser.add_argument("--periods", type=int, default=20, help="periods in the window (tran)")
    args = parser.parse_args(argv)

    notes = []
    try:
        figures = KINDS[args.kind](data_folder(args), args, notes)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.post {args.kind}: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"measure.post {args.kind}: note: {note}", file=sys.stderr)
    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
