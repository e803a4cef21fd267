"""Figures of the FERLA benches, from what each deck wrote in its run folder.

Usage: python3 -m ferla.post BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
"""
import math
import os
import sys

import numpy as np

from ferla import measure, sequence

VOREF = 1.2
VFS = 1.2
BAND = 0.005 * VFS
BOLTZMANN = 1.380649e-23


def timing(folder, key, count):
    """Numbers that the deck echoed on a line starting with key."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == key:
                try:
                    numbers = [float(word) for word in words[1:]]
                except ValueError:
                    raise measure.MeasureError(f"{path}: unparsed line {line.strip()!r}") from None
                if len(numbers) != count:
                    raise measure.MeasureError(f"{path}: {key} has {len(numbers)} numbers, expected {count}")
                return numbers
    raise measure.MeasureError(f"{path}: no {key} line")


# column-driven slot: signal samples end at SIGNAL, the read of hold 00 starts at READ,
# the column shows its reset level at RESET, and the crowbar closes at CROWBAR
SIGNAL = 390e-9
READ = sequence.evaluate(sequence.SLOT_READ, {}) * 1e-9
RESET = READ + (sequence.evaluate(sequence.RESET_END, {}) - 20) * 1e-9
CROWBAR = READ + sequence.evaluate(sequence.CROWBAR, {}) * 1e-9


def slots(folder):
    """Read slots of a column-driven deck: tread, tslot, tadc and the judged slots."""
    tread, tslot, tadc, first, count = timing(folder, "timing", 5)
    if count < 1 or first < 1:
        raise measure.MeasureError(f"{folder}: no judged slot (first {first:g}, count {count:g})")
    starts = [tread + (slot - 1) * tslot for slot in range(int(first), int(first + count))]
    return starts, tadc


def column_reads(table, starts, tadc):
    """X and X0 from the column levels, and the ADC sample, of each read slot."""
    at = lambda name, when: measure.value_at(table["x"], table[name], when)
    points = []
    for start in starts:
        x = at("cola", start + RESET) - at("cola", start + SIGNAL)
        x0 = at("colavg", start + RESET) - at("colavg", start + SIGNAL)
        points.append((x, x0, at("vadc", start + CROWBAR + tadc + 50e-9)))
    return points


def transfer(folder):
    starts, tadc = slots(folder)
    names = ["cola", "colavg", "vadc", "xin", "x0in"]
    table = measure.read_table(os.path.join(folder, "transfer.txt"), names)
    points = column_reads(table, starts, tadc)
    x, x0, vout = (np.array(column) for column in zip(*points))
    # what the holds hand the transconductors, just before the ADC opens
    xin = np.array([measure.value_at(table["x"], table["xin"], start + CROWBAR + tadc) for start in starts])
    x0in = np.array([measure.value_at(table["x"], table["x0in"], start + CROWBAR + tadc) for start in starts])
    worst, index, error = measure.transfer_error(x, x0, vout, VOREF, VFS)
    with open(os.path.join(folder, "transfer.csv"), "w") as handle:
        handle.write("x_v,x0_v,xin_v,x0in_v,vout_v,error_pct_fs\n")
        for row in zip(x, x0, xin, x0in, vout, error):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    for row in zip(x, xin, x0, x0in, vout, error):
        print("read: X {:.4f} V (input {:.4f}), X0 {:.4f} V (input {:.4f}), Vout {:.4f} V, error {:+.3f} % FS".format(*row))
    print(f"worst point: X {x[index]:.4f} V, X0 {x0[index]:.4f} V, Vout {vout[index]:.4f} V")
    return {"error_pct_fs": worst}


def core(folder):
    """The held core over the transfer grid, each point read at the end of its hold."""
    start, step, count = timing(folder, "grid", 3)
    if count < 1:
        raise measure.MeasureError(f"{folder}: the grid has no point")
    table = measure.read_table(os.path.join(folder, "core.txt"), ["xin", "x0in", "out"])
    reads = [start + (point + 1) * step - 10e-9 for point in range(int(count))]
    x, x0, vout = (np.array([measure.value_at(table["x"], table[name], when) for when in reads])
                   for name in ("xin", "x0in", "out"))
    worst, index, error = measure.transfer_error(x, x0, vout, VOREF, VFS)
    for row in zip(x, x0, vout, error):
        print("point: X {:.4f} V, X0 {:.4f} V, Vout {:.4f} V, error {:+.3f} % FS".format(*row))
    print(f"worst point: X {x[index]:.4f} V, X0 {x0[index]:.4f} V")
    edge, end = timing(folder, "offset", 2)
    spent = measure.settle_time(table["x"], table["out"], edge, end, BAND)
    print(f"step from X = -5 mV to 2% at X0 = 10%: settled in {spent * 1e9:.0f} ns")
    return {"error_pct_fs": worst, "t_offset_settle_us": spent * 1e6}


def mismatch(folder):
    starts, tadc = slots(folder)
    table = measure.read_table(os.path.join(folder, "mismatch.txt"), ["cola", "colavg", "vadc"])
    if len(starts) != 1:
        raise measure.MeasureError(f"{folder}: mismatch judges one read, the deck gave {len(starts)}")
    (x, x0, vout), = column_reads(table, starts, tadc)
    return {"out_pct_fs": (vout - VOREF) / VFS * 100.0, "ideal_pct_fs": float(measure.law(x, x0)) * 100.0}


def swing(folder):
    """The first judged read at Y = 0, the second near Y = 1."""
    starts, tadc = slots(folder)
    table = measure.read_table(os.path.join(folder, "swing.txt"), ["cola", "colavg", "vadc"])
    if len(starts) != 2:
        raise measure.MeasureError(f"{folder}: swing needs two reads, the deck gave {len(starts)}")
    (_, _, v0), (x, x0, v1) = column_reads(table, starts, tadc)
    y = float(measure.law(x, x0))
    print(f"low end: Vout {v0:.4f} V; high end: Vout {v1:.4f} V at Y {y:.4f} from X {x:.4f} V and X0 {x0:.4f} V")
    return {"swing_v": (v1 - v0) / y}


def settle(folder):
    """Each judged read from its crowbar edge, against OUT at the end of its hold (tadc, with the ADC closed)."""
    starts, hold = slots(folder)
    table = measure.read_table(os.path.join(folder, "settle.txt"), ["out"])
    worst = 0.0
    for start in starts:
        edge = start + CROWBAR
        spent = measure.settle_time(table["x"], table["out"], edge, edge + hold, BAND)
        print(f"read at {start * 1e6:.2f} us: settled in {spent * 1e9:.0f} ns")
        worst = max(worst, spent)
    return {"t_settle_us": worst * 1e6}


def wake(folder):
    """Each slot's EN edge at its start plus the wake offset, against OUT at the end of the window."""
    starts, _ = slots(folder)
    offset, span = timing(folder, "wake", 2)
    table = measure.read_table(os.path.join(folder, "wake.txt"), ["out"])
    worst = 0.0
    for start in starts:
        spent = measure.settle_time(table["x"], table["out"], start + offset, start + offset + span, BAND)
        print(f"wake at {(start + offset) * 1e6:.2f} us: {spent * 1e6:.3f} us")
        worst = max(worst, spent)
    return {"t_wake_us": worst * 1e6}


def supply(folder):
    start, stop = timing(folder, "timing", 2)
    table = measure.read_table(os.path.join(folder, "supply.txt"), ["idd"])
    return {"idd_ua": measure.mean_value(table["x"], table["idd"], start, stop) * 1e6}


def pdown(folder):
    start, stop = timing(folder, "timing", 2)
    table = measure.read_table(os.path.join(folder, "pdown.txt"), ["idd"])
    return {"idd_na": measure.mean_value(table["x"], table["idd"], start, stop) * 1e9}


def vce(folder):
    """Highest VCE of every npn over the run; the lowest VCE, highest VBC and
    tail range of Q3 and Q4 while the macro reads, edges included; and their
    lowest VCE and highest VBC once each read has settled. The devices are
    listed from Q1."""
    (count,) = timing(folder, "npn", 1)
    start, stop = timing(folder, "operate", 2)
    names = []
    for index in range(int(count)):
        names += [f"c{index}", f"b{index}", f"e{index}"]
    table = measure.read_table(os.path.join(folder, "vce.txt"), names)
    worst_vce, worst_veb = -math.inf, -math.inf
    for index in range(int(count)):
        collector, base, emitter = (table[f"{node}{index}"] for node in "cbe")
        worst_vce = max(worst_vce, float(np.max(collector - emitter)))
        worst_veb = max(worst_veb, float(np.max(emitter - base)))
    print(f"worst reverse VEB: {worst_veb:.3f} V")
    quad = [tuple(table[f"{node}{index}"] for node in "cbe") for index in (2, 3)]
    vce_min, vbc_max = measure.junction_extremes(table["x"], quad, start, stop)
    # settled: the last 100 ns before the ADC opens, in each read
    starts, tadc = slots(folder)
    settled = [measure.junction_extremes(table["x"], quad, edge - 100e-9, edge)
               for edge in (begin + CROWBAR + tadc for begin in starts)]
    tail = table["e2"]
    return {"vce_max_v": worst_vce, "quad_vce_min_v": vce_min, "quad_vbc_max_v": vbc_max,
            "quad_vce_settled_min_v": min(low for low, _ in settled),
            "quad_vbc_settled_max_v": max(high for _, high in settled),
            "tail_min_v": measure.window_min(table["x"], tail, start, stop),
            "tail_max_v": -measure.window_min(table["x"], -tail, start, stop)}


def loop_table(folder, name):
    table = measure.read_table(os.path.join(folder, f"{name}.txt"), ["re", "im"])
    return table["x"], table["re"] + 1j * table["im"]


def loop_margin(folder, name):
    return measure.phase_margin(*loop_table(folder, name))


def aux_margin(folder, name):
    """Phase margin of an auxiliary loop, or None with its peak |T| where the loop stays below unity."""
    freq, loop = loop_table(folder, name)
    peak, where = measure.loop_peak(freq, loop)
    if peak < 1:
        return None, peak, where
    return measure.phase_margin(freq, loop), peak, where


def case_names(folder):
    """(name, transconductor loops, auxiliary loops) of each 'case' line that the deck
    echoed, as many as its 'cases' line says."""
    (count,) = timing(folder, "cases", 1)
    cases = []
    with open(os.path.join(folder, "run.log")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "case":
                if len(words) != 4 or not (words[2].isdigit() and words[3].isdigit()):
                    raise measure.MeasureError(f"{folder}: unparsed line {line.strip()!r}")
                cases.append((words[1], int(words[2]), int(words[3])))
    names = [name for name, _, _ in cases]
    if count < 1 or len(names) != int(count) or len(set(names)) != len(names):
        raise measure.MeasureError(f"{folder}: cases {' '.join(names)} run, expected {int(count)} distinct")
    return cases


def loop_files(folder, prefix, tag):
    return sorted(name[:-len(".txt")] for name in os.listdir(folder)
                  if name.startswith(prefix) and name.endswith(tag + ".txt"))


def stability(folder):
    """Worst buffer, transconductor and auxiliary loop margins over every case that the deck ran."""
    buffer, transconductor, auxiliary, failed = [], [], [], []
    for case, count, aux_count in case_names(folder):
        tag = f"_{case}"
        names = loop_files(folder, "gm_", tag)
        aux_names = loop_files(folder, "aux_", tag)

        # report each case as it is read, and go on past a bad one
        try:
            if len(names) != count:
                raise measure.MeasureError(f"{len(names)} transconductor loops written, expected {count}")
            if len(aux_names) != aux_count:
                raise measure.MeasureError(f"{len(aux_names)} auxiliary loops written, expected {aux_count}")
            margin = loop_margin(folder, f"buffer_{case}")
            loops = {name[:-len(tag)]: loop_margin(folder, name) for name in names}
            aux = {name[:-len(tag)]: aux_margin(folder, name) for name in aux_names}
        except measure.MeasureError as error:
            print(f"case {case}: {error}")
            failed.append(case)
            continue
        buffer.append(margin)
        words = [f"buffer {margin:.1f} deg"]
        if loops:
            weakest = min(loops, key=loops.get)
            words.append(f"transconductor {loops[weakest]:.1f} deg ({weakest}); "
                         + ", ".join(f"{name} {value:.1f}" for name, value in loops.items()))
            transconductor.append(loops[weakest])
        crossing = {name: value for name, (value, _, _) in aux.items() if value is not None}
        if crossing:
            weakest = min(crossing, key=crossing.get)
            words.append(f"auxiliary {crossing[weakest]:.1f} deg ({weakest})")
            auxiliary.append(crossing[weakest])
        if aux:
            words.append(", ".join(
                f"{name} {value:.1f}" if value is not None
                else f"{name} below unity (|T| at most {peak:.3g} at {where:.3g} Hz)"
                for name, (value, peak, where) in aux.items()))
        print(f"case {case}: " + "; ".join(words))

    if failed:
        raise measure.MeasureError(f"{folder}: no margin for case {', '.join(failed)}")
    if not transconductor:
        raise measure.MeasureError(f"{folder}: no case measured a transconductor loop")
    if not auxiliary:
        raise measure.MeasureError(f"{folder}: no case measured an auxiliary loop that crosses unity")
    return {"pm_buffer_deg": min(buffer), "pm_gm_deg": min(transconductor), "pm_aux_deg": min(auxiliary)}


def noise(folder):
    x, x0, cap = timing(folder, "ktc", 3)
    table = measure.read_table(os.path.join(folder, "noise.txt"), ["onoise"])
    electronic = measure.rms_noise(table["x"], table["onoise"], 1.0, 10e6)
    # kT/C of the signal and reset caps of both holds, each pair a differential input
    # whose gain to OUT is VFS*X0/(X+X0)^2 for X and the same for X0 at X = X0
    gain = VFS * x0 / (x + x0) ** 2
    sampled = math.sqrt(2 * 2 * BOLTZMANN * 300.0 / cap) * gain
    print(f"electronic {electronic * 1e3:.3f} mV rms, sampled kT/C {sampled * 1e3:.3f} mV rms (estimate)")
    return {"vn_mvrms": math.hypot(electronic, sampled) * 1e3}


# sequencer edges in the chain may sit this far from the table, after the bridges
EDGE_TOLERANCE = 3e-9


def sequence_faults(t, levels, pixel_reset, wake):
    """Edges of every recorded control against the sequence table, with the table's pixel
    reset and wake-up placed at the first rises of rst0 and en. An edge missing, extra or
    more than EDGE_TOLERANCE off is a fault."""
    values = sequence.sequencer_values(tf=wake * 1e9 - sequence.ANCHORS["ten"], tpr=pixel_reset * 1e9)
    expected = {name: [] for name in levels}
    for name, begin, end in sequence.numeric(sequence.frame_windows(), values):
        if name in expected:
            expected[name] += [(begin * 1e-9, True), (end * 1e-9, False)]
    faults, count = [], 0
    for name, level in levels.items():
        high = 0.5 * float(np.max(level))
        seen = sorted([(when, True) for when in measure.crossings(t, level, high, rising=True)]
                      + [(when, False) for when in measure.crossings(t, level, high, rising=False)])
        wanted = sorted(edge for edge in expected[name] if edge[0] <= t[-1])
        count += len(wanted)
        if len(seen) != len(wanted) or any(rising != want_rising or abs(when - want) > EDGE_TOLERANCE
                                           for (when, rising), (want, want_rising) in zip(seen, wanted)):
            faults.append(f"{name}: edges at {', '.join(f'{when * 1e6:.4f}' for when, _ in seen)} us, "
                          f"expected {', '.join(f'{when * 1e6:.4f}' for when, _ in wanted)} us")
    return faults, count


def chain(folder):
    """Each read of the frame against the law from the photodiode drops over the exposure.
    The times come from the controls that the sequencer drove, which must follow the
    sequence table: the pixel reset's end (the first fall of rst0), the freeze (the first
    rise of frz) and the four ADC samples."""
    pixels = ["pd00", "pd01", "pd10", "pd11"]
    table = measure.read_table(os.path.join(folder, "chain.txt"),
                               pixels + ["vadc", "cola", "colb", "colavg"] + sequence.OUTPUTS)
    t = table["x"]
    at = lambda name, when: measure.value_at(t, table[name], when)
    rises = lambda name: measure.crossings(t, table[name], 0.5 * float(np.max(table[name])), rising=True)
    falls = lambda name: measure.crossings(t, table[name], 0.5 * float(np.max(table[name])), rising=False)

    # check the delivered sequence before trusting its times
    if not rises("rst0") or not rises("en"):
        raise measure.MeasureError(f"{folder}: no pixel reset or no wake-up in the record")
    faults, count = sequence_faults(t, {name: table[name] for name in sequence.OUTPUTS},
                                    rises("rst0")[0], rises("en")[0])
    for fault in faults:
        print(f"sequence fault: {fault}")
    if faults:
        raise measure.MeasureError(f"{folder}: {len(faults)} controls off the sequence table")
    print(f"sequence: {count} control edges where the table puts them, within {EDGE_TOLERANCE * 1e9:g} ns")

    resets, freezes, samples = falls("rst0"), rises("frz"), falls("adc")
    if len(samples) != 4:
        raise measure.MeasureError(f"{folder}: {len(samples)} ADC samples in the record, expected 4")
    print(f"pixel reset ends at {resets[0] * 1e6:.3f} us, freeze at {freezes[0] * 1e6:.3f} us "
          f"({(freezes[0] - resets[0]) * 1e6:.2f} us of exposure)")

    drop = np.array([at(name, resets[0] + 0.2e-6) - at(name, freezes[0]) for name in pixels])
    mean = drop.mean()
    vout = np.array([at("vadc", when + 0.1e-6) for when in samples])
    worst, index, error = measure.transfer_error(drop, np.full(4, mean), vout, VOREF, VFS)
    for name, when, value, err in zip(pixels, samples, vout, error):
        print(f"read {name}: sampled at {when * 1e6:.3f} us, Vout {value:.4f} V, error {err:+.3f} % FS")

    mean_short, pixel_short = reset_shortfalls(t, table, falls)
    print(f"mean reset: colavg {mean_short * 1e3:+.2f} mV from its settled level when zra opens")
    for (_, name, _), short in zip(sequence.PIXELS, pixel_short):
        print(f"pixel {name} reset: column {short * 1e3:+.2f} mV from its settled level when zr opens")
    worst_pixel = max(pixel_short, key=abs)
    return {"error_pct_fs": worst, "mean_reset_short_mv": mean_short * 1e3, "pixel_reset_short_mv": worst_pixel * 1e3}


# a column's reset level counts as settled this long before its select opens
SETTLED_BEFORE_SELECT = 20e-9


def reset_shortfalls(t, table, falls):
    """How far the column stood below its settled reset level when the reset hold's top
    plate let go: for the mean (zra) and for each of the four reads (zr). The settled
    level is the column's SETTLED_BEFORE_SELECT before its select opens, once the reset
    hold has left the column."""
    at = lambda name, when: measure.value_at(t, table[name], when)

    def shortfall(column, clamp, select):
        following = [when for when in falls(select) if when > clamp]
        if not following:
            raise measure.MeasureError(f"no fall of {select} after the reset sample at {clamp * 1e6:.3f} us")
        return at(column, following[0] - SETTLED_BEFORE_SELECT) - at(column, clamp)

    mean_clamps, pixel_clamps = falls("zra"), falls("zr")
    if len(mean_clamps) != 1 or len(pixel_clamps) != len(sequence.PIXELS):
        raise measure.MeasureError(f"{len(mean_clamps)} mean and {len(pixel_clamps)} pixel reset samples "
                                   f"in the record, expected 1 and {len(sequence.PIXELS)}")
    mean = shortfall("colavg", mean_clamps[0], "selb")
    pixel = [shortfall("cola" if name[1] == "0" else "colb", clamp, "sel" + row)
             for (_, name, row), clamp in zip(sequence.PIXELS, pixel_clamps)]
    return mean, pixel


def startup(folder):
    """Lowest unit current over nominal in a window after each start. Nominal is the
    highest of the four starts' currents at the end, so a start that never comes up reads 0."""
    fast, slow, rise, zero, width, settled = timing(folder, "windows", 6)
    cases = ("fast", "slow", "en", "zero")
    names = [f"{case}_{side}" for case in cases for side in ("n", "p")]
    table = measure.read_table(os.path.join(folder, "startup.txt"), names)
    ratios = []
    for side in ("n", "p"):
        nominal = max(measure.value_at(table["x"], table[f"{case}_{side}"], settled) for case in cases)
        if nominal <= 0:
            raise measure.MeasureError(f"no start gave {side} bias current at the end of the run")
        for case, start in (("fast", fast), ("slow", slow), ("en", rise), ("zero", zero)):
            low = measure.window_min(table["x"], table[f"{case}_{side}"], start, start + width)
            ratios.append(low / nominal)
    return {"bias_ratio_min": min(ratios)}


BENCHES = {name: globals()[name] for name in (
    "transfer", "mismatch", "swing", "settle", "wake", "supply", "pdown", "vce",
    "stability", "noise", "chain", "startup", "core")}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m ferla.post {{{','.join(BENCHES)}}} [FOLDER]\n")
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.stderr.write("ferla.post: no folder given and SIGNOFF_DIR is not set\n")
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        sys.stderr.write(f"ferla.post {argv[1]}: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
