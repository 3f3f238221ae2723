#!/usr/bin/env python3
"""gm/ID tables of the kit's sg13_lv devices, swept in ngspice at the corners of the limits file."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.26, 0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 10.0
VDS = 0.4
VGS_STEP = 0.01
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz")
OP_VARS = ("ids", "gm", "gds", "cgg")


class SweepError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SweepError(f"no ihp-sg13g2 models under {root}")
    return models


def read_corners(limits):
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    corners = data.get("corner", [])
    if not corners:
        raise SweepError(f"{limits} names no corner")
    return corners


def deck_text(device, corner, length_um, data_file, models):
    # pmos is swept with negative gate and drain voltages, so every table column is a magnitude
    sign = -1 if device.endswith("pmos") else 1
    instance = f"@n.xm1.n{device}"
    saves = " ".join(f"{instance}[{name}]" for name in OP_VARS)
    columns = " ".join(f"abs({instance}[{name}])" for name in OP_VARS)
    vgs_end = corner["vdd"]
    return f"""gm/ID sweep {device} l={length_um}u {corner['name']}
.lib {models}/models/cornerMOSlv.lib mos_{corner['process']}
.temp {corner['temp']}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u as={WIDTH_UM * 0.34}p ad={WIDTH_UM * 0.34}p ps={2 * WIDTH_UM + 0.68}u pd={2 * WIDTH_UM + 0.68}u
.control
set num_threads=1
set wr_singlescale
save {saves}
dc vg 0 {sign * vgs_end} {sign * VGS_STEP}
wrdata {data_file} {columns}
quit 0
.endc
.end
"""


def parse_wrdata(path, columns):
    """Rows of floats from an ngspice wrdata file; anything short, missing or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"ngspice wrote no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 3:
        raise SweepError(f"{path}: {len(rows)} rows")
    return rows


def table_rows(length_um, width_um, sweep):
    """gm/ID figures from (vgs, ids, gm, gds, cgg) rows of one device; the sweep scale may be signed."""
    rows = []
    for vgs, ids, gm, gds, cgg in sweep:
        vgs = abs(vgs)
        if ids <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
            continue
        rows.append({
            "l_um": length_um,
            "vgs": vgs,
            "id_per_um": ids / width_um,
            "gm_id": gm / ids,
            "gm_gds": gm / gds,
            "ft_hz": gm / (2 * math.pi * cgg),
        })
    if not rows:
        raise SweepError(f"l={length_um}u: no conducting point")
    return rows


def sweep(device, corner, length_um, folder, models):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{device}_{length_um}.sp"
    data = folder / f"{device}_{length_um}.dat"
    data.unlink(missing_ok=True)
    deck.write_text(deck_text(device, corner, length_um, data.name, models))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    (folder / f"{device}_{length_um}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise SweepError(f"ngspice failed on {deck} (exit {result.returncode})")
    return table_rows(length_um, WIDTH_UM, parse_wrdata(data, 1 + len(OP_VARS)))


def lookup(table, length_um, gm_id):
    """Row of one length whose gm/ID is nearest the one asked, by linear interpolation in gm/ID."""
    rows = sorted((row for row in table if math.isclose(row["l_um"], length_um)), key=lambda row: row["gm_id"])
    if not rows:
        raise SweepError(f"no rows at l={length_um}u")
    if not rows[0]["gm_id"] <= gm_id <= rows[-1]["gm_id"]:
        raise SweepError(f"gm/ID {gm_id} outside {rows[0]['gm_id']:.2f} to {rows[-1]['gm_id']:.2f}")
    for low, high in zip(rows, rows[1:]):
        if low["gm_id"] <= gm_id <= high["gm_id"]:
            share = 0.0 if high["gm_id"] == low["gm_id"] else (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in COLUMNS}
    raise SweepError("lookup fell through")


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in COLUMNS})


def read_table(path):
    with open(path, newline="") as handle:
        rows = [{key: float(row[key]) for key in COLUMNS} for row in csv.DictReader(handle)]
    if not rows:
        raise SweepError(f"{path} is empty")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default="signoff/tacit_servo.limits.toml")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", help="only these corners")
    args = parser.parse_args(argv)

    models = kit_models()
    out = Path(args.out)
    corners = [c for c in read_corners(args.limits) if not args.corner or c["name"] in args.corner]
    if not corners:
        raise SweepError("no corner selected")
    for corner in corners:
        for device in DEVICES:
            rows = []
            for length_um in LENGTHS_UM:
                rows += sweep(device, corner, length_um, out / "runs" / corner["name"], models)
            write_table(out / f"{device}_{corner['name']}.csv", rows)
            print(f"{device} {corner['name']}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
