"""The post script on synthetic bench folders."""
import math
import shutil

import numpy as np
import pytest

PERIOD = 5e-6
TRAN_NAMES = ("time", "v(vref)", "v(xdut.vr)", "v(xdut.phi1)", "v(xdut.phi2)", "i(vdd)")
LOG = ("vref_static_v = 6.00000000e-01\nvdd_v = 1.80000000e+00\nnocgen_start_s = 5.00000000e-06\n"
       "bias_ok_static_a_v = 1.8\nbias_ok_static_b_v = 1.8\n")


def assert_failed(result, text):
    returncode, figures, stdout, stderr = result
    assert returncode != 0
    assert stdout == ""
    assert "error" in stderr and text in stderr


# drift

DRIFT_NAMES = ("temp", "vref", "ptat", "bias_ok", "vr")
DRIFT_LOG = "vdd_v = 1.80000000e+00\n"


def write_drift(folder, wrdata, dead_at=None, bias_low_at=None, false_at=None, log=DRIFT_LOG):
    temp = np.arange(-40.0, 85.5, 12.5)
    curve = 0.6 - 2e-6 * (temp - 22.5) ** 2
    for phase, shift in (("a", 1e-3), ("b", -1e-3)):
        ptat = np.where(temp == dead_at, 0.002, 0.05) if phase == "b" else np.full_like(temp, 0.05)
        bias_ok = np.where(temp == bias_low_at, 0.1, 1.8) if phase == "a" else np.full_like(temp, 1.8)
        vr = curve + shift
        vref = vr + np.where(temp == false_at[1], false_at[2], 0) if false_at and false_at[0] == phase else vr
        wrdata(folder / f"drift_{phase}.txt", DRIFT_NAMES, temp, vref, ptat, bias_ok, vr)
    (folder / "run.log").write_text(log)


def test_drift_figures(tmp_path, wrdata, post):
    write_drift(tmp_path, wrdata)
    returncode, figures, _, _ = post(tmp_path, "drift")
    assert returncode == 0
    swing = 2e-6 * 62.5**2
    # the box method reads the nominal value by linear interpolation between 22.5 and 35 C
    nominal = 0.6 - 2e-6 * 12.5**2 * 4.5 / 12.5
    assert figures["drift_ppm"] == pytest.approx(swing / nominal / 125 * 1e6, rel=1e-4)
    assert figures["drift_a_ppm"] == pytest.approx(swing / (nominal + 1e-3) / 125 * 1e6, rel=1e-4)
    assert figures["drift_b_ppm"] == pytest.approx(swing / (nominal - 1e-3) / 125 * 1e6, rel=1e-4)


@pytest.mark.parametrize("where", [{"dead_at": 10.0}, {"bias_low_at": -40.0}])
def test_drift_dead_point_gives_no_figure(tmp_path, wrdata, post, where):
    write_drift(tmp_path, wrdata, **where)
    returncode, figures, _, stderr = post(tmp_path, "drift")
    assert returncode == 0 and figures == {} and "live state" in stderr


# vref off vr: far off, just past the 1 mV bar, and above the supply
@pytest.mark.parametrize("false_at", [("b", 85.0, -8.87e8), ("a", -40.0, 1.2e-3), ("b", 10.0, 1.3)])
def test_drift_false_point_gives_no_figure(tmp_path, wrdata, post, false_at):
    write_drift(tmp_path, wrdata, false_at=false_at)
    returncode, figures, _, stderr = post(tmp_path, "drift")
    assert returncode == 0 and figures == {} and "false operating point" in stderr


def test_drift_point_within_a_millivolt_of_vr_is_kept(tmp_path, wrdata, post):
    write_drift(tmp_path, wrdata, false_at=("a", 10.0, 0.8e-3))
    returncode, figures, _, _ = post(tmp_path, "drift")
    assert returncode == 0 and "drift_ppm" in figures


def test_drift_refuses_transient_fallback(tmp_path, wrdata, post):
    write_drift(tmp_path, wrdata, log="Note: Transient op started\n" + DRIFT_LOG)
    assert_failed(post(tmp_path, "drift"), "transient fallback")


def test_drift_missing_file(tmp_path, wrdata, post):
    write_drift(tmp_path, wrdata)
    (tmp_path / "drift_b.txt").unlink()
    assert_failed(post(tmp_path, "drift"), "drift_b.txt")


def test_drift_non_monotonic_points(tmp_path, wrdata, post, cases):
    write_drift(tmp_path, wrdata)
    shutil.copy(cases / "drift_nonmonotonic.txt", tmp_path / "drift_a.txt")
    assert_failed(post(tmp_path, "drift"), "not monotonic")


def test_drift_short_range(tmp_path, wrdata, post):
    write_drift(tmp_path, wrdata)
    temp = np.arange(-40.0, 60.5, 12.5)
    wrdata(tmp_path / "drift_a.txt", DRIFT_NAMES, temp, 0.6 + 0 * temp, 0.05 + 0 * temp, 1.8 + 0 * temp, 0.6 + 0 * temp)
    assert_failed(post(tmp_path, "drift"), "do not reach")


# tran

def write_tran(folder, wrdata, clock, error=0.0, vr_offset=0.0, t_end=130e-6, log=LOG):
    grid = np.arange(0.0, t_end, 7e-9)
    t, phi1, phi2 = clock(PERIOD, 27, t_end=t_end, extra_times=grid)
    phase = 2 * math.pi * (t - 0.7e-6) / PERIOD
    vref = 0.6 + error + 5.0 * (t - 75e-6) + 100e-6 * np.cos(phase) + 20e-6 * np.cos(3 * phase)
    vref += 100e-6 * np.sin(1.05 * phase)
    vr = vref + vr_offset + 0.05 * np.sin(phase)
    idd = -25e-6 * (1 + 0.2 * np.sin(phase))
    wrdata(folder / "tran.txt", TRAN_NAMES, t, vref, vr, phi1, phi2, idd)
    (folder / "run.log").write_text(log)


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_tran_figures_and_chop_error_sign(tmp_path, wrdata, clock, post, error):
    write_tran(tmp_path, wrdata, clock, error=error)
    returncode, figures, _, _ = post(tmp_path, "tran", "--period", "5e-6", "--settle", "5", "--periods", "20")
    assert returncode == 0
    assert figures["chop_error_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vref_v"] == pytest.approx(0.6 + error, abs=1e-6)
    assert figures["vr_vref_mv"] < 1e-3
    assert figures["ripple_uvpp"] == pytest.approx(240.0, rel=0.02)
    assert figures["chop_periods"] == 20
    assert figures["idd_ua"] == pytest.approx(25.0, rel=1e-4)


def test_tran_unsettled_filter_gate(tmp_path, wrdata, clock, post):
    write_tran(tmp_path, wrdata, clock, vr_offset=0.5e-3)
    returncode, figures, _, stderr = post(tmp_path, "tran")
    assert returncode == 0
    assert figures["vr_vref_mv"] == pytest.approx(0.5, abs=1e-3)
    assert not {"vref_v", "ripple_uvpp", "chop_error_mv"} & set(figures)
    assert "note" in stderr


def test_tran_refuses_transient_fallback(tmp_path, wrdata, clock, post):
    write_tran(tmp_path, wrdata, clock, log="Note: Transient op started\n" + LOG)
    returncode, _, stdout, stderr = post(tmp_path, "tran")
    assert returncode != 0 and stdout == "" and "transient fallback" in stderr


def test_tran_dead_static_phase_gives_no_chop_error(tmp_path, wrdata, clock, post):
    write_tran(tmp_path, wrdata, clock, error=1e-3, log=LOG.replace("bias_ok_static_b_v = 1.8", "bias_ok_static_b_v = 0.05"))
    returncode, figures, _, stderr = post(tmp_path, "tran")
    assert returncode == 0 and "chop_error_mv" not in figures and "phase B" in stderr
    assert figures["vref_v"] == pytest.approx(0.601, abs=1e-6)


def test_tran_last_log_value_counts(tmp_path, wrdata, clock, post, cases):
    write_tran(tmp_path, wrdata, clock, error=2e-3)
    shutil.copy(cases / "run.log", tmp_path / "run.log")
    returncode, figures, _, _ = post(tmp_path, "tran")
    assert returncode == 0
    assert figures["chop_error_mv"] == pytest.approx(2.0, abs=1e-3)


def test_tran_dir_argument(tmp_path, wrdata, clock, post):
    write_tran(tmp_path, wrdata, clock)
    returncode, figures, _, _ = post(tmp_path, "tran", "--dir", str(tmp_path), use_env=False)
    assert returncode == 0
    assert figures["chop_periods"] == 20


def test_no_folder(tmp_path, post):
    assert_failed(post(tmp_path, "tran", use_env=False), "SIGNOFF_DIR")


def test_tran_missing_file(tmp_path, post):
    (tmp_path / "run.log").write_text(LOG)
    assert_failed(post(tmp_path, "tran"), "tran.txt: no such file")


def test_tran_missing_log(tmp_path, wrdata, clock, post):
    write_tran(tmp_path, wrdata, clock)
    (tmp_path / "run.log").unlink()
    assert_failed(post(tmp_path, "tran"), "run.log: no such file")


def test_tran_missing_log_value(tmp_path, wrdata, clock, post):
    write_tran(tmp_path, wrdata, clock, log="vdd_v = 1.8\n")
    assert_failed(post(tmp_path, "tran"), "vref_static_v")


@pytest.mark.parametrize("case, text", [
    ("tran_nonnumeric.txt", "not numeric"),
    ("tran_ragged.txt", "fields"),
    ("tran_nan.txt", "NaN"),
    ("tran_header_only.txt", "header without data"),
])
def test_tran_garbled_file(tmp_path, post, cases, case, text):
    shutil.copy(cases / case, tmp_path / "tran.txt")
    (tmp_path / "run.log").write_text(LOG)
    assert_failed(post(tmp_path, "tran"), text)


def test_tran_empty_file(tmp_path, post):
    (tmp_path / "tran.txt").write_text("\n")
    (tmp_path / "run.log").write_text(LOG)
    assert_failed(post(tmp_path, "tran"), "empty file")


def test_tran_window_not_covered(tmp_path, wrdata, clock, post):
    write_tran(tmp_path, wrdata, clock, t_end=110e-6)
    assert_failed(post(tmp_path, "tran"), "outside the data")


def test_tran_time_not_monotonic(tmp_path, wrdata, clock, post):
    write_tran(tmp_path, wrdata, clock)
    lines = (tmp_path / "tran.txt").read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    (tmp_path / "tran.txt").write_text("\n".join(lines) + "\n")
    assert_failed(post(tmp_path, "tran"), "not monotonic")


def test_tran_missing_column(tmp_path, wrdata, clock, post):
    write_tran(tmp_path, wrdata, clock)
    table = np.loadtxt(tmp_path / "tran.txt", skiprows=1)
    wrdata(tmp_path / "tran.txt", TRAN_NAMES[:5], *table[:, :5].T)
    assert_failed(post(tmp_path, "tran"), "no column i(vdd)")


# nocgen

def test_nocgen_gap(tmp_path, wrdata, clock, post):
    t, phi1, phi2 = clock(PERIOD, 6, gap_12=14e-9, gap_21=9e-9, changes={0: (-30e-9, 9e-9)})
    wrdata(tmp_path / "nocgen.txt", ("time", "v(xdut.phi1)", "v(xdut.phi2)"), t, phi1, phi2)
    (tmp_path / "run.log").write_text("vdd_v = 1.8\nnocgen_start_s = 6e-6\n")
    returncode, figures, _, _ = post(tmp_path, "nocgen")
    assert returncode == 0
    assert figures["gap_ns"] == pytest.approx(9.0, abs=1e-4)
    assert figures["gap_count"] == 9


def test_nocgen_too_few_gaps(tmp_path, wrdata, clock, post):
    t, phi1, phi2 = clock(PERIOD, 6, hold_a_from=2)
    wrdata(tmp_path / "nocgen.txt", ("time", "v(xdut.phi1)", "v(xdut.phi2)"), t, phi1, phi2)
    (tmp_path / "run.log").write_text(LOG)
    assert_failed(post(tmp_path, "nocgen"), "fewer than 4")


# startup

STARTUP_NAMES = ("time", "v(vref)", "v(xdut.bias_ok)", "v(xdut.chop)", "v(ready)")


def write_startup(folder, wrdata, tau=50e-6, bias_level=1.8, t_end=2e-3, chop_from=140e-6, ready_at=1332.5e-6):
    t = np.union1d(np.linspace(0.0, t_end, 20001), np.arange(0.0, t_end, 2.5e-6) + 1e-9)
    vref = 0.6 * (1 - np.exp(-t / tau))
    bias_ok = np.where(t > 45.2e-6, bias_level, 0.0)
    # chop high until its first fall, then a 200 kHz square wave
    chop = np.where((t < chop_from) | (np.floor((t - chop_from) / 2.5e-6) % 2 == 1), 1.8, 0.0)
    ready = np.where(t > ready_at, 1.8, 0.0)
    wrdata(folder / "startup.txt", STARTUP_NAMES, t, vref, bias_ok, chop, ready)
    (folder / "run.log").write_text(LOG)
    return t, vref


def test_startup_settled(tmp_path, wrdata, post):
    write_startup(tmp_path, wrdata)
    returncode, figures, _, _ = post(tmp_path, "startup")
    assert returncode == 0
    assert figures["vref_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(50 * math.log(100), rel=1e-3)


def test_startup_sequencer_times(tmp_path, wrdata, post):
    t, vref = write_startup(tmp_path, wrdata, tau=200e-6)
    returncode, figures, _, _ = post(tmp_path, "startup")
    assert returncode == 0
    assert figures["bias_ok_us"] == pytest.approx(45.2, abs=0.2)
    assert figures["chop_fall_us"] == pytest.approx(140.0, abs=0.2)
    assert figures["ready_us"] == pytest.approx(1332.5, abs=0.2)
    # vref is 0.6 V less 0.77 mV at ready's rise, against a final mean about 0.04 mV low
    final = figures["vref_v"]
    expected = (0.6 * (1 - math.exp(-1332.5 / 200)) - final) * 1e3
    assert expected == pytest.approx(-0.73, abs=0.02)
    assert figures["vref_ready_error_mv"] == pytest.approx(expected, abs=0.01)


def test_startup_never_chops(tmp_path, wrdata, post):
    write_startup(tmp_path, wrdata, chop_from=3e-3)
    returncode, figures, _, stderr = post(tmp_path, "startup")
    assert returncode == 0
    assert "chop_fall_us" not in figures and "settle_us" not in figures
    assert "ready_us" in figures and "vref_v" in figures
    assert "never chops" in stderr


def test_startup_ready_never_rises(tmp_path, wrdata, post):
    write_startup(tmp_path, wrdata, ready_at=3e-3)
    returncode, figures, _, stderr = post(tmp_path, "startup")
    assert returncode == 0
    assert "ready_us" not in figures and "settle_us" not in figures
    assert "chop_fall_us" in figures
    assert "ready" in stderr


def test_startup_still_moving(tmp_path, wrdata, post):
    write_startup(tmp_path, wrdata, tau=400e-6)
    returncode, figures, _, stderr = post(tmp_path, "startup")
    assert returncode == 0
    assert "vref_v" in figures and "settle_us" not in figures
    assert "note" in stderr


def test_startup_bias_not_ok(tmp_path, wrdata, post):
    write_startup(tmp_path, wrdata, bias_level=0.5)
    returncode, figures, _, stderr = post(tmp_path, "startup")
    assert returncode == 0
    assert "vref_v" in figures and "settle_us" not in figures
    assert "bias_ok" in stderr


def test_startup_without_chop_fails(tmp_path, wrdata, post):
    t = np.linspace(0.0, 2e-3, 2001)
    wrdata(tmp_path / "startup.txt", ("time", "v(vref)", "v(xdut.bias_ok)", "v(ready)"), t, 0.6 + 0 * t, 1.8 + 0 * t, 1.8 + 0 * t)
    (tmp_path / "run.log").write_text(LOG)
    assert_failed(post(tmp_path, "startup"), "v(xdut.chop)")


def test_drift_phase_b_swept_from_hot_to_cold(tmp_path, wrdata, post):
    # opposite slopes average to a flat line only when the points are paired by temperature
    temp = np.arange(-40.0, 85.5, 12.5)
    ones = np.ones_like(temp)
    wrdata(tmp_path / "drift_a.txt", DRIFT_NAMES, temp, 0.6 + 1e-5 * (temp + 40), 0.05 * ones, 1.8 * ones,
           0.6 + 1e-5 * (temp + 40))
    wrdata(tmp_path / "drift_b.txt", DRIFT_NAMES, temp[::-1], 0.6 - 1e-5 * (temp[::-1] + 40),
           0.05 * ones, 1.8 * ones, 0.6 - 1e-5 * (temp[::-1] + 40))
    (tmp_path / "run.log").write_text(DRIFT_LOG)
    returncode, figures, _, _ = post(tmp_path, "drift")
    assert returncode == 0
    assert figures["drift_ppm"] == pytest.approx(0, abs=1e-6)
    assert figures["drift_a_ppm"] == pytest.approx(1.25e-3 / 0.6006 / 125 * 1e6, rel=1e-3)


# interface

INTERFACE_LOG = """vdd_v = 1.62
chop_hold_a_min_v = 1.6
chop_hold_b_max_v = 0.03
mux_hold_a_min_v = 1.5
mux_hold_b_max_v = 0.004
chop_rise_delay = 4e-10
chop_fall_delay = 5e-10
leaf_a = 2.75e-05
low_a = 2.7500{a}e-05
leaf_b = 5.25e-05
low_b = 5.2500{b}e-05
leaf_c = 5.5e-05
high_c = 5.5000{c}e-05
leaf_d = 8e-05
high_d = 8.0000{d}e-05
"""


def test_interface_margins(tmp_path, post):
    (tmp_path / "run.log").write_text(INTERFACE_LOG.format(a=5, b=4, c=3, d=6))
    returncode, figures, _, _ = post(tmp_path, "interface")
    assert returncode == 0
    assert figures["state_after_leaf_ns"] == pytest.approx(0.3, abs=1e-6)
    assert figures["hold_a_margin_v"] == pytest.approx(0.79, abs=1e-9)
    assert figures["hold_b_margin_v"] == pytest.approx(0.78, abs=1e-9)
    assert figures["chop_dip_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["mux_dip_mv"] == pytest.approx(120, abs=1e-6)
    assert figures["chop_fall_delay_ns"] == pytest.approx(0.5, abs=1e-9)


def test_interface_earliest_state_in_either_order(tmp_path, post):
    for order in ((2, 7, 7, 7), (7, 7, 7, 2)):
        (tmp_path / "run.log").write_text(INTERFACE_LOG.format(a=order[0], b=order[1], c=order[2], d=order[3]))
        returncode, figures, _, _ = post(tmp_path, "interface")
        assert returncode == 0
        assert figures["state_after_leaf_ns"] == pytest.approx(0.2, abs=1e-6)


def test_interface_state_before_leaf_not_accepted(tmp_path, post):
    text = INTERFACE_LOG.format(a=5, b=5, c=5, d=5).replace("high_c = 5.50005e-05", "high_c = 5.49995e-05")
    (tmp_path / "run.log").write_text(text)
    returncode, figures, _, stderr = post(tmp_path, "interface")
    assert returncode == 0
    assert figures["state_after_leaf_ns"] == pytest.approx(-0.5, abs=1e-6)
    assert "hold_a_margin_v" not in figures
    assert "not accepted" in stderr


def test_interface_missing_measure_fails(tmp_path, post):
    (tmp_path / "run.log").write_text(INTERFACE_LOG.format(a=5, b=5, c=5, d=5).replace("leaf_d = 8e-05\n", ""))
    assert_failed(post(tmp_path, "interface"), "leaf_d")
