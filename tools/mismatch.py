#!/usr/bin/env python3
"""Offset bench over fixed-seed mismatch samples at several corners, and the worst sample of each."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LIMIT_MV = 25.0
COMMON_MODE_MV = 15.0
STATE = re.compile(r"^state at (-?1): iref (\S+) cm (\S+) (\S+) (\S+) alive (\S+)\s*$", re.M)
FIGURE = re.compile(r"^(pos_mv|neg_mv) = (\S+)\s*$", re.M)


class MismatchError(RuntimeError):
    pass


@dataclass
class Sample:
    number: int
    offsets: dict = field(default_factory=dict)  # pos_mv, neg_mv
    common_mv: list = field(default_factory=list)  # worst magnitude of each stage over both signs
    alive: bool = True


def read_sample(path, number):
    """One sample's figures from its run log; a log with either figure or state line missing fails."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"no run log {path}")
    text = path.read_text(errors="replace")
    sample = Sample(number)
    for name, value in FIGURE.findall(text):
        try:
            sample.offsets[name] = float(value)
        except ValueError:
            raise MismatchError(f"{path}: {name} reads {value}") from None
    states = STATE.findall(text)
    if set(sample.offsets) != {"pos_mv", "neg_mv"} or len(states) != 2:
        raise MismatchError(f"{path}: {sorted(sample.offsets)} and {len(states)} state lines, expected both figures and two states")
    try:
        stages = [[abs(float(value)) * 1000 for value in state[2:5]] for state in states]
        sample.alive = all(float(state[5]) == 1 for state in states)
    except ValueError:
        raise MismatchError(f"{path}: a state line that does not parse") from None
    sample.common_mv = [max(values) for values in zip(*stages)]
    return sample


@dataclass
class Corner:
    name: str
    samples: list
    failed: list  # (sample number, reason)

    def worst(self, key):
        """(value, sample number) of the largest value of key over the samples, or None."""
        pairs = [(key(sample), sample.number) for sample in self.samples]
        return max(pairs) if pairs else None


def read_corner(folder, corner, count):
    samples, failed = [], []
    for number in range(1, count + 1):
        path = Path(folder) / "spec" / "offset" / f"{corner}_sample_{number}" / "run.log"
        try:
            samples.append(read_sample(path, number))
        except MismatchError as error:
            failed.append((number, str(error)))
    return Corner(corner, samples, failed)


def summary_rows(corners):
    """One row a corner: worst offset in each sign, worst common mode of each stage, and the misses."""
    rows = []
    for corner in corners:
        row = {"corner": corner.name, "samples": len(corner.samples), "failed_runs": len(corner.failed)}
        for name in ("pos_mv", "neg_mv"):
            worst = corner.worst(lambda sample: sample.offsets[name])
            row[name], row[f"{name}_sample"] = worst if worst else ("", "")
        for stage in range(3):
            worst = corner.worst(lambda sample: sample.common_mv[stage])
            row[f"cm{stage + 1}_mv"], row[f"cm{stage + 1}_sample"] = worst if worst else ("", "")
        row["over_limit"] = sum(1 for sample in corner.samples if max(sample.offsets.values()) > LIMIT_MV)
        row["common_mode_over"] = sum(1 for sample in corner.samples if max(sample.common_mv) > COMMON_MODE_MV)
        row["dead"] = sum(1 for sample in corner.samples if not sample.alive)
        rows.append(row)
    return rows


def passes(row, count):
    return (row["samples"] == count and row["failed_runs"] == 0 and row["over_limit"] == 0
            and row["common_mode_over"] == 0 and row["dead"] == 0)


def write_summary(rows, corners, folder, count, netlists):
    folder = Path(folder)
    with open(folder / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    lines = ["| Corner | Netlist | Samples | Worst pos_mv (sample) | Worst neg_mv (sample) | Worst stage CM mV (1, 2, 3) | Misses |",
             "|---|---|---|---|---|---|---|"]
    for row, corner in zip(rows, corners):
        misses = []
        if row["failed_runs"]:
            misses.append(f"{row['failed_runs']} runs gave no figure")
        if row["over_limit"]:
            misses.append(f"{row['over_limit']} over {LIMIT_MV:g} mV")
        if row["common_mode_over"]:
            misses.append(f"{row['common_mode_over']} with a stage CM over {COMMON_MODE_MV:g} mV")
        if row["dead"]:
            misses.append(f"{row['dead']} read dead")
        cm = ", ".join(f"{row[f'cm{stage}_mv']:.1f} ({row[f'cm{stage}_sample']})" if row[f"cm{stage}_mv"] != "" else "-"
                       for stage in (1, 2, 3))
        offsets = [f"{row[name]:.2f} ({row[name + '_sample']})" if row[name] != "" else "-" for name in ("pos_mv", "neg_mv")]
        lines.append(f"| {row['corner']} | {netlists.get(corner.name, 'unknown')} | {row['samples']} of {count} | "
                     f"{offsets[0]} | {offsets[1]} | {cm} | {'; '.join(misses) or 'none'} |")
        for number, reason in corner.failed:
            lines.append(f"|  |  | sample {number} failed: {reason} |  |  |  |  |")
    (folder / "summary.md").write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


def netlist_of(folder):
    """Which netlist the run simulated, from the nominal rows of its values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return "unknown"
    with open(path, newline="") as handle:
        kinds = {row["netlist"] for row in csv.DictReader(handle) if row.get("netlist")}
    return ", ".join(sorted(kinds)) or "unknown"


def drawn_cells(config):
    """Cells that the configuration simulates from their extracted layout."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/tacit_servo.toml")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--summarise", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = [name for name in args.corners.split(",") if name]
    out.mkdir(parents=True, exist_ok=True)
    netlists = {}
    # signoff names a chain with any schematic block "schematic"
    drawn = drawn_cells(args.config)
    for name in names:
        folder = out / name
        if not args.summarise:
            command = ["signoff", "sim", args.config, "offset", "--corner", name, "--samples", str(args.samples),
                       "--out", str(folder), "-j", str(args.cores)]
            print(" ".join(command), flush=True)
            with open(out / f"{name}.log", "w") as log:
                subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
        netlists[name] = netlist_of(folder) + "".join(f", {cell} extracted" for cell in drawn)
    corners = [read_corner(out / name, name, args.samples) for name in names]
    rows = summary_rows(corners)
    print(write_summary(rows, corners, out, args.samples, netlists))
    return 0 if all(passes(row, args.samples) for row in rows) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(2)
