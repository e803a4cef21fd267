#!/usr/bin/env python3
"""Datasheet curves from a sign-off run folder."""
import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ferla import measure, post  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "ferla.limits.toml")

# X at full scale on the column, in V
FULL_SCALE = 0.8

TRANSFER_COLUMNS = ["x_v", "x0_v", "xin_v", "x0in_v", "vout_v", "error_pct_fs"]

# the CSV keeps 6 digits, about 1e-3 % FS of error
ERROR_TOLERANCE = 0.01

# X0 values of the transfer sweep, in % FS
X0_SHARES = (10, 30, 60)

STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# size bound of every picture committed in doc/
MAX_BYTES = 150_000


class Limits:
    """Corners and the rows' figures that the curves need, from the locked limits."""

    def __init__(self, path=LIMITS):
        if not os.path.isfile(path):
            raise measure.MeasureError(f"{path}: missing")
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
            self.corners = [corner["name"] for corner in data["corner"]]
            rows = {row["name"]: row for row in data["spec"]}
            self.transfer_max = float(rows["transfer_error"]["max"])
            self.samples = int(rows["output_mismatch"]["samples"])
        except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
            raise measure.MeasureError(f"{path}: garbled ({error})") from None


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise measure.MeasureError(f"{folder}: missing")
    return folder


def core_source(run):
    """How the run simulated ferla_core, from the netlists that signoff kept."""
    folder = os.path.join(run, "netlists")
    extracted = os.path.isfile(os.path.join(folder, "ferla_core.spice"))
    schematic = os.path.isfile(os.path.join(folder, "ferla_core.schematic.spice"))
    if extracted == schematic:
        raise measure.MeasureError(f"{folder}: no single ferla_core netlist, so the source is unknown")
    return "transistors, core extracted" if extracted else "transistors, core schematic"


def x0_share(x0):
    """The nominal X0 of a held X0, to the nearest 5% FS."""
    return int(round(x0 / FULL_SCALE * 20) * 5)


def read_transfer(path):
    """Points of one corner's transfer.csv, grouped by nominal X0, with the error checked against Vout."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != TRANSFER_COLUMNS:
            raise measure.MeasureError(f"{path}: garbled header {header}, expected {','.join(TRANSFER_COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(value) for value in row]
            except ValueError:
                raise measure.MeasureError(f"{path}: unparsed line {number} {row}") from None
            if len(values) != len(TRANSFER_COLUMNS) or not all(math.isfinite(value) for value in values):
                raise measure.MeasureError(f"{path}: garbled line {number} {row}")
            rows.append(values)
    if not rows:
        raise measure.MeasureError(f"{path}: holds no points")
    data = np.array(rows)
    x, x0, vout, error = data[:, 0], data[:, 1], data[:, 4], data[:, 5]

    # recompute the error so that a column out of step is refused
    _, _, recomputed = measure.transfer_error(x, x0, vout, post.VOREF, post.VFS)
    if np.max(np.abs(recomputed - error)) > ERROR_TOLERANCE:
        raise measure.MeasureError(f"{path}: error column disagrees with X, X0 and Vout")

    groups = {}
    for share, value_x, value_error in zip((x0_share(value) for value in x0), x, error):
        groups.setdefault(share, []).append((value_x / FULL_SCALE * 100, value_error))
    if sorted(groups) != list(X0_SHARES):
        raise measure.MeasureError(f"{path}: X0 at {sorted(groups)} % FS, expected {list(X0_SHARES)}")
    return {share: np.array(sorted(groups[share])) for share in X0_SHARES}


def transfer_data(run, limits):
    return {corner: read_transfer(os.path.join(bench_folder(run, "transfer", corner), "transfer.csv"))
            for corner in limits.corners}


def worst(times):
    """Index of the longest of a list of times."""
    if not times:
        raise measure.MeasureError("no judged window")
    return max(range(len(times)), key=lambda index: times[index])


def window_trace(folder, table, edges, span, before):
    """OUT around the slowest of the windows that post judges, from before ahead of its edge to its end."""
    try:
        times = [measure.settle_time(table["x"], table["out"], edge, edge + span, post.BAND) for edge in edges]
        index = worst(times)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{folder}: {error}") from None
    edge = edges[index]
    time, out = measure.window(table["x"], table["out"], edge - before, edge + span)
    return {"t": time - edge, "out": out, "edge": edge, "spent": times[index], "final": out[-1]}


def settle_data(run, limits):
    """The slowest read of each corner, from its crowbar edge over its hold, as in post.settle."""
    traces = {}
    for corner in limits.corners:
        folder = bench_folder(run, "settle", corner)
        starts, hold = post.slots(folder)
        table = measure.read_table(os.path.join(folder, "settle.txt"), ["out"])
        traces[corner] = window_trace(folder, table, [start + post.CROWBAR for start in starts], hold, 0.2e-6)
    return traces


def wake_data(run, limits):
    """The slowest wake of each corner, from its EN edge, as in post.wake."""
    traces = {}
    for corner in limits.corners:
        folder = bench_folder(run, "wake", corner)
        starts, _ = post.slots(folder)
        offset, span = post.timing(folder, "wake", 2)
        table = measure.read_table(os.path.join(folder, "wake.txt"), ["out"])
        traces[corner] = window_trace(folder, table, [start + offset for start in starts], span, 0.5e-6)
    return traces


def mismatch_data(run, samples):
    """Each seed's output and ideal output at X = X0 = 30%, seeds 1 to samples at tt."""
    folder = os.path.join(run, "spec", "mismatch")
    if samples < 2:
        raise measure.MeasureError(f"{folder}: a sigma needs two samples or more, {samples} asked for")
    if not os.path.isdir(folder):
        raise measure.MeasureError(f"{folder}: missing")
    found = sorted(name for name in os.listdir(folder) if name.startswith("tt_sample_"))
    wanted = [f"tt_sample_{seed}" for seed in range(1, samples + 1)]
    if sorted(wanted) != found:
        raise measure.MeasureError(f"{folder}: {len(found)} tt samples, expected seeds 1 to {samples}")
    out, ideal = [], []
    for name in wanted:
        values = measure.read_values(os.path.join(folder, name, "post.log"), ["out_pct_fs", "ideal_pct_fs"])
        out.append(values["out_pct_fs"])
        ideal.append(values["ideal_pct_fs"])
    return {"out": np.array(out), "ideal": np.array(ideal)}


def mismatch_statistics(data):
    """Mean, sample sigma and mean ideal output, in % FS."""
    return float(np.mean(data["out"])), float(np.std(data["out"], ddof=1)), float(np.mean(data["ideal"]))


def noise_data(run):
    folder = bench_folder(run, "noise", "tt")
    table = measure.read_table(os.path.join(folder, "noise.txt"), ["onoise"])
    if np.any(table["onoise"] <= 0) or np.any(table["x"] <= 0):
        raise measure.MeasureError(f"{folder}/noise.txt: a frequency or density is not positive")
    return {"freq": table["x"], "density": table["onoise"],
            "rms": measure.rms_noise(table["x"], table["onoise"], 1.0, 10e6)}


def new_figure():
    return plt.subplots(figsize=(6.4, 4.2), dpi=100)


def title(axis, what, label):
    axis.set_title(f"{what}\n{label}", fontsize=9)


def finish(figure):
    """Name the generator in a corner and fit the axes around it."""
    figure.text(0.995, 0.005, "drawn by scripts/datasheet_plots.py", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def draw_transfer(data, limits, label):
    figure, axis = new_figure()
    markers = {10: "o", 30: "s", 60: "^"}
    for corner, groups in data.items():
        for share, points in groups.items():
            axis.plot(points[:, 0], points[:, 1], STYLES[corner], marker=markers[share], markersize=3,
                      color=COLOURS[corner], lw=1, label=f"{corner}, X0 = {share}%")
    for sign in (1, -1):
        axis.axhline(sign * limits.transfer_max, color="k", lw=1, ls="-.")
    axis.text(1, limits.transfer_max * 0.92, f"limit +-{limits.transfer_max:g} % FS", fontsize=8, va="top")
    axis.set_xlabel("X (% FS, 0.8 V on the column)")
    axis.set_ylabel("transfer error (% FS)")
    axis.set_xlim(0, 102)
    axis.set_ylim(-limits.transfer_max * 1.15, limits.transfer_max * 1.15)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower right")
    title(axis, "Transfer error against VOREF + VFS*X/(X+X0), transfer bench", label)
    return finish(figure)


def draw_windows(data, what, edge_name, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    band_mv = post.BAND * 1e3
    for corner, trace in data.items():
        time = trace["t"] * 1e6
        text = f"{corner}: {trace['spent'] * 1e6:.2f} us, edge at {trace['edge'] * 1e6:.2f} us"
        top.plot(time, trace["out"], STYLES[corner], color=COLOURS[corner], lw=1, label=text)
        bottom.plot(time, (trace["out"] - trace["final"]) * 1e3, STYLES[corner], color=COLOURS[corner], lw=1)
        bottom.axvline(trace["spent"] * 1e6, color=COLOURS[corner], lw=0.8, alpha=0.6)
    bottom.axhspan(-band_mv, band_mv, color="0.85", label="+-0.5% FS")
    bottom.set_ylim(-8 * band_mv, 8 * band_mv)
    top.set_ylabel("OUT (V)")
    bottom.set_ylabel("OUT - final (mV)")
    bottom.set_xlabel(f"time from the {edge_name} (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.legend(fontsize=7, title="slowest window of each corner", title_fontsize=7)
    bottom.legend(fontsize=7, loc="upper right")
    title(top, what, label)
    return finish(figure)


def draw_mismatch(data, label):
    mean, sigma, ideal = mismatch_statistics(data)
    figure, axis = new_figure()
    low, high = math.floor(data["out"].min() * 2) / 2, math.ceil(data["out"].max() * 2) / 2
    axis.hist(data["out"], bins=np.arange(low, high + 0.5, 0.5), color="tab:blue", alpha=0.7, edgecolor="k")
    axis.axvline(mean, color="k", lw=1.5, label=f"mean {mean:.2f} % FS")
    for sign in (1, -1):
        axis.axvline(mean + sign * sigma, color="k", lw=1, ls="--",
                     label=f"mean +- sigma, sigma {sigma:.2f} % FS" if sign > 0 else None)
    axis.axvline(ideal, color="tab:red", lw=1.5, ls=":", label=f"ideal {ideal:.2f} % FS")
    axis.set_xlabel("output (Vout - VOREF)/VFS (% FS)")
    axis.set_ylabel("seeds")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    title(axis, f"Output at X = X0 = 30% FS, {data['out'].size} mismatch seeds at tt, mismatch bench", label)
    return finish(figure)


def draw_noise(data, label):
    figure, axis = new_figure()
    axis.loglog(data["freq"], data["density"], color="tab:blue", lw=1.2,
                label=f"{data['rms'] * 1e3:.3f} mV rms from 1 Hz to 10 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (V/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, title="electronic noise of the held chain, kT/C not included", title_fontsize=7)
    title(axis, "Output noise at X = X0 = 30% FS, tt, noise bench (.noise estimate)", label)
    return finish(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's folder, the one holding spec/ (such as build/signoff/ferla)")
    parser.add_argument("outdir")
    parser.add_argument("--name", help="the run's name in each title (default: the folder)")
    parser.add_argument("--samples", type=int, help="mismatch seeds (default: the output_mismatch row's)")
    args = parser.parse_args()
    name = args.name or f"run {args.run}"

    # read every plot's data before any picture is written
    readers = {
        "transfer_error": lambda limits: transfer_data(args.run, limits),
        "settling": lambda limits: settle_data(args.run, limits),
        "wake": lambda limits: wake_data(args.run, limits),
        "mismatch": lambda limits: mismatch_data(args.run, args.samples or limits.samples),
        "noise": lambda limits: noise_data(args.run),
    }
    try:
        limits = Limits()
        label = f"{core_source(args.run)}; {name}"
    except measure.MeasureError as error:
        sys.exit(f"datasheet_plots: {error}")
    data, failed = {}, []
    for plot, reader in readers.items():
        try:
            data[plot] = reader(limits)
            print(f"datasheet_plots: {plot}: read")
        except measure.MeasureError as error:
            print(f"datasheet_plots: {plot}: {error}", file=sys.stderr)
            failed.append(plot)
    if failed:
        sys.exit(f"datasheet_plots: no picture written, {len(failed)} plot(s) without data: {', '.join(failed)}")

    figures = {
        "transfer_error": draw_transfer(data["transfer_error"], limits, label),
        "settling": draw_windows(data["settling"], "Settling into 2 pF, settle bench", "crowbar edge", label),
        "wake": draw_windows(data["wake"], "Wake-up from power-down, wake bench", "EN edge", label),
        "mismatch": draw_mismatch(data["mismatch"], label),
        "noise": draw_noise(data["noise"], label),
    }
    os.makedirs(args.outdir, exist_ok=True)
    oversize = []
    for plot, figure in figures.items():
        path = os.path.join(args.outdir, f"{plot}.png")
        figure.savefig(path)
        plt.close(figure)
        size = os.path.getsize(path)
        print(f"datasheet_plots: wrote {path} ({size / 1000:.0f} kB)")
        if size > MAX_BYTES:
            oversize.append(path)
    if oversize:
        sys.exit(f"datasheet_plots: over {MAX_BYTES / 1000:.0f} kB: {', '.join(oversize)}")


if __name__ == "__main__":
    main()
