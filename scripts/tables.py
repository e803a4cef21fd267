#!/usr/bin/env python3
"""Sizing tables from ngspice sweeps of sg13_hv MOS and npn13G2."""
import argparse
import csv
import os
import subprocess
import sys

import numpy as np

KIT = "ihp-sg13g2"
LENGTHS_UM = [0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 1.0
VGS_STEP = 0.025


def header(pdk_root, corner="tt"):
    models = os.path.join(pdk_root, KIT, "libs.tech", "ngspice", "models")
    if not os.path.isdir(models):
        raise SystemExit(f"tables: no ngspice models for {KIT} under {pdk_root}")
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_{corner}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        ".temp 27",
        ".options method=gear reltol=1e-4",
    ])


def spiceinit(pdk_root, folder):
    osdi = os.path.join(pdk_root, KIT, "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        lines.append(f"osdi {osdi}/{name}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(deck, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"tables: ngspice failed on {name}")
    data = np.loadtxt(os.path.join(folder, name + ".txt"))
    if data.ndim != 2 or data.shape[0] < 3:
        raise SystemExit(f"tables: {name} gave no data")
    return data


def mos_table(kind, pdk_root, folder):
    polarity = 1.0 if kind == "nmos" else -1.0
    probe = f"@n.xm.nsg13_hv_{kind}"
    rows = []
    for length in LENGTHS_UM:
        area = WIDTH_UM * 0.38
        perimeter = 2 * (WIDTH_UM + 0.38)
        name = f"{kind}_{length}"
        quantities = " ".join(f"{probe}[{q}]" for q in ("ids", "gm", "gds", "cgg"))
        deck = f"""* {kind} sweep L {length}u
{header(pdk_root)}
vd d 0 {polarity * VDS}
vg g 0 0
xm d g 0 0 sg13_hv_{kind} w={WIDTH_UM}u l={length}u ng=1 as={area}p ad={area}p ps={perimeter}u pd={perimeter}u
.control
save {quantities}
dc vg 0 {polarity * 2.4} {polarity * VGS_STEP}
set wr_singlescale
wrdata {name}.txt {quantities}
.endc
.end
"""
        data = run(deck, folder, name)
        for vgs, ids, gm, gds, cgg in data[:, :5]:
            ids = abs(ids)
            if ids < 1e-12:
                continue
            rows.append({
                "l_um": length, "vgs_v": round(abs(vgs), 4),
                "id_per_w_ua_um": ids / WIDTH_UM * 1e6,
                "gm_id": gm / ids,
                "gds_id": gds / ids,
                "ft_mhz": gm / (2 * np.pi * cgg) / 1e6,
            })
    return rows


def npn_table(pdk_root, folder):
    deck = f"""* npn13G2 sweep
{header(pdk_root)}
vc c 0 1.0
vb b 0 0.5
xq c b 0 0 npn13G2 Nx=1 selft=0
.control
set wr_singlescale
dc vb 0.5 0.95 0.005
wrdata npn.txt v(b) i(vc) i(vb)
.endc
.end
"""
    data = run(deck, folder, "npn")
    rows = []
    for vbe, ic, ib in data[:, 1:4]:
        ic, ib = -ic, -ib
        if ic < 1e-10 or ib <= 0:
            continue
        rows.append({"vbe_v": round(vbe, 4), "ic_ua": ic * 1e6, "beta": ic / ib})
    return rows


def write(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(f"tables: wrote {path} ({len(rows)} rows)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("tables: PDK_ROOT is not set")
    os.makedirs(args.out, exist_ok=True)
    work = os.path.join(args.out, "work")
    os.makedirs(work, exist_ok=True)
    spiceinit(pdk_root, work)
    for kind in ("nmos", "pmos"):
        print(f"tables: sweeping sg13_hv_{kind}")
        write(mos_table(kind, pdk_root, work), os.path.join(args.out, f"{kind}_hv.csv"))
    print("tables: sweeping npn13G2")
    write(npn_table(pdk_root, work), os.path.join(args.out, "npn13G2.csv"))


if __name__ == "__main__":
    main()
