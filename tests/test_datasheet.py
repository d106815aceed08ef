"""The datasheet's readers, integrals and table rows."""
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc" / "datasheet"))

import plots  # noqa: E402
import sources  # noqa: E402
import tables  # noqa: E402
from sources import SourceError  # noqa: E402


# design results

def test_mismatch_samples():
    samples, statistics = sources.mismatch_samples(CASES / "mc_good.txt")
    assert [row["sample"] for row in samples] == [70001, 70002, 70003, 70004]
    assert samples[1]["chopped"] is None and samples[3]["mean"] == pytest.approx(0.6005)
    assert statistics["mean"]["sigma_mv"] == pytest.approx(0.854)
    assert statistics["split"] == {"rms_mv": 46.90, "largest_mv": 80.0}


@pytest.mark.parametrize("case, text", [
    ("mc_ragged.txt", "not a sample row"),
    ("mc_statistics_off.txt", "does not match its statistics"),
    ("no_such_file.txt", "no such file"),
])
def test_mismatch_samples_refused(case, text):
    with pytest.raises(SourceError, match=text):
        sources.mismatch_samples(CASES / case)


def test_delay_cell():
    corners = sources.delay_cell(CASES / "delay_cell_good.txt")
    assert list(corners) == ["ss_cold", "ff_hot"]
    assert corners["ss_cold"]["iptat"] == pytest.approx(0.9e-6)
    assert corners["ff_hot"]["static_high_na"] == 40.0
    with pytest.raises(SourceError, match="not finite"):
        sources.delay_cell(CASES / "delay_cell_nan.txt")
    with pytest.raises(SourceError, match="no such file"):
        sources.delay_cell(CASES / "no_such_file.txt")


def test_duty_sensitivity_refused():
    with pytest.raises(SourceError, match="no sensitivity line"):
        sources.duty_sensitivity(CASES / "duty_no_sensitivity.txt")


def test_pending_needs_a_reason():
    with pytest.raises(SourceError, match=":2: a key without a reason"):
        sources.pending(CASES / "pending_no_reason.txt")


def test_signoff_inputs_refused(tmp_path):
    with pytest.raises(SourceError, match="unexpected columns"):
        sources.signoff_values(CASES / "values_bad_header.csv")
    with pytest.raises(SourceError, match="run make signoff first"):
        sources.signoff_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "figures": {}')
    with pytest.raises(SourceError):
        sources.signoff_report(tmp_path / "report.json")


# noise

def test_noise_devices_add_up():
    totals = sources.noise_totals(CASES / "noise_totals_good.txt")
    devices = sources.noise_devices(totals)
    assert len(devices) == 4
    groups = plots.noise_groups(devices, totals)
    assert groups["bgr_amp"]["uv_rms"] == pytest.approx(3.0)
    assert groups["bgr_amp"]["flicker_uv_rms"] == pytest.approx(2.9)
    assert groups["bgr_filter (res_xhigh_po)"]["uv_rms"] == pytest.approx(math.sqrt(8))


def test_noise_totals_refused():
    with pytest.raises(SourceError, match="adds up to"):
        sources.noise_devices(sources.noise_totals(CASES / "noise_totals_off.txt"))
    with pytest.raises(SourceError, match="not a number"):
        sources.noise_totals(CASES / "noise_totals_garbled.txt")


def test_silent_poly_resistor_refused():
    totals = sources.noise_totals(CASES / "noise_totals_good.txt")
    devices = sources.noise_devices(totals)
    devices["onoise_total_rnx1"] = 0.0
    with pytest.raises(SourceError, match="res_xhigh_po.*make no noise"):
        plots.noise_groups(devices, totals)


def test_band_rms_of_white_and_sloped_noise():
    frequency = np.logspace(-1, 7, 161)
    white = np.full_like(frequency, 100e-9)
    assert plots.band_rms(frequency, white, 10.0, 1e4) == pytest.approx(100e-9 * math.sqrt(1e4 - 10), rel=1e-3)
    # flicker: density^2 = K/f integrates to K ln(high/low)
    flicker = np.sqrt(1e-12 / frequency)
    assert plots.band_rms(frequency, flicker, 0.1, 10.0) == pytest.approx(math.sqrt(1e-12 * math.log(100)), rel=1e-4)
    # band edges between the points
    assert plots.band_rms(frequency, white, 15.0, 1500.0) == pytest.approx(100e-9 * math.sqrt(1485), rel=1e-4)
    with pytest.raises(SourceError, match="does not cover"):
        plots.band_rms(frequency, white, 0.01, 10.0)


# delay cell

def test_follower_creep_matches_closed_form():
    # I = I0 exp(V / nVT): after the slew, 1/I(t) = 1/Is + t/(C nVT)
    slope, base, capacitance, starving = 0.03, 1e-12, 30e-15, 1e-6
    vgs = np.linspace(0.1, 0.8, 300)
    current = base * np.exp(vgs / slope)
    start = slope * math.log(starving / base)
    for time in (200e-9, 2.48e-6):
        expected = slope * math.log(1 / (1 / starving + time / (capacitance * slope)) / base)
        assert tables.level_after(current, vgs, capacitance, starving, start, time) == pytest.approx(expected, abs=1e-3)


def test_follower_slew_comes_first():
    slope, base, capacitance, starving = 0.03, 1e-12, 30e-15, 1e-6
    vgs = np.linspace(0.1, 0.8, 300)
    current = base * np.exp(vgs / slope)
    limit = slope * math.log(starving / base)
    # above the starving Vgs the node slews at Is / C, 33 mV/ns here
    level = tables.level_after(current, vgs, capacitance, starving, limit + 0.3, 4e-9)
    assert level == pytest.approx(limit + 0.3 - 4e-9 * starving / capacitance, abs=1e-3)


def test_follower_table(monkeypatch):
    table, vdd, capacitance = tables.follower_table(CASES / "runs")
    assert vdd == 1.62 and capacitance == pytest.approx(30e-15)
    assert list(table["vsg_p_regular"]) == [0.75, 0.86, 0.97]
    with pytest.raises(SourceError, match="has 6 fields"):
        tables.follower_table(CASES / "garbled")
    with pytest.raises(SourceError, match="left no data"):
        tables.follower_table(CASES / "no_such_runs")


def test_follower_deck_sizes_are_the_cells():
    cell = (ROOT / "cells" / "bgr_delay.spice").read_text()
    deck = (ROOT / "doc" / "datasheet" / "follower.sp").read_text()
    for device, model in (("xmnf", "nfet_01v8_lvt"), ("xmpf", "pfet_01v8_lvt")):
        size = re.search(rf"^{device} .*sky130_fd_pr__{model} (w=\S+ l=\S+)", cell, re.MULTILINE).group(1)
        assert re.search(rf"sky130_fd_pr__{model} {size} ", deck), f"{device} is {size} in the cell"


def test_noise_deck_covers_every_filter_unit():
    cell = (ROOT / "cells" / "bgr_filter.spice").read_text()
    deck = (ROOT / "design" / "noise.sp").read_text()
    units = re.findall(r"^X\w+ (\S+) (\S+) vss sky130_fd_pr__res_xhigh_po (w=\S+ l=\S+)", cell, re.MULTILINE)
    assert units and all(size == "w=0.69 l=95" for _, _, size in units)
    assert "(95-0.0592)/(0.69-0.056" in deck
    ports = {"in": "xdut.vr", "out": "vref"}
    expected = {tuple(ports.get(node, f"xdut.xfilter.{node}") for node in (top, bottom)) for top, bottom, _ in units}
    injected = set(re.findall(r"^Gnx\d+ (\S+) (\S+) nx\d+ 0", deck, re.MULTILINE))
    assert injected == expected


# tables

def row(name, **limit):
    return {"name": name, "about": name, "figure": f"bench.{name}_x", **limit}


def report(figures, items, notes=()):
    return {"verdict": "FAIL", "figures": {f"spec.{key}": value for key, value in figures.items()},
            "checks": {"spec": {"items": items, "notes": list(notes)}}, "inputs": {}}


def test_limit_text():
    assert tables.limit_text({"min": 0.588, "max": 0.612}, "V", 1) == "0.588 to 0.612 V"
    assert tables.limit_text({"min": 20, "max": 20}, "", 1) == "exactly 20"
    assert tables.limit_text({"max": 0.003}, "mV", 1e3) == "at most 3 mV"
    assert tables.limit_text({"min": 40}, "dB", 1) == "at least 40 dB"


def test_performance_pending_met_and_missing(tmp_path):
    rows = [row("met_row", max=60, unit="ppm/C"), row("pending_row", max=2), row("lost_row", max=500)]
    sign_off = report({"met_row": 22.6},
                      [{"name": "met_row", "status": "pass", "text": "22.6"},
                       {"name": "pending_row", "status": "fail", "text": "no bench", "pending": "not built"},
                       {"name": "lost_row", "status": "fail",
                        "text": "1 of 30 runs gave no value (only: a, b); see build/x/run.log"}])
    values = {"met_row": [("tt", 20.8, "ppm/C", "schematic"), ("ff_hot", 22.6, "ppm/C", "schematic")]}
    problems = tables.Problems()
    text = tables.performance(sign_off, values, rows, {"bandgap:spec:pending_row": "not built"}, problems, tmp_path)
    lines = text.splitlines()
    assert "| 22.6 ppm/C | ff_hot |" in lines[2] and lines[2].endswith("| met |")
    assert lines[3].endswith("| pending: not built |")
    assert "no figure (lost_row: 1 of 30 runs gave no value)" in lines[4]
    assert problems == ["lost_row: 1 of 30 runs gave no value"]


@pytest.mark.parametrize("order", [1, -1])
def test_performance_names_the_corner_of_the_worst(tmp_path, order):
    entries = [("ss_cold", 48.5, "dB", "schematic"), ("tt", 79.8, "dB", "schematic")][::order]
    sign_off = report({"psrr": 48.5}, [{"name": "psrr", "status": "pass", "text": ""}])
    text = tables.performance(sign_off, {"psrr": entries}, [row("psrr", min=40, unit="dB")], {}, tables.Problems(),
                              tmp_path)
    assert "| 48.5 dB | ss_cold |" in text


def test_stretch_row_status(tmp_path):
    sign_off = report({"sigma_stretch": 0.00153}, [],
                      ["stretch row sigma_stretch, missed on the schematic: 0.00153 V"])
    problems = tables.Problems()
    text = tables.performance(sign_off, {}, [row("sigma_stretch", max=0.0015, unit="V", stretch=True)], {}, problems,
                              tmp_path)
    assert "| 1.53 mV |" in text and text.endswith("| missed (stretch) |") and not problems


def test_missed_row_is_a_problem(tmp_path):
    sign_off = report({"gap": 4.1}, [{"name": "gap", "status": "fail", "text": "4.1 ns (at least 5) at ff_hot"}])
    problems = tables.Problems()
    text = tables.performance(sign_off, {"gap": [("ff_hot", 4.1, "ns", "schematic")]}, [row("gap", min=5, unit="ns")],
                              {}, problems, tmp_path)
    assert text.endswith("| missed (gap: 4.1 ns (at least 5) at ff_hot) |") and len(problems) == 1


def test_curves_missing_plot_is_a_problem(tmp_path):
    problems = tables.Problems()
    tables.curves({}, tmp_path, problems)
    assert any("vref_temperature" in problem for problem in problems)


def test_fill_replaces_between_markers_only():
    begin, end = tables.marker("runs")
    text = f"head\n{begin}\nold\n{end}\ntail\n"
    assert tables.fill(text, {"runs": "new"}) == f"head\n{begin}\nnew\n{end}\ntail\n"
    with pytest.raises(SourceError, match="one pair of markers for layout"):
        tables.fill(text, {"layout": "x"})


def test_missing_data_names_the_runs_reason(tmp_path):
    (tmp_path / "startup.log").write_text(
        "startup tt tramp=1e-06: ngspice had not finished after 30 minutes; see run.log\n"
        "row startup, not measured: 2 of 2 runs gave no value\n")
    folder = tmp_path / "startup/spec/startup/tt_tramp_1e-06"
    folder.mkdir(parents=True)
    with pytest.raises(SourceError, match=r"left no startup.txt at tt_tramp_1e-06 \(ngspice had not finished"):
        sources.data_file(tmp_path, "startup", folder, "startup.txt")


def test_run_record_refused(tmp_path):
    with pytest.raises(SourceError, match="no record of run drift"):
        sources.run_record(tmp_path, "drift")
    (tmp_path / "drift.json").write_text(json.dumps({"command": "signoff sim", "exit": 0}))
    with pytest.raises(SourceError, match="no cpu_s"):
        sources.run_record(tmp_path, "drift")


def test_chop_window_is_the_tran_benchs():
    config = (ROOT / "signoff" / "bandgap.toml").read_text()
    post = re.search(r'^post = "python3 -m measure.post tran (.*)"$', config, re.MULTILINE).group(1).split()
    assert float(post[post.index("--period") + 1]) == plots.CHOP_PERIOD
    assert float(post[post.index("--settle") + 1]) == plots.CHOP_SETTLE_PERIODS
