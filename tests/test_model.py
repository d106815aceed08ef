"""The model's parameter extraction, its comparison and the model itself on known inputs."""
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


def test_fit_phase_needs_four_temperatures():
    with pytest.raises(MeasureError, match="fewer than 4"):
        model.fit_phase([-40, 27, 85], [0.6, 0.6, 0.6], 27.0)


def write_static(path, split=0.004, dead=None, other_supply=1.98):
    lines = [STATIC_HEADER]
    for phase, sign in (("a", 1), ("b", -1)):
        for temp in TEMPS:
            vb = 0.69 - 2e-3 * (temp - 27)
            drop = 0.054 * (temp + 273.15) / 300.15
            vx = vb - (0.002 if (phase, temp) == dead else drop)
            lines.append(f"{phase} {temp:g} 1.8 {curve(temp) + sign * split / 2:.9f} {vb:.9f} {vx:.9f} 1.8")
    for phase, sign in (("a", 1), ("b", -1)):
        lines.append(f"{phase} 27 {other_supply:g} {0.6 + sign * split / 2 + 1e-4 * (other_supply - 1.8):.9f} "
                     f"0.69 {0.69 - 0.054:.9f} {other_supply:g}")
    path.write_text("\n".join(lines) + "\n")


def test_static_parameters(tmp_path):
    write_static(tmp_path / "static.txt")
    points = model.read_static(tmp_path / "static.txt")
    model.check_live(points, tmp_path)
    params, notes = model.static_parameters(points, 27.0, 1.8)
    assert params["phase_a_v"] == pytest.approx(0.602, abs=1e-8)
    assert params["phase_b_v"] == pytest.approx(0.598, abs=1e-8)
    assert params["phase_a_tc1"] == pytest.approx(2e-6, rel=1e-4)
    assert params["phase_b_tc2"] == pytest.approx(-3e-7, rel=1e-4)
    assert params["supply_gain"] == pytest.approx(1e-4, rel=1e-3)
    # share = vref * drop / (drop + vb / 10) at 27 C
    assert params["ptat_v"] == pytest.approx(0.6 * 0.054 / (0.054 + 0.069), rel=2e-3)
    assert notes["fit_error_mv"] < 1e-5


def test_supply_term_below_the_corner(tmp_path):
    write_static(tmp_path / "static.txt", other_supply=1.62)
    params, _ = model.static_parameters(model.read_static(tmp_path / "static.txt"), 27.0, 1.8)
    assert params["supply_gain"] == pytest.approx(1e-4, rel=1e-3)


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


def test_rise_threshold_held_at_the_fall(tmp_path):
    write_startup(tmp_path, slow_rise=105e-6, fall_below=1.5)
    values = model.startup_parameters(tmp_path / "startup_fast.txt", tmp_path / "startup_slow.txt")
    assert values["vdd_on_v"] == values["vdd_off_v"] == pytest.approx(1.5, abs=0.003)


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


def bench_folder(folder):
    for name in ("static", "chop", "startup", "model"):
        (folder / name).mkdir()
    write_static(folder / "static" / "static.txt")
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
    params = model.read_params(tmp_path / "model" / "model.params")
    assert params["phase_a_v"] - params["phase_b_v"] == pytest.approx(0.004, abs=1e-8)
    assert params["filter_pole2_hz"] == pytest.approx(9200.0, rel=1e-5)
    assert (tmp_path / "model" / "model.params").read_text().startswith("# generated by measure.model")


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

@pytest.mark.parametrize("model_vref, tran_vref", [(0.6013, 0.6003), (0.6003, 0.6013)])
def test_compare_in_both_orders(tmp_path, model_vref, tran_vref):
    (tmp_path / "model").mkdir()
    (tmp_path / "tran").mkdir()
    (tmp_path / "model" / "run.log").write_text(f"model_vref_v = {model_vref}\nmodel_ripple_uvpp = 0.5\n")
    (tmp_path / "tran" / "post.log").write_text(f"vref_v = {tran_vref}\nripple_uvpp = 0.3\n")
    code, figures, stderr = run_model("compare", "--dir", str(tmp_path))
    assert code == 0, stderr
    assert figures["vref_error_mv"] == pytest.approx(1.0)
    assert figures["model_vref_v"] == model_vref and figures["tran_vref_v"] == tran_vref


def test_compare_without_tran_fails(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "run.log").write_text("model_vref_v = 0.6\nmodel_ripple_uvpp = 0.5\n")
    code, figures, stderr = run_model("compare", "--dir", str(tmp_path))
    assert code != 0 and figures == {} and "no such file" in stderr


# mismatch samples

def mismatch_log(folder, bias_b=1.8):
    lines = ["vref_a_v = 0.62", "vref_b_v = 0.58", "bias_ok_a_v = 1.8", f"bias_ok_b_v = {bias_b}", "vdd_v = 1.8"]
    for phase in ("a", "b"):
        lines += [f"leg_a_{phase}_a = 3.0e-06", f"leg_b_{phase}_a = 3.2e-06", f"leg_r_{phase}_a = 3.13e-06"]
    for resistor, count in model.RESISTOR_UNITS.items():
        ohms = {"r1a": 40200, "r1b": 39800, "r0": 40000, "r3": 39000}[resistor]
        lines += [f"{resistor}_{unit:02d}_ohm = {ohms}" for unit in range(1, count + 1)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_mismatch_sample(tmp_path):
    mismatch_log(tmp_path)
    code, figures, stderr = run_model("mismatch", "--dir", str(tmp_path))
    assert code == 0, stderr
    assert figures["vref_v"] == pytest.approx(0.6)
    assert figures["split_mv"] == pytest.approx(40.0)
    assert figures["mirror_ratio"] == pytest.approx(3.13 / 3.1, rel=1e-5)
    assert figures["r3_r0_ratio"] == pytest.approx(5 * 39000 / 40000, rel=1e-5)
    assert figures["r3_r1_ratio"] == pytest.approx(5 * 39000 / (10 * 40000), rel=1e-5)
    assert figures["r1a_r1b_ratio"] == pytest.approx(40200 / 39800, rel=1e-5)


def test_mismatch_sample_with_bias_low_fails(tmp_path):
    mismatch_log(tmp_path, bias_b=0.1)
    code, figures, stderr = run_model("mismatch", "--dir", str(tmp_path))
    assert code != 0 and figures == {} and "phase B" in stderr


def test_sample_errors_against_the_mean():
    samples = [(str(index), {"vref_v": 0.6, "split_mv": split, "mirror_ratio": mirror, "r3_r0_ratio": 4.87,
                             "r3_r1_ratio": 0.487, "r1a_r1b_ratio": ratio})
               for index, (split, mirror, ratio) in enumerate([(10.0, 1.001, 1.002), (-30.0, 0.999, 0.998)])]
    errors, measured = model.sample_errors(samples)
    assert errors["offset_split_v"] == pytest.approx([0.010, -0.030])
    assert errors["mirror_error"] == pytest.approx([0.001, -0.001])
    assert errors["r3_r0_error"] == pytest.approx([0.0, 0.0])
    # (R1a - R1b) / R1 = 2 (k - 1) / (k + 1) for R1a / R1b = k
    assert errors["r1a_r1b_error"] == pytest.approx([2 * 0.002 / 2.002, -2 * 0.002 / 1.998])


def test_no_mismatch_samples_fails(tmp_path):
    with pytest.raises(MeasureError, match="no mismatch samples"):
        model.read_samples(tmp_path)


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
    (with_values(vdd_on_v=1.2), "out of range"),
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
