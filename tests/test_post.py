"""Bench figures from synthetic run folders with known answers."""
import math
import os

import numpy as np
import pytest

from ferla import measure, post, sequence


def write(folder, name, columns):
    data = np.column_stack(columns)
    np.savetxt(os.path.join(folder, name), data)


def log(folder, *lines):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: synthetic\n" + "\n".join(lines) + "\n")


def column_run(folder, name, reads, tread=3e-6, tslot=2.1e-6, tadc=1e-6, inputs=False):
    """Column levels and ADC samples that a column-driven deck would write, one (X, X0, Vout) a slot."""
    t = np.linspace(0, tread + len(reads) * tslot, 40001)
    cola = np.full(t.size, 2.1)
    colavg = np.full(t.size, 2.0)
    vadc = np.full(t.size, 1.2)
    for slot, (x, x0, vout) in enumerate(reads):
        start = tread + slot * tslot
        cola[(t >= start + 180e-9) & (t < start + 420e-9)] = 2.1 - x
        colavg[(t >= start - 40e-9) & (t < start + 420e-9)] = 2.0 - x0
        vadc[t >= start + 820e-9 + tadc] = vout
    columns = [t, cola, colavg, vadc]
    if inputs:
        columns += [np.full(t.size, 0.1), np.full(t.size, 0.2)]
    write(folder, name, columns)


def law_out(x, x0):
    return 1.2 + 1.2 * x / (x + x0)


def test_transfer_reads_the_worst_slot_and_skips_the_first(tmp_path):
    log(tmp_path, "timing 3e-6 2.1e-6 1e-6 2 4")
    reads = [(0.24, 0.24, 3.0),
             (0.016, 0.24, law_out(0.016, 0.24)), (0.8, 0.48, law_out(0.8, 0.48) - 0.012),
             (0.016, 0.48, law_out(0.016, 0.48) + 0.024), (0.32, 0.08, law_out(0.32, 0.08))]
    column_run(tmp_path, "transfer.txt", reads, inputs=True)
    figures = post.transfer(str(tmp_path))
    assert figures["error_pct_fs"] == pytest.approx(2.0, abs=0.01)
    with open(os.path.join(tmp_path, "transfer.csv")) as handle:
        assert len(handle.readlines()) == 5


def test_transfer_fails_without_its_timing_line(tmp_path):
    log(tmp_path, "nothing here")
    with pytest.raises(measure.MeasureError):
        post.transfer(str(tmp_path))


def test_transfer_fails_when_the_run_stopped_early(tmp_path):
    log(tmp_path, "timing 3e-6 2.1e-6 1e-6 2 4")
    column_run(tmp_path, "transfer.txt", [(0.24, 0.24, 1.8), (0.016, 0.24, 1.28)], inputs=True)
    with pytest.raises(measure.MeasureError):
        post.transfer(str(tmp_path))


def test_swing_divides_by_the_high_end_y(tmp_path):
    log(tmp_path, "timing 3e-6 2.1e-6 1e-6 2 2")
    column_run(tmp_path, "swing.txt", [(0.24, 0.24, 1.8), (0.0, 0.24, 1.21), (0.8, 0.8 / 49, 1.21 + 0.98 * 1.1)])
    assert post.swing(str(tmp_path))["swing_v"] == pytest.approx(1.1, rel=1e-3)


def test_swing_needs_both_reads(tmp_path):
    log(tmp_path, "timing 3e-6 2.1e-6 1e-6 2 1")
    column_run(tmp_path, "swing.txt", [(0.24, 0.24, 1.8), (0.0, 0.24, 1.21)])
    with pytest.raises(measure.MeasureError):
        post.swing(str(tmp_path))


def test_mismatch_reports_the_output_in_percent(tmp_path):
    log(tmp_path, "timing 3e-6 2.1e-6 1e-6 2 1")
    column_run(tmp_path, "mismatch.txt", [(0.24, 0.24, 2.4), (0.24, 0.24, 1.2 + 0.6 * 1.01)])
    figures = post.mismatch(str(tmp_path))
    assert figures["out_pct_fs"] == pytest.approx(50.5, abs=1e-6)
    assert figures["ideal_pct_fs"] == pytest.approx(50.0, abs=1e-6)


def chain_run(folder, shift=None, drop_sample=False, dips=None):
    """A frame record with every control where the sequence table puts it: pixel reset from
    2.02 us, wake-up at 98.04 us and so the freeze at 103.04 us. shift = (name, k, seconds)
    moves edge k of one control; drop_sample leaves the last ADC window out; dips maps
    (column, k) to how far that column sits below its level for the 60 ns up to the k-th
    fall of its reset clamp (zra for colavg, zr for cola and colb)."""
    values = sequence.sequencer_values(tf=103040.0, tpr=2020.0)
    windows = [(name, begin * 1e-9, end * 1e-9) for name, begin, end in sequence.numeric(sequence.frame_windows(), values)]
    corners = [time + offset for _, begin, end in windows for time in (begin, end) for offset in (-0.1e-9, 0.0)]
    t = np.unique(np.concatenate([np.linspace(0, 112.2e-6, 22441), corners, [shift[2] + time for time in corners] if shift else []]))
    if drop_sample:
        windows.remove(max((w for w in windows if w[0] == "adc"), key=lambda w: w[1]))
    controls = {name: np.zeros(t.size) for name in sequence.OUTPUTS}
    edges = {name: sorted(time for w in windows if w[0] == name for time in w[1:]) for name in sequence.OUTPUTS}
    if shift:
        name, index, seconds = shift
        edges[name][index] += seconds
    for name, times in edges.items():
        high = 3.3 if name == "adc" else 1.2
        for begin, end in zip(times[::2], times[1::2]):
            controls[name][(t >= begin) & (t < end)] = high

    reset_end, freeze = 3.02e-6, 103.04e-6
    drops = [0.1, 0.3, 0.55, 0.8]
    mean = np.mean(drops)
    pds = [np.where(t < reset_end, 3.3, 3.3 - d * np.clip((t - reset_end) / (freeze - reset_end), 0, 1))
           for d in drops]
    vadc = np.full(t.size, 1.2)
    for slot, d in enumerate(drops):
        vadc = np.where(t >= 104.04e-6 + slot * 2e-6 + 0.4e-6, law_out(d, mean) + (0.012 if slot == 2 else 0.0), vadc)
    columns = {name: np.full(t.size, 2.0) for name in ("cola", "colb", "colavg")}
    for (name, index), depth in (dips or {}).items():
        clamp = edges["zra" if name == "colavg" else "zr"][2 * index + 1]
        columns[name][(t > clamp - 60e-9) & (t <= clamp + 1e-12)] -= depth
    write(folder, "chain.txt", [t] + pds + [vadc] + [columns[name] for name in ("cola", "colb", "colavg")]
          + [controls[name] for name in sequence.OUTPUTS])


def test_chain_uses_the_photodiode_drops(tmp_path):
    chain_run(tmp_path)
    assert post.chain(str(tmp_path))["error_pct_fs"] == pytest.approx(1.0, abs=0.01)


def test_chain_fails_without_four_samples(tmp_path):
    chain_run(tmp_path, drop_sample=True)
    with pytest.raises(measure.MeasureError):
        post.chain(str(tmp_path))


@pytest.mark.parametrize("shift", [("r", 3, 10e-9), ("o01", 0, -20e-9), ("zo", 2, 5e-9)])
def test_chain_fails_when_a_control_leaves_the_sequence(tmp_path, shift):
    chain_run(tmp_path, shift=shift)
    with pytest.raises(measure.MeasureError):
        post.chain(str(tmp_path))


def test_chain_reports_how_far_each_reset_sample_fell_short(tmp_path):
    chain_run(tmp_path, dips={("colavg", 0): 3e-3, ("cola", 0): 1e-3, ("colb", 1): 2e-3})
    figures = post.chain(str(tmp_path))
    assert figures["mean_reset_short_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["pixel_reset_short_mv"] == pytest.approx(2.0, abs=0.01)


def test_chain_takes_the_worst_pixel_reset_in_either_order(tmp_path):
    chain_run(tmp_path, dips={("cola", 0): 2e-3, ("colb", 3): -1e-3})
    assert post.chain(str(tmp_path))["pixel_reset_short_mv"] == pytest.approx(2.0, abs=0.01)
    chain_run(tmp_path, dips={("cola", 0): -1e-3, ("colb", 3): -2e-3})
    assert post.chain(str(tmp_path))["pixel_reset_short_mv"] == pytest.approx(-2.0, abs=0.01)


def test_chain_passes_edges_inside_the_tolerance(tmp_path):
    chain_run(tmp_path, shift=("r", 3, 2e-9))
    assert post.chain(str(tmp_path))["error_pct_fs"] == pytest.approx(1.0, abs=0.01)


def test_settle_takes_the_slowest_read(tmp_path):
    tread, tslot, hold = 3e-6, 4.2e-6, 3.2e-6
    log(tmp_path, f"timing {tread} {tslot} {hold} 1 2")
    t = np.linspace(0, tread + 2 * tslot, 80001)
    out = np.full(t.size, 1.2)
    for slot, (tau, level) in enumerate(((50e-9, 2.16), (100e-9, 1.2))):
        edge = tread + slot * tslot + 820e-9
        start = out[np.searchsorted(t, edge)]
        out = np.where(t >= edge, level + (start - level) * np.exp(-(t - edge) / tau), out)
    write(tmp_path, "settle.txt", [t, out])
    expected = 100e-9 * math.log(0.96 / 0.006)
    assert post.settle(str(tmp_path))["t_settle_us"] == pytest.approx(expected * 1e6, rel=0.02)


def test_wake_takes_the_slower_slot(tmp_path):
    tread, tslot, offset = 3e-6, 15.4e-6, 7.32e-6
    log(tmp_path, f"timing {tread} {tslot} 14.5e-6 1 2", f"wake {offset} 8e-6")
    t = np.linspace(0, tread + 2 * tslot, 60001)
    out = np.full(t.size, 1.2)
    for slot, (tau, level) in enumerate(((0.4e-6, 1.44), (0.2e-6, 2.16))):
        edge = tread + slot * tslot + offset
        out = np.where(t >= edge, level - (level - 1.2) * np.exp(-(t - edge) / tau), out)
    write(tmp_path, "wake.txt", [t, out])
    expected = 0.4e-6 * math.log(0.24 / 0.006)
    assert post.wake(str(tmp_path))["t_wake_us"] == pytest.approx(expected * 1e6, rel=0.02)


def quad_run(folder, q3, q4, extra=()):
    """A vce run of Q1 to Q4 and any further devices, each (collector, base, emitter)."""
    t = np.linspace(0, 1e-6, 11)
    diode = (np.full(t.size, 2.5), np.full(t.size, 2.5), np.full(t.size, 1.8))
    columns = [t]
    for device in (diode, diode, q3, q4) + tuple(extra):
        columns += [np.broadcast_to(np.asarray(v, dtype=float), t.shape) for v in device]
    write(folder, "vce.txt", columns)
    return t


def test_vce_takes_collector_minus_emitter_not_the_reverse(tmp_path):
    log(tmp_path, "npn 5", "operate 0 1e-6", "timing 0 1e-6 0.1e-6 1 1")
    emitter = np.full(11, 0.5)
    emitter[5] = -0.3
    quad_run(tmp_path, (1.2, 1.1, 0.5), (1.2, 1.1, 0.5), [(1.2, 2.0, emitter)])
    figures = post.vce(str(tmp_path))
    assert figures["vce_max_v"] == pytest.approx(1.5)


def test_vce_reports_the_quad_and_its_tail(tmp_path):
    log(tmp_path, "npn 4", "operate 0 1e-6", "timing 0 1e-6 0.1e-6 1 1")
    quad_run(tmp_path, (1.2, 1.25, 0.55), (1.2, 1.1, 0.45))
    figures = post.vce(str(tmp_path))
    assert figures["quad_vce_min_v"] == pytest.approx(0.65)
    assert figures["quad_vbc_max_v"] == pytest.approx(0.05)
    assert figures["tail_min_v"] == pytest.approx(0.55)
    assert figures["tail_max_v"] == pytest.approx(0.55)
    quad_run(tmp_path, (1.2, 1.1, 0.45), (1.2, 1.25, 0.55))
    figures = post.vce(str(tmp_path))
    assert figures["quad_vce_min_v"] == pytest.approx(0.65)
    assert figures["quad_vbc_max_v"] == pytest.approx(0.05)


def test_vce_settled_quad_skips_an_edge_but_not_the_sample(tmp_path):
    # read from 0: the ADC opens at 0.92 us, so only 0.82 to 0.92 us counts as settled
    log(tmp_path, "npn 4", "operate 0 1e-6", "timing 0 1e-6 0.1e-6 1 1")
    base = np.full(11, 1.1)
    base[3] = 1.9  # a crowbar edge: VBC 0.7 V
    collector = np.full(11, 1.2)
    collector[9] = 0.9  # at the sample: VCE 0.4 V, VBC 0.2 V
    quad_run(tmp_path, (1.2, base, 0.5), (collector, 1.1, 0.5))
    figures = post.vce(str(tmp_path))
    assert figures["quad_vbc_max_v"] == pytest.approx(0.7)
    assert figures["quad_vbc_settled_max_v"] == pytest.approx(0.2)
    assert figures["quad_vce_min_v"] == pytest.approx(0.4)
    assert figures["quad_vce_settled_min_v"] == pytest.approx(0.4)


def test_vce_fails_without_its_read_timing(tmp_path):
    log(tmp_path, "npn 4", "operate 0 1e-6")
    quad_run(tmp_path, (1.2, 1.1, 0.5), (1.2, 1.1, 0.5))
    with pytest.raises(measure.MeasureError):
        post.vce(str(tmp_path))


def test_vce_fails_without_its_operating_window(tmp_path):
    log(tmp_path, "npn 4")
    quad_run(tmp_path, (1.2, 1.1, 0.5), (1.2, 1.1, 0.5))
    with pytest.raises(measure.MeasureError):
        post.vce(str(tmp_path))


def two_pole(freq, second):
    return 1e3 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / second))


def small_loop(freq, gain=0.2):
    return gain / (1 + 1j * freq / 1.6e6)


FREQ = np.logspace(0, 9, 901)


def margin(second):
    return measure.phase_margin(FREQ, two_pole(FREQ, second))


def loop_case(folder, case, seconds, sign=1.0, small=()):
    """Loop files of one stability case; seconds gives each loop's second pole, and
    the loops named in small stay below unity."""
    for name, second in seconds.items():
        loop = sign * two_pole(FREQ, second)
        write(folder, f"{name}_{case}.txt", [FREQ, loop.real, loop.imag])
    for name in small:
        loop = sign * small_loop(FREQ)
        write(folder, f"{name}_{case}.txt", [FREQ, loop.real, loop.imag])


def stability_log(folder, cases, loops=None, aux=None):
    loops = loops or {}
    aux = aux or {}
    log(folder, f"cases {len(cases)}",
        *(f"case {case} {loops.get(case, 2)} {aux.get(case, 3)}" for case in cases))


MIDPOINTS = ("aux_midx", "aux_midr")


@pytest.mark.parametrize("order", [("closed", "open"), ("open", "closed")])
def test_stability_takes_the_worst_loop_of_every_case(tmp_path, order):
    stability_log(tmp_path, order)
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6, "aux_vtop": 2.5e6},
              small=MIDPOINTS)
    loop_case(tmp_path, "open", {"buffer": 3e6, "gm_hx": 10e6, "gm_lx": 2e6, "aux_vtop": 30e6},
              small=MIDPOINTS)
    figures = post.stability(str(tmp_path))
    assert figures["pm_buffer_deg"] == pytest.approx(margin(3e6), abs=0.1)
    assert figures["pm_gm_deg"] == pytest.approx(margin(2e6), abs=0.1)
    assert figures["pm_aux_deg"] == pytest.approx(margin(2.5e6), abs=0.1)
    assert figures["pm_gm_deg"] < figures["pm_aux_deg"] < figures["pm_buffer_deg"] < 75


@pytest.mark.parametrize("order", [("closed", "open"), ("open", "closed")])
def test_stability_takes_the_worst_auxiliary_loop_in_a_case(tmp_path, order):
    stability_log(tmp_path, order)
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6,
                                   "aux_vtop": 30e6, "aux_midx": 3e6}, small=["aux_midr"])
    loop_case(tmp_path, "open", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6,
                                 "aux_vtop": 3e6, "aux_midr": 30e6}, small=["aux_midx"])
    assert post.stability(str(tmp_path))["pm_aux_deg"] == pytest.approx(margin(3e6), abs=0.1)


def test_stability_prints_a_loop_that_stays_below_unity(tmp_path, capsys):
    stability_log(tmp_path, ["closed"])
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6, "aux_vtop": 4e6},
              small=MIDPOINTS)
    assert post.stability(str(tmp_path))["pm_aux_deg"] == pytest.approx(margin(4e6), abs=0.1)
    printed = capsys.readouterr().out
    assert "aux_midx below unity (|T| at most 0.2 " in printed
    assert f"auxiliary {margin(4e6):.1f} deg (aux_vtop)" in printed


def test_stability_fails_when_no_auxiliary_loop_crosses_unity(tmp_path):
    stability_log(tmp_path, ["closed"])
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6},
              small=MIDPOINTS + ("aux_vtop",))
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))


def test_stability_fails_on_a_missing_loop_or_case(tmp_path):
    stability_log(tmp_path, ["closed", "open"])
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6, "aux_vtop": 4e6},
              small=MIDPOINTS)
    loop_case(tmp_path, "open", {"buffer": 3e6, "gm_hx": 10e6, "aux_vtop": 4e6}, small=MIDPOINTS)
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))
    stability_log(tmp_path, ["closed"])
    assert post.stability(str(tmp_path))["pm_buffer_deg"] > 60
    log(tmp_path, "cases 2", "case closed 2 3")
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))


def test_stability_fails_on_a_missing_auxiliary_loop(tmp_path):
    stability_log(tmp_path, ["closed"])
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6, "aux_vtop": 4e6},
              small=["aux_midx"])
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))
    stability_log(tmp_path, ["closed"], aux={"closed": 2})
    assert post.stability(str(tmp_path))["pm_aux_deg"] == pytest.approx(margin(4e6), abs=0.1)


def test_stability_fails_on_a_case_line_without_its_auxiliary_count(tmp_path):
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6, "aux_vtop": 4e6},
              small=MIDPOINTS)
    log(tmp_path, "cases 1", "case closed 2")
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))


def test_stability_takes_the_buffer_alone_from_a_case_without_loops(tmp_path):
    stability_log(tmp_path, ["closed", "open"], {"open": 0}, {"open": 0})
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6, "aux_vtop": 4e6},
              small=MIDPOINTS)
    loop_case(tmp_path, "open", {"buffer": 3e6})
    figures = post.stability(str(tmp_path))
    assert figures["pm_buffer_deg"] == pytest.approx(margin(3e6), abs=0.01)
    assert figures["pm_gm_deg"] == pytest.approx(margin(5e6), abs=0.01)
    assert figures["pm_aux_deg"] == pytest.approx(margin(4e6), abs=0.01)
    stability_log(tmp_path, ["open"], {"open": 0}, {"open": 0})
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))


def test_stability_refuses_a_case_with_positive_feedback(tmp_path):
    stability_log(tmp_path, ["closed", "open"])
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6, "aux_vtop": 4e6},
              small=MIDPOINTS)
    loop_case(tmp_path, "open", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6, "aux_vtop": 4e6},
              small=MIDPOINTS, sign=-1.0)
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))


def test_stability_refuses_a_small_loop_with_positive_feedback(tmp_path):
    stability_log(tmp_path, ["closed"])
    loop_case(tmp_path, "closed", {"buffer": 20e6, "gm_hx": 5e6, "gm_lx": 50e6, "aux_vtop": 4e6},
              small=["aux_midx"])
    loop = -small_loop(FREQ)
    write(tmp_path, "aux_midr_closed.txt", [FREQ, loop.real, loop.imag])
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))


def test_noise_adds_ktc_to_the_integrated_density(tmp_path):
    log(tmp_path, "ktc 0.24 0.24 200e-15")
    freq = np.logspace(0, 8, 801)
    write(tmp_path, "noise.txt", [freq, np.full(freq.size, 100e-9)])
    electronic = 100e-9 * math.sqrt(10e6 - 1)
    sampled = math.sqrt(4 * 1.380649e-23 * 300 / 200e-15) * 1.2 * 0.24 / 0.48 ** 2
    assert post.noise(str(tmp_path))["vn_mvrms"] == pytest.approx(math.hypot(electronic, sampled) * 1e3, rel=1e-3)


def test_startup_normalises_to_the_settled_current(tmp_path):
    log(tmp_path, "windows 5e-6 20e-6 3e-6 1e-6 2e-6 30e-6")
    t = np.linspace(0, 31e-6, 3101)
    flat = np.full(t.size, 1e-6)
    dipped = flat.copy()
    dipped[(t > 21e-6) & (t < 21.5e-6)] = 0.8e-6
    write(tmp_path, "startup.txt", [t, flat, flat, dipped, flat, flat, flat, flat, flat])
    assert post.startup(str(tmp_path))["bias_ratio_min"] == pytest.approx(0.8, abs=1e-6)


def test_startup_reads_zero_for_a_start_that_never_comes_up(tmp_path):
    log(tmp_path, "windows 5e-6 20e-6 3e-6 1e-6 2e-6 30e-6")
    t = np.linspace(0, 31e-6, 3101)
    flat = np.full(t.size, 1e-6)
    dead = np.zeros(t.size)
    write(tmp_path, "startup.txt", [t, dead, dead, flat, flat, flat, flat, dead, dead])
    assert post.startup(str(tmp_path))["bias_ratio_min"] == pytest.approx(0.0, abs=1e-9)


def test_startup_fails_when_no_start_comes_up(tmp_path):
    log(tmp_path, "windows 5e-6 20e-6 3e-6 1e-6 2e-6 30e-6")
    t = np.linspace(0, 31e-6, 3101)
    dead = np.zeros(t.size)
    write(tmp_path, "startup.txt", [t] + [dead] * 8)
    with pytest.raises(measure.MeasureError):
        post.startup(str(tmp_path))


def test_main_fails_on_a_folder_without_results(tmp_path, capsys):
    assert post.main(["post", "chain", str(tmp_path)]) == 1
    assert post.main(["post", "nosuchbench", str(tmp_path)]) == 2


def core_run(folder, points, tau=100e-9):
    """A held-core record: (X, X0, Vout) held for 2 us each after a 5 us warm-up, then
    2 us at X = -5 mV and 3.2 us at X = 2%, X0 = 10%, where Vout settles with time constant tau."""
    grid_end = 5e-6 + 2e-6 * len(points)
    edge = grid_end + 2e-6
    t = np.linspace(0, edge + 3.2e-6, 40001)
    x, x0, out = (np.full(t.size, value) for value in (0.24, 0.24, 1.8))
    for index, (xv, x0v, vout) in enumerate(points):
        inside = t >= 5e-6 + index * 2e-6
        x, x0, out = np.where(inside, xv, x), np.where(inside, x0v, x0), np.where(inside, vout, out)
    x = np.where(t >= grid_end, -0.005, x)
    x0 = np.where(t >= grid_end, 0.08, x0)
    out = np.where(t >= grid_end, 1.2, out)
    final = 1.2 + 1.2 * 0.016 / 0.096
    out = np.where(t >= edge, final - (final - 1.2) * np.exp(-(t - edge) / tau), out)
    x = np.where(t >= edge, 0.016, x)
    write(folder, "core.txt", [t, x, x0, out])
    return edge, t[-1]


def test_core_reads_each_point_at_the_end_of_its_hold(tmp_path):
    ideal = lambda x, x0: 1.2 + 1.2 * x / (x + x0)
    edge, end = core_run(tmp_path, [(0.016, 0.24, ideal(0.016, 0.24)), (0.8, 0.24, ideal(0.8, 0.24) - 0.012),
                                    (0.08, 0.08, ideal(0.08, 0.08) + 0.006)])
    log(tmp_path, "grid 5e-6 2e-6 3", f"offset {edge} {end}")
    figures = post.core(str(tmp_path))
    assert figures["error_pct_fs"] == pytest.approx(1.0, abs=1e-6)
    # 0.2 V step into a 6 mV band: tau * ln(0.2 / 0.006)
    assert figures["t_offset_settle_us"] == pytest.approx(0.1 * math.log(0.2 / 0.006), rel=0.02)


def test_core_fails_on_a_short_record(tmp_path):
    edge, end = core_run(tmp_path, [(0.016, 0.24, 1.28)] * 3)
    log(tmp_path, "grid 5e-6 2e-6 12", f"offset {edge} {end}")
    with pytest.raises(measure.MeasureError):
        post.core(str(tmp_path))


def test_core_fails_without_its_grid(tmp_path):
    edge, end = core_run(tmp_path, [(0.016, 0.24, 1.28)])
    log(tmp_path, "grid 5e-6 2e-6", f"offset {edge} {end}")
    with pytest.raises(measure.MeasureError):
        post.core(str(tmp_path))


def test_core_fails_without_its_offset_step(tmp_path):
    core_run(tmp_path, [(0.016, 0.24, 1.28)])
    log(tmp_path, "grid 5e-6 2e-6 1")
    with pytest.raises(measure.MeasureError):
        post.core(str(tmp_path))
