"""The control sequence: expressions, the spacing rule and the sequencer's vectors."""
import pytest

from ferla import sequence


def frame():
    return sequence.numeric(sequence.frame_windows(), sequence.sequencer_values(tpr=-1e6))


def windows_of(name):
    return sorted((begin, end) for control, begin, end in frame() if control == name)


def test_evaluate_sums_names_and_suffixed_numbers():
    values = {"tr0": 1000.0, "thold": 1100.0}
    assert sequence.evaluate("tr0+400n+thold", values) == pytest.approx(2500.0)
    assert sequence.evaluate("tf-460n", {"tf": 0.0}) == pytest.approx(-460.0)
    assert sequence.evaluate("1.5u", {}) == pytest.approx(1500.0)
    assert sequence.evaluate("0", {}) == 0.0


@pytest.mark.parametrize("expression", ["tr0++400n", "400n+", "tx+1n", "4x", ""])
def test_evaluate_refuses_a_garbled_expression(expression):
    with pytest.raises(ValueError):
        sequence.evaluate(expression, {"tr0": 0.0})


def test_spacing_flags_close_edges_in_either_order():
    close = [("a", 0.0, 100.0), ("b", 110.0, 300.0)]
    assert len(sequence.spacing_faults(close)) == 1
    assert len(sequence.spacing_faults(list(reversed(close)))) == 1


def test_spacing_passes_coincident_and_spaced_edges():
    assert sequence.spacing_faults([("a", 0.0, 100.0), ("b", 100.0, 300.0), ("c", 120.0, 280.0)]) == []


def test_spacing_flags_a_reopened_switch_and_an_edge_off_the_grid():
    assert sequence.spacing_faults([("a", 0.0, 100.0), ("a", 110.0, 300.0)])
    assert sequence.spacing_faults([("a", 0.0, 90.0)], grid=20) == ["a at 90 ns is off the 20 ns grid"]


def test_the_frame_keeps_the_spacing_rule():
    assert sequence.spacing_faults(frame(), grid=sequence.CLOCK_NS) == []


def test_each_read_samples_its_reset_with_the_select_open():
    for slot, pixel, _ in sequence.PIXELS:
        start = 1000.0 + 2000.0 * slot
        zr = [w for w in windows_of("zr") if start <= w[0] < start + 2000][0]
        r = [w for w in windows_of("r") if start <= w[0] < start + 2000][0]
        select = windows_of("o" + pixel)[0]
        crowbar = windows_of("c" + pixel)[0]
        clamp_end = [end for begin, end in windows_of("zo") if begin < select[0] < end][0]
        assert zr[1] + 20 <= r[1] and r[1] + 20 <= select[0]
        assert clamp_end == select[0] + 20 and crowbar[0] == clamp_end + 20


def test_frame_vectors_mark_each_output_on_its_cycles():
    rows = sequence.frame_vectors()
    bit = {name: 1 << index for index, name in enumerate(sequence.OUTPUTS)}
    assert len(rows) == 700
    assert rows[0] == bit["en"] | bit["zo"]
    # the first read's select closes at 6360 ns from EN, cycle 318
    assert not rows[317] & bit["o00"] and rows[318] & bit["o00"]
    assert all(row & bit["en"] for row in rows)


def test_expose_vectors_reset_both_rows_for_1_us():
    rows = sequence.expose_vectors()
    assert len(rows) == 50
    assert set(rows) == {(1 << sequence.OUTPUTS.index("rst0")) | (1 << sequence.OUTPUTS.index("rst1"))}
