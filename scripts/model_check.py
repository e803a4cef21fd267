#!/usr/bin/env python3
"""Model check against the transfer bench"""
import argparse
import csv
import datetime
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ferla import measure, model, model_bench, post  # noqa: E402

CONFIG = "signoff/ferla.toml"
HOLD_DECK = os.path.join(ROOT, "benches", "model", "holds.sp")
RECORD = os.path.join(ROOT, "doc", "model_check.md")
TITLE = "# Model check against the transfer bench"
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
TRANSFER_COLUMNS = ("x_v", "x0_v", "xin_v", "x0in_v", "vout_v", "error_pct_fs")
HOLD_COLUMNS = ["cola", "colavg", "xin", "x0in"]

# a hold is fitted only over levels this far apart, in volts at the column
HOLD_SPAN = 0.1 * model.FULL_SCALE


class CheckError(Exception):
    """A run folder or record that the check cannot use."""


def run_folder(out, bench, corner):
    """Where signoff sim --out OUT leaves a bench's files at one corner."""
    return os.path.join(out, "spec", bench, corner)


# model bench

def model_finished(folder):
    """The model bench's folder holds its fit, its header and its cells, and the bench printed its figure."""
    names = ("model.json", "header.spice", "cells.spice", "command.log")
    if not all(os.path.isfile(os.path.join(folder, name)) for name in names):
        return False
    with open(os.path.join(folder, "command.log")) as handle:
        return re.search(r"^agree_pct_fs = \S+", handle.read(), re.M) is not None


def read_model(folder):
    path = os.path.join(folder, "model.json")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing; the model bench did not fit the model")
    with open(path) as handle:
        try:
            return model.Part.from_json(handle.read())
        except model.ModelError as error:
            raise CheckError(f"{path}: {error}") from None


def held_agreement(folder):
    """The model bench's own figure against the held chain, from its log."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing")
    with open(path) as handle:
        found = re.findall(r"^agree_pct_fs = (\S+)$", handle.read(), re.M)
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} agree_pct_fs lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise CheckError(f"{path}: unparsed agree_pct_fs {found[0]!r}") from None
    if not math.isfinite(value):
        raise CheckError(f"{path}: agree_pct_fs is {value}")
    return value


def corner_supply(folder):
    """VDD and temperature from the corner's model header."""
    path = os.path.join(folder, "header.spice")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    vdd = re.search(r"^\.param vdd=(\S+)$", text, re.M)
    temp = re.search(r"^\.temp (\S+)$", text, re.M)
    if not vdd or not temp:
        raise CheckError(f"{path}: no .param vdd or .temp line")
    try:
        return float(vdd[1]), float(temp[1])
    except ValueError:
        raise CheckError(f"{path}: unparsed vdd {vdd[1]!r} or temperature {temp[1]!r}") from None


# transfer bench

def transfer_finished(folder):
    return all(os.path.isfile(os.path.join(folder, name)) for name in ("transfer.csv", "run.log"))


def read_transfer(folder):
    """The transfer bench's reads as a dict of arrays, one entry a judged slot of its deck."""
    path = os.path.join(folder, "transfer.csv")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing; the transfer bench did not finish")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or list(reader.fieldnames) != list(TRANSFER_COLUMNS):
            raise CheckError(f"{path}: columns {reader.fieldnames}, expected {', '.join(TRANSFER_COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(row[name]) for name in TRANSFER_COLUMNS]
            except (TypeError, ValueError):
                raise CheckError(f"{path}: unparsed line {number}") from None
            if not all(math.isfinite(value) for value in values):
                raise CheckError(f"{path}: line {number} holds nan or inf")
            rows.append(values)
    try:
        starts, _ = post.slots(folder)
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None
    if not rows or len(rows) != len(starts):
        raise CheckError(f"{path}: {len(rows)} reads, the deck judged {len(starts)}")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(TRANSFER_COLUMNS)}


# the ADC sample of each transfer read, against OUT through the closed switch
BEFORE_OPEN = 20e-9
SETTLE_SPAN = 80e-9
SAMPLE_AFTER = 50e-9


def sample_steps(folder):
    """At each transfer read, in % FS: the ADC sample against the ADC node BEFORE_OPEN before its switch
    opens, and how far that node moved over the SETTLE_SPAN before then."""
    try:
        starts, tadc = post.slots(folder)
        table = measure.read_table(os.path.join(folder, "transfer.txt"), ["cola", "colavg", "vadc", "xin", "x0in"])
        at = lambda when: measure.value_at(table["x"], table["vadc"], when)
        steps, drifts = [], []
        for start in starts:
            opens = start + post.CROWBAR + tadc
            before = at(opens - BEFORE_OPEN)
            steps.append((at(opens + SAMPLE_AFTER) - before) / model.VFS * 100.0)
            drifts.append((before - at(opens - BEFORE_OPEN - SETTLE_SPAN)) / model.VFS * 100.0)
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None
    return np.array(steps), np.array(drifts)


# hold bench

def cell_text(path, keep_includes=True):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not keep_includes:
        lines = [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def hold_deck(model_folder, corner, deck=HOLD_DECK):
    """The hold bench around the model bench's header and cells, with the holds, pixels and column of cells/."""
    if not os.path.isfile(deck):
        raise CheckError(f"{deck}: missing")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise CheckError(f"{deck}: no title line")

    # resolve the deck's own includes, all but the column, which is written out below
    body, column = [], False
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if os.path.basename(words[1]) == "ferla_column.spice":
                column = True
                continue
            line = f".include {os.path.normpath(os.path.join(os.path.dirname(deck), words[1]))}"
        body.append(line)
    if not column:
        raise CheckError(f"{deck}: does not include ferla_column.spice")

    model_folder = os.path.abspath(model_folder)
    header = os.path.join(model_folder, "header.spice")
    cells = os.path.join(model_folder, "cells.spice")
    for path in (header, cells):
        if not os.path.isfile(path):
            raise CheckError(f"{path}: missing; the model bench's run folder is incomplete")
    parts = [f"{lines[0]}, {corner}", f".include {header}", f".include {cells}",
             f".include {os.path.join(ROOT, 'cells', 'ferla_sh.spice')}",
             f".include {os.path.join(ROOT, 'cells', 'ferla_pixels.spice')}",
             cell_text(os.path.join(ROOT, "cells", "ferla_column.spice"), keep_includes=False).rstrip()]
    return "\n".join(parts + body) + "\n"


def holds_finished(folder, model_folder, corner):
    """The hold bench's folder holds its record, written from the deck that would be run now."""
    deck = os.path.join(folder, "holds.sp")
    if not all(os.path.isfile(os.path.join(folder, name)) for name in ("holds.sp", "holds.txt", "run.log")):
        return False
    with open(deck) as handle:
        return handle.read() == hold_deck(model_folder, corner)


def run_holds(folder, model_folder, corner):
    """Write the hold bench's deck in an emptied folder and run it; ngspice's output goes to run.log."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    text = hold_deck(model_folder, corner)
    try:
        model_bench.spiceinit(folder)
    except model_bench.BenchError as error:
        raise CheckError(str(error)) from None
    with open(os.path.join(folder, "holds.sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", "holds.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise CheckError(f"hold bench: ngspice exited {code} (see {log})")
    with open(log) as handle:
        errors = [line.strip() for line in handle if line.startswith("Error")]
    if errors:
        raise CheckError(f"hold bench: {errors[0]} (see {log})")


def hold_reads(folder):
    """X and X0 at the column, and the differentials that the holds put on the transconductors just
    before the ADC opens, at each judged slot of the hold bench."""
    try:
        starts, tadc = post.slots(folder)
        table = measure.read_table(os.path.join(folder, "holds.txt"), HOLD_COLUMNS)
        at = lambda name, when: measure.value_at(table["x"], table[name], when)
        reads = []
        for start in starts:
            reads.append((at("cola", start + post.RESET) - at("cola", start + post.SIGNAL),
                          at("colavg", start + post.RESET) - at("colavg", start + post.SIGNAL),
                          at("xin", start + post.CROWBAR + tadc), at("x0in", start + post.CROWBAR + tadc)))
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None
    x, x0, xin, x0in = (np.array(column) for column in zip(*reads))
    return {"x": x, "x0": x0, "xin": xin, "x0in": x0in}


def fit_hold(column, inputs, name="hold"):
    """model.Hold of one path by least squares, input = gain*column + offset, and its worst residual in volts."""
    column, inputs = np.asarray(column, dtype=float), np.asarray(inputs, dtype=float)
    if column.size != inputs.size or column.size < 3:
        raise CheckError(f"{name}: {column.size} column levels and {inputs.size} inputs, at least three pairs needed")
    if not (np.all(np.isfinite(column)) and np.all(np.isfinite(inputs))):
        raise CheckError(f"{name}: the record holds nan or inf")
    if np.ptp(column) < HOLD_SPAN:
        raise CheckError(f"{name}: column levels span {np.ptp(column) * 1e3:.1f} mV, "
                         f"under the {HOLD_SPAN * 1e3:.0f} mV needed for a gain")
    gain, offset = np.polyfit(column, inputs, 1)

    # a falling input means crossed hold outputs, which no gain term describes
    if gain <= 0:
        raise CheckError(f"{name}: the transconductor input falls as the column level rises (gain {gain:.4g})")
    residual = float(np.max(np.abs(inputs - (gain * column + offset))))
    return model.Hold(gain=float(gain), offset=float(offset)), residual


# comparison

def compare(part, reads):
    """Each transfer read's transistor error, the model's through its holds, and their difference, in % FS."""
    transistors = np.asarray(reads["error_pct_fs"], dtype=float)
    modelled = np.asarray(part.error_pct_fs(reads["x_v"], reads["x0_v"], holds=True), dtype=float)
    difference = modelled - transistors
    if not np.all(np.isfinite(modelled)):
        raise CheckError("the model gives nan or inf at a read")
    return transistors, modelled, difference


def worst(values):
    """Index and value of the largest magnitude."""
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def hold_prediction(part, reads):
    """Largest distance, in volts, of the fitted holds from the transfer bench's own inputs, X and X0 paths."""
    x_path = part.x_hold.gain * reads["x_v"] + part.x_hold.offset - reads["xin_v"]
    x0_path = part.x0_hold.gain * reads["x0_v"] + part.x0_hold.offset - reads["x0in_v"]
    return worst(x_path)[1], worst(x0_path)[1]


def core_only(part, reads):
    """Largest difference of the model from the transistors when given the transfer bench's measured
    inputs in place of the fitted holds, in % FS."""
    law = model.VOREF + model.VFS * reads["x_v"] / (reads["x_v"] + reads["x0_v"])
    modelled = (part.output(reads["xin_v"], reads["x0in_v"]) - law) / model.VFS * 100.0
    return worst(modelled - reads["error_pct_fs"])[1]


# record

def commit():
    """Short hash and date of the checked-out commit, and whether tracked files other than the record differ from it."""
    found = subprocess.run(["git", "log", "-1", "--format=%h %cs"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0 or len(found.stdout.split()) != 2:
        raise CheckError(f"git log: {found.stderr.strip() or 'no commit'}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if changed.returncode != 0:
        raise CheckError(f"git status: {changed.stderr.strip()}")
    dirty = [line for line in changed.stdout.splitlines() if not line.endswith(" doc/model_check.md")]
    hash_, date = found.stdout.split()
    return hash_, date, bool(dirty)


def percent(volts):
    return volts / model.FULL_SCALE * 100


def corner_section(result):
    r = result
    part, reads = r["part"], r["reads"]
    index, largest = worst(r["difference"])
    lines = [f"## {r['corner']}, {r['vdd']:g} V, {r['temp']:g} C", "",
             f"The largest difference is {abs(largest):.3f}% FS, at X = {percent(reads['x_v'][index]):.1f}% and "
             f"X0 = {percent(reads['x0_v'][index]):.1f}% of full scale (read {index + 1}). Against the held chain "
             f"over the transfer grid, the model bench gave {r['held']:.3f}% FS at this corner.", "",
             "| read | X (% FS) | X0 (% FS) | transistors (% FS) | model (% FS) | difference (% FS) | ADC step (% FS) |",
             "|---|---|---|---|---|---|---|"]
    rows = zip(reads["x_v"], reads["x0_v"], r["transistors"], r["modelled"], r["difference"], r["steps"])
    for number, (x, x0, measured, modelled, difference, step) in enumerate(rows, start=1):
        lines.append(f"| {number} | {percent(x):.1f} | {percent(x0):.1f} | {measured:+.3f} | {modelled:+.3f} | "
                     f"{difference:+.3f} | {step:+.3f} |")

    lines += ["", "The hold terms fitted from the hold bench are:", "",
              "| path | gain | offset (mV) | worst residual (mV) | column levels (% FS) |", "|---|---|---|---|---|"]
    for label, hold, residual, levels in (("X", part.x_hold, r["x_residual"], r["holds"]["x"]),
                                          ("X0", part.x0_hold, r["x0_residual"], r["holds"]["x0"])):
        shown = ", ".join(f"{value:.0f}" for value in sorted(set(np.round(percent(levels)))))
        lines.append(f"| {label} | {hold.gain:.4f} | {hold.offset * 1e3:+.2f} | {residual * 1e3:.2f} | {shown} |")

    remaining = r["difference"] + r["steps"]
    left, rest = worst(remaining)
    lines += ["", f"At the transfer bench's own reads, the fitted holds lie within {abs(r['x_prediction']) * 1e3:.2f} mV "
              f"(X) and {abs(r['x0_prediction']) * 1e3:.2f} mV (X0) of the inputs that it recorded. Given those "
              f"recorded inputs in place of the hold terms, the model differs from the transistors by at most "
              f"{abs(r['core_only']):.3f}% FS.", "",
              f"The model gives OUT, while the transfer bench reads the ADC's 2 pF after its sampling switch has "
              f"opened. The ADC step column is the sample less the ADC node {BEFORE_OPEN * 1e9:.0f} ns before the "
              f"switch opens. It runs from {np.min(r['steps']):+.3f} to {np.max(r['steps']):+.3f}% FS. "
              f"Without that step, the largest difference is {abs(rest):.3f}% FS, at read "
              f"{left + 1} (X = {percent(reads['x_v'][left]):.1f}%, X0 = {percent(reads['x0_v'][left]):.1f}%), "
              f"where the ADC node still moved by {r['drifts'][left]:+.3f}% FS over the last "
              f"{SETTLE_SPAN * 1e9:.0f} ns before the switch opened.", ""]
    dirty = " with uncommitted changes" if r["dirty"] else ""
    reused = f", reusing the {' and '.join(r['reused'])} runs of an earlier check" if r["reused"] else ""
    lines += [f"Run: `make model-check CORNER={r['corner']}` at commit {r['commit']} ({r['date']}){dirty}, "
              f"on {r['day']}, in {r['minutes']:.0f} minutes{reused}.", ""]
    return "\n".join(lines)


INTRO = f"""{TITLE}

The column model (ferla/model.py) is fitted at each corner by the model bench, and CI compares it
with the held chain, whose transconductor inputs are driven directly. This check takes the model
through the column's holds as well and compares it with the transfer bench, which reads X and X0
from the column lines through the whole read sequence. You run it outside CI, one corner at a time:

    make model-check CORNER=tt

The check runs the model bench and the transfer bench side by side through `signoff sim`, and the
hold bench (benches/model/holds.sp) on the model bench's own corner header and cells. The hold bench
reads a few levels of X and X0 after two unjudged warm-up slots and records, just before the ADC
opens, the differential that each hold puts on its transconductor. A gain and an offset are fitted for each
path by least squares, input against the X or X0 level measured at the column, and the model's
output through those terms is compared with the transfer bench's output at each of its reads.
Errors are against the law X/(X+X0) of the column levels, in % of VFS. A positive difference means
that the model reads higher than the transistors. The files are written under build/model-check/,
and this page is written by scripts/model_check.py, one section a corner.
"""


def sections(path):
    """The corner sections of an existing record, by corner name."""
    if not os.path.isfile(path):
        return {}
    with open(path) as handle:
        text = handle.read()
    if not text.startswith(TITLE + "\n"):
        raise CheckError(f"{path}: does not start with {TITLE!r}; not a record of this script")
    found = {}
    for part in re.split(r"^(?=## )", text, flags=re.M)[1:]:
        name = re.match(r"## ([\w]+),", part)
        if not name:
            raise CheckError(f"{path}: unparsed heading {part.splitlines()[0]!r}")
        found[name[1]] = part.rstrip() + "\n"
    return found


def write_record(path, result):
    found = sections(path)
    found[result["corner"]] = corner_section(result)
    order = [name for name in CORNER_ORDER if name in found] + sorted(set(found) - set(CORNER_ORDER))
    with open(path, "w") as handle:
        handle.write(INTRO + "\n" + "\n".join(found[name] for name in order))


# runs

def start_bench(bench, corner, out, log):
    print(f"model-check: signoff sim {bench} --corner {corner} --out {out}", flush=True)
    handle = open(log, "w")
    job = subprocess.Popen(["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--out", out],
                           cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, start_new_session=True)
    return job, handle, time.time()


def finish_bench(bench, started, log):
    job, handle, begun = started
    code = job.wait()
    handle.close()
    print(f"model-check: {bench} bench ended after {(time.time() - begun) / 60:.1f} minutes, exit {code}", flush=True)
    if code != 0:
        with open(log) as text:
            tail = "".join(text.readlines()[-10:])
        raise CheckError(f"{bench} bench: signoff sim exited {code} (see {log})\n{tail}")


def check(corner, out, reuse, record):
    start = time.time()
    base = os.path.join(out, corner)
    os.makedirs(base, exist_ok=True)
    outs = {bench: os.path.join(base, bench) for bench in ("model", "transfer")}
    folders = {bench: run_folder(folder, bench, corner) for bench, folder in outs.items()}
    logs = {bench: os.path.join(base, f"{bench}.log") for bench in outs}
    holds = os.path.join(base, "holds")

    # start the two benches, unless a finished run may be reused
    finished = {"model": model_finished(folders["model"]), "transfer": transfer_finished(folders["transfer"])}
    jobs, reused = {}, []
    for bench in ("model", "transfer"):
        if reuse and finished[bench]:
            print(f"model-check: reusing the {bench} bench's run in {folders[bench]}", flush=True)
            reused.append(bench)
        else:
            jobs[bench] = start_bench(bench, corner, outs[bench], logs[bench])

    # run the hold bench on the model bench's header and cells while the transfer bench runs
    try:
        if "model" in jobs:
            finish_bench("model", jobs.pop("model"), logs["model"])
        part = read_model(folders["model"])
        if part.corner != corner:
            raise CheckError(f"{folders['model']}/model.json: fitted at {part.corner}, not {corner}")
        if reuse and finished["model"] and holds_finished(holds, folders["model"], corner):
            print(f"model-check: reusing the hold bench's run in {holds}", flush=True)
            reused.append("hold")
        else:
            print(f"model-check: running the hold bench at {corner} in {holds}", flush=True)
            begun = time.time()
            run_holds(holds, folders["model"], corner)
            print(f"model-check: hold bench ended after {(time.time() - begun) / 60:.1f} minutes", flush=True)
        if "transfer" in jobs:
            finish_bench("transfer", jobs.pop("transfer"), logs["transfer"])
    finally:
        # stop a bench left running, with the ngspice under it
        for job, handle, _ in jobs.values():
            if job.poll() is None:
                os.killpg(job.pid, signal.SIGTERM)
            job.wait()
            handle.close()

    # fit the holds
    measured = hold_reads(holds)
    x_hold, x_residual = fit_hold(measured["x"], measured["xin"], "X hold")
    x0_hold, x0_residual = fit_hold(measured["x0"], measured["x0in"], "X0 hold")
    part.x_hold, part.x0_hold = x_hold, x0_hold
    with open(os.path.join(base, "model_holds.json"), "w") as handle:
        handle.write(part.to_json() + "\n")
    for label, hold, residual in (("X", x_hold, x_residual), ("X0", x0_hold, x0_residual)):
        print(f"hold: {label} gain {hold.gain:.4f}, offset {hold.offset * 1e3:+.3f} mV, "
              f"worst residual {residual * 1e3:.3f} mV", flush=True)

    # compare with the transfer bench
    reads = read_transfer(folders["transfer"])
    transistors, modelled, difference = compare(part, reads)
    steps, drifts = sample_steps(folders["transfer"])
    for x, x0, measured_error, model_error, gap, step in zip(reads["x_v"], reads["x0_v"], transistors, modelled,
                                                            difference, steps):
        print(f"read: X {percent(x):5.1f}%, X0 {percent(x0):4.1f}%: transistors {measured_error:+.3f}, "
              f"model {model_error:+.3f}, difference {gap:+.3f}, ADC step {step:+.3f} % FS")
    x_prediction, x0_prediction = hold_prediction(part, reads)
    alone = core_only(part, reads)
    print(f"holds against the transfer bench's inputs: X within {abs(x_prediction) * 1e3:.3f} mV, "
          f"X0 within {abs(x0_prediction) * 1e3:.3f} mV")
    print(f"model at the transfer bench's recorded inputs: largest difference {abs(alone):.3f} % FS")

    vdd, temp = corner_supply(folders["model"])
    hash_, date, dirty = commit()
    result = {"corner": corner, "vdd": vdd, "temp": temp, "part": part, "reads": reads, "holds": measured,
              "transistors": transistors, "modelled": modelled, "difference": difference,
              "x_residual": x_residual, "x0_residual": x0_residual, "x_prediction": x_prediction,
              "x0_prediction": x0_prediction, "core_only": alone, "steps": steps, "drifts": drifts,
              "held": held_agreement(folders["model"]), "reused": reused,
              "commit": hash_, "date": date, "dirty": dirty, "day": datetime.date.today().isoformat(),
              "minutes": (time.time() - start) / 60}
    if record:
        write_record(record, result)
        print(f"model-check: wrote {os.path.relpath(record, ROOT)}")
    largest = float(np.max(np.abs(difference)))
    print(f"model-check: largest difference at {corner}: {largest:.3f} % FS")
    return largest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/model-check")
    parser.add_argument("--reuse", action="store_true", help="take a finished run folder instead of running its bench")
    parser.add_argument("--record", default=RECORD, help="the record to update; an empty string writes none")
    args = parser.parse_args()
    try:
        check(args.corner, os.path.abspath(args.out), args.reuse, os.path.abspath(args.record) if args.record else "")
    except CheckError as error:
        sys.exit(f"model-check: {error}")


if __name__ == "__main__":
    main()
