#!/usr/bin/env python3
# FERLA core layout
import argparse
import math
import os
import re
import sys
from bisect import bisect_left
from collections import defaultdict

import gdstk

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
KLAYOUT_PYTHON = KIT + "/libs.tech/klayout/python"
PRIMITIVES = KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = ROOT + "/cells/ferla_core.spice"
OUTPUT = ROOT + "/build/layout/ferla_core.gds"

ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
TEXT = {M2: (10, 25), M3: (30, 25), M4: (50, 25)}
PIN = {M2: (10, 2), M3: (30, 2), M4: (50, 2)}

# Unit tables
# Each group is placed as one stretch of a row. "cc" groups are mirrored about their centre,
# so that every member has its centroid there, and get a shorted dummy at each end. "split"
# draws an m=1 device as that many parallel units of a fraction of its width, so that a
# single pair can be common-centroid.
GM_GROUPS = [
    dict(stems="MNT MNMT", cc=True),
    dict(stems="MNA MNB", cc=True, split=2),
    dict(stems="MNMA MNMB", cc=True, split=2),
    dict(stems="MNC MND", cc=True, split=2),
    dict(stems="MND1 MNO", cc=True),
    dict(stems="MND2 MNQA", cc=True),
    dict(stems="MN1 MN3", cc=True),
    dict(stems="MNSH MNS1 MNS2 MNK MNBN MNCB", cc=True),
    dict(stems="MN2 MN4 MNDC MNOC MNDC2 MNQCAS MNZ"),
    dict(stems="MNCO MNZB MNCQ MNDET MNPD2 MNPD3 MNPD4 MNPD6 MNPD7 MNPD8 MNPD11"),
    dict(stems="MP1 MP3 MP5", cc=True),
    dict(stems="MPA MPB", cc=True, split=2),
    dict(stems="MPMA MPMB", cc=True, split=2),
    dict(stems="MPC MPD", cc=True, split=2),
    dict(stems="MPF1 MPF3 MPF5", cc=True),
    dict(stems="MPK MPC1", cc=True),
    dict(stems="MPT MPSL MPBN MPCO1 MPCO2 MPZ1 MPZ2 MPCQ MPDU1 MPDU2 MPDU3 MPDU4"),
    dict(stems="MP2 MP4 MP6 MPF2 MPF4 MPF6 MPSW"),
    dict(stems="MPKC"),
    dict(stems="MPCB MPPD1 MPPD5 MPPD9 MPPD12"),
]
DIVIDER_GROUPS = [
    dict(stems="Mbiasdiode Mbiassource", cc=True),
    dict(stems="Mfollower"),
    dict(stems="Moffbias"),
    dict(stems="Mcascode Mbiassink Moffgate Moffcol Moffix Moffix0 Mofftail"),
]
TRANSCONDUCTORS = ["x", "x0", "r"]
RESISTOR_STRINGS = [("R", "x"), ("RZH", "x"), ("RZL", "x"), ("R", "x0"), ("RZH", "x0"), ("RZL", "x0"),
                    ("R", "r"), ("RZH", "r"), ("RZL", "r"), ("rl", "d")]
QUAD = dict(devices=["q1", "q2", "q3", "q4"], rows=4)
ROW_WIDTH = 420.0
FINGER_WIDTH = 8.0
RESISTOR_DUMMIES = 2
GROUP_GAP = 4.0
TAP_SLOT = 1.0
UNIT_GAP = 0.8
TRACK_PITCH = 1.0
QUAD_TRACK_PITCH = 2.0
TRACK_WIDTH = 0.26
POWER_WIDTH = 1.0
POWER_NETS = ("vdd", "vss")
COMPENSATION_NODE = re.compile(r"^c[hl]z_")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# Schematic
def read_schematic(path):
    text = open(path).read().replace("\n+", " ")
    ports, devices = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
            continue
        if not words[0].startswith("X"):
            continue
        line = line.split("$")[0]
        params = dict(re.findall(r"(\w+)=([\w.]+)", line))
        positional = [w for w in line.split() if "=" not in w]
        name = positional[0][1:]
        model = positional[-1]
        nets = positional[1:-1]
        devices[name] = dict(name=name, model=model, nets=nets, params=params)
    return ports, devices


def microns(value):
    return float(value.rstrip("u"))


# Unit cells from the kit
class Kit:
    def __init__(self, library):
        self.library = library
        self.cells = {}
        self.requests = {}
        primitives = gdstk.read_gds(PRIMITIVES)
        self.npn = [c for c in primitives.cells if c.name == "npn13G2"][0]
        self.npn_cells = self.npn.dependencies(True) + [self.npn]

    def request(self, pcell, **params):
        key = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p")
        self.requests[key] = (pcell, params)
        return key

    def build(self, scratch):
        # Generate each distinct PCell once, one after another, in KLayout's own Python.
        sys.path[:0] = [KLAYOUT_PYTHON, KLAYOUT_PYTHON + "/pycell4klayout-api/source/python"]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        layout = pya.Layout()
        layout.dbu = 0.001
        names = {}
        for key, (pcell, params) in sorted(self.requests.items()):
            print(f"pcell {key}", flush=True)
            variant = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
            holder = layout.create_cell(key)
            holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
            names[key] = holder
        for holder in names.values():
            holder.flatten(True)
        layout.write(scratch)
        generated = gdstk.read_gds(scratch)
        for cell in generated.cells:
            if cell.name in self.requests:
                cell.remove(*cell.labels)
                self.cells[cell.name] = cell
                self.library.add(cell)
        # The deck exempts the npn cells by their labels, so they are kept.
        for cell in self.npn_cells:
            self.library.add(cell)


# Units
class Unit:
    def __init__(self, cell, width, height, terminals, extra=None, kind="mos"):
        self.cell, self.width, self.height = cell, width, height
        self.terminals = terminals
        self.extra = extra
        self.kind = kind


def via_stack(cell, x, y, m1=(0.29, 0.29), m2=(0.3, 0.5)):
    if m1:
        centred(cell, M1, x, y, *m1)
    centred(cell, V1, x, y, 0.19, 0.19)
    centred(cell, M2, x, y, *m2)
    centred(cell, V2, x, y, 0.19, 0.19)


def mos_unit(kit, kind, w, l, nets):
    drain, gate, source = nets[0], nets[1], nets[2]
    key = kit.request("nmosHV" if kind == "n" else "pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=1)
    xg = 0.34 + l / 2
    yg = w + 0.48

    def extra(cell, x, y):
        rect(cell, GATPOLY, x + 0.34, y + w, x + 0.34 + l, y + w + 0.63)
        centred(cell, CONT, x + xg, y + yg, 0.16, 0.16)
        via_stack(cell, x + xg, y + yg, m1=(0.31, 0.31))
        via_stack(cell, x + 0.15, y + w / 2)
        via_stack(cell, x + l + 0.53, y + w / 2)
    terminals = [(source, 0.15, w / 2), (gate, xg, yg), (drain, l + 0.53, w / 2)]
    return Unit(key, l + 0.68, w + 0.9, terminals, extra, "mos")


def resistor_unit(kit, bottom, top):
    key = kit.request("rppd", w="1u", l="40u", b=0)

    def extra(cell, x, y):
        via_stack(cell, x + 0.5, y - 0.28, m1=None, m2=(0.6, 0.3))
        via_stack(cell, x + 0.5, y + 40.28, m1=None, m2=(0.6, 0.3))
    return Unit(key, 1.0, 40.9, [(top, 0.5, 40.28)], extra, "res"), (bottom, 0.5, -0.28)


def npn_unit(collector, base, emitter):
    # Carry base and collector out to the cell's sides on Metal2 before they rise, so
    # that their stubs do not run beside the emitter's (sum and iref on Q4).
    def extra(cell, x, y):
        rect(cell, M2, x - 2.65, y - 1.27, x - 0.3, y - 1.01)
        centred(cell, V1, x - 0.6, y - 1.14, 0.19, 0.19)
        centred(cell, V2, x - 2.5, y - 1.14, 0.19, 0.19)
        rect(cell, M2, x + 0.3, y + 1.0, x + 2.65, y + 1.26)
        centred(cell, V1, x + 0.6, y + 1.13, 0.19, 0.19)
        centred(cell, V2, x + 2.5, y + 1.13, 0.19, 0.19)
        centred(cell, V2, x, y, 0.19, 0.19)
    terminals = [(base, -2.5, -1.14), (emitter, 0.0, 0.0), (collector, 2.5, 1.13)]
    return Unit("npn13G2", 6.7, 7.2, terminals, extra, "npn")


def cap_unit(kit, top, bottom, w):
    key = kit.request("cmim", w=f"{w:g}u", l=f"{w:g}u")

    def extra(cell, x, y):
        rect(cell, M5, x - 2.6, y, x - 0.5, y + 1.0)
        upper_stack(cell, x - 2.0, y + 0.5)
        rect(cell, TM1, x + w - 2.0, y + w / 2 - 0.82, x + w + 3.25, y + w / 2 + 0.82)
        centred(cell, TV1, x + w + 2.6, y + w / 2, 0.42, 0.42)
        centred(cell, M5, x + w + 2.6, y + w / 2, 1.2, 1.2)
        upper_stack(cell, x + w + 2.6, y + w / 2)
    terminals = [(bottom, -2.0, 0.5), (top, w + 2.6, w / 2)]
    return Unit(key, w, w + 0.6, terminals, extra, "cap")


def upper_stack(cell, x, y):
    centred(cell, V4, x, y, 0.19, 0.19)
    centred(cell, M4, x, y, 0.4, 0.4)
    centred(cell, V3, x, y, 0.19, 0.19)
    centred(cell, M3, x, y, 0.4, 0.4)


# Groups
def common_centroid(counts):
    # Mirror half of every member's units about the centre; odd units go to the middle.
    halves = []
    for name, count in counts:
        halves += [((k + 0.5) / (count // 2), name) for k in range(count // 2)]
    half = [name for _, name in sorted(halves)]
    middle = [name for name, count in counts if count % 2]
    return half + middle + half[::-1]


def mos_group(kit, devices, stems, suffix, cc=False, split=1):
    members = []
    for stem in stems.split():
        device = devices.get(f"{stem}_{suffix}")
        if device:
            members.append(device)
    if not members:
        return None
    kind = "p" if "pmos" in members[0]["model"] else "n"
    counts = []
    splits = {}
    for device in members:
        splits[device["name"]] = max(split, math.ceil(microns(device["params"]["w"]) / FINGER_WIDTH))
    odd = sum(int(d["params"].get("m", 1)) * splits[d["name"]] % 2 for d in members)
    if cc and odd > 1:
        # Only one member can sit alone in the middle, so halve every unit instead.
        splits = {name: 2 * n for name, n in splits.items()}
    for device in members:
        m = int(device["params"].get("m", 1)) * splits[device["name"]]
        counts.append((device["name"], m))
        device["placed"] = True
    order = common_centroid(counts) if cc else [name for name, m in counts for _ in range(m)]
    bulk = {devices[name]["nets"][3] for name in order}
    if len(bulk) != 1:
        raise ValueError(f"group {stems} mixes bulk nets {bulk}")
    units = []
    for name in order:
        device = devices[name]
        w, l = microns(device["params"]["w"]) / splits[name], microns(device["params"]["l"])
        units.append(mos_unit(kit, kind, w, l, device["nets"]))
    rail = "vdd" if kind == "p" else "vss"
    dummy_rail = bulk.pop() if kind == "p" else rail
    for end in (0, -1) if cc else ():
        w = units[end].height - 0.9
        l = units[end].width - 0.68
        dummy = mos_unit(kit, kind, w, l, [dummy_rail] * 3)
        units.insert(len(units) if end == -1 else 0, dummy)
    return dict(units=units, well=kind, bulk=dummy_rail)


def transconductor_groups(kit, devices, suffix, tables):
    groups = []
    for table in tables:
        group = mos_group(kit, devices, suffix=suffix, **table)
        if group:
            groups.append(group)

    # Place MOS that no table names in groups of their own kind and bulk
    leftovers = defaultdict(list)
    for name, device in devices.items():
        if name.endswith("_" + suffix) and "mos" in device["model"] and not device.get("placed"):
            leftovers[(device["model"], device["nets"][3])].append(name[: -len(suffix) - 1])
    for stems in leftovers.values():
        groups.append(mos_group(kit, devices, " ".join(stems), suffix))
    return groups


def resistor_array(kit, devices):
    strings = []
    for prefix, suffix in RESISTOR_STRINGS:
        pattern = re.compile(rf"^{prefix}\d+_{suffix}$")
        names = sorted((n for n in devices if pattern.match(n)), key=lambda n: int(re.findall(r"\d+", n)[0]))
        strings.append(names)
    keyed = []
    for names in strings:
        for k, name in enumerate(names):
            keyed.append(((k + 0.5) / len(names), len(names), k, name))
    units, bottoms = [], []
    dummy, dummy_bottom = resistor_unit(kit, "vss", "vss")
    for _ in range(RESISTOR_DUMMIES):
        units.append(dummy)
        bottoms.append(dummy_bottom)
    for _, _, k, name in sorted(keyed):
        first, second = devices[name]["nets"][:2]
        devices[name]["placed"] = True
        # Alternate the ends, so that every link of a string stays in one channel
        bottom, top = (first, second) if k % 2 == 0 else (second, first)
        unit, bottom_terminal = resistor_unit(kit, bottom, top)
        units.append(unit)
        bottoms.append(bottom_terminal)
    for _ in range(RESISTOR_DUMMIES):
        units.append(dummy)
        bottoms.append(dummy_bottom)
    return dict(units=units, well="res", bulk=None, bottoms=bottoms)


def quad_rows(devices):
    # Point symmetry about the array centre puts every device's centroid there.
    pools = {q: sorted(n for n in devices if n.startswith(q + "_")) for q in QUAD["devices"]}
    count = len(pools[QUAD["devices"][0]])
    rows = QUAD["rows"]
    columns = 4 * count // rows
    if any(len(p) != count for p in pools.values()) or rows % 4 or columns % 2:
        raise SystemExit(f"the quad needs four equal devices that fill {rows} rows evenly")
    # Q1 and Q3 share the rows of ix, Q2 and Q4 those of ix0, so that each log
    # node runs in half the channels and never beside the other. The loop takes
    # VBE1 + VBE4 - VBE2 - VBE3, so a gradient across the rows cancels in it.
    q1, q2, q3, q4 = QUAD["devices"]
    grid = {}
    for r in range(rows // 2):
        pair = (q1, q3) if r % 2 == 0 else (q2, q4)
        for c in range(columns):
            q = pair[c % 2]
            grid[(r, c)] = q
            grid[(rows - 1 - r, columns - 1 - c)] = q
    placed = []
    for r in range(rows + 2):
        units = []
        for c in range(columns + 2):
            inside = 0 < r <= rows and 0 < c <= columns
            if inside:
                name = pools[grid[(r - 1, c - 1)]].pop()
                devices[name]["placed"] = True
                collector, base, emitter = devices[name]["nets"][:3]
                units.append(npn_unit(collector, base, emitter))
            else:
                units.append(npn_unit("vss", "vss", "vss"))
        placed.append([dict(units=units, well="npn", bulk="vss")])
    return placed


def cap_row(kit, devices, suffixes):
    units = []
    for name in sorted(devices, key=lambda n: -microns(devices[n]["params"].get("w", "0u"))):
        device = devices[name]
        if device["model"] != "cap_cmim" or name.rsplit("_", 1)[1] not in suffixes:
            continue
        device["placed"] = True
        units.append(cap_unit(kit, device["nets"][0], device["nets"][1], microns(device["params"]["w"])))
    return [dict(units=units, well="cap", bulk=None)]


def pack(groups, width):
    # Rows of alike height waste the least area.
    rows, row, used = [], [], 0.0
    for group in sorted(groups, key=lambda g: -max(u.height for u in g["units"])):
        size = group_width(group)
        if row and used + size > width:
            rows.append(row)
            row, used = [], 0.0
        row.append(group)
        used += size + GROUP_GAP
    if row:
        rows.append(row)
    return rows


def unit_pitch(unit):
    return unit.width + {"mos": UNIT_GAP, "res": 1.0, "npn": 0.4, "cap": 7.0}[unit.kind]


def group_width(group):
    return TAP_SLOT + sum(unit_pitch(u) for u in group["units"])


# Rows and channels
class Floorplan:
    def __init__(self, top):
        self.top = top
        self.channels = []
        self.y = 0.0

    def place_row(self, groups):
        stubs = []
        below = []
        height = max(u.height for g in groups for u in g["units"])
        tap = any(g["bulk"] for g in groups)
        base = self.y + (2.5 if tap else 1.0)
        x = 0.0
        for group in groups:
            x0 = x
            x += TAP_SLOT
            units = group["units"]
            for index, unit in enumerate(units):
                ux = x + {"npn": 3.35, "cap": 3.0}.get(unit.kind, 0.0)
                uy = base + (3.33 if unit.kind == "npn" else 0.0)
                self.top.add(gdstk.Reference(unit.cell, (snap(ux), snap(uy))))
                if unit.extra:
                    unit.extra(self.top, ux, uy)
                for net, dx, dy in unit.terminals:
                    stubs.append((net, snap(ux + dx), snap(uy + dy)))
                if "bottoms" in group:
                    net, dx, dy = group["bottoms"][index]
                    below.append((net, snap(ux + dx), snap(uy + dy)))
                x += unit_pitch(unit)
            x1 = x - unit_pitch(units[-1]) + units[-1].width
            if group["bulk"]:
                stubs.append(self.tap(group, x0, x1, base))
            self.well(group, x0, x1, base, height)
            x += GROUP_GAP
        top = base + height + 0.5
        if below:
            self.channels.append(dict(stubs=below, side="below", row_bottom=base - 0.6))
        # The quad's channels carry the log nodes ix and ix0, whose wiring sets the
        # tail of a dark read, so their tracks sit twice as far apart.
        pitch = QUAD_TRACK_PITCH if any(g["well"] == "npn" for g in groups) else TRACK_PITCH
        self.channels.append(dict(stubs=stubs, side="above", row_top=top, pitch=pitch))
        return base, top

    def tap(self, group, x0, x1, base):
        y = base - 1.5
        rect(self.top, ACTIV, x0, y, x1, y + 0.5)
        if group["well"] != "p":
            rect(self.top, PSD, x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.6)
        rect(self.top, M1, x0, y, x1, y + 0.5)
        n = int((x1 - x0 - 0.3) / 0.36)
        for k in range(n):
            centred(self.top, CONT, x0 + 0.23 + k * 0.36, y + 0.25, 0.16, 0.16)
        via_stack(self.top, x0 + 0.4, y + 0.25, m1=None)
        return (group["bulk"], snap(x0 + 0.4), snap(y + 0.25))

    def well(self, group, x0, x1, base, height):
        if group["well"] in ("n", "p"):
            rect(self.top, TGO, x0 + TAP_SLOT - 0.27, base - 0.52, x1 + 0.27, base + height + 0.1)
        if group["well"] == "p":
            rect(self.top, NWELL, x0 - 0.7, base - 2.1, x1 + 0.62, base + height - 0.28)
            rect(self.top, PSD, x0 + TAP_SLOT - 0.18, base - 0.4, x1 + 0.18, base + height - 0.5)


def assign_tracks(channels, trunk_x):
    # Left-edge packing; a track reaches over to its net's trunk.
    for channel in channels:
        spans = defaultdict(lambda: [1e9, -1e9])
        for net, x, _ in channel["stubs"]:
            spans[net][0] = min(spans[net][0], x)
            spans[net][1] = max(spans[net][1], x)
        for net in spans:
            if net in trunk_x:
                spans[net] = [min(spans[net][0], trunk_x[net]), max(spans[net][1], trunk_x[net])]
        for net, span in spans.items():
            span[1] = max(span[1], span[0] + 0.6)
        power = [n for n in POWER_NETS if n in spans]
        intervals = sorted((spans[n][0], spans[n][1], n) for n in spans if n not in power)
        tracks, assignment = [], {}
        for start, end, net in intervals:
            for index, last in enumerate(tracks):
                if last + 1.0 < start:
                    tracks[index] = end
                    assignment[net] = index
                    break
            else:
                tracks.append(end)
                assignment[net] = len(tracks) - 1
        channel["spans"] = dict(spans)
        channel["tracks"] = assignment
        channel["power"] = power
        channel["height"] = len(tracks) * channel.get("pitch", TRACK_PITCH) + len(power) * (POWER_WIDTH + 0.6) + 1.0


def place_trunks(channels, users):
    # Put each net's Metal4 trunk near the median of its stubs, clear of every
    # stub in the channels it crosses and of the trunks beside it. The nodes
    # between a compensation MIM and its Rz go last, where they add the least
    # Metal2, because capacitance there puts a pole near the loops' full-scale
    # crossover.
    stub_x = [sorted(x for _, x, _ in channel["stubs"]) for channel in channels]
    right = max(x for xs in stub_x for x in xs)
    nets = [n for n, used in users.items() if len(used) > 1 and n not in POWER_NETS]
    nets.sort(key=lambda n: (bool(COMPENSATION_NODE.match(n)), -(max(users[n]) - min(users[n]))))
    placed, trunk_x = [], {}

    def clear(x, low, high):
        for k in range(low, high + 1):
            i = bisect_left(stub_x[k], x - 0.65)
            if i < len(stub_x[k]) and stub_x[k][i] < x + 0.65:
                return False
        return all(abs(x - other) >= 0.8 for other, a, b in placed if a <= high and low <= b)

    def added(net, x):
        # Metal2 that a trunk at x adds to the net's tracks
        return sum(max(x - high_x, low_x - x, 0.0) for low_x, high_x in extents[net].values())

    # stub extents of each net in each of its channels
    extents = {}
    for net in nets:
        extents[net] = {}
        for k in users[net]:
            xs = [x for n, x, _ in channels[k]["stubs"] if n == net]
            extents[net][k] = (min(xs), max(xs))

    for net in nets:
        low, high = min(users[net]), max(users[net])
        xs = sorted(x for k in users[net] for n, x, _ in channels[k]["stubs"] if n == net)
        target = snap(xs[len(xs) // 2])
        shortest = COMPENSATION_NODE.match(net)
        reach = max(target - xs[0], xs[-1] - target)
        best = None

        # search outwards, for a compensation node until nothing further out can add less
        for step in range(40000):
            x = snap(target + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            if not (1.0 <= x <= right and clear(x, low, high)):
                continue
            cost = added(net, x) if shortest else 0.0
            if best is None or cost < best[0] - 1e-6:
                best = (cost, x)
            if (step + 1) // 2 * 0.05 > best[0] + reach or not shortest:
                break
        if best is None:
            raise SystemExit(f"no trunk position for {net}")
        x = best[1]
        placed.append((x, low, high))
        trunk_x[net] = x
    return trunk_x


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args()
    ports, devices = read_schematic(args.schematic)
    library = gdstk.Library("ferla_core")
    top = gdstk.Cell("ferla_core")
    kit = Kit(library)

    # Build the groups
    array = resistor_array(kit, devices)
    mos = {}
    for suffix in TRANSCONDUCTORS:
        mos[suffix] = transconductor_groups(kit, devices, suffix, GM_GROUPS)
    divider = transconductor_groups(kit, devices, "d", DIVIDER_GROUPS)
    quad = quad_rows(devices)
    low_caps = cap_row(kit, devices, ["x0", "x"])
    high_caps = cap_row(kit, devices, ["r"])
    feedback = cap_row(kit, devices, ["d"])
    missing = [n for n, d in devices.items() if not d.get("placed")]
    if missing:
        raise SystemExit(f"devices with no place in the tables: {' '.join(missing)}")

    # Generate the kit cells
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    kit.build(args.out.replace(".gds", "_pcells.gds"))
    every = [array] + [g for gs in mos.values() for g in gs] + divider + [g for r in quad for g in r]
    for group in every + low_caps + high_caps + feedback:
        for unit in group["units"]:
            if isinstance(unit.cell, str):
                unit.cell = kit.npn if unit.cell == "npn13G2" else kit.cells[unit.cell]

    # Stack the rows with the resistor array in the middle, next to X and Iref, and
    # each transconductor's MIMs beside its rows, because the loops' own nodes run
    # between them and every added femtofarad on rh and rl costs phase margin.
    rows = [low_caps] + pack(mos["x0"], ROW_WIDTH) + pack(mos["x"], ROW_WIDTH)
    rows += [[array] + feedback] + quad + pack(divider, ROW_WIDTH)
    rows += pack(mos["r"], ROW_WIDTH) + [high_caps]

    # Place once to find what each channel carries
    staging = gdstk.Cell("staging")
    plan = Floorplan(staging)
    for groups in rows:
        plan.place_row(groups)
    channels = plan.channels
    users = defaultdict(set)
    for k, channel in enumerate(channels):
        for net, _, _ in channel["stubs"]:
            users[net].add(k)
    trunk_x = place_trunks(channels, users)
    assign_tracks(channels, trunk_x)

    # Place again with the channel heights known
    plan = Floorplan(top)
    for groups in rows:
        if any("bottoms" in group for group in groups):
            plan.y += channels[len(plan.channels)]["height"]
        base, row_top = plan.place_row(groups)
        plan.y = row_top + channels[len(plan.channels) - 1]["height"]
    for placed, sized in zip(plan.channels, channels):
        placed.update(spans=sized["spans"], tracks=sized["tracks"], power=sized["power"], height=sized["height"])
    for channel in plan.channels:
        if channel["side"] == "below":
            channel["y0"] = channel["row_bottom"] - channel["height"]
        else:
            channel["y0"] = channel["row_top"]

    # Draw tracks and stubs
    trunks = defaultdict(list)
    for channel in plan.channels:
        y0 = channel["y0"]
        track_y = {}
        for net, index in channel["tracks"].items():
            pitch = channel.get("pitch", TRACK_PITCH)
            track_y[net] = (y0 + 0.5 + len(channel["power"]) * (POWER_WIDTH + 0.6) + index * pitch, TRACK_WIDTH)
        for k, net in enumerate(channel["power"]):
            track_y[net] = (y0 + 0.5 + POWER_WIDTH / 2 + k * (POWER_WIDTH + 0.6), POWER_WIDTH)
        for net, (ty, tw) in track_y.items():
            x0, x1 = channel["spans"][net]
            if net in POWER_NETS:
                trunks[net].append(ty)
                x0 = -1.0
            if net in trunk_x:
                trunks[net].append(ty)
                centred(top, V2, trunk_x[net], ty, 0.19, 0.19)
                centred(top, M3, trunk_x[net], ty, 0.4, 0.4)
                centred(top, V3, trunk_x[net], ty, 0.19, 0.19)
            rect(top, M2, x0 - 0.2, ty - tw / 2, x1 + 0.2, ty + tw / 2)
        for net, x, sy in channel["stubs"]:
            ty = track_y[net][0]
            low, high = sorted((sy, ty))
            rect(top, M3, x - 0.13, low - 0.15, x + 0.13, high + 0.15)
            centred(top, V2, x, ty, 0.19, 0.19)
        channel["track_y"] = track_y

    # Draw the local trunks
    labelled = set()
    for net, x in trunk_x.items():
        ys = trunks[net]
        rect(top, M4, x - 0.13, min(ys) - 0.2, x + 0.13, max(ys) + 0.2)
        if net in ports:
            centred(top, PIN[M4], x, max(ys), 0.26, 0.4)
            top.add(gdstk.Label(net, (snap(x), snap(max(ys))), layer=TEXT[M4][0], texttype=TEXT[M4][1]))
            labelled.add(net)

    # Label the ports that stay in one channel
    for channel in plan.channels:
        for net, (ty, tw) in channel["track_y"].items():
            if net in ports and net not in labelled and net not in POWER_NETS:
                x = channel["spans"][net][1]
                centred(top, PIN[M2], x, ty, 0.4, tw)
                top.add(gdstk.Label(net, (snap(x), snap(ty)), layer=TEXT[M2][0], texttype=TEXT[M2][1]))
                labelled.add(net)

    # Draw the power spine
    columns, spine = [], {}
    for net, ys in sorted(((n, trunks[n]) for n in POWER_NETS if n in trunks), key=lambda item: min(item[1])):
        low, high = min(ys), max(ys)
        width = POWER_WIDTH if net in POWER_NETS else TRACK_WIDTH
        for index, column in enumerate(columns):
            if column[0] + 1.5 < low and width <= column[1]:
                columns[index] = (high, column[1])
                spine[net] = (index, low, high)
                break
        else:
            columns.append((high, width))
            spine[net] = (len(columns) - 1, low, high)
    pitch = POWER_WIDTH + 0.6
    for net, (index, low, high) in spine.items():
        x = -2.0 - index * pitch
        width = POWER_WIDTH if net in POWER_NETS else TRACK_WIDTH
        rect(top, M3, x - width / 2, low - 0.5, x + width / 2, high + 0.5)
        for ty in trunks[net]:
            rect(top, M2, x - 0.3, ty - 0.13, -1.0, ty + 0.13)
            centred(top, V2, x, ty, 0.19, 0.19)
        if net in ports:
            centred(top, PIN[M3], x, high, width, 0.6)
            top.add(gdstk.Label(net, (snap(x), snap(high)), layer=TEXT[M3][0], texttype=TEXT[M3][1]))
    labelled |= set(spine)
    unlabelled = [p for p in ports if p not in labelled]
    if unlabelled:
        print(f"warning: ports with no trunk: {' '.join(unlabelled)}")

    library.add(top)
    library.write_gds(args.out)
    kinds = defaultdict(int)
    for reference in top.references:
        kinds[re.sub(r"_.*", "", reference.cell.name)] += 1
    print("placed " + ", ".join(f"{n} {k}" for k, n in sorted(kinds.items())))
    box = top.bounding_box()
    width, height = box[1][0] - box[0][0], box[1][1] - box[0][1]
    print(f"wrote {args.out}: {width:.1f} x {height:.1f} um, {width * height / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
