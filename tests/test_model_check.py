"""Known-answer tests of the model check's hold fit and records"""
import importlib.util
import os
import shutil

import numpy as np
import pytest

from ferla import model

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "model_check.py")
spec = importlib.util.spec_from_file_location("model_check", SCRIPT)
model_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_check)

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_check")
FS = model.FULL_SCALE
TREAD, TSLOT, TADC = 3e-6, 2.1e-6, 1e-6


def log(folder, count):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"Circuit: synthetic\ntiming {TREAD:g} {TSLOT:g} {TADC:g} 2 {count}\n")


def hold_run(folder, reads, x_hold, x0_hold):
    """A hold bench's record: slot 1 unjudged, then one (X, X0) a slot at the column, with the
    transconductor inputs at gain*level + offset only around the instant the ADC opens."""
    t = np.linspace(0, TREAD + (len(reads) + 1) * TSLOT, 60001)
    cola = np.full(t.size, 2.1)
    colavg = np.full(t.size, 2.0)
    xin = np.full(t.size, -0.5)
    x0in = np.full(t.size, -0.5)
    for slot, (x, x0) in enumerate([(0.3 * FS, 0.3 * FS)] + list(reads)):
        start = TREAD + slot * TSLOT
        cola[(t >= start + 180e-9) & (t < start + 420e-9)] = 2.1 - x
        colavg[(t >= start - 40e-9) & (t < start + 420e-9)] = 2.0 - x0
        window = (t >= start + 1.7e-6) & (t < start + 1.9e-6)
        xin[window] = x_hold[0] * x + x_hold[1]
        x0in[window] = x0_hold[0] * x0 + x0_hold[1]
    np.savetxt(os.path.join(folder, "holds.txt"), np.column_stack([t, cola, colavg, xin, x0in]))
    log(folder, len(reads))


READS = [(0.0, 0.3 * FS), (0.5 * FS, 0.3 * FS), (FS, 0.3 * FS), (0.2 * FS, 0.1 * FS), (0.2 * FS, 0.6 * FS)]


@pytest.mark.parametrize("offset", [4.2e-3, -4.2e-3])
def test_hold_fit_recovers_gain_and_offset(offset):
    column = np.array([0.0, 0.4, 0.8, 0.16, 0.16])
    hold, residual = model_check.fit_hold(column, 0.97 * column + offset)
    assert hold.gain == pytest.approx(0.97, rel=1e-9)
    assert hold.offset == pytest.approx(offset, abs=1e-12)
    assert residual < 1e-12


def test_hold_fit_reports_the_worst_residual():
    # a bump d on the middle of three even levels leaves 2d/3 there and d/3 at the ends
    column = np.array([0.0, 0.4, 0.8])
    inputs = 0.97 * column + 4.2e-3 + np.array([0.0, 1.5e-3, 0.0])
    hold, residual = model_check.fit_hold(column, inputs)
    assert residual == pytest.approx(1.0e-3, rel=1e-6)
    assert hold.gain == pytest.approx(0.97, rel=1e-9)
    _, flipped = model_check.fit_hold(column[::-1], inputs[::-1])
    assert flipped == pytest.approx(1.0e-3, rel=1e-6)


def test_hold_fit_refuses_crossed_outputs():
    column = np.array([0.0, 0.4, 0.8, 0.16, 0.16])
    with pytest.raises(model_check.CheckError, match="falls"):
        model_check.fit_hold(column, -0.97 * column + 4.2e-3)


def test_hold_fit_needs_three_pairs_over_a_span():
    with pytest.raises(model_check.CheckError, match="three"):
        model_check.fit_hold([0.0, 0.4], [0.004, 0.392])
    with pytest.raises(model_check.CheckError, match="span"):
        model_check.fit_hold([0.24, 0.24, 0.25], [0.237, 0.237, 0.247])
    with pytest.raises(model_check.CheckError, match="nan"):
        model_check.fit_hold([0.0, 0.4, np.nan], [0.004, 0.392, 0.5])


def test_hold_record_is_read_at_the_adc_edge(tmp_path):
    hold_run(tmp_path, READS, (0.97, 4.2e-3), (0.985, -1.1e-3))
    reads = model_check.hold_reads(str(tmp_path))
    assert np.allclose(reads["x"], [x for x, _ in READS], atol=1e-9)
    assert np.allclose(reads["x0"], [x0 for _, x0 in READS], atol=1e-9)
    x_hold, _ = model_check.fit_hold(reads["x"], reads["xin"])
    x0_hold, _ = model_check.fit_hold(reads["x0"], reads["x0in"])
    assert (x_hold.gain, x_hold.offset) == pytest.approx((0.97, 4.2e-3), abs=1e-7)
    assert (x0_hold.gain, x0_hold.offset) == pytest.approx((0.985, -1.1e-3), abs=1e-7)


def test_hold_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model_check.CheckError, match="run.log"):
        model_check.hold_reads(str(tmp_path))
    log(tmp_path, 5)
    with pytest.raises(model_check.CheckError, match="missing"):
        model_check.hold_reads(str(tmp_path))
    with open(os.path.join(tmp_path, "holds.txt"), "w") as handle:
        handle.write("0 2.1 2.0 0.1\n1e-5 2.1 2.0 0.1\n")
    with pytest.raises(model_check.CheckError, match="columns"):
        model_check.hold_reads(str(tmp_path))


def test_hold_record_that_stopped_early_fails(tmp_path):
    hold_run(tmp_path, READS[:3], (0.97, 4.2e-3), (0.985, -1.1e-3))
    log(tmp_path, 5)
    with pytest.raises(model_check.CheckError, match="outside the record"):
        model_check.hold_reads(str(tmp_path))


def transfer_run(folder, rows):
    with open(os.path.join(folder, "transfer.csv"), "w") as handle:
        handle.write(",".join(model_check.TRANSFER_COLUMNS) + "\n")
        handle.writelines(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows)
    log(folder, len(rows))


def test_transfer_record_is_read_whole(tmp_path):
    rows = [(0.016, 0.24, 0.0201, 0.2437, 1.2801, 0.41), (0.04, 0.24, 0.0441, 0.2437, 1.3681, 0.22)]
    transfer_run(tmp_path, rows)
    reads = model_check.read_transfer(str(tmp_path))
    assert list(reads["xin_v"]) == [0.0201, 0.0441]
    assert list(reads["error_pct_fs"]) == [0.41, 0.22]


def test_adc_step_and_drift_before_the_switch_opens(tmp_path):
    # OUT ramps up 6 mV over the last 120 ns of each hold, and the sample lands 1.2 mV below it (-0.1% FS)
    t = np.linspace(0, TREAD + 3 * TSLOT, 60001)
    vadc = np.full(t.size, 1.8)
    for slot in range(3):
        opens = TREAD + slot * TSLOT + 820e-9 + TADC
        ramp = (t >= opens - 120e-9) & (t < opens)
        vadc[ramp] = 1.8 + 6e-3 * (t[ramp] - (opens - 120e-9)) / 120e-9
        vadc[(t >= opens) & (t < opens + 600e-9)] = 1.8 + 6e-3 - 1.2e-3
    constant = np.full(t.size, 1.0)
    np.savetxt(os.path.join(tmp_path, "transfer.txt"), np.column_stack([t, constant, constant, vadc, constant, constant]))
    log(tmp_path, 2)
    steps, drifts = model_check.sample_steps(str(tmp_path))
    os.remove(os.path.join(tmp_path, "transfer.txt"))
    with pytest.raises(model_check.CheckError, match="missing"):
        model_check.sample_steps(str(tmp_path))
    assert steps == pytest.approx([-0.1 + 20 / 120 * 0.5] * 2, abs=1e-3)
    assert drifts == pytest.approx([80 / 120 * 0.5] * 2, abs=1e-3)


def test_transfer_record_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(model_check.CheckError, match="did not finish"):
        model_check.read_transfer(str(tmp_path))
    log(tmp_path, 2)
    for name, match in (("transfer_garbled.csv", "unparsed line 3"), ("transfer_columns.csv", "columns")):
        shutil.copy(os.path.join(CASES, name), os.path.join(tmp_path, "transfer.csv"))
        with pytest.raises(model_check.CheckError, match=match):
            model_check.read_transfer(str(tmp_path))
    transfer_run(tmp_path, [(0.016, 0.24, 0.0201, 0.2437, 1.2801, 0.41)])
    log(tmp_path, 21)
    with pytest.raises(model_check.CheckError, match="1 reads, the deck judged 21"):
        model_check.read_transfer(str(tmp_path))


def test_model_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model_check.CheckError, match="missing"):
        model_check.read_model(str(tmp_path))
    shutil.copy(os.path.join(CASES, "model_garbled.json"), os.path.join(tmp_path, "model.json"))
    with pytest.raises(model_check.CheckError, match="garbled"):
        model_check.read_model(str(tmp_path))


def test_model_bench_without_its_figure_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "command_no_figure.log"), os.path.join(tmp_path, "command.log"))
    assert not model_check.model_finished(str(tmp_path))
    with pytest.raises(model_check.CheckError, match="0 agree_pct_fs"):
        model_check.held_agreement(str(tmp_path))


def test_hold_deck_needs_the_model_benchs_header_and_cells(tmp_path):
    with pytest.raises(model_check.CheckError, match="header.spice: missing"):
        model_check.hold_deck(str(tmp_path), "tt")
    for name in ("header.spice", "cells.spice"):
        with open(os.path.join(tmp_path, name), "w") as handle:
            handle.write("* synthetic\n")
    text = model_check.hold_deck(str(tmp_path), "tt")
    includes = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes[:2] == [os.path.join(tmp_path, "header.spice"), os.path.join(tmp_path, "cells.spice")]
    assert not any(path.endswith("ferla_column.spice") for path in includes)
    assert all(os.path.isfile(path) for path in includes[2:])
    assert text.count(".subckt ferla_column") == 1


def test_hold_run_is_reused_only_from_the_same_deck(tmp_path):
    for name in ("header.spice", "cells.spice"):
        with open(os.path.join(tmp_path, name), "w") as handle:
            handle.write("* synthetic\n")
    folder = os.path.join(tmp_path, "holds")
    os.makedirs(folder)
    hold_run(folder, READS, (0.97, 4.2e-3), (0.985, -1.1e-3))
    assert not model_check.holds_finished(folder, str(tmp_path), "tt")
    with open(os.path.join(folder, "holds.sp"), "w") as handle:
        handle.write(model_check.hold_deck(str(tmp_path), "tt"))
    assert model_check.holds_finished(folder, str(tmp_path), "tt")
    assert not model_check.holds_finished(folder, str(tmp_path), "ss_cold")


def ideal_part():
    cell = model.Cell(string=82.77e3)
    reference = model.Cell(string=82.77e3, copy=0.25)
    load = float(model.VFS / reference.current(model.VREF))
    return model.Part(corner="tt", temp=27.0, x_cell=cell, x0_cell=cell, reference=reference,
                      quad=model.Quad(beta=1e15), load=load, buffer=model.Buffer())


def test_comparison_goes_through_the_holds():
    # an ideal core reads (gX + offset)/(gX + offset + g0X0 + offset0) of the column levels
    part = ideal_part()
    part.x_hold = model.Hold(gain=0.98, offset=2.4e-3)
    part.x0_hold = model.Hold(gain=1.02, offset=-1.0e-3)
    x, x0 = np.array([0.6, 0.2]), np.array([0.6, 0.6])
    xin, x0in = 0.98 * x + 2.4e-3, 1.02 * x0 - 1.0e-3
    expected = (xin / (xin + x0in) - x / (x + x0)) * 100
    reads = {"x_v": x, "x0_v": x0, "error_pct_fs": np.array([0.0, 0.1])}
    transistors, modelled, difference = model_check.compare(part, reads)
    assert modelled == pytest.approx(expected, abs=1e-6)
    assert difference == pytest.approx(expected - np.array([0.0, 0.1]), abs=1e-6)
    assert abs(expected[0]) > 0.5


def test_worst_takes_the_largest_magnitude_in_either_order():
    values = np.array([0.1, -0.3, 0.2])
    assert model_check.worst(values)[1] == -0.3
    assert model_check.worst(values[::-1])[1] == -0.3


def test_record_keeps_the_other_corners(tmp_path):
    path = os.path.join(tmp_path, "model_check.md")
    text = model_check.INTRO + "\n## ff_hot, 3.6 V, 105 C\n\nold ff_hot\n\n## tt, 3.3 V, 27 C\n\nold tt\n"
    with open(path, "w") as handle:
        handle.write(text)
    found = model_check.sections(path)
    assert list(found) == ["ff_hot", "tt"]
    assert "old ff_hot" in found["ff_hot"]


def test_record_of_another_kind_is_refused(tmp_path):
    path = os.path.join(tmp_path, "model_check.md")
    with open(path, "w") as handle:
        handle.write("# Some other page\n\n## tt, 3.3 V, 27 C\n")
    with pytest.raises(model_check.CheckError, match="not a record"):
        model_check.sections(path)
