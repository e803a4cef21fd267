"""Figures of the FERLA benches, from what each deck wrote in its run folder.

Usage: python3 -m ferla.post BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
"""
import math
import os
import sys

import numpy as np

from ferla import measure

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


def column_reads(table, tx0, tread, tslot, count):
    """X, X0 and the ADC sample of each read slot of a column-driven run."""
    at = lambda name, when: measure.value_at(table["x"], table[name], when)
    x0 = at("colavg", tx0 + 660e-9) - at("colavg", tx0 + 260e-9)
    points = []
    for slot in range(count):
        start = tread + slot * tslot
        x = at("cola", start + 410e-9) - at("cola", start + 150e-9)
        points.append((x, x0, at("vadc", start + 1.6e-6)))
    return points


def transfer(folder):
    tx0, tread, tslot, count = timing(folder, "timing", 4)
    points = []
    for run in range(3):
        table = measure.read_table(os.path.join(folder, f"transfer_{run}.txt"), ["cola", "colavg", "vadc"])
        points += column_reads(table, tx0, tread, tslot, int(count))
    x, x0, vout = (np.array(column) for column in zip(*points))
    worst, index, error = measure.transfer_error(x, x0, vout, VOREF, VFS)
    with open(os.path.join(folder, "transfer.csv"), "w") as handle:
        handle.write("x_v,x0_v,vout_v,error_pct_fs\n")
        for row in zip(x, x0, vout, error):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    print(f"worst point: X {x[index]:.4f} V, X0 {x0[index]:.4f} V, Vout {vout[index]:.4f} V")
    return {"error_pct_fs": worst}


def mismatch(folder):
    tx0, tread, tslot = timing(folder, "timing", 3)
    table = measure.read_table(os.path.join(folder, "mismatch.txt"), ["cola", "colavg", "vadc"])
    (x, x0, vout), = column_reads(table, tx0, tread, tslot, 1)
    return {"out_pct_fs": (vout - VOREF) / VFS * 100.0, "ideal_pct_fs": float(measure.law(x, x0)) * 100.0}


def swing(folder):
    tx0, tread, tslot = timing(folder, "timing", 3)
    low = measure.read_table(os.path.join(folder, "swing_0.txt"), ["cola", "colavg", "vadc"])
    high = measure.read_table(os.path.join(folder, "swing_1.txt"), ["cola", "colavg", "vadc"])
    (_, _, v0), = column_reads(low, tx0, tread, tslot, 1)
    (x, x0, v1), = column_reads(high, tx0, tread, tslot, 1)
    y = float(measure.law(x, x0))
    print(f"high end: Y {y:.4f} from X {x:.4f} V and X0 {x0:.4f} V")
    return {"swing_v": (v1 - v0) / y}


def settle(folder):
    """Even slots step up from the crowbar edge, odd slots fall back to Y = 0 from the clamp edge."""
    tx0, tread, tslot, count = timing(folder, "timing", 4)
    worst = 0.0
    for run in range(2):
        table = measure.read_table(os.path.join(folder, f"settle_{run}.txt"), ["out"])
        for slot in range(int(count)):
            start = tread + slot * tslot
            edge = start + (470e-9 if slot % 2 == 0 else 200e-9)
            spent = measure.settle_time(table["x"], table["out"], edge, start + 1.47e-6, BAND, hold=0.05)
            worst = max(worst, spent)
    return {"t_settle_us": worst * 1e6}


def wake(folder):
    ten, tend = timing(folder, "timing", 2)
    worst = 0.0
    for run in range(2):
        table = measure.read_table(os.path.join(folder, f"wake_{run}.txt"), ["out"])
        worst = max(worst, measure.settle_time(table["x"], table["out"], ten, tend, BAND))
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
    (count,) = timing(folder, "npn", 1)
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
    return {"vce_max_v": worst_vce}


def loop_margin(folder, name):
    table = measure.read_table(os.path.join(folder, f"{name}.txt"), ["re", "im"])
    return measure.phase_margin(table["x"], table["re"] + 1j * table["im"])


def stability(folder):
    (count,) = timing(folder, "gmloops", 1)
    names = sorted(name[:-4] for name in os.listdir(folder) if name.startswith("gm_") and name.endswith(".txt"))
    if len(names) != int(count):
        raise measure.MeasureError(f"{folder}: {len(names)} transconductor loops written, expected {int(count)}")
    margins = {name: loop_margin(folder, name) for name in names}
    for name, margin in margins.items():
        print(f"loop {name}: {margin:.1f} deg")
    return {"pm_buffer_deg": loop_margin(folder, "buffer"), "pm_gm_deg": min(margins.values())}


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


def chain(folder):
    tpr, tf, tread, tslot = timing(folder, "timing", 4)
    names = ["pd00", "pd01", "pd10", "pd11", "vadc"]
    table = measure.read_table(os.path.join(folder, "chain.txt"), names)
    at = lambda name, when: measure.value_at(table["x"], table[name], when)
    pixels = names[:4]
    drop = np.array([at(name, tpr + 1.2e-6) - at(name, tf) for name in pixels])
    mean = drop.mean()
    vout = np.array([at("vadc", tread + slot * tslot + 1.5e-6) for slot in range(4)])
    worst, index, error = measure.transfer_error(drop, np.full(4, mean), vout, VOREF, VFS)
    for name, value, err in zip(pixels, vout, error):
        print(f"read {name}: Vout {value:.4f} V, error {err:+.3f} % FS")
    return {"error_pct_fs": worst}


def startup(folder):
    """Lowest unit current over nominal in a window after each start; nominal is the zero-state case at the end."""
    fast, slow, rise, zero, width, settled = timing(folder, "windows", 6)
    names = [f"{case}_{side}" for case in ("fast", "slow", "en", "zero") for side in ("n", "p")]
    table = measure.read_table(os.path.join(folder, "startup.txt"), names)
    ratios = []
    for side in ("n", "p"):
        nominal = measure.value_at(table["x"], table[f"zero_{side}"], settled)
        if nominal <= 0:
            raise measure.MeasureError(f"no {side} bias current at the end of the run")
        for case, start in (("fast", fast), ("slow", slow), ("en", rise), ("zero", zero)):
            low = measure.window_min(table["x"], table[f"{case}_{side}"], start, start + width)
            ratios.append(low / nominal)
    return {"bias_ratio_min": min(ratios)}


BENCHES = {name: globals()[name] for name in (
    "transfer", "mismatch", "swing", "settle", "wake", "supply", "pdown", "vce",
    "stability", "noise", "chain", "startup")}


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
