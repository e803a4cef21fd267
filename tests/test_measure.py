"""Known-answer tests of the figures computed from ngspice results."""
import math
import os

import numpy as np
from scipy import optimize
import pytest

from ferla import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_transfer_error_is_zero_on_the_law():
    x = np.array([0.02, 0.3, 1.0])
    x0 = np.array([0.1, 0.3, 0.6])
    vout = 1.2 + 1.2 * x / (x + x0)
    worst, index, _ = measure.transfer_error(x, x0, vout)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_transfer_error_finds_the_worst_point_in_both_orders():
    x = np.array([0.1, 0.5])
    x0 = np.array([0.3, 0.3])
    ideal = 1.2 + 1.2 * x / (x + x0)
    worst, index, _ = measure.transfer_error(x, x0, ideal + np.array([0.012, -0.024]))
    assert worst == pytest.approx(2.0) and index == 1
    worst, index, _ = measure.transfer_error(x[::-1], x0, ideal[::-1] + np.array([-0.024, 0.012]))
    assert worst == pytest.approx(2.0) and index == 0


def test_transfer_error_catches_swapped_inputs_and_doubled_scale():
    x, x0 = np.array([0.2]), np.array([0.6])
    vout = 1.2 + 1.2 * 0.25
    swapped, _, _ = measure.transfer_error(x0, x, [vout])
    assert swapped > 40
    doubled, _, _ = measure.transfer_error(x, x0, [1.2 + 2.4 * 0.25])
    assert doubled == pytest.approx(25.0)


def test_law_rejects_a_zero_sum():
    with pytest.raises(measure.MeasureError):
        measure.law([0.0], [0.0])


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 5e-6, 50001)
    tau = 100e-9
    v = np.where(t < 1e-6, 0.0, 1.0 - np.exp(-(t - 1e-6) / tau))
    settled = measure.settle_time(t, v, 1e-6, 5e-6, 0.005)
    assert settled == pytest.approx(tau * math.log(200), rel=1e-3)


def test_settle_time_of_a_falling_step_with_overshoot():
    t = np.linspace(0, 4e-6, 40001)
    after = np.clip(t - 1e-6, 0, None)
    v = np.where(t < 1e-6, 1.0, 0.1 * np.exp(-after / 200e-9) * np.cos(2 * np.pi * after / 400e-9))
    settled = measure.settle_time(t, v, 1e-6, 4e-6, 0.01)
    assert 0.38e-6 < settled < 0.47e-6
    # a band twice as wide settles sooner, never later
    assert measure.settle_time(t, v, 1e-6, 4e-6, 0.02) < settled


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 4e-6, 401)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, t * 1e6, 0.0, 4e-6, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, t, 2e-6, 5e-6, 1e-3)


def test_settle_time_fails_on_a_window_without_samples():
    t = np.array([0.0, 1e-6, 6e-6])
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.settle_time(t, np.ones(3), 1.5e-6, 5.5e-6, 1e-3)


def test_settle_time_waits_for_a_slow_tail():
    # fast part to within 1%, then a 1% tail of 1 us that leaves the 0.5% band late
    t = np.linspace(0, 5e-6, 50001)
    after = np.clip(t - 1e-6, 0, None)
    v = np.where(t < 1e-6, 0.0, 1.0 - 0.99 * np.exp(-after / 30e-9) - 0.01 * np.exp(-after / 1e-6))
    settled = measure.settle_time(t, v, 1e-6, 4.5e-6, 0.005)

    # the fast part adds under 1 ps at the late crossing
    expected = 1e-6 * math.log(0.01 / (0.005 + 0.01 * math.exp(-3.5)))
    assert settled == pytest.approx(expected, rel=1e-3)
    assert settled > 0.6e-6


def test_settle_time_needs_3_us_after_the_edge():
    t = np.linspace(0, 5e-6, 5001)
    v = np.where(t < 1e-6, 0.0, 1.0)
    assert measure.settle_time(t, v, 1e-6, 4e-6, 0.005) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 1e-6, 3.9e-6, 0.005)


def two_pole_loop(gain, p1, p2, freq):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(0, 9, 2001)
    loop = two_pole_loop(1000.0, 1e3, 1e6, freq)
    # unity crossing near 786 kHz, where the second pole adds 38.2 deg of lag
    crossing = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(0, 9, 2001)
    loop = two_pole_loop(1000.0, 1e3, 1e6, freq)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -loop)


def test_phase_margin_refuses_a_sweep_that_starts_past_the_dominant_pole():
    freq = np.logspace(3, 9, 1201)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole_loop(1e5, 100.0, 10e6, freq))


def test_phase_margin_falls_as_the_second_pole_comes_in():
    freq = np.logspace(0, 9, 2001)
    wide = measure.phase_margin(freq, two_pole_loop(1000.0, 1e3, 10e6, freq))
    narrow = measure.phase_margin(freq, two_pole_loop(1000.0, 1e3, 0.5e6, freq))
    assert wide > 80 and narrow < 40


def test_phase_margin_with_a_dominant_pole_near_the_sweep_start():
    freq = np.logspace(2, 9, 1401)
    loop = two_pole_loop(1e5, 150.0, 10e6, freq)
    crossing = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 150.0) + math.atan(crossing / 10e6))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(0, 3, 10)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, np.full(10, 10.0 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, np.full(10, 0.5 + 0j))


def resonant_loop(freq):
    """A loop that crosses unity three times: a 1 kHz pole, a lead from 3 MHz
    and a resonance at 4 MHz with Q = 3, which lifts |T| back above unity."""
    s = 1j * freq
    return (1000.0 / (1 + s / 1e3) * (1 + s / 3e6) / (1 + s / 60e6)
            / (1 + s / (3 * 4e6) + (s / 4e6) ** 2))


def resonant_margin(freq):
    """180 deg plus the phase of resonant_loop at freq, unwrapped from DC."""
    resonance = math.atan2(freq / (3 * 4e6), 1 - (freq / 4e6) ** 2)
    return 180 - math.degrees(math.atan(freq / 1e3) - math.atan(freq / 3e6)
                              + math.atan(freq / 60e6) + resonance)


def test_phase_margin_takes_the_worst_of_three_crossings():
    freq = np.logspace(0, 9, 1801)
    loop = resonant_loop(freq)
    level = lambda f: math.log(abs(resonant_loop(np.array(f))))
    first = optimize.brentq(level, 1e5, 2e6)
    rising = optimize.brentq(level, 2e6, 3.5e6)
    last = optimize.brentq(level, 4e6, 1e7)
    margins = [resonant_margin(f) for f in (first, rising, last)]
    # about 104, 98 and 24 deg: the first crossing alone would pass a 45 deg limit
    assert margins[0] > 90 and margins[1] > 90 and margins[2] < 30
    assert measure.phase_margin(freq, loop) == pytest.approx(margins[2], abs=0.5)


def shaped_loop(margins):
    """|T| that falls through unity at 10^2.5 Hz, rises at 10^3.5 and falls again at
    10^5.5, with the phase held flat around each crossing at the given margins."""
    freq = np.logspace(0, 9, 901)
    exponent = np.log10(freq)
    level = np.interp(exponent, [0, 2, 3, 4, 5, 6, 9], [1, 0.5, -0.5, 0.5, 0.5, -0.5, -2])
    first, rising, last = (m - 180.0 for m in margins)
    phase = np.interp(exponent, [0, 1, 2.4, 2.6, 3.4, 3.6, 5.4, 5.6, 9],
                      [0, 0, first, first, rising, rising, last, last, last])
    return freq, 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(30, 60, 80), (80, 30, 60), (60, 80, 30)])
def test_phase_margin_finds_the_worst_crossing_wherever_it_lies(margins):
    freq, loop = shaped_loop(margins)
    assert measure.phase_margin(freq, loop) == pytest.approx(30.0, abs=1e-6)


def test_phase_margin_refuses_a_sweep_that_ends_above_unity():
    freq = np.logspace(0, 5, 501)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole_loop(1000.0, 1e3, 1e6, freq))


def test_phase_margin_refuses_nan_and_unsorted_input():
    freq = np.logspace(0, 9, 2001)
    loop = two_pole_loop(1000.0, 1e3, 1e6, freq)
    broken = loop.copy()
    broken[700] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, broken)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq[::-1], loop[::-1])


def test_loop_peak_of_a_resonant_loop_below_unity():
    freq = np.logspace(0, 9, 1801)
    s = 1j * freq
    loop = 0.2 / (1 + s / (2 * 4e6) + (s / 4e6) ** 2)
    peak, where = measure.loop_peak(freq, loop)
    # Q = 2 lifts 0.2 to 0.2 Q / sqrt(1 - 1/(4 Q^2)) at 4 MHz x sqrt(1 - 1/(2 Q^2))
    assert peak == pytest.approx(0.2 * 2 / math.sqrt(1 - 1 / 16), rel=2e-3)
    assert where == pytest.approx(4e6 * math.sqrt(1 - 1 / 8), rel=0.02)


def test_loop_peak_refuses_positive_feedback_and_nan():
    freq = np.logspace(0, 9, 1801)
    loop = 0.2 / (1 + 1j * freq / 1.6e6)
    assert measure.loop_peak(freq, loop)[0] == pytest.approx(0.2, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.loop_peak(freq, -loop)
    loop[10] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.loop_peak(freq, loop)


def test_mean_value_of_a_square_wave():
    t = np.array([0, 1e-6, 1e-6, 3e-6, 3e-6, 4e-6])
    v = np.array([10e-6, 10e-6, 30e-6, 30e-6, 10e-6, 10e-6])
    assert measure.mean_value(t, v, 0, 4e-6) == pytest.approx(20e-6)
    assert measure.mean_value(t, v, 0.5e-6, 3.5e-6) == pytest.approx(70e-6 / 3)


def test_rms_noise_of_a_white_density():
    freq = np.logspace(0, 8, 801)
    density = np.full(freq.size, 100e-9)
    rms = measure.rms_noise(freq, density, 1, 10e6)
    assert rms == pytest.approx(100e-9 * math.sqrt(10e6 - 1), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.rms_noise(freq, density, 1, 1e9)


def test_read_table_reads_a_known_file():
    table = measure.read_table(os.path.join(CASES, "wrdata_good.txt"), ["a", "b"])
    assert table["x"].tolist() == [0.0, 1e-9]
    assert table["b"].tolist() == [2.0, 4.0]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt", "wrdata_nan.txt", "absent.txt"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name), ["a", "b"])


def test_read_values_needs_every_name():
    values = measure.read_values(os.path.join(CASES, "values_good.txt"), ["vout0", "vout1"])
    assert values["vout1"] == pytest.approx(2.25)
    with pytest.raises(measure.MeasureError):
        measure.read_values(os.path.join(CASES, "values_good.txt"), ["vout2"])
    with pytest.raises(measure.MeasureError):
        measure.read_values(os.path.join(CASES, "values_garbled.txt"), ["vout0"])


def test_window_min_sees_a_dip_inside_and_ignores_one_outside():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([1.0, 0.2, 1.0, 0.5, 1.0])
    assert measure.window_min(t, v, 1.5, 3.5) == pytest.approx(0.5)
    assert measure.window_min(t, v, 0.0, 4.0) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        measure.window_min(t, v, 3.0, 5.0)


def test_junction_extremes_known_answer():
    t = np.linspace(0, 1e-6, 101)
    collector = np.full(t.size, 1.2)
    base = np.full(t.size, 1.1)
    emitter = np.full(t.size, 0.5)
    vce_min, vbc_max = measure.junction_extremes(t, [(collector, base, emitter)], 0.1e-6, 0.9e-6)
    assert vce_min == pytest.approx(0.7)
    assert vbc_max == pytest.approx(-0.1)


def test_junction_extremes_picks_the_worst_device_in_both_orders():
    t = np.linspace(0, 1e-6, 101)
    flat = np.full(t.size, 1.2)
    good = (flat, flat - 0.1, flat - 0.7)
    bad = (flat, flat + 0.2, flat - 0.3)
    for devices in ([good, bad], [bad, good]):
        vce_min, vbc_max = measure.junction_extremes(t, devices, 0.1e-6, 0.9e-6)
        assert vce_min == pytest.approx(0.3)
        assert vbc_max == pytest.approx(0.2)


def test_junction_extremes_ignores_samples_outside_the_window():
    t = np.linspace(0, 1e-6, 101)
    collector = np.full(t.size, 1.2)
    base = np.full(t.size, 1.1)
    emitter = np.full(t.size, 0.5)
    emitter[:5] = 1.2
    base[:5] = 1.6
    vce_min, vbc_max = measure.junction_extremes(t, [(collector, base, emitter)], 0.2e-6, 1e-6)
    assert vce_min == pytest.approx(0.7)
    assert vbc_max == pytest.approx(-0.1)


def test_junction_extremes_rejects_missing_or_garbled_input():
    t = np.linspace(0, 1e-6, 11)
    flat = np.full(t.size, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.junction_extremes(t, [], 0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.junction_extremes(t, [(flat, flat[:5], flat)], 0, 1e-6)
    garbled = flat.copy()
    garbled[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.junction_extremes(t, [(flat, garbled, flat)], 0, 1e-6)


def test_crossings_find_rising_and_falling_edges():
    t = np.linspace(0, 10, 1001)
    v = np.where((t >= 2) & (t < 5), 1.2, 0.0)
    rising = measure.crossings(t, v, 0.6, rising=True)
    falling = measure.crossings(t, v, 0.6, rising=False)
    assert len(rising) == 1 and rising[0] == pytest.approx(2.0, abs=0.011)
    assert len(falling) == 1 and falling[0] == pytest.approx(5.0, abs=0.011)


def test_crossings_interpolate_a_ramp():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(t, np.array([0.0, 0.0, 2.0]), 0.5, rising=True) == [pytest.approx(1.25)]
    assert measure.crossings(t, np.array([0.0, 0.0, 2.0]), 0.5, rising=False) == []


def test_crossings_refuse_mismatched_arrays():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5, rising=True)
