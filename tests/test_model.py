"""The model's parameter extraction, its comparison and the model itself on known inputs."""
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_wrdata
from measure import model
from measure.data import MeasureError

STATIC_HEADER = "phase temp vdd vref vb vx bias_ok"
TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0)


def curve(temp, value=0.6, slope=2e-6, curvature=-3e-7, temp_ref=27.0):
    return value + slope * (temp - temp_ref) + curvature * (temp - temp_ref) ** 2


# static phases

def test_fit_phase_recovers_quadratic():
    temp = np.array(TEMPS)
    for temp_ref in (27.0, -40.0):
        value, slope, curvature, residual = model.fit_phase(temp, curve(temp, 0.59, -4e-6, 5e-7, temp_ref), temp_ref)
        assert value == pytest.approx(0.59, abs=1e-9)
        assert slope == pytest.approx(-4e-6, rel=1e-6)
        assert curvature == pytest.approx(5e-7, rel=1e-6)
        assert residual < 1e-9


def test_fit_phase_needs_three_temperatures():
    with pytest.raises(MeasureError, match="fewer than 3"):
        model.fit_phase([-40, 85, 85], [0.6, 0.6, 0.6], 27.0)


@pytest.mark.parametrize("temp, vdd, supplies, compared", [
    (27.0, 1.8, [1.62, 1.98], [(-10.0, 1.8), (55.0, 1.8), (27.0, 1.7)]),
    (-40.0, 1.62, [1.98], [(-10.0, 1.62), (55.0, 1.62), (-40.0, 1.98)]),
    (85.0, 1.98, [1.62], [(-10.0, 1.98), (55.0, 1.98), (85.0, 1.62)]),
])
def test_plan_points(temp, vdd, supplies, compared):
    points = model.plan_points(temp, vdd)
    assert [(t, v) for t, v, role in points if role == "fit"] == [(-40.0, vdd), (27.0, vdd), (85.0, vdd)]
    assert [v for t, v, role in points if role == "supply"] == supplies
    assert all(t == 27.0 for t, v, role in points if role == "supply")
    assert [(t, v) for t, v, role in points if role == "compare"] == compared


def test_write_points(tmp_path):
    model.write_points(tmp_path / "points.inc", -40.0, 1.62)
    text = (tmp_path / "points.inc").read_text()
    assert "set point_temps = ( -40 27 85 -10 55 27 -40 )" in text
    assert "set point_supplies = ( 1.62 1.62 1.62 1.62 1.62 1.98 1.98 )" in text
    assert "set point_corner = 1" in text


def supply_curve(vdd, gain=1e-4):
    return gain * (vdd - 1.8)


def write_static(path, split=0.004, dead=None, temp_ref=27.0, vdd_ref=1.8, bend=0.0):
    """Static points of the plan at a corner; bend adds a cubic in temperature that the fit misses."""
    lines = [STATIC_HEADER]
    for phase, sign in (("a", 1), ("b", -1)):
        for temp, vdd, _ in model.plan_points(temp_ref, vdd_ref):
            vb = 0.69 - 2e-3 * (temp - 27)
            drop = 0.054 * (temp + 273.15) / 300.15
            vx = vb - (0.002 if (phase, temp) == dead else drop)
            vref = curve(temp) + supply_curve(vdd) + bend * (temp - 27) ** 3 + sign * split / 2
            lines.append(f"{phase} {temp:g} {vdd:g} {vref:.9f} {vb:.9f} {vx:.9f} {vdd:g}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("temp_ref, vdd_ref", [(27.0, 1.8), (-40.0, 1.62), (85.0, 1.98)])
def test_static_parameters(tmp_path, temp_ref, vdd_ref):
    write_static(tmp_path / "static.txt", temp_ref=temp_ref, vdd_ref=vdd_ref)
    points = model.read_static(tmp_path / "static.txt")
    model.check_live(points, tmp_path)
    params = model.static_parameters(points, temp_ref, vdd_ref)
    assert params["phase_a_v"] - params["phase_b_v"] == pytest.approx(0.004, abs=1e-8)
    mean = (params["phase_a_v"] + params["phase_b_v"]) / 2
    assert mean == pytest.approx(curve(temp_ref) + supply_curve(vdd_ref), abs=1e-8)
    assert params["phase_a_tc1"] == pytest.approx(2e-6 - 6e-7 * (temp_ref - 27), rel=1e-4)
    assert params["phase_b_tc2"] == pytest.approx(-3e-7, rel=1e-4)
    assert params["supply_gain"] == pytest.approx(1e-4, rel=1e-3)


def test_ptat_share(tmp_path):
    write_static(tmp_path / "static.txt")
    params = model.static_parameters(model.read_static(tmp_path / "static.txt"), 27.0, 1.8)
    # share = vref * drop / (drop + vb / 10) at 27 C
    assert params["ptat_v"] == pytest.approx(0.6 * 0.054 / (0.054 + 0.069), rel=3e-3)


def test_missing_supply_point_fails(tmp_path):
    write_static(tmp_path / "static.txt")
    text = (tmp_path / "static.txt").read_text()
    (tmp_path / "static.txt").write_text("\n".join(line for line in text.splitlines() if " 27 1.98 " not in line))
    with pytest.raises(MeasureError, match="27 C and 1.98 V"):
        model.static_parameters(model.read_static(tmp_path / "static.txt"), 27.0, 1.8)


def test_dead_point_fails(tmp_path):
    write_static(tmp_path / "static.txt", dead=("b", 55.0))
    points = model.read_static(tmp_path / "static.txt")
    with pytest.raises(MeasureError, match="B at 55 C"):
        model.check_live(points, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (STATIC_HEADER + "\n", "header without data"),
    (STATIC_HEADER + "\na 27 1.8 0.6 0.69 0.63\n", "not a static point"),
    (STATIC_HEADER + "\nc 27 1.8 0.6 0.69 0.63 1.8\n", "not a static point"),
    (STATIC_HEADER + "\na 27 1.8 nan 0.69 0.63 1.8\n", "NaN"),
    (STATIC_HEADER + "\na 27 1.8 0.6x 0.69 0.63 1.8\n", "not numeric"),
])
def test_garbled_static_fails(tmp_path, text, message):
    (tmp_path / "static.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        model.read_static(tmp_path / "static.txt")


def test_missing_static_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.read_static(tmp_path / "static.txt")


# filter

def two_poles(frequency, pole1, pole2):
    return 1 / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


@pytest.mark.parametrize("pole1, pole2", [(2700.0, 9200.0), (9200.0, 2700.0)])
def test_filter_poles_in_both_orders(pole1, pole2):
    frequency = np.logspace(1, 6, 101)
    low, high = model.filter_poles(frequency, two_poles(frequency, pole1, pole2))
    assert low == pytest.approx(2700.0, rel=1e-6)
    assert high == pytest.approx(9200.0, rel=1e-6)


def test_filter_with_complex_poles_fails():
    frequency = np.logspace(1, 6, 101)
    s = 2j * np.pi * frequency / (2 * np.pi * 5e3)
    with pytest.raises(MeasureError, match="complex poles"):
        model.filter_poles(frequency, 1 / (1 + 0.5 * s + s * s))


def test_filter_file(tmp_path):
    frequency = np.logspace(1, 6, 101)
    response = two_poles(frequency, 3000.0, 8000.0)
    write_wrdata(tmp_path / "filter.txt", ("frequency", "response_re", "response_im"),
                 frequency, response.real, response.imag)
    low, high = model.filter_poles(*model.read_filter(tmp_path / "filter.txt"))
    assert (low, high) == (pytest.approx(3000.0, rel=1e-5), pytest.approx(8000.0, rel=1e-5))


# start-up

def ramp_table(path, times, supply, rise_at, fall_below=None):
    """bias_ok high from rise_at until the supply drops below fall_below."""
    time = np.asarray(times, dtype=float)
    vdd = np.interp(time, *supply)
    high = time >= rise_at
    if fall_below is not None:
        falling = (time > rise_at) & (vdd < fall_below)
        high &= ~np.logical_or.accumulate(falling)
    bias_ok = np.where(high, vdd, 0.0)
    write_wrdata(path, ("time", "v(vdd)", "v(bias_ok)", "v(xdut.vr)"), time, vdd, bias_ok, np.full_like(time, 0.6))


def write_startup(folder, slow_rise=118.8e-6, fall_below=1.21):
    times = np.arange(0, 150e-6, 0.1e-6)
    ramp_table(folder / "startup_fast.txt", times, ([0, 1e-6, 1], [0, 1.8, 1.8]), 45.2e-6)
    times = np.arange(0, 400e-6, 0.1e-6)
    ramp_table(folder / "startup_slow.txt", times, ([0, 100e-6, 250e-6, 350e-6], [0, 1.8, 1.8, 0]),
               slow_rise, fall_below)


def test_startup_parameters(tmp_path):
    write_startup(tmp_path)
    values = model.startup_parameters(tmp_path / "startup_fast.txt", tmp_path / "startup_slow.txt")
    assert values["t_bias_s"] == pytest.approx(44.2e-6, abs=0.15e-6)
    # the slow ramp reaches its rise minus the delay, 74.6 us, at 1.343 V
    assert values["vdd_on_v"] == pytest.approx(1.8 * 74.6 / 100, abs=0.003)
    assert values["vdd_off_v"] == pytest.approx(1.21, abs=0.003)


def test_rise_threshold_kept_under_the_fall(tmp_path):
    # the slow ramp's rise less the delay, 60.8 us, comes at 1.094 V, under the fall at 1.5 V
    write_startup(tmp_path, slow_rise=105e-6, fall_below=1.5)
    values = model.startup_parameters(tmp_path / "startup_fast.txt", tmp_path / "startup_slow.txt")
    assert values["vdd_on_v"] == pytest.approx(1.8 * 60.8 / 100, abs=0.003)
    assert values["vdd_off_v"] == pytest.approx(1.5, abs=0.003)


def test_startup_without_fall_fails(tmp_path):
    write_startup(tmp_path, fall_below=0.0)
    with pytest.raises(MeasureError, match="does not fall"):
        model.startup_parameters(tmp_path / "startup_fast.txt", tmp_path / "startup_slow.txt")


def test_missing_startup_fails(tmp_path):
    write_startup(tmp_path)
    (tmp_path / "startup_slow.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        model.startup_parameters(tmp_path / "startup_fast.txt", tmp_path / "startup_slow.txt")


# the whole parameter step

CHOP_LOG = ("ptat_static_a_v = 0.0544\nptat_static_b_v = 0.0544\nvr_chopped_v = 0.600313\n"
            "chop_residual_v = 0.00015\nptat_chopped_v = 0.0544\n")


def bench_folder(folder, bend=0.0):
    for name in ("static", "chop", "startup", "model"):
        (folder / name).mkdir(exist_ok=True)
    write_static(folder / "static" / "static.txt", bend=bend)
    (folder / "static" / "run.log").write_text("Doing analysis at TEMP = 27\n")
    frequency = np.logspace(1, 6, 101)
    response = two_poles(frequency, 2700.0, 9200.0)
    write_wrdata(folder / "static" / "filter.txt", ("frequency", "response_re", "response_im"),
                 frequency, response.real, response.imag)
    (folder / "chop" / "run.log").write_text(CHOP_LOG)
    write_startup(folder / "startup")
    return folder


def run_model(*arguments):
    result = subprocess.run([sys.executable, "-m", "measure.model", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_params_written(tmp_path):
    bench_folder(tmp_path)
    code, figures, stderr = run_model("params", "--dir", str(tmp_path), "--temp", "27", "--vdd", "1.8",
                                      "--corner", "tt")
    assert code == 0, stderr
    assert figures["chop_residual_mv"] == pytest.approx(0.15)
    assert figures["filter_pole1_khz"] == pytest.approx(2.7, rel=1e-5)
    assert figures["supply_gain_mv_per_v"] == pytest.approx(0.1, rel=1e-3)
    params = model.read_params(tmp_path / "model" / "model.params")
    assert params["phase_a_v"] - params["phase_b_v"] == pytest.approx(0.004, abs=1e-8)
    assert params["filter_pole2_hz"] == pytest.approx(9200.0, rel=1e-5)
    assert (tmp_path / "model" / "model.params").read_text().startswith("# generated by measure.model")
    assert (tmp_path / "model" / "compare.in").read_text().split() == ["-10", "1.8", "55", "1.8", "27", "1.7"]


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "static" / "run.log").write_text("Note: transient op started\n"), "transient"),
    (lambda folder: (folder / "chop" / "run.log").write_text(CHOP_LOG.replace("ptat_chopped_v = 0.0544",
                                                                               "ptat_chopped_v = 0.001")),
     "not in its live state"),
    (lambda folder: (folder / "chop" / "run.log").write_text(CHOP_LOG.replace("chop_residual_v", "residual")),
     "no value for chop_residual_v"),
    (lambda folder: (folder / "static" / "filter.txt").unlink(), "no such file"),
])
def test_params_refuse_bad_inputs(tmp_path, spoil, message):
    bench_folder(tmp_path)
    spoil(tmp_path)
    code, figures, stderr = run_model("params", "--dir", str(tmp_path), "--temp", "27", "--vdd", "1.8")
    assert code != 0 and figures == {}
    assert message in stderr
    assert not (tmp_path / "model" / "model.params").exists()


# comparison

def compare_folder(folder, model_errors, bend=1e-9):
    """A bench folder after params, with the model's static mean off the transistors' by
    model_errors (V) at the three compared points."""
    bench_folder(folder, bend=bend)
    code, _, stderr = run_model("params", "--dir", str(folder), "--temp", "27", "--vdd", "1.8")
    assert code == 0, stderr
    points = model.read_static(folder / "static" / "static.txt")
    compared = model.compared_points(points, 27.0, 1.8)
    (folder / "model" / "compare.out").write_text("".join(
        f"{temp:g} {vdd:g} {measured + error:.9e}\n" for (temp, vdd, measured), error in zip(compared, model_errors)))
    (folder / "model" / "run.log").write_text("model_vref_v = 0.6003\nmodel_ripple_uvpp = 0.5\n")
    return compared


@pytest.mark.parametrize("model_errors, worst", [((1e-4, -3e-4, 0.0), 3e-4), ((-3e-4, 1e-4, 0.0), 3e-4),
                                                 ((0.0, 2e-5, -5e-5), 5e-5)])
def test_compare_worst_against_the_constant(tmp_path, model_errors, worst):
    compared = compare_folder(tmp_path, model_errors)
    code, figures, stderr = run_model("compare", "--dir", str(tmp_path))
    assert code == 0, stderr
    constant = max(abs(0.6 - measured) for _, _, measured in compared)
    assert figures["vref_error_mv"] == pytest.approx(worst * 1e3, rel=1e-4)
    assert figures["constant_error_mv"] == pytest.approx(constant * 1e3, rel=1e-4)
    assert figures["constant_ratio"] == pytest.approx(worst / constant, rel=1e-4)
    assert figures["model_vref_v"] == 0.6003


def test_constant_error_in_both_signs():
    compared = [(-10.0, 1.8, 0.5995), (55.0, 1.8, 0.6002)]
    rows = model.prediction_errors(compared, [(-10.0, 1.8, 0.5996), (55.0, 1.8, 0.6002)])
    assert [row[5] for row in rows] == pytest.approx([5e-4, -2e-4])
    assert [row[4] for row in rows] == pytest.approx([1e-4, 0.0])
    rows = model.prediction_errors(compared[::-1], [(55.0, 1.8, 0.6002), (-10.0, 1.8, 0.5996)])
    assert [row[5] for row in rows] == pytest.approx([-2e-4, 5e-4])


def test_compare_at_other_points_fails():
    with pytest.raises(MeasureError, match="is not -10 C"):
        model.prediction_errors([(-10.0, 1.8, 0.6)], [(55.0, 1.8, 0.6)])
    with pytest.raises(MeasureError, match="2 model points for 1"):
        model.prediction_errors([(-10.0, 1.8, 0.6)], [(-10.0, 1.8, 0.6), (55.0, 1.8, 0.6)])


@pytest.mark.parametrize("text, message", [("", "no points"), ("-10 1.8\n", "not a temperature"),
                                           ("-10 1.8 0.6x\n", "not numeric"), ("-10 1.8 nan\n", "not a temperature")])
def test_garbled_model_points_fail(tmp_path, text, message):
    (tmp_path / "compare.out").write_text(text)
    with pytest.raises(MeasureError, match=message):
        model.read_points(tmp_path / "compare.out")


def test_compare_without_model_points_fails(tmp_path):
    compare_folder(tmp_path, (0.0, 0.0, 0.0))
    (tmp_path / "model" / "compare.out").unlink()
    code, figures, stderr = run_model("compare", "--dir", str(tmp_path))
    assert code != 0 and figures == {} and "no such file" in stderr


# mismatch samples

THERMAL_V = model.BOLTZMANN_OVER_CHARGE * 300.15


def mismatch_log(folder, bias_b=1.8, is_ratio=8.0):
    lines = ["vref_a_v = 0.62", "vref_b_v = 0.58", "bias_ok_a_v = 1.8", f"bias_ok_b_v = {bias_b}", "vdd_v = 1.8"]
    for phase, q8 in (("a", 1.4e-6), ("b", 1.5e-6)):
        lines += [f"leg_a_{phase}_a = 3.0e-06", f"leg_b_{phase}_a = 3.2e-06", f"leg_r_{phase}_a = 3.13e-06"]
        # Q8 at a current of its own, its emitter placed so that Is8 / Is1 = is_ratio
        drop = THERMAL_V * math.log(is_ratio * 1.38e-6 / q8)
        lines += [f"q1_{phase}_a = 1.38e-06", f"q8_{phase}_a = {q8}", f"q1_emitter_{phase}_v = 0.688",
                  f"q8_emitter_{phase}_v = {0.688 - drop:.12f}"]
        lines += [f"tap_offset_{phase}_v = {0.0021 if phase == 'a' else -0.0015}"]
    for resistor, count in model.RESISTOR_UNITS.items():
        ohms = {"r1a": 40200, "r1b": 39800, "r0": 40000, "r3": 39000}[resistor]
        lines += [f"{resistor}_{unit:02d}_ohm = {ohms}" for unit in range(2, count + 1)]
        # the unit above R1a's tap 1 % high
        lines.append(f"{resistor}_01_ohm = {ohms * 1.01 if resistor == 'r1a' else ohms}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_mismatch_sample(tmp_path):
    mismatch_log(tmp_path, is_ratio=8.1)
    code, figures, stderr = run_model("mismatch", "--dir", str(tmp_path))
    assert code == 0, stderr
    assert figures["vref_v"] == pytest.approx(0.6)
    assert figures["split_mv"] == pytest.approx(40.0)
    assert figures["bjt_ratio"] == pytest.approx(8.1, rel=1e-5)
    # 2.1 mV at the taps in phase A and -1.5 mV in B
    assert figures["tap_split_mv"] == pytest.approx(3.6, rel=1e-5)
    assert figures["tap_offset_mv"] == pytest.approx(0.3, rel=1e-5)
    assert figures["mirror_ratio"] == pytest.approx(3.13 / 3.1, rel=1e-5)
    assert figures["r3_r0_ratio"] == pytest.approx(5 * 39000 / 40000, rel=1e-5)
    r1a = 40200 * 10.01
    assert figures["r3_r1_ratio"] == pytest.approx(5 * 39000 / ((r1a + 398000) / 2), rel=1e-5)
    assert figures["r1a_r1b_ratio"] == pytest.approx(r1a / 398000, rel=1e-5)
    # R1a's tap fraction drops from 0.9 to 1 - 1.01 / 10.01, so the tap sees 0.688 V times the loss
    assert figures["r1_tap_offset_mv"] == pytest.approx(688 * (0.9 - (1 - 1.01 / 10.01)), rel=1e-4)


def test_mismatch_sample_with_bias_low_fails(tmp_path):
    mismatch_log(tmp_path, bias_b=0.1)
    code, figures, stderr = run_model("mismatch", "--dir", str(tmp_path))
    assert code != 0 and figures == {} and "phase B" in stderr


def test_mismatch_sample_without_bipolars_fails(tmp_path):
    mismatch_log(tmp_path)
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text("\n".join(line for line in text.splitlines() if not line.startswith("q8_b")))
    code, figures, stderr = run_model("mismatch", "--dir", str(tmp_path))
    assert code != 0 and figures == {} and "no value for q8_b_a" in stderr


def sample(split=0.0, bjt=8.0, tap=0.0, mirror=1.0, ratio=1.0, gain=6.5, r1_tap=0.0):
    return {"vref_v": 0.6, "vref_a_v": 0.6 + split / 2e3, "vref_b_v": 0.6 - split / 2e3, "split_mv": split,
            "bjt_ratio": bjt, "tap_split_mv": split / gain, "tap_offset_mv": tap, "mirror_ratio": mirror,
            "r3_r0_ratio": 4.87, "r3_r1_ratio": 0.487, "r1a_r1b_ratio": ratio, "r1_tap_offset_mv": r1_tap}


def test_sample_errors_against_the_mean():
    samples = [("1", sample(10.0, 8 * math.exp(0.02), 1.0, 1.001, 1.002, r1_tap=0.2)),
               ("2", sample(-30.0, 8 * math.exp(-0.02), -3.0, 0.999, 0.998, r1_tap=-0.1))]
    errors, measured = model.sample_errors(samples)
    assert errors["offset_split_v"] == pytest.approx([0.010, -0.030])
    mean = 8 * math.cosh(0.02)
    assert errors["bjt_error"] == pytest.approx([math.log(8 * math.exp(0.02) / mean) / math.log(mean),
                                                 math.log(8 * math.exp(-0.02) / mean) / math.log(mean)])
    assert errors["bjt_error"][0] == pytest.approx(0.02 / math.log(8), rel=0.02)
    # taps 1 and -3 mV about their mean of -1 mV, times the gain of 6.5 from the splits
    assert errors["amp_load_v"] == pytest.approx([0.013, -0.013])
    assert errors["r1_tap_v"] == pytest.approx([6.5 * 0.15e-3, -6.5 * 0.15e-3])
    assert errors["mirror_error"] == pytest.approx([0.001, -0.001])
    assert errors["r3_r0_error"] == pytest.approx([0.0, 0.0])
    # (R1a - R1b) / R1 = 2 (k - 1) / (k + 1) for R1a / R1b = k
    assert errors["r1a_r1b_error"] == pytest.approx([2 * 0.002 / 2.002, -2 * 0.002 / 1.998])


def test_no_mismatch_samples_fails(tmp_path):
    with pytest.raises(MeasureError, match="no mismatch samples"):
        model.read_samples(tmp_path)


@pytest.mark.parametrize("splits, widest", [((5.0, -90.0, 40.0, 80.0), ["2", "4", "3"]),
                                            ((90.0, -5.0, -80.0, 40.0), ["1", "3", "4"])])
def test_widest_samples_in_both_signs(splits, widest):
    samples = [(str(index), sample(split)) for index, split in enumerate(splits, 1)]
    assert [name for name, _ in model.widest_samples(samples)] == widest


def test_widest_samples_needs_three():
    with pytest.raises(MeasureError, match="fewer than 3"):
        model.widest_samples([("1", sample(5.0)), ("2", sample(6.0))])


def test_sigma_interval():
    # chi-square quantiles with 29 degrees of freedom are 16.05 and 45.72
    low, high = model.sigma_interval(1.0, 30)
    assert low == pytest.approx(math.sqrt(29 / 45.72), rel=2e-3)
    assert high == pytest.approx(math.sqrt(29 / 16.05), rel=2e-3)
    assert model.sigma_interval(2.0, 30)[0] == pytest.approx(2 * low)
    with pytest.raises(MeasureError):
        model.sigma_interval(1.0, 2)


def test_plant_copy(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bgr_amp.spice").write_text(".subckt bgr_amp a\nXM1a d1 g1 cs cs pfet\nXM1b d1 g1 cs cs pfet\n"
                                                     "XM2a d2 g2 cs cs pfet\n.ends bgr_amp\n")
    (tmp_path / "cells" / "bgr_core.spice").write_text("* core\n")
    model.plant_copy(tmp_path / "cells", tmp_path / "plant", 0.008)
    text = (tmp_path / "plant" / "bgr_amp.spice").read_text()
    assert "deliberate" in text.splitlines()[0]
    assert "XM1a d1 g1_plant cs cs" in text and "XM1b d1 g1_plant cs cs" in text and "XM2a d2 g2 cs cs" in text
    assert "Vplant g1_plant g1 0.008\n.ends bgr_amp" in text
    assert (tmp_path / "plant" / "bgr_core.spice").read_text() == "* core\n"


def test_plant_without_the_pair_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bgr_amp.spice").write_text(".subckt bgr_amp a\nXM1a d1 g1 cs cs pfet\n.ends bgr_amp\n")
    with pytest.raises(MeasureError, match="1 lines"):
        model.plant_copy(tmp_path / "cells", tmp_path / "plant")


@pytest.mark.parametrize("split", [0.1, -0.1])
def test_split_gain_in_both_signs(split):
    assert model.split_gain((0.0, 2.5e-4), (split, 2.5e-4 - 8e-4)) == pytest.approx(-0.08)


def test_split_gain_without_a_split_fails():
    with pytest.raises(MeasureError, match="too little"):
        model.split_gain((0.0, 2.5e-4), (0.002, 0.0))


def test_tran_residual(tmp_path):
    (tmp_path / "post.log").write_text("vr_mean_v = 0.5985\n")
    (tmp_path / "run.log").write_text("vref_static_a_v = 0.548\nvref_static_b_v = 0.652\n")
    split, residual = model.tran_residual(tmp_path)
    assert split == pytest.approx(-0.104) and residual == pytest.approx(-0.0015)


@pytest.mark.parametrize("gain", [6.5, -4.0])
def test_tap_gain_in_both_signs(gain):
    samples = [(str(index), sample(split, gain=gain)) for index, split in enumerate((60.0, -20.0, 5.0))]
    assert model.tap_gain(samples) == pytest.approx(gain)


def test_tap_gain_without_spread_fails():
    with pytest.raises(MeasureError, match="do not differ"):
        model.tap_gain([("1", sample(10.0)), ("2", sample(10.0))])


def test_deck_lines_must_match_as_often_as_expected():
    assert model.set_deck_lines("a\n.param duty=0.5\n", r"^\.param duty=0\.5$", ".param duty=0.45") == \
        "a\n.param duty=0.45\n"
    with pytest.raises(MeasureError, match="0 lines"):
        model.set_deck_lines("a\n", r"^\.param duty=0\.5$", ".param duty=0.45")
    with pytest.raises(MeasureError, match="2 lines .* not 1"):
        model.set_deck_lines(".param s=0\nx\n.param s=0\n", r"^\.param s=0$", ".param s=1")


@pytest.mark.parametrize("post, vref", [("vr_mean_v = 0.6061\nvref_v = 0.6060\n", 0.6060),
                                        ("note: not settled\nvr_mean_v = 0.6061\n", None)])
def test_tran_figures(tmp_path, post, vref):
    (tmp_path / "post.log").write_text(post)
    (tmp_path / "run.log").write_text("vref_static_a_v = 0.66\nvref_static_b_v = 0.54\n")
    figures = model.read_tran_figures(tmp_path)
    assert figures["vr_mean_v"] == 0.6061 and figures["vref_static_b_v"] == 0.54
    assert figures["vref_v"] == vref if vref else math.isnan(figures["vref_v"])


def test_tran_figures_without_vr_fail(tmp_path):
    (tmp_path / "post.log").write_text("vref_v = 0.6060\n")
    (tmp_path / "run.log").write_text("vref_static_a_v = 0.66\nvref_static_b_v = 0.54\n")
    with pytest.raises(MeasureError, match="no value for vr_mean_v"):
        model.read_tran_figures(tmp_path)


def write_drift_sample(folder, name, drift, offset, false_point=None, post=None):
    run = folder / "spec" / "drift" / f"tt_sample_{name}"
    run.mkdir(parents=True)
    for phase, sign in (("a", 1), ("b", -1)):
        vref = curve(model.DRIFT_TEMPS_C[::-1]) + sign * offset
        if false_point and phase == "b":
            vref[0] = false_point
        write_wrdata(run / f"drift_{phase}.txt", ("temp", "vref", "ptat", "bias_ok"), model.DRIFT_TEMPS_C[::-1],
                     vref, np.full(11, 0.05), np.full(11, 1.8))
    (run / "post.log").write_text(post if post is not None else f"drift_ppm = {drift}\n")


def test_drift_samples(tmp_path):
    write_drift_sample(tmp_path, "70002", 21.5, 0.01)
    write_drift_sample(tmp_path, "70001", 19.0, 0.02)
    write_drift_sample(tmp_path, "70003", 5.9e12, 0.06, false_point=-8.9e8)
    found = model.read_drift_samples(tmp_path)
    assert [(name, drift) for name, drift, _, _, _ in found] == [("70001", 19.0), ("70002", 21.5), ("70003", None)]
    assert found[0][3] == pytest.approx(curve(model.DRIFT_TEMPS_C))
    assert found[0][4] is None and found[1][4] is None
    assert found[2][4] == "phase B at 85 C gives -8.9e+08 V"


def test_drift_sample_refused_by_its_post(tmp_path):
    write_drift_sample(tmp_path, "70001", 19.0, 0.02)
    write_drift_sample(tmp_path, "70004", None, 0.01, post="vdd_v = 1.8\n")
    found = model.read_drift_samples(tmp_path)
    assert found[0][1] == 19.0 and found[0][4] is None
    assert found[1][1] is None and "gave no figure" in found[1][4]


def test_drift_samples_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no mismatch samples"):
        model.read_drift_samples(tmp_path)


# the model in Icarus

PARAMS = (ROOT / "tests" / "cases" / "logic_model.params").read_text()

def run_icarus(folder, params_text, *plusargs, bench="model/model_tb.sv"):
    (folder / "model.params").write_text(params_text)
    sources = [ROOT / "model/hoyden_gap.sv", ROOT / "rtl/chop_seq.sv", ROOT / bench]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp", *plusargs], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result, figures


def with_values(text=PARAMS, **values):
    lines = [line for line in text.splitlines() if line.split()[0] not in values]
    return "\n".join(lines + [f"{name} {value}" for name, value in values.items()]) + "\n"


def test_model_settles_to_the_static_mean(tmp_path):
    _, figures = run_icarus(tmp_path, with_values(phase_a_v=0.61, phase_b_v=0.59, chop_residual_v=2e-4),
                            "+vdd=1.8", "+temp=27")
    assert figures["model_vref_v"] == pytest.approx(0.6002, abs=2e-6)
    assert figures["model_bias_ok_us"] == pytest.approx(20.0, abs=0.01)


def test_model_temperature_and_supply_terms(tmp_path):
    text = with_values(phase_a_tc1=1e-5, phase_b_tc1=1e-5, phase_a_tc2=-2e-7, phase_b_tc2=-2e-7, supply_gain=0.01)
    _, figures = run_icarus(tmp_path, text, "+vdd=1.9", "+temp=85")
    assert figures["model_vref_v"] == pytest.approx(0.6 + 1e-5 * 58 - 2e-7 * 58 ** 2 + 0.01 * 0.1, abs=2e-6)


@pytest.mark.parametrize("duty, shift", [(0.6, 0.002), (0.4, -0.002)])
def test_model_duty_term(tmp_path, duty, shift):
    # phase A is chop high, which follows clk high, so a longer clk high pulls towards phase A
    _, figures = run_icarus(tmp_path, with_values(phase_a_v=0.61, phase_b_v=0.59), "+vdd=1.8", "+temp=27",
                            f"+duty={duty}")
    assert figures["model_vref_v"] == pytest.approx(0.6 + shift, abs=5e-6)


@pytest.mark.parametrize("phase_a, phase_b", [(0.65, 0.55), (0.55, 0.65)])
def test_model_split_gain(tmp_path, phase_a, phase_b):
    _, figures = run_icarus(tmp_path, with_values(phase_a_v=phase_a, phase_b_v=phase_b), "+vdd=1.8", "+temp=27",
                            "+split_gain=-0.08")
    assert figures["model_vref_v"] == pytest.approx(0.6 - 0.08 * 0.1 ** 2, abs=5e-6)


def test_model_ripple_through_both_poles(tmp_path):
    _, figures = run_icarus(tmp_path, with_values(phase_a_v=0.61, phase_b_v=0.59), "+vdd=1.8", "+temp=27")

    # steady state of a 20 mV square wave at 200 kHz through the two poles, from its odd harmonics
    order = np.arange(1, 400, 2)
    phase = np.linspace(0, 2 * np.pi, 2001)
    harmonics = 4 / np.pi * 0.01 / order * two_poles(200e3 * order, 2600.0, 7700.0)
    wave = np.imag(np.exp(1j * np.outer(phase, order)) @ harmonics)
    assert figures["model_ripple_uvpp"] == pytest.approx(np.ptp(wave) * 1e6, rel=0.01)


@pytest.mark.parametrize("text, message", [
    (PARAMS + "extra_name 1\n", "unknown parameter extra_name"),
    (with_values().replace("t_bias_s 20e-6\n", ""), "no value for t_bias_s"),
    (PARAMS.replace("filter_pole1_hz 2600", "filter_pole1_hz"), "no value in"),
    (with_values(vdd_on_v=0), "out of range"),
])
def test_model_refuses_bad_parameters(tmp_path, text, message):
    result, figures = run_icarus(tmp_path, text, "+vdd=1.8", "+temp=27")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "model_vref_v" not in figures


def test_model_without_parameter_file_fails(tmp_path):
    result, _ = run_icarus(tmp_path, PARAMS, "+vdd=1.8", "+temp=27")
    (tmp_path / "model.params").unlink()
    result = subprocess.run(["vvp", "-n", "bench.vvp", "+vdd=1.8", "+temp=27"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert "cannot open model.params" in result.stdout + result.stderr
    assert "model_vref_v" not in result.stdout


def test_model_with_the_rise_threshold_under_the_fall(tmp_path):
    _, figures = run_icarus(tmp_path, with_values(vdd_on_v=1.2, vdd_off_v=1.4), "+vdd=1.8", "+temp=27")
    assert figures["model_bias_ok_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["model_vref_v"] == pytest.approx(0.6, abs=2e-6)


def test_points_bench(tmp_path):
    text = with_values(phase_a_v=0.61, phase_b_v=0.59, phase_a_tc1=1e-5, phase_b_tc1=1e-5, phase_a_tc2=-2e-7,
                       phase_b_tc2=-2e-7, supply_gain=0.01, chop_residual_v=3e-4)
    (tmp_path / "points.txt").write_text("-10 1.8\n55 1.7\n")
    result, _ = run_icarus(tmp_path, text, "+points=points.txt", "+results=out.txt", bench="model/points_tb.sv")
    assert "points_tb: 2 points" in result.stdout
    rows = model.read_points(tmp_path / "out.txt")
    # the static mean, without the chopped residual
    assert rows[0][2] == pytest.approx(0.6 - 1e-5 * 37 - 2e-7 * 37 ** 2, abs=1e-9)
    assert rows[1][2] == pytest.approx(0.6 + 1e-5 * 28 - 2e-7 * 28 ** 2 - 0.001, abs=1e-9)


def test_points_bench_refuses_a_garbled_point(tmp_path):
    (tmp_path / "points.txt").write_text("-10 1.8\n55\n")
    result, _ = run_icarus(tmp_path, PARAMS, "+points=points.txt", "+results=out.txt", bench="model/points_tb.sv")
    assert result.returncode != 0 and "has 1 fields" in result.stdout + result.stderr


@pytest.mark.parametrize("column, shift", [(1, 0.27 * 0.01), (2, -5e-4), (7, 3e-4), (8, 1e-3)])
def test_yield_bench_terms(tmp_path, column, shift):
    row = [0.0] * 9
    row[column] = {1: 0.01, 2: -5e-4, 7: 3e-4, 8: 1e-3}[column]
    (tmp_path / "draws.txt").write_text(" ".join(f"{value:g}" for value in row) + "\n" + "0 " * 9 + "\n")
    result, _ = run_icarus(tmp_path, PARAMS, "+draws=draws.txt", "+results=results.txt", "+vdd=1.8",
                           bench="model/yield_tb.sv")
    assert "yield_tb: 2 draws" in result.stdout
    curves, duties = model.read_results(tmp_path / "results.txt", 2)
    # the bipolar term scales the PTAT share, 0.27 V in these parameters
    assert duties[0, 1] - duties[1, 1] == pytest.approx(shift, abs=1e-9)


def test_tap_term_follows_the_ctat_share(tmp_path):
    row = [0.0] * 9
    row[7] = 1e-3
    (tmp_path / "draws.txt").write_text(" ".join(f"{value:g}" for value in row) + "\n" + "0 " * 9 + "\n")
    run_icarus(tmp_path, PARAMS, "+draws=draws.txt", "+results=results.txt", "+vdd=1.8", bench="model/yield_tb.sv")
    curves, _ = model.read_results(tmp_path / "results.txt", 2)
    # CTAT share 0.6 - 0.27 T / 300.15 K, so 0.330 V at 27 C, 0.390 V at -40 C and 0.287 V at 85 C
    ctat = 0.6 - 0.27 * (model.DRIFT_TEMPS_C + 273.15) / 300.15
    assert curves[0] - curves[1] == pytest.approx(1e-3 * ctat / 0.33, abs=1e-9)


def test_yield_bench_refuses_a_short_draw(tmp_path):
    (tmp_path / "draws.txt").write_text("0 0 0 0 0 0 0 0\n")
    result, _ = run_icarus(tmp_path, PARAMS, "+draws=draws.txt", "+results=results.txt", "+vdd=1.8",
                           bench="model/yield_tb.sv")
    assert result.returncode != 0 and "not 9" in result.stdout + result.stderr
