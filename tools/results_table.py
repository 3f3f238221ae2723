#!/usr/bin/env python3
"""The README's results table from the values.csv files that signoff leaves, the worst figure of each
row at each corner, with the netlist behind it."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
ROW_FILES = ("signoff/stage1.limits.toml", "signoff/tacit_servo.limits.toml", "signoff/tacit_servo.toml")
# benches that simulate blocks without the chain
SCHEMATIC_ONLY = {"startup": "schematic (bias)", "servo_block": "schematic (bias, servos 1 and 3)"}
# what the bench holds at the source, where the row's figure depends on it
SOURCE = {"burst_recovery": "no DC at the source", "burst_recovery_offset": "+10 and -10 mV of DC at the source"}


class TableError(RuntimeError):
    pass


def read_rows(root=ROOT):
    rows = {}
    for name in ROW_FILES:
        path = root / name
        if not path.is_file():
            raise TableError(f"no {name}")
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def read_values(paths):
    """row -> [(where, value, unit)], from one or more values.csv files."""
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no {path}")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise TableError(f"{path} is not a values.csv of signoff")
            for record in reader:
                if record["row"] == "row":
                    continue
                try:
                    number = float(record["value"])
                except ValueError:
                    raise TableError(f"{path}: {record['row']} has the value {record['value']!r}") from None
                values.setdefault(record["row"], []).append((record["where"], number, record["unit"]))
    return values


def corner_of(where):
    """The corner of a values.csv place: "ss_cold", or "ss_cold offset=10m" for a row swept with at."""
    return where.split()[0] if where.split() else ""


def by_corner(found):
    """The figures of a row's values.csv places at each corner, leaving out mismatch samples; a row
    swept with at gives a corner one figure for each point of the sweep."""
    numbers = {}
    for where, number, _ in found:
        if "sample" not in where:
            numbers.setdefault(corner_of(where), []).append(number)
    return numbers


def worst(spec, numbers):
    """The figure nearest to failing: the largest under a lone max, the smallest over a lone min,
    and the one nearest either end of a window."""
    if "min" in spec and "max" in spec:
        return min(numbers, key=lambda number: min(number - spec["min"], spec["max"] - number))
    if "max" in spec:
        return max(numbers)
    return min(numbers)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    else:
        text = f"at least {spec['min']:g}"
    if spec.get("samples"):
        text += f", {spec['samples']} samples"
    if spec.get("corners"):
        text += ", " + ", ".join(spec["corners"])
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def netlist_of(spec):
    bench = spec["figure"].split(".")[0]
    if bench == "stage1_ac":
        return "extracted stage 1"
    if bench == "model":
        return "model, fitted to the extracted stage 1 in the chain"
    return SCHEMATIC_ONLY.get(bench, "extracted stage 1 in the chain")


def number_text(number):
    return f"{number:.4g}" if abs(number) < 10000 else f"{number:.0f}"


def table(rows, values):
    lines = ["| Row | Figure | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot |",
             "|---|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        found = values.get(name)
        unit = found[0][2] if found else spec.get("unit", "")
        figure = f"{spec['figure']} ({unit})" if unit else spec["figure"]
        if name in SOURCE:
            figure += f", {SOURCE[name]}"
        cells = []
        if spec.get("samples"):
            numbers = [number for where, number, _ in found or [] if "sample" in where]
            figure += f", worst of {len(numbers)} samples"
            cells = [number_text(worst(spec, numbers)) if numbers else "no figure", "", "", ""]
        else:
            corners = by_corner(found or [])
            for corner in CORNERS:
                numbers = corners.get(corner, [])
                cells.append(number_text(worst(spec, numbers)) if numbers else "")
            if not any(cells):
                cells[0] = "no figure"
        lines.append(f"| {name} | {figure} | {limit_text(spec)} | {netlist_of(spec)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv files of one run, stage 1's first")
    args = parser.parse_args(argv)
    print(table(read_rows(), read_values(args.values)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
