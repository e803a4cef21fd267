#!/usr/bin/env python3
"""Plot Vout against X at the three X0 values of a transfer run, with the ideal law."""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

VOREF = 1.2
VFS = 1.2
FULL_SCALE = 0.8


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder holding transfer.csv")
    parser.add_argument("png")
    parser.add_argument("--label", default="transistors, core extracted, tt")
    args = parser.parse_args()
    path = os.path.join(args.run, "transfer.csv")
    if not os.path.isfile(path):
        sys.exit(f"plot_transfer: {path} is missing; run the transfer bench first")
    with open(path) as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        sys.exit(f"plot_transfer: {path} holds no points")
    print(f"plot_transfer: {len(rows)} points from {path}")

    # group points by their held X0, to the nearest 5% of full scale
    groups = {}
    for row in rows:
        groups.setdefault(round(row["x0_v"] / FULL_SCALE * 20) / 20, []).append(row)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for share, points in sorted(groups.items()):
        x = np.array([point["x_v"] for point in points])
        vout = np.array([point["vout_v"] for point in points])
        x0 = np.mean([point["x0_v"] for point in points])
        line, = axis.plot(x / FULL_SCALE * 100, vout, "o", label=f"X0 = {share * 100:.0f}% FS")
        grid = np.linspace(0, x.max(), 100)
        axis.plot(grid / FULL_SCALE * 100, VOREF + VFS * grid / (grid + x0), "-", color=line.get_color(), lw=1)
    axis.set_xlabel("X (% of full scale, 0.8 V on the column)")
    axis.set_ylabel("Vout (V)")
    axis.set_title(f"FERLA transfer, lines: VOREF + VFS*X/(X+X0) ({args.label})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_transfer: wrote {args.png}")


if __name__ == "__main__":
    main()
