"""Datasheet curves from a small stand-in run with known answers."""
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from ferla import measure

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "scripts", "datasheet_plots.py")
CASES = os.path.join(HERE, "cases", "datasheet")
RUN = os.path.join(CASES, "run")
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PICTURES = ["transfer_error.png", "settling.png", "wake.png", "mismatch.png", "noise.png"]


def draw(run, outdir, samples=4):
    return subprocess.run([sys.executable, SCRIPT, run, str(outdir), "--samples", str(samples), "--name", "test run"],
                          capture_output=True, text=True)


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_every_picture_is_written(tmp_path):
    result = draw(RUN, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for name in PICTURES:
        size = os.path.getsize(tmp_path / "doc" / name)
        assert 0 < size < plots.MAX_BYTES


def test_mismatch_sigma_is_the_sample_sigma():
    mean, sigma, ideal = plots.mismatch_statistics(plots.mismatch_data(RUN, 4))
    assert mean == pytest.approx(50.5)
    assert sigma == pytest.approx((5 / 3) ** 0.5, rel=1e-9)
    assert ideal == pytest.approx(50.0)


def test_mismatch_needs_every_seed():
    with pytest.raises(measure.MeasureError, match="expected seeds 1 to 5"):
        plots.mismatch_data(RUN, 5)
    with pytest.raises(measure.MeasureError, match="expected seeds 1 to 3"):
        plots.mismatch_data(RUN, 3)


def test_settling_takes_the_slowest_read_in_either_order():
    traces = plots.settle_data(RUN, plots.Limits())

    # second read slowest at tt, first read slowest at ss_cold
    assert traces["tt"]["spent"] == pytest.approx(0.64e-6, rel=1e-6)
    assert traces["tt"]["edge"] == pytest.approx(8.02e-6)
    assert traces["tt"]["final"] == pytest.approx(1.4)
    assert traces["ss_cold"]["spent"] == pytest.approx(0.44e-6, rel=1e-6)
    assert traces["ss_cold"]["edge"] == pytest.approx(3.82e-6)
    assert traces["ss_cold"]["final"] == pytest.approx(2.0)


def test_wake_starts_at_the_en_edge():
    traces = plots.wake_data(RUN, plots.Limits())
    assert traces["ff_hot"]["spent"] == pytest.approx(1.35e-6, rel=1e-6)
    assert traces["ff_hot"]["edge"] == pytest.approx(25.72e-6)
    assert traces["ff_hot"]["t"][0] == pytest.approx(-0.5e-6)
    assert traces["ff_hot"]["t"][-1] == pytest.approx(8e-6)
    assert traces["ff_hot"]["final"] == pytest.approx(2.15)


def test_worst_picks_the_longest_in_both_orders():
    assert plots.worst([0.3, 0.9, 0.5]) == 1
    assert plots.worst([0.9, 0.3, 0.5]) == 0
    assert plots.worst([0.3, 0.5, 0.9]) == 2
    with pytest.raises(measure.MeasureError):
        plots.worst([])


def test_transfer_groups_by_nominal_x0():
    groups = plots.read_transfer(os.path.join(RUN, "spec", "transfer", "tt", "transfer.csv"))
    assert sorted(groups) == [10, 30, 60]
    assert groups[10][:, 0] == pytest.approx([2.0, 10.0, 40.0])
    assert groups[10][:, 1] == pytest.approx([1.0, 0.0, -0.5])
    assert groups[60][:, 1] == pytest.approx([0.0, 0.5, 0.0])


def test_transfer_refuses_an_error_column_out_of_step():
    with pytest.raises(measure.MeasureError, match="disagrees"):
        plots.read_transfer(os.path.join(CASES, "transfer_out_of_step.csv"))


def test_noise_density_and_its_rms():
    data = plots.noise_data(RUN)
    assert data["density"][0] == pytest.approx(1e-5)
    assert data["rms"] == pytest.approx(measure.rms_noise(data["freq"], data["density"], 1.0, 10e6))


@pytest.mark.parametrize("removed", [
    "spec/transfer/ss_cold/transfer.csv",
    "spec/settle/ff_hot/settle.txt",
    "spec/settle/tt/run.log",
    "spec/wake/tt/wake.txt",
    "spec/mismatch/tt_sample_3/post.log",
    "spec/noise/tt/noise.txt",
    "netlists/ferla_core.spice",
])
def test_a_missing_file_fails_and_writes_nothing(tmp_path, removed):
    run = copy_run(tmp_path)
    os.remove(run / removed)
    result = draw(str(run), tmp_path / "doc")
    assert result.returncode != 0
    assert "missing" in result.stderr or "no single ferla_core netlist" in result.stderr
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("case, target", [
    ("transfer_garbled.csv", "spec/transfer/tt/transfer.csv"),
    ("settle_garbled.txt", "spec/settle/ss_cold/settle.txt"),
    ("settle_garbled.txt", "spec/wake/ff_hot/wake.txt"),
    ("post_garbled.log", "spec/mismatch/tt_sample_2/post.log"),
])
def test_a_garbled_file_fails_and_writes_nothing(tmp_path, case, target):
    run = copy_run(tmp_path)
    shutil.copy(os.path.join(CASES, case), run / target)
    result = draw(str(run), tmp_path / "doc")
    assert result.returncode != 0
    assert "garbled" in result.stderr or "unparsed" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_a_missing_corner_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "wake" / "ss_cold")
    result = draw(str(run), tmp_path / "doc")
    assert result.returncode != 0
    assert "wake" in result.stderr and "ss_cold: missing" in result.stderr


def test_an_unsettled_window_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.copy(os.path.join(CASES, "settle_ramp.txt"), run / "spec" / "settle" / "tt" / "settle.txt")
    result = draw(str(run), tmp_path / "doc")
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_a_sigma_needs_two_seeds():
    with pytest.raises(measure.MeasureError, match="two samples"):
        plots.mismatch_data(RUN, 1)
