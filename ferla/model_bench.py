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
HELD = {0.3: "held_30.txt", 0.6: "held_60.txt", 0.1: "held_10.txt"}
SWEEP = ["v", "top", "out", "sum", "voref"]

# mismatch figures printed beside the mismatch bench's
SIGMA_POINTS = ((0.3, 0.3), (0.02, 0.1))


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
    """Write one block bench's deck around its body in benches/model, and run it."""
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
    errors = [line for line in result.stdout.splitlines() if line.startswith("Error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]} (see {name}.log)")


def sweep(folder, name):
    table = measure.read_table(os.path.join(folder, name), SWEEP)
    return {key: table[key] for key in SWEEP}


def records(folder):
    """Every block bench's record, each required."""
    strings = measure.read_values(os.path.join(folder, "resistors.txt"),
                                  ["string_x", "string_x0", "string_ref", "load"])
    off = measure.read_values(os.path.join(folder, "off.txt"), ["i(vtop)"])["i(vtop)"]
    return {"strings": {"x_cell": strings["string_x"], "x0_cell": strings["string_x0"],
                        "reference": strings["string_ref"], "load": strings["load"]},
            "off": off, "gm_x": sweep(folder, "gm_x.txt"), "gm_x0": sweep(folder, "gm_x0.txt"),
            "ref": sweep(folder, "ref.txt")}


def grid_points(folder):
    """The held chain's X, X0 and Vout at every transfer grid point, and over the whole 1% sweeps."""
    points, sweeps = [], []
    for x0, name in HELD.items():
        table = measure.read_table(os.path.join(folder, name), ["x", "x0", "out"])
        sweeps.append(np.column_stack([table["x"], table["x0"], table["out"]]))
        if np.any(np.abs(table["x0"] - x0 * model.FULL_SCALE) > 1e-6):
            raise measure.MeasureError(f"{name}: X0 is not {x0 * 100:g}% of full scale")
        for percent in GRID[x0]:
            where = np.flatnonzero(np.abs(table["x"] - percent / 100 * model.FULL_SCALE) < 1e-6)
            if where.size != 1:
                raise measure.MeasureError(f"{name}: no point at X = {percent}%")
            points.append((table["x"][where[0]], table["x0"][where[0]], table["out"][where[0]]))
    return np.array(points), np.vstack(sweeps)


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
        run(folder, "cells", env)
        run(folder, "held", env)

        # fit the model from the block benches
        found = records(folder)
        part = model.fit(env["SIGNOFF_CORNER"], env["SIGNOFF_TEMP"], found["strings"], found["off"],
                         found["gm_x"], found["gm_x0"], found["ref"])
        with open(os.path.join(folder, "model.json"), "w") as handle:
            handle.write(part.to_json() + "\n")
        print(f"fitted: X cell copy {part.x_cell.copy:.4f}, offset {part.x_cell.offset * 1e3:+.3f} mV; "
              f"X0 cell copy {part.x0_cell.copy:.4f}, offset {part.x0_cell.offset * 1e3:+.3f} mV")
        print(f"fitted: reference copy {part.reference.copy:.4f}, offset {part.reference.offset * 1e3:+.3f} mV, "
              f"Iref {part.iref() * 1e6:.4f} uA; beta {part.quad.beta:.1f}; RL/R {part.load / part.reference.string:.4f}; "
              f"buffer offset {part.buffer.offset * 1e3:+.3f} mV, feedback {part.buffer.feedback:+.2e}")

        # compare with the transistors over the transfer grid
        points, sweeps = grid_points(folder)
        worst, transistors, predicted = agreement(part, points)
        for (x, x0, _), measured, modelled in zip(points, transistors, predicted):
            print(f"point: X {x / model.FULL_SCALE * 100:5.1f}%, X0 {x0 / model.FULL_SCALE * 100:4.1f}%: "
                  f"transistors {measured:+.3f}, model {modelled:+.3f}, difference {modelled - measured:+.3f} % FS")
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
