#!/usr/bin/env python3
"""Wall time of each bench at each corner of a signoff run, from the file times of its run folders."""
import argparse
import os
import re
import sys


def runs(spec):
    """(bench, corner, seconds) of every run folder under a run's spec folder."""
    for root, _, files in os.walk(spec):
        # a deck's run starts with run.sp, a command bench's with its command line
        start = "run.sp" if "run.sp" in files else "command.log.cmd" if "command.log.cmd" in files else None
        if start is None:
            continue
        parts = os.path.relpath(root, spec).split(os.sep)
        if len(parts) < 2:
            continue
        last = max(os.path.getmtime(os.path.join(root, name)) for name in files)
        # the samples of a mismatch row count under their corner
        corner = re.sub(r"_sample_\d+$", "", parts[1])
        yield parts[0], corner, last - os.path.getmtime(os.path.join(root, start))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's folder, such as build/signoff/ferla")
    args = parser.parse_args()
    spec = os.path.join(args.run, "spec")
    if not os.path.isdir(spec):
        sys.exit(f"bench_times: {spec} is missing")
    table = {}
    for bench, corner, seconds in runs(spec):
        count, total = table.get((bench, corner), (0, 0.0))
        table[(bench, corner)] = (count + 1, total + seconds)
    if not table:
        sys.exit(f"bench_times: no run folder under {spec}")
    corners = sorted({corner for _, corner in table})
    print("| bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bench in sorted({bench for bench, _ in table}):
        cells = []
        for corner in corners:
            if (bench, corner) not in table:
                cells.append("")
                continue
            count, total = table[(bench, corner)]
            cells.append(f"{total:.0f} s" + (f" ({count} runs)" if count > 1 else ""))
        print(f"| {bench} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
