"""Tests of the column model and its fit"""
import dataclasses
import os

import numpy as np
import pytest
from scipy import optimize

from ferla import measure, model, model_bench

FS = model.FULL_SCALE
STRING = 82.77e3


def ideal_part(beta=1e15):
    cell = model.Cell(string=STRING)
    reference = model.Cell(string=STRING, copy=0.25)
    load = model.VFS / reference.current(model.VREF)
    return model.Part(corner="tt", temp=27.0, x_cell=cell, x0_cell=cell, reference=reference,
                      quad=model.Quad(beta=beta), load=float(load), buffer=model.Buffer())


def known_part():
    return model.Part(corner="tt", temp=27.0,
                      x_cell=model.Cell(string=STRING, copy=0.995, offset=0.4e-3),
                      x0_cell=model.Cell(string=STRING * 1.002, copy=1.003, offset=-0.3e-3),
                      reference=model.Cell(string=STRING * 0.999, copy=0.251, offset=1.5e-3),
                      quad=model.Quad(beta=340.0), load=6.001 * STRING,
                      buffer=model.Buffer(offset=0.3e-3, feedback=-2e-5))


def records_of(part):
    """The block benches' records that the part would give."""
    volts = np.arange(0.8, 0.0159, -0.016)
    base = 1.0 / (part.quad.beta + 1.0)
    off = base * part.iref()

    def sweep(x, x0, vref=model.VREF):
        probe = dataclasses.replace(part, vref=vref)
        top = part.x_cell.current(x) + part.x0_cell.current(x0) + base * probe.iref()
        out = probe.output(x, x0)
        summing = model.VOREF + part.buffer.offset + part.buffer.feedback * (out - model.VOREF)
        return {"v": np.broadcast_to(x if np.ndim(x) else x0, np.shape(top)).copy(), "top": top, "out": out,
                "sum": summing, "voref": np.full(np.shape(top), model.VOREF)}

    gm_x = sweep(volts, np.full(volts.shape, -0.08))
    gm_x0 = sweep(np.full(volts.shape, -0.08), volts)
    gm_x0["v"] = volts
    ref = {key: np.array([sweep(0.8, -0.08, vref)[key] for vref in (0.8, 0.7)]).ravel()
           for key in ("top", "out", "sum", "voref")}
    ref["v"] = np.array([0.8, 0.7])
    strings = {"x_cell": part.x_cell.string, "x0_cell": part.x0_cell.string,
               "reference": part.reference.string, "load": part.load}
    return strings, off, gm_x, gm_x0, ref


def test_ideal_divider_follows_the_law_exactly():
    part = ideal_part()
    x = np.array([0.02, 0.1, 0.3, 0.7, 1.0]) * FS
    for x0 in (0.1 * FS, 0.3 * FS, 0.6 * FS):
        assert np.allclose(part.output(x, x0), model.VOREF + model.VFS * x / (x + x0), rtol=0, atol=1e-9)
        assert np.max(np.abs(part.error_pct_fs(x, x0))) < 1e-7


def test_quad_solves_its_loop():
    quad = model.Quad(beta=50.0, areas=(1.03, 0.98, 1.01, 0.97))
    ix, ix0, iref = 0.3e-6, 2.1e-6, 2.4e-6
    base = 1 / 51

    def loop(ie4):
        ie3 = iref - ie4
        a1, a2, a3, a4 = quad.areas
        return np.log((ix + ie3 * base) / a1) + np.log(ie3 / a3) - np.log((ix0 + ie4 * base) / a2) - np.log(ie4 / a4)

    ie4 = optimize.brentq(loop, 1e-15, iref * (1 - 1e-12), xtol=1e-18)
    assert quad.divide(ix, ix0, iref) == pytest.approx(ie4 * 50 / 51, rel=1e-9)


def test_base_current_raises_the_dim_end():
    # the diodes feed the upper pair's bases, which matters most where Ix is small
    x, x0 = 0.02 * FS, 0.1 * FS
    assert ideal_part(beta=300).error_pct_fs(x, x0) > ideal_part().error_pct_fs(x, x0) + 0.2


def test_fit_recovers_known_parameters():
    part = known_part()
    fitted, notes = model.fit("tt", 27.0, *records_of(part))
    assert notes == []
    for name, value in model.terms(part).items():
        assert model.terms(fitted)[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name
    assert fitted.x0_cell.string == part.x0_cell.string


def test_fit_notes_a_term_outside_its_window():
    part = known_part()
    part.x_cell.offset = -42e-3
    fitted, notes = model.fit("tt", 27.0, *records_of(part))
    assert fitted.x_cell.offset == pytest.approx(-42e-3, abs=1e-9)
    assert len(notes) == 1 and notes[0].startswith("x_cell.offset -0.042 outside")
    with pytest.raises(model.ModelError, match="design window"):
        model.refuse(fitted)


def test_fit_notes_a_bent_cell():
    strings, off, gm_x, gm_x0, ref = records_of(known_part())
    gm_x["top"] = gm_x["top"] * (1 - 0.05 * (gm_x["v"] / FS) ** 2)
    _, notes = model.fit("tt", 27.0, strings, off, gm_x, gm_x0, ref)
    assert any(note.startswith("x_cell current") and "off its line" in note for note in notes)
    assert not any(note.startswith("x0_cell current") for note in notes)


def test_fit_refuses_no_base_current():
    strings, _, gm_x, gm_x0, ref = records_of(known_part())
    with pytest.raises(model.ModelError):
        model.fit("tt", 27.0, strings, 0.0, gm_x, gm_x0, ref)


def test_parameters_round_trip_and_garbled_fail():
    part = known_part()
    assert model.Part.from_json(part.to_json()) == part
    with pytest.raises(model.ModelError):
        model.Part.from_json('{"corner": "tt"}')
    with pytest.raises(model.ModelError):
        model.Part.from_json("not json")
    garbled = part.to_json().replace('"beta": 340.0', '"beta": "high"')
    with pytest.raises(model.ModelError, match="finite"):
        model.Part.from_json(garbled)
    outside = dataclasses.replace(part, x_cell=dataclasses.replace(part.x_cell, offset=0.05))
    with pytest.raises(model.ModelError, match="design window"):
        model.Part.from_json(outside.to_json())


def test_agreement_takes_the_worst_in_either_order():
    part = ideal_part()
    x = np.array([0.02, 0.3, 1.0]) * FS
    x0 = np.full(3, 0.3 * FS)
    exact = model.VOREF + model.VFS * x / (x + x0)
    for shifts in ((0.012, -0.003, 0.0), (0.0, -0.003, 0.012)):
        points = np.column_stack([x, x0, exact + np.array(shifts)])
        worst, _, _ = model_bench.agreement(part, points)
        assert worst == pytest.approx(1.0, rel=1e-6)


def test_mismatch_sigma_at_mid_scale():
    # the quad alone: 25*(d4 + d2 - d3 - d1) % FS with each d at 10%/sqrt(64)
    part = ideal_part()
    rng = np.random.default_rng(3)
    values = []
    for _ in range(3000):
        areas = tuple(1 + rng.normal(0, model.NPN_UNIT_AREA / 8) for _ in range(4))
        values.append(float(dataclasses.replace(part, quad=model.Quad(1e15, areas)).output(0.3 * FS, 0.3 * FS)))
    assert np.std(values) / model.VFS * 100 == pytest.approx(0.625, rel=0.06)
    assert model.output_sigma(part, 0.3 * FS, 0.3 * FS, draws=2000) == pytest.approx(1.09, rel=0.1)


def test_sampled_noise_gain():
    part = ideal_part()
    x = x0 = 0.3 * FS
    kt = model.BOLTZMANN * 300.15
    hold = 2 * kt / model.HOLD_CAP * (1 + model.FOLLOWER_FACTOR)
    pixel = 2 * kt / model.PIXEL_CAP * model.FOLLOWER_GAIN ** 2
    gain = model.VFS * x0 / (x + x0) ** 2
    assert model.sampled_noise(part, x, x0) == pytest.approx(gain ** 2 * (2 * hold + 1.25 * pixel), rel=1e-12)
    freq = np.logspace(0, 7, 141)
    electronic, _ = model.output_noise(part, freq, np.full(freq.size, 1e-7), x, x0)
    assert electronic == pytest.approx(1e-7 * np.sqrt(1e7 - 1), rel=1e-6)
    with pytest.raises(model.ModelError):
        model.output_noise(part, freq[:50], np.full(50, 1e-7), x, x0)


def write_records(folder, part):
    """The decks' records that the part would give along the model bench's paths."""
    strings, off, gm_x, gm_x0, ref = records_of(part)
    with open(os.path.join(folder, "resistors.txt"), "w") as handle:
        handle.write(f"string_x = {strings['x_cell']}\nstring_x0 = {strings['x0_cell']}\n"
                     f"string_ref = {strings['reference']}\nload = {strings['load']}\n")
    with open(os.path.join(folder, "reference.txt"), "w") as handle:
        for key in ("v", "top", "out", "sum", "voref"):
            handle.write(f"ref_{key} = {ref[key][1]}\n")
    steps = {deck: model_bench.path(deck) for deck in model_bench.MARKS}
    rows = []
    for tag, x, x0 in steps["cells"]:
        record, index = {"gm_x": (gm_x, None), "gm_x0": (gm_x0, None), "ref": (ref, 0)}.get(tag, (None, None))
        if tag == "gm_x":
            index = int(np.argmin(np.abs(gm_x["v"] - x)))
        elif tag == "gm_x0":
            index = int(np.argmin(np.abs(gm_x0["v"] - x0)))
        if record is None:
            rows.append([0, x, x0, off, model.VOREF, model.VOREF, model.VOREF])
        else:
            rows.append([0, x, x0] + [float(record[key][index]) for key in ("top", "out", "sum", "voref")])
    np.savetxt(os.path.join(folder, "cells.txt"), np.array(rows))
    held = [[0, x, x0, float(part.output(x, x0))] for _, x, x0 in steps["held"]]
    np.savetxt(os.path.join(folder, "held.txt"), np.array(held))
    return steps


def test_records_read_back(tmp_path):
    part = known_part()
    steps = write_records(tmp_path, part)
    found = model_bench.records(tmp_path, steps["cells"])
    fitted, _ = model.fit("tt", 27.0, found["strings"], found["off"], found["gm_x"], found["gm_x0"], found["ref"])
    assert fitted.x_cell.offset == pytest.approx(part.x_cell.offset, abs=1e-9)
    assert fitted.quad.beta == pytest.approx(part.quad.beta, rel=1e-6)
    points = model_bench.grid_points(model_bench.held_records(tmp_path, steps["held"]))
    assert len(points) == 21
    worst, _, _ = model_bench.agreement(part, points)
    assert worst < 1e-9


def test_paths_visit_what_the_fit_needs():
    held = model_bench.path("held")
    for x0, percents in model_bench.GRID.items():
        tag = f"held_{round(x0 * 100)}"
        for percent in percents:
            hits = [s for s in held if s[0] == tag and abs(s[1] - percent / 100 * FS) < 1e-9]
            assert len(hits) == 1 and abs(hits[0][2] - x0 * FS) < 1e-9
    cells = model_bench.path("cells")
    tags = [tag for tag, _, _ in cells if tag != "move"]
    assert tags[0] == "ref" and tags[-1] == "off"
    assert all(x0 == model_bench.OFF for tag, _, x0 in cells if tag == "gm_x")
    text = model_bench.path_include(cells, model_bench.MARKS["cells"])
    assert "reference_step=0" in text and f"last_step={len(cells) - 1}" in text
    with pytest.raises(ValueError):
        model_bench.path("transfer")


def test_missing_record_fails(tmp_path):
    steps = write_records(tmp_path, known_part())
    os.remove(tmp_path / "reference.txt")
    with pytest.raises(measure.MeasureError, match="missing"):
        model_bench.records(tmp_path, steps["cells"])
    os.remove(tmp_path / "held.txt")
    with pytest.raises(measure.MeasureError, match="missing"):
        model_bench.held_records(tmp_path, steps["held"])


def test_garbled_record_fails(tmp_path):
    steps = write_records(tmp_path, known_part())
    with open(tmp_path / "cells.txt", "a") as handle:
        handle.write("0 0.7 1e-6 garbled\n")
    with pytest.raises(measure.MeasureError):
        model_bench.records(tmp_path, steps["cells"])
    steps = write_records(tmp_path, known_part())
    with open(tmp_path / "resistors.txt", "a") as handle:
        handle.write("load = nan\n")
    with pytest.raises(measure.MeasureError):
        model_bench.records(tmp_path, steps["cells"])


def test_short_or_shifted_path_fails(tmp_path):
    steps = write_records(tmp_path, known_part())
    table = np.loadtxt(tmp_path / "held.txt")
    np.savetxt(tmp_path / "held.txt", table[:-1])
    with pytest.raises(measure.MeasureError, match="steps"):
        model_bench.held_records(tmp_path, steps["held"])
    table[5, 1] += 0.01
    np.savetxt(tmp_path / "held.txt", table)
    with pytest.raises(measure.MeasureError, match="off the path"):
        model_bench.held_records(tmp_path, steps["held"])


def test_grid_point_missing_fails():
    held = {x0: np.column_stack([np.arange(0.016, 0.8001, 0.008), np.full(99, x0 * FS), np.full(99, 1.8)])
            for x0 in model_bench.GRID}
    held[0.6] = held[0.6][held[0.6][:, 0] < 0.5]
    with pytest.raises(measure.MeasureError, match="X = 70%"):
        model_bench.grid_points(held)


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_records_beyond_ci(tmp_path, capsys):
    cases = os.path.join(os.path.dirname(__file__), "cases", "model")
    with open(os.path.join(cases, "model_tt.json")) as handle:
        (tmp_path / "model.json").write_text(handle.read())
    freq = np.logspace(0, 7, 141)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([freq, np.full(freq.size, 1e-7)]))
    assert model.main(["model", str(tmp_path)]) == 0
    table = np.loadtxt(tmp_path / "linearity.csv", delimiter=",", skiprows=1)
    assert table.shape == (8000, 4)
    part = model.Part.from_json((tmp_path / "model.json").read_text())
    assert table[10, 2] == pytest.approx(float(part.output(table[10, 0], table[10, 1])), abs=2e-5)
    (tmp_path / "noise.txt").write_text("1 2 3\n")
    assert model.main(["model", str(tmp_path)]) == 1
    assert model.main(["model", str(tmp_path / "none")]) == 1
    assert "ferla.model" in capsys.readouterr().err
