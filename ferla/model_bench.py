"""FERLA model bench: fit the model from block benches at one corner, and compare it with the held chain.

Usage: python3 -m ferla.model_bench; signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER and SIGNOFF_TEMP.
"""
import os
import subprocess
import sys

import numpy as np

from ferla import measure, model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

# the transfer grid: X in % of full scale at each X0
GRID = {0.3: (2, 5, 10, 20, 40, 70, 100), 0.6: (2, 5, 10, 20, 40, 70, 100), 0.1: (2, 5, 10, 15, 20, 30, 40)}
SWEEP = ["v", "top", "out", "sum", "voref"]
OFF = -0.1 * model.FULL_SCALE
MOVE_STEPS = 8

# mismatch figures printed beside the mismatch bench's
SIGMA_POINTS = ((0.3, 0.3), (0.02, 0.1))


def segments(deck):
    """(tag, X, X0) segments of a deck's sweep, in volts.

    cells: X0 turns off for the reference cell (X at full scale) and the X cell's sweep,
    which runs down from full scale; the X0 cell's sweep runs down too, with X off; the
    path ends with both cells off for the base current. A cell that turns on from off
    makes the sweep fall back to gmin stepping, so the path does that once.
    held: the held chain over the transfer grid in 1% steps, both cells on."""
    fs = model.FULL_SCALE
    if deck == "cells":
        return [("ref", np.array([fs]), np.array([OFF])),
                ("gm_x", np.round(np.arange(50, 0, -1) * 0.02 * fs, 9), np.full(50, OFF)),
                ("gm_x0", np.full(50, OFF), np.round(np.arange(50, 0, -1) * 0.02 * fs, 9)),
                ("off", np.array([OFF]), np.array([OFF]))]
    if deck == "held":
        found = []
        for x0, top in ((0.3, 100), (0.6, 100), (0.1, 40)):
            x = np.round(np.arange(2, top + 1) * 0.01 * fs, 9)
            found.append((f"held_{round(x0 * 100)}", x, np.full(x.size, x0 * fs)))
        return found
    raise ValueError(f"no path for {deck}")


def path(deck):
    """(tag, X, X0) of every step of a deck's sweep; steps tagged 'move' join the segments."""
    steps = []
    for tag, x, x0 in segments(deck):
        if steps:
            _, x_from, x0_from = steps[-1]
            for share in np.arange(1, MOVE_STEPS) / MOVE_STEPS:
                steps.append(("move", x_from + (x[0] - x_from) * share, x0_from + (x0[0] - x0_from) * share))
        steps += [(tag, float(a), float(b)) for a, b in zip(x, x0)]
    return steps


def path_include(steps, marks):
    """The path as piecewise-linear sources of X and X0 on the sweep variable, with the step
    of each of marks (name: (tag, X or None)) and the last step as parameters for the deck."""
    lines = ["* X and X0 along the model bench's path, written by ferla/model_bench.py"]
    for node, column in (("xd", 1), ("x0d", 2)):
        pairs = [f"{index}, {step[column]:.9g}" for index, step in enumerate(steps)]
        lines.append(f"B{node} {node} 0 V = pwl(v(path),")
        lines += ["+ " + ", ".join(pairs[start:start + 8]) + ("," if start + 8 < len(pairs) else ")")
                  for start in range(0, len(pairs), 8)]
    values = {name: next(index for index, (tag, x, _) in enumerate(steps)
                         if tag == wanted and (volts is None or abs(x - volts) < 1e-9))
              for name, (wanted, volts) in marks.items()}
    values["last_step"] = len(steps) - 1
    lines.append(".csparam " + " ".join(f"{name}={value}" for name, value in values.items()))
    return "\n".join(lines) + "\n"


MARKS = {"cells": {"reference_step": ("ref", None)},
         "held": {"noise_step": ("held_30", 0.3 * model.FULL_SCALE)}}


class BenchError(Exception):
    """A block bench that did not run to its end."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise BenchError(f"{name}: {values[name]} is missing")
    try:
        values["SIGNOFF_TEMP"] = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {values['SIGNOFF_TEMP']!r}, not a number") from None
    return values


def spiceinit(folder):
    """Load the kit's OSDI models, and keep ngspice on one thread."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    if not os.path.isdir(osdi):
        raise BenchError(f"{osdi}: the kit's OSDI models are missing")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in sorted(os.listdir(osdi)) if name.endswith(".osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, name, env, held_core=True):
    """Write one deck around its body in benches/model, and run it."""
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
    if held_core:
        includes.append(os.path.join(BENCHES, "core.inc"))
    includes.append(os.path.join(BENCHES, "model", f"{name}.inc"))
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"FERLA model bench, {name}\n")
        handle.writelines(f".include {path}\n" for path in includes)
        handle.write(".end\n")
    print(f"model: running {name} at {env['SIGNOFF_CORNER']}", flush=True)
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode} (see {name}.log)")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]} (see {name}.log)")


def path_table(folder, name, steps, columns):
    """A deck's sweep record, checked against the path that it was given."""
    table = measure.read_table(os.path.join(folder, name), ["x", "x0"] + columns)
    if table["x"].size != len(steps):
        raise measure.MeasureError(f"{name}: {table['x'].size} steps, expected {len(steps)}")
    wanted = np.array([[x, x0] for _, x, x0 in steps])
    if np.max(np.abs(np.column_stack([table["x"], table["x0"]]) - wanted)) > 1e-6:
        raise measure.MeasureError(f"{name}: X or X0 off the path")
    return table, np.array([tag for tag, _, _ in steps])


def records(folder, steps):
    """Every block bench's record, each required."""
    strings = measure.read_values(os.path.join(folder, "resistors.txt"),
                                  ["string_x", "string_x0", "string_ref", "load"])
    table, tags = path_table(folder, "cells.txt", steps, ["top", "out", "sum", "voref"])

    def rows(tag, volts):
        where = tags == tag
        return {"v": table[volts][where], "top": table["top"][where], "out": table["out"][where],
                "sum": table["sum"][where], "voref": table["voref"][where]}

    low = measure.read_values(os.path.join(folder, "reference.txt"),
                              ["ref_v", "ref_top", "ref_out", "ref_sum", "ref_voref"])
    last = rows("ref", "x")
    ref = {"v": np.array([low["ref_v"], model.VREF]),
           **{key: np.array([low[f"ref_{key}"], last[key][0]]) for key in ("top", "out", "sum", "voref")}}
    return {"strings": {"x_cell": strings["string_x"], "x0_cell": strings["string_x0"],
                        "reference": strings["string_ref"], "load": strings["load"]},
            "off": float(table["top"][tags == "off"][0]), "gm_x": rows("gm_x", "x"),
            "gm_x0": rows("gm_x0", "x0"), "ref": ref}


def held_records(folder, steps):
    """The held chain's (X, X0, Vout) rows at each X0 of the grid."""
    table, tags = path_table(folder, "held.txt", steps, ["out"])
    return {x0: np.column_stack([table[name][tags == f"held_{round(x0 * 100)}"] for name in ("x", "x0", "out")])
            for x0 in GRID}


def grid_points(held):
    """The held chain's (X, X0, Vout) at every transfer grid point."""
    points = []
    for x0, percents in GRID.items():
        for percent in percents:
            where = np.flatnonzero(np.abs(held[x0][:, 0] - percent / 100 * model.FULL_SCALE) < 1e-6)
            if where.size != 1:
                raise measure.MeasureError(f"the held chain has no point at X = {percent}%, X0 = {x0 * 100:g}%")
            points.append(held[x0][where[0]])
    return np.array(points)


def agreement(part, points):
    """Largest difference of the model's transfer error from the transistors', in % FS, and each point's."""
    x, x0, vout = points.T
    _, _, transistors = measure.transfer_error(x, x0, vout, model.VOREF, model.VFS)
    predicted = part.error_pct_fs(x, x0)
    difference = predicted - transistors
    return float(np.max(np.abs(difference))), transistors, predicted


def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        spiceinit(folder)
        run(folder, "resistors", env, held_core=False)
        steps = {deck: path(deck) for deck in MARKS}
        for deck in MARKS:
            with open(os.path.join(folder, f"{deck}_path.inc"), "w") as handle:
                handle.write(path_include(steps[deck], MARKS[deck]))
        run(folder, "cells", env)

        # fit the model from the block benches
        found = records(folder, steps["cells"])
        part, notes = model.fit(env["SIGNOFF_CORNER"], env["SIGNOFF_TEMP"], found["strings"], found["off"],
                                found["gm_x"], found["gm_x0"], found["ref"])
        with open(os.path.join(folder, "model.json"), "w") as handle:
            handle.write(part.to_json() + "\n")
        print(f"fitted: X cell copy {part.x_cell.copy:.4f}, offset {part.x_cell.offset * 1e3:+.3f} mV; "
              f"X0 cell copy {part.x0_cell.copy:.4f}, offset {part.x0_cell.offset * 1e3:+.3f} mV")
        print(f"fitted: reference copy {part.reference.copy:.4f}, offset {part.reference.offset * 1e3:+.3f} mV, "
              f"Iref {part.iref() * 1e6:.4f} uA; beta {part.quad.beta:.1f}; RL/R {part.load / part.reference.string:.4f}; "
              f"buffer offset {part.buffer.offset * 1e3:+.3f} mV, feedback {part.buffer.feedback:+.2e}")

        for note in notes:
            print(f"fitted: {note}; the circuit departs from the model's equations there")

        # compare with the transistors over the transfer grid
        run(folder, "held", env)
        held = held_records(folder, steps["held"])
        points = grid_points(held)
        worst, transistors, predicted = agreement(part, points)
        for (x, x0, _), measured, modelled in zip(points, transistors, predicted):
            print(f"point: X {x / model.FULL_SCALE * 100:5.1f}%, X0 {x0 / model.FULL_SCALE * 100:4.1f}%: "
                  f"transistors {measured:+.3f}, model {modelled:+.3f}, difference {modelled - measured:+.3f} % FS")
        sweeps = np.vstack(list(held.values()))
        fine, _, _ = agreement(part, sweeps)
        print(f"over the 1% sweeps ({len(sweeps)} points): largest difference {fine:.3f} % FS")

        # noise and mismatch as the model gives them
        noise = measure.read_table(os.path.join(folder, "noise.txt"), ["onoise"])
        x = x0 = 0.3 * model.FULL_SCALE
        electronic, sampled = model.output_noise(part, noise["x"], noise["onoise"], x, x0)
        print(f"noise at X = X0 = 30%: electronic {electronic * 1e3:.3f} mV rms (.noise, 1 Hz to 10 MHz), "
              f"sampled {sampled * 1e3:.3f} mV rms (estimate), total {np.hypot(electronic, sampled) * 1e3:.3f} mV rms")
        for x, x0 in SIGMA_POINTS:
            sigma = model.output_sigma(part, x * model.FULL_SCALE, x0 * model.FULL_SCALE)
            print(f"mismatch at X = {x * 100:g}%, X0 = {x0 * 100:g}%: sigma {sigma:.2f} % FS (model, 4000 draws)")
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        sys.stderr.write(f"model: {error}\n")
        return 1
    print(f"agree_pct_fs = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
