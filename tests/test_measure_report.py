"""The make typ summary."""
import subprocess
import sys

import pytest


def report(*arguments):
    result = subprocess.run([sys.executable, "-m", "measure.report", "typ", *map(str, arguments)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_typ_lists_each_figure_with_its_netlist(cases):
    returncode, stdout, _ = report(cases / "typ.tran.log", cases / "typ.startup.log")
    assert returncode == 0
    lines = stdout.splitlines()
    assert any(line.startswith("Vref, chopping") and "0.60041" in line and line.endswith("schematic") for line in lines)
    assert any("tramp=0.0001" in line and "338.87" in line for line in lines)
    assert sum("Start-up settling" in line for line in lines) == 2
    assert any(line.startswith("ready") and "tramp=0.0001" in line and "1407.5" in line for line in lines)
    assert any(line.startswith("chop's first fall") and "tramp=1e-06" in line and "140.01" in line for line in lines)


def test_typ_needed_figure_printed_twice_fails(cases, tmp_path):
    twice = tmp_path / "tran.log"
    twice.write_text((cases / "typ.tran.log").read_text().replace("idd_ua=21.085", "idd_ua=21.085..21.09"))
    returncode, stdout, stderr = report(twice, cases / "typ.startup.log")
    assert returncode == 1 and stdout == "" and "more than once" in stderr


def test_typ_missing_log(cases, tmp_path):
    returncode, stdout, stderr = report(cases / "typ.tran.log", tmp_path / "none.log")
    assert returncode == 1 and stdout == "" and "no such file" in stderr


@pytest.mark.parametrize("text, garbled", [("idd_ua=21.085", "idd_ua=2x1"),
                                           ("0.60016..0.60018", "0.60016..x")])
def test_typ_garbled_figure(cases, tmp_path, text, garbled):
    log = tmp_path / "tran.log"
    log.write_text((cases / "typ.tran.log").read_text().replace(text, garbled))
    returncode, stdout, stderr = report(log, cases / "typ.startup.log")
    assert returncode == 1 and stdout == "" and "unreadable" in stderr


def test_typ_without_netlist_line(cases, tmp_path):
    cut = tmp_path / "startup.log"
    cut.write_text("".join(line + "\n" for line in (cases / "typ.startup.log").read_text().splitlines()[:2]))
    returncode, _, stderr = report(cases / "typ.tran.log", cut)
    assert returncode == 1 and "netlist" in stderr


def test_typ_on_the_drawn_core_is_tagged_extracted(cases, tmp_path):
    line = "Not a sign-off. Schematic of bgr_amp, bgr_startup and 5 more; runs in build/x/spec"
    drawn = "Not a sign-off. Schematic of bgr_startup, bgr_clkgen, bgr_filter, bgr_mirror; runs in build/x/spec"
    for name in ("typ.tran.log", "typ.startup.log"):
        (tmp_path / name).write_text((cases / name).read_text().replace(
            next(text for text in (cases / name).read_text().splitlines() if text.startswith("Not a sign-off")), drawn))
    returncode, stdout, _ = report(tmp_path / "typ.tran.log", tmp_path / "typ.startup.log")
    assert returncode == 0
    assert all(row.endswith("extracted") for row in stdout.splitlines()[1:])
    assert line.split(";")[0] in (cases / "typ.tran.log").read_text()


def test_typ_cut_cell_list_without_netlists_fails(cases, tmp_path):
    hidden = "Not a sign-off. Schematic of bgr_startup, bgr_clkgen and 3 more; runs in build/none/spec"
    for name in ("typ.tran.log", "typ.startup.log"):
        text = (cases / name).read_text()
        old = next(line for line in text.splitlines() if line.startswith("Not a sign-off"))
        (tmp_path / name).write_text(text.replace(old, hidden))
    returncode, stdout, stderr = report(tmp_path / "typ.tran.log", tmp_path / "typ.startup.log")
    assert returncode == 1 and stdout == "" and "missing" in stderr


def test_core_lists_vref_drift_ripple_and_current(tmp_path):
    log = tmp_path / "core.log"
    log.write_text(
        "op tt: vref_a_v=0.60014, vref_b_v=0.60014, vref_split_mv=0, vref_v=0.60014\n"
        "drift tt: vdd_v=1.8, drift_ppm=20.822, drift_a_ppm=20.822, drift_b_ppm=20.822\n"
        "tran tt: vref_static_v=0.60016, idd_ua=21.085, vref_v=0.6004, ripple_uvpp=0.17037\n"
        "Not a sign-off. Schematic of bgr_startup, bgr_clkgen, bgr_filter, bgr_mirror; runs in build/core/spec\n")
    result = subprocess.run([sys.executable, "-m", "measure.report", "core", str(log)], capture_output=True, text=True)
    assert result.returncode == 0
    rows = result.stdout.splitlines()[1:]
    assert [row.split()[-1] for row in rows] == ["extracted"] * 5
    assert any("20.822" in row and "ppm/C" in row for row in rows)
    assert [row.split()[-3] for row in rows if row.startswith("Vref")] == ["0.60014", "0.6004"]


def test_core_missing_figure_fails(tmp_path):
    log = tmp_path / "core.log"
    log.write_text("op tt: vref_v=0.60014\n"
                   "Not a sign-off. Schematic of bgr_startup; runs in build/core/spec\n")
    result = subprocess.run([sys.executable, "-m", "measure.report", "core", str(log)], capture_output=True, text=True)
    assert result.returncode == 1 and "no drift_ppm" in result.stderr
