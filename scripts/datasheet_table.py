#!/usr/bin/env python3
"""Results table of a sign-off run against the specification's limits."""
import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ferla import model  # noqa: E402
LIMITS = os.path.join(ROOT, "signoff", "ferla.limits.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    """An input that the table cannot be made from."""


def read_limits(path):
    """Corner names and the spec rows, in the file's order."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        corners = [corner["name"] for corner in data["corner"]]
        typical = [corner["name"] for corner in data["corner"] if corner["process"] == "tt"]
        rows = []
        for row in data["spec"]:
            if "max" not in row and "min" not in row:
                raise TableError(f"{path}: row {row['name']} has no limit")

            # a mismatch row without its own corners runs its samples at the typical corner
            where = row.get("corners", typical if "samples" in row else corners)
            rows.append({"name": row["name"], "unit": row["unit"], "max": row.get("max"), "min": row.get("min"),
                         "stretch": bool(row.get("stretch", False)), "corners": where})
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: garbled ({error})") from None
    return corners, rows


def read_pending(path):
    """Row names that signoff/pending lists as ferla:spec:ROW."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    names = set()
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].startswith("ferla:spec:"):
                names.add(words[0][len("ferla:spec:"):])
    return names


def read_values(path, corners, rows):
    """Figures by (row, corner), with the netlist label and any note after the corner."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    by_name = {row["name"]: row for row in rows}
    figures = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise TableError(f"{path}: garbled header {header}, expected {','.join(VALUES_COLUMNS)}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_COLUMNS):
                raise TableError(f"{path}: garbled line {number} {line}")
            name, where, text, unit, netlist = line
            corner, _, note = (part.strip() for part in where.partition(","))
            if name not in by_name:
                raise TableError(f"{path}: line {number} names row {name!r}, which the limits do not hold")
            if corner not in corners:
                raise TableError(f"{path}: line {number} names corner {corner!r}")
            if unit != by_name[name]["unit"]:
                raise TableError(f"{path}: line {number} is in {unit!r}, the limit in {by_name[name]['unit']!r}")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}: unparsed value {text!r} on line {number}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: value {text!r} on line {number} is not finite")
            if (name, corner) in figures:
                raise TableError(f"{path}: row {name} at {corner} given twice")
            figures[(name, corner)] = {"value": value, "netlist": netlist, "note": note}
    if not figures:
        raise TableError(f"{path}: holds no figure")
    return figures


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    words = []
    if row["min"] is not None:
        words.append(f"at least {number(row['min'])}")
    if row["max"] is not None:
        words.append(f"at most {number(row['max'])}")
    return " and ".join(words) + f" {row['unit']}"


def margin(row, values):
    """Distance to the limit at the worst corner, as a share of the limit, or in the unit for a count or a zero limit."""
    gaps = []
    for bound, sign in ((row["max"], 1), (row["min"], -1)):
        if bound is not None:
            gaps += [(sign * (bound - value), bound) for value in values]
    gap, bound = min(gaps)
    if bound == 0 or row["unit"] == "count":
        return gap, f"{number(gap)} {row['unit']}"
    return gap, f"{gap / abs(bound) * 100:.0f} %"


def status(row, values, corners, missed, pending):
    if not values:
        words = ["not measured"]
    elif missed:
        words = ["missed" if len(missed) == len(corners) else "missed at " + " and ".join(missed)]
    else:
        words = ["met"]
    absent = [corner for corner in corners if corner not in values]
    if values and absent:
        words.append("not measured at " + " and ".join(absent))
    if row["stretch"]:
        words.append("stretch")
    if row["name"] in pending:
        words.append("pending")
    return ", ".join(words)


def table(corners, rows, figures, pending):
    lines = ["| row | limit | " + " | ".join(corners) + " | netlist | margin | status |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in rows:
        values = {corner: figures[(row["name"], corner)] for corner in corners if (row["name"], corner) in figures}
        cells = [number(values[corner]["value"]) if corner in values else "" for corner in corners]
        notes = sorted({figure["note"] for figure in values.values() if figure["note"]})
        netlists = sorted({figure["netlist"] for figure in values.values()})
        name = row["name"] + "".join(f" ({note})" for note in notes)
        missed, margin_text = [], ""
        if values:
            for corner, figure in values.items():
                if margin(row, [figure["value"]])[0] < 0:
                    missed.append(corner)
            margin_text = margin(row, [figure["value"] for figure in values.values()])[1]
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {', '.join(netlists)} | {margin_text} | "
                     + status(row, values, row["corners"], missed, pending) + " |")
    return "\n".join(lines)


# fitted terms of the model table: label, unit, scale, value of a part
MODEL_TERMS = [
    ("X cell copy gain", "", 1, lambda part: part.x_cell.copy),
    ("X cell offset", "mV", 1e3, lambda part: part.x_cell.offset),
    ("X0 cell copy gain", "", 1, lambda part: part.x0_cell.copy),
    ("X0 cell offset", "mV", 1e3, lambda part: part.x0_cell.offset),
    ("string R of each cell", "kOhm", 1e-3, lambda part: part.x_cell.string),
    ("Iref", "uA", 1e6, lambda part: part.iref()),
    ("reference copy gain", "", 1, lambda part: part.reference.copy),
    ("reference offset", "mV", 1e3, lambda part: part.reference.offset),
    ("RL/R", "", 1, lambda part: part.load / part.reference.string),
    ("beta of the quad", "", 1, lambda part: part.quad.beta),
    ("output amplifier offset", "mV", 1e3, lambda part: part.buffer.offset),
]


def model_table(run, corners):
    """Fitted terms at each corner from the model bench's model.json files."""
    parts = {}
    for corner in corners:
        path = os.path.join(run, "spec", "model", corner, "model.json")
        if not os.path.isfile(path):
            raise TableError(f"{path}: missing")
        with open(path) as handle:
            try:
                parts[corner] = model.Part.from_json(handle.read())
            except model.ModelError as error:
                raise TableError(f"{path}: {error}") from None
    lines = ["| term | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for label, unit, scale, value in MODEL_TERMS:
        lines.append(f"| {label} | {unit} | " + " | ".join(f"{float(value(parts[c])) * scale:.4g}" for c in corners)
                     + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's folder, the one holding spec/ (such as build/signoff/ferla)")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--model", action="store_true", help="print the model's fitted terms instead")
    args = parser.parse_args()
    try:
        corners, rows = read_limits(args.limits)
        if args.model:
            print(model_table(args.run, corners))
            return
        pending = read_pending(args.pending)
        figures = read_values(os.path.join(args.run, "spec", "values.csv"), corners, rows)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
    print(f"datasheet_table: {len(figures)} figures of {len(rows)} rows at {len(corners)} corners", file=sys.stderr)
    print(table(corners, rows, figures, pending))


if __name__ == "__main__":
    main()
