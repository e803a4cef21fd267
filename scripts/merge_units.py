"""Parallel MOS units of an extracted netlist, merged for simulation.

    python3 scripts/merge_units.py build/extracted/ferla_core.spice build/merged/ferla_core.spice
"""
import argparse
import os
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")


def parse_instance(line):
    """Split an X line into name, nets, model and ordered parameters."""
    words = line.split()
    name = words[0]
    plain = [w for w in words[1:] if "=" not in w]
    params = [w.split("=", 1) for w in words[1:] if "=" in w]
    if not plain:
        raise ValueError(f"instance without nets or model: {line!r}")
    return name, plain[:-1], plain[-1], params


def value(text):
    """A SPICE number with a scale suffix, as Magic writes them (0.34p, 2.68u, 0.01545)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def ground_small_coupling(lines, floor):
    """Move coupling caps under floor between two signal nets onto vss at both ends."""
    # With Magic's thousands of aF-to-fF couplings between signal nets in place,
    # the settle bench did not finish in 20 minutes against 3. Below the floor each one
    # loads both of its nets to vss with its whole value, as a coupling cap to a
    # quiet net would; caps to a rail and every cap at or over the floor stay.
    rails = ("vss", "vdd", "0")
    out, lumped, moved = [], {}, 0
    for line in lines:
        words = line.split()
        if line[:1] in ("C", "c") and len(words) == 4 and words[1] not in rails and words[2] not in rails:
            farad = value(words[3])
            if farad < floor:
                for net in words[1:3]:
                    lumped[net] = lumped.get(net, 0.0) + farad
                moved += 1
                continue
        if line.lower().startswith(".ends") and lumped:
            out.extend(f"Cg{i} {net} vss {farad:.6g}" for i, (net, farad) in enumerate(lumped.items()))
            lumped = {}
        out.append(line)
    return out, moved


def merge(lines):
    """Return the merged netlist's lines and a count of what was done."""
    # Units with the same model, sizes and nets become one instance with m, and
    # their ad, as, pd and ps are averaged so the junctions add up to the drawn
    # ones. The kit scales mismatch with 1/sqrt(m*W*L), so m units draw the
    # spread of separate units. Drain and source are taken from the first unit
    # because PSP is symmetric in them. A device with every terminal on one net
    # is a shorted dummy and is dropped. npn units, resistors, MIMs, wiring caps
    # and the ties of floating nets are copied as they stand.
    out = []
    groups = {}      # key -> index in out of the merged instance's slot
    members = {}     # key -> list of (name, nets, model, params)
    counts = {"mos_units": 0, "mos_instances": 0, "dummies": 0, "npn_units": 0}
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in Magic's netlist")
        if not line[:1] in ("X", "x"):
            out.append(line)
            continue
        name, nets, model, params = parse_instance(line)
        if len(set(nets)) == 1 and model in MOS_MODELS + ("npn13g2",):
            counts["dummies"] += 1
            continue
        if model == "npn13g2" and not any(k.lower() == "selft" for k, _ in params):
            # as in the schematic: no thermal node, whose stall at zero current
            # the core cell's own comment describes
            out.append(line + " selft=0")
            counts["npn_units"] += 1
            continue
        if model not in MOS_MODELS:
            out.append(line)
            continue
        if len(nets) != 4:
            raise ValueError(f"MOS with {len(nets)} nets: {line!r}")
        if any(k == "m" for k, _ in params):
            raise ValueError(f"MOS already with m=: {line!r}")
        d, g, s, b = nets
        sizes = tuple((k, v) for k, v in params if k not in AREA_KEYS)
        key = (model, g, b, tuple(sorted((d, s))), sizes)
        counts["mos_units"] += 1
        if key not in groups:
            groups[key] = len(out)
            members[key] = []
            out.append(None)
        members[key].append((name, nets, model, params))
    for key, slot in groups.items():
        units = members[key]
        name, nets, model, params = units[0]
        n = len(units)
        mean = {k: sum(value(dict(u[3])[k]) for u in units) / n for k in AREA_KEYS}
        words = [name] + nets + [model]
        for k, v in params:
            words.append(f"{k}={mean[k]:.6g}" if k in AREA_KEYS else f"{k}={v}")
        words.append(f"m={n}")
        out[slot] = " ".join(words)
        counts["mos_instances"] += 1
    return out, counts


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("source", help="Magic's flat netlist of the cell (signoff extract)")
    ap.add_argument("target", help="the merged netlist to write")
    ap.add_argument("--couple-floor", default="0", help="coupling caps under this value (such as 10f) go to vss")
    args = ap.parse_args(argv)
    try:
        with open(args.source) as f:
            lines = f.readlines()
    except OSError as e:
        sys.exit(f"merge_units: cannot read the extracted netlist: {e}")
    if not any(l.lower().startswith(".subckt") for l in lines):
        sys.exit(f"merge_units: {args.source} holds no .subckt")
    try:
        out, counts = merge(lines)
        out, counts["grounded"] = ground_small_coupling(out, value(args.couple_floor))
    except ValueError as e:
        sys.exit(f"merge_units: {args.source}: {e}")
    if counts["mos_units"] == 0:
        sys.exit(f"merge_units: {args.source} holds no MOS of the kit")
    os.makedirs(os.path.dirname(os.path.abspath(args.target)), exist_ok=True)
    with open(args.target, "w") as f:
        f.write(f"* written by scripts/merge_units.py from {args.source}: parallel MOS units merged, shorted dummies "
                f"dropped, selft=0 on npn units, couplings under {args.couple_floor} between signal nets moved to vss\n")
        f.write("\n".join(out) + "\n")
    print(f"merge_units: {counts['mos_units']} MOS units into {counts['mos_instances']} instances, "
          f"{counts['dummies']} shorted dummies dropped, {counts['npn_units']} npn units given selft=0, "
          f"{counts['grounded']} coupling caps "
          f"under {args.couple_floor} moved to vss -> {args.target}")


if __name__ == "__main__":
    main()
