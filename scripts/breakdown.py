#!/usr/bin/env python3
"""Held-core mismatch breakdown: the output sigma at X = X0 = 30% with one device group mismatched at a time."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

FULL_SCALE_OUT = 1.2
VOREF = 1.2
CELLS = ["ferla_ctrl", "ferla_bias", "ferla_core", "ferla_buffer"]
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "cap_cmim")
OPTIONS = "method=gear reltol=1e-4 abstol=1e-11 itl4=100 rshunt=1e12"

# Transconductor devices by role, from the instance name without its cell suffix
OTA = re.compile(r"X(MNT|MNA|MNB|MPA|MPB|MPT|MPC|MPD|MNC|MND|MNMT|MNMA|MNMB|MPMA|MPMB)$")
STANDING = re.compile(r"X(MNSH|MPSL|MNS\d|MNK|MPK|MPC1|MPSW|MNZ|MPKC|MNDET|MPDU\d|MPBN|MNBN)$")
RESISTOR = re.compile(r"XR\d+$|Xrl\d+$")
QUAD = re.compile(r"Xq\d")

GROUPS = {
    "npn quad": "Q1 to Q4 of the divider",
    "X and X0 OTAs": "the four OTAs and midpoint followers of the X and X0 cells",
    "X and X0 copy path": "shunts, copies, fold, output mirror and cascodes of the X and X0 cells",
    "X and X0 standing": "standing sinks and sources, keep-alive cancel and local sink bias of the X and X0 cells",
    "reference cell": "every device of the reference transconductor",
    "rppd": "R strings of the three cells and RL",
    "divider MOS": "Q3 cascode and its gate follower",
    "buffer": "the output amplifier",
    "bias": "beta multiplier, unit biases and VTOP replica",
    "all": "every device, as the mismatch bench draws it",
}


def group_of(cell, name):
    """The breakdown group of one kit device, from its cell and instance name."""
    if cell == "ferla_buffer":
        return "buffer"
    if cell.startswith("ferla_bias"):
        return "bias"
    if cell != "ferla_core":
        return "other"
    base, _, suffix = name.rpartition("_")
    if suffix == "d":
        if QUAD.match(name):
            return "npn quad"
        return "rppd" if RESISTOR.match(base) else "divider MOS"
    if RESISTOR.match(base):
        return "rppd"
    if suffix == "r":
        return "reference cell"
    if OTA.match(base):
        return "X and X0 OTAs"
    if STANDING.match(base):
        return "X and X0 standing"
    return "X and X0 copy path"


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def netlist(text, active):
    """The cells with mismatch switched off (mm_ok=0) on every kit device outside the active group."""
    out, cell, counts = [], "", {}
    for line in logical_lines(text):
        line = re.sub(r"\s+\$ .*$", "", line)
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower().startswith(".ends"):
            cell = ""
        elif words and words[0][0] in "Xx":
            model = next((word for word in reversed(words) if "=" not in word), "")
            if model in KIT_DEVICES:
                group = group_of(cell, words[0])
                if active.startswith("core:") and cell == "ferla_core" and re.fullmatch(active[5:], words[0]):
                    group = active
                counts[group] = counts.get(group, 0) + 1
                if active != "all" and group != active:
                    line += " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n", counts


def power_up(text):
    """The held core's supplies and references ramped from 0 V, and EN raised once they are up.

    Every seed starts from zero, as the column does, so that no seed depends on
    an operating-point solution of its own."""
    text = re.sub(r"^(V\w+ \w+ 0) (\{[^}]*\}|[\d.]+)$", r"\1 PWL(0 0 20n \2)", text, flags=re.M)
    text = re.sub(r"^(Ven en_src 0) PWL\(0 0 20n (\S+)\)$", r"\1 PWL(0 0 1.2u 0 1.201u \2)", text, flags=re.M)
    return text


def header(seed, pdk):
    folder = f"{pdk}/libs.tech/ngspice/models"
    sections = [("MOSlv", "mos_tt_mismatch"), ("MOShv", "mos_tt_mismatch"), ("RES", "res_typ_mismatch"),
                ("CAP", "cap_typ_mismatch"), ("HBT", "hbt_typ_mismatch"), ("DIO", "dio_tt")]
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed} {OPTIONS}", ".temp 27",
              ".param vdd=3.3", ".param vddd=1.2"]
    return "\n".join(lines) + "\n"


def deck(seed, pdk, cells, held):
    return (f"FERLA held core at X = X0 = 30%, seed {seed}\n{header(seed, pdk)}"
            f".include {cells}\n.include {held}\n"
            ".options klu\n.control\ntran 20n 7u 0 10n uic\n"
            "meas tran vout avg v(out) from=6.5u to=7u\nmeas tran vsum avg v(sum) from=6.5u to=7u\n"
            "print vout vsum\n.endc\n.end\n")


def run(folder, seed, pdk, cells, held):
    """One transient from power-up; returns the settled output in % FS above VOREF."""
    path = os.path.join(folder, f"seed{seed}.sp")
    with open(path, "w") as handle:
        handle.write(deck(seed, pdk, os.path.abspath(cells), os.path.abspath(held)))
    result = subprocess.run(["ngspice", "-b", os.path.basename(path)], capture_output=True, text=True, cwd=folder)
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    match = re.search(r"^vout\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise RuntimeError(f"{path}: no output measured (see {path[:-3]}.log)")
    return 100 * (float(match[1]) - VOREF) / FULL_SCALE_OUT


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), mean


def spiceinit(folder, pdk):
    osdi = sorted(f for f in os.listdir(f"{pdk}/libs.tech/ngspice/osdi") if f.endswith(".osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/libs.tech/ngspice/osdi/{name}" for name in osdi]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--groups", nargs="+", default=list(GROUPS),
                        help="group names, or core:REGEX for the core's instances whose names match REGEX")
    parser.add_argument("--out", default="build/breakdown")
    parser.add_argument("--record", default="doc/mismatch_breakdown.md")
    args = parser.parse_args()
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    unknown = [group for group in args.groups if group not in GROUPS and not group.startswith("core:")]
    if unknown:
        sys.exit(f"breakdown: unknown group {', '.join(unknown)}")

    # Gather the cells that the held core uses
    text = ""
    for cell in CELLS:
        with open(f"cells/{cell}.spice") as handle:
            text += handle.read() + "\n"
    held_text = ""
    for name in ("core.inc", "held.inc"):
        with open(f"benches/{name}") as handle:
            held_text += handle.read() + "\n"
    held_text = power_up(held_text)

    rows = []
    for group in args.groups:
        folder = os.path.join(args.out, re.sub(r"\W+", "_", group))
        os.makedirs(folder, exist_ok=True)
        spiceinit(folder, pdk)
        cells, counts = netlist(text, group)
        held, _ = netlist(held_text, group)
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(cells)
        with open(os.path.join(folder, "held.inc"), "w") as handle:
            handle.write(held)
        print(f"breakdown: {group}, {counts.get(group, sum(counts.values()))} devices, {args.seeds} seeds", flush=True)

        # Run the seeds side by side
        seeds = range(1, args.seeds + 1)
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            values = list(pool.map(lambda seed: run(folder, seed, pdk, os.path.join(folder, "cells.spice"),
                                                    os.path.join(folder, "held.inc")), seeds))
        spread, mean = sigma(values)
        print(f"breakdown: {group} sigma {spread:.3f} % FS, mean {mean:.3f} % FS", flush=True)
        rows.append((group, spread, mean))

    # Write the record
    parts = [row for row in rows if row[0] != "all"]
    lines = ["# Output mismatch of the held core", "",
             f"This is the sigma of the output at X = X0 = 30% of full scale over seeds 1 to {args.seeds} at tt. "
             "Each seed powers up the held core (bias, three transconductors, divider, RL and output amplifier, "
             "inputs held) and averages OUT over the last 0.5 us of a 7 us run. "
             "Each row draws the mismatch of one device group with every other device at its nominal, "
             "so the rows are independent draws and their root sum of squares only estimates the last row. "
             "`make breakdown` writes this file.", "",
             "| group | devices | sigma (% FS) | mean (% FS) |", "|---|---|---|---|"]
    lines += [f"| {group} | {GROUPS.get(group, 'core devices matching ' + group[5:])} | {spread:.2f} | {mean:.2f} |"
              for group, spread, mean in rows]
    if parts:
        total = math.sqrt(sum(spread ** 2 for _, spread, _ in parts))
        lines += ["", f"The root sum of squares of the group rows is {total:.2f}% FS."]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines += ["", f"Run: `make breakdown` at commit {commit}."]
    with open(args.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"breakdown: wrote {args.record}")


if __name__ == "__main__":
    main()
