"""The device-group copies and the statistics of design/sigma_contributions.py."""
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design"))
import sigma_contributions as contributions  # noqa: E402


def kit_lines(path):
    return [line for line in path.read_text().splitlines() if contributions.KIT_DEVICE.match(line)]


def test_group_copy_silences_every_other_device(tmp_path):
    kept = contributions.group_cells(tmp_path, contributions.GROUPS["R0"])
    assert kept == 1
    resistors = kit_lines(tmp_path / "bgr_res.spice")
    loud = [line for line in resistors if not line.endswith(contributions.SILENT)]
    assert [line.split()[0] for line in loud] == ["XR0_01"]
    for cell in ("bgr_mirror", "bgr_amp", "bgr_bjt", "bgr_clkgen"):
        assert all(line.endswith(contributions.SILENT) for line in kit_lines(tmp_path / f"{cell}.spice"))


def test_rest_is_the_complement_of_the_groups(tmp_path):
    contributions.group_cells(tmp_path, [], rest=True)
    mirror = kit_lines(tmp_path / "bgr_mirror.spice")
    loud = {line.split()[0] for line in mirror if not line.endswith(contributions.SILENT)}
    assert loud == {"XSA1", "XSB1", "XSA2", "XSB2"}
    assert not any(line.endswith(contributions.SILENT) for line in kit_lines(tmp_path / "bgr_startup.spice"))


def sample_runs(folder, values, text="vref_v = {:.9f}\n"):
    for index, value in enumerate(values, start=1):
        run = folder / "spec/op" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text.format(value))


def test_read_group_takes_each_samples_figure(tmp_path):
    sample_runs(tmp_path, [0.601, 0.599, 0.6005])
    values = contributions.read_group("test", tmp_path, 3)
    assert values == {"tt_sample_1": 0.601, "tt_sample_2": 0.599, "tt_sample_3": 0.6005}


@pytest.mark.parametrize("samples, text", [(4, "vref_v = {:.9f}\n"), (3, "vref_a_v = {:.9f}\n"),
                                           (3, "vref_v = {:.4f}x\n")])
def test_read_group_fails_on_a_missing_or_garbled_run(tmp_path, samples, text):
    sample_runs(tmp_path, [0.601, 0.599, 0.6005], text)
    with pytest.raises(SystemExit):
        contributions.read_group("test", tmp_path, samples)


def test_summary_of_two_independent_groups():
    rng = np.random.default_rng(3)
    first, second = 1e-3 * rng.standard_normal(400), 2e-3 * rng.standard_normal(400)
    keys = [f"tt_sample_{index}" for index in range(400)]
    table = {"small": dict(zip(keys, 0.6 + first)), "large": dict(zip(keys, 0.6 + second))}
    every = dict(zip(keys, 0.6 + first + second))
    sigma, total, root_sum, residual = contributions.summarize(table, every)
    assert sigma["small"] == pytest.approx(1.0, rel=0.1)
    assert sigma["large"] == pytest.approx(2.0, rel=0.1)
    assert root_sum == pytest.approx(total, rel=0.05)
    assert residual < 1e-9


def test_summary_refuses_other_samples():
    table = {"group": {"tt_sample_1": 0.6, "tt_sample_2": 0.601}}
    every = {"tt_sample_1": 0.6, "tt_sample_3": 0.601}
    with pytest.raises(SystemExit):
        contributions.summarize(table, every)
