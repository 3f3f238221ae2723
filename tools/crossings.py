#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, held to the rows' limits."""

import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings/crossings.toml"
ROW_FILES = ("signoff/tacit_servo.limits.toml", "signoff/tacit_servo.toml", "signoff/stage1.limits.toml")
BENCHES = ("startup", "loops", "stage1_ac", "ac", "wake")
COMMON_MODE_MV = 15.0
PRINTED = re.compile(r"^(\w+) (\w+): (.+)$")
STATE = re.compile(r"^state: iref (\S+) cm (\S+) (\S+) (\S+) out (\S+) alive (\S+)\s*$", re.M)


class CrossingsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""

    def judge(self, values):
        """'met' or 'missed' for the worst of the values, or 'no figure'."""
        if not values:
            return "no figure"
        if self.low is not None and min(values) < self.low:
            return "missed"
        if self.high is not None and max(values) > self.high:
            return "missed"
        return "met"

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts)


def read_rows(paths):
    """The rows that bind at every corner, by figure; rows held to named corners or to samples are left out."""
    rows = []
    for path in paths:
        path = ROOT / path
        if not path.is_file():
            continue
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
        for spec in specs:
            if spec.get("stretch") or spec.get("corners") or spec.get("samples"):
                continue
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", "")))
    if not rows:
        raise CrossingsError("no rows found")
    return rows


def read_printed(text):
    """{bench.figure: [values]} from the lines that `signoff sim` prints for each bench and corner."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or "=" not in match.group(3):
            continue
        bench = match.group(1)
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                values = [float(part) for part in value.split("..")]
            except ValueError:
                raise CrossingsError(f"{bench}.{name} reads {value}") from None
            figures.setdefault(f"{bench}.{name}", []).extend(values)
    return figures


def wake_common_mode(log_text):
    """Worst stage output common mode in mV at the end of the wake run, or None."""
    match = STATE.search(log_text)
    if not match:
        return None
    try:
        return max(abs(float(value)) for value in match.groups()[1:4]) * 1000
    except ValueError:
        return None


def judge_corner(rows, figures, benches, common_mv):
    """(row, values, verdict) for every row whose bench ran, and the project's common-mode target."""
    results = []
    for row in rows:
        bench = row.figure.split(".")[0]
        if bench in benches:
            values = figures.get(row.figure, [])
            results.append((row.name, row.figure, row.limit(), values, row.judge(values)))
    if "wake" in benches:
        values = [] if common_mv is None else [common_mv]
        target = Row("common_mode", "wake.state", None, COMMON_MODE_MV, "mV")
        results.append((target.name, "wake state, worst stage", target.limit(), values, target.judge(values)))
    return results


def summary(corners):
    lines = ["| Crossing | Row | Figure | Limit | Value | Verdict |", "|---|---|---|---|---|---|"]
    for corner, results in corners:
        for name, figure, limit, values, verdict in results:
            shown = ", ".join(f"{value:.4g}" for value in values) or "-"
            lines.append(f"| {corner} | {name} | {figure} | {limit} | {shown} | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="ff_cold_high,ff_hot_low,ss_cold_high,tt_wcs,tt_bcs,ss_bcs_cold,ff_wcs_hot")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--cores", type=int, default=4)
    args = parser.parse_args(argv)
    rows = read_rows(ROW_FILES)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    benches = [name for name in args.benches.split(",") if name]
    corners = []
    for corner in (name for name in args.corners.split(",") if name):
        folder = out / corner
        command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", str(folder), "-j", str(args.cores)]
        print(" ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
        (out / f"{corner}.log").write_text(result.stdout + result.stderr)
        wake_log = folder / "spec" / "wake" / corner / "run.log"
        common = wake_common_mode(wake_log.read_text()) if wake_log.is_file() else None
        corners.append((corner, judge_corner(rows, read_printed(result.stdout), benches, common)))
    text = summary(corners)
    (out / "summary.md").write_text(text)
    print(text)
    return 0 if all(verdict == "met" for _, results in corners for *_, verdict in results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingsError, OSError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
