#!/usr/bin/env python3
"""Every cap_cmim of the three servos, found in the netlist that is simulated, summed as the kit's model gives it."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loops import ROOT, TOP, LoopError, hierarchy_text, instance_cell, read_subckts  # noqa: E402

SERVO = "servo"
CAPACITOR = "cap_cmim"


class CapsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Capacitor:
    path: tuple  # instance names from the top cell down to the capacitor
    nets: tuple

    @property
    def probe(self):
        return "@c." + ".".join(["xdut", *self.path, "c1"]).lower() + "[capacitance]"


def cell_lines(cells, cell):
    if cell not in cells:
        raise CapsError(f"no subcircuit {cell}")
    return cells[cell][1:-1]


def instances(cells, cell):
    """(name, nets, child cell) for each X line of a cell."""
    found = []
    for line in cell_lines(cells, cell):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        last = instance_cell(words)
        found.append((words[0], tuple(word.lower() for word in words[1:last]), words[last].lower()))
    return found


def capacitors_below(cells, cell, path=()):
    """Every cap_cmim in the hierarchy under a cell."""
    found = []
    for name, nets, child in instances(cells, cell):
        if child == CAPACITOR:
            found.append(Capacitor((*path, name), nets))
        elif child in cells:
            found += capacitors_below(cells, child, (*path, name))
    return found


def holds_servo(cells, cell):
    return any(child == SERVO or child in cells and holds_servo(cells, child) for _, _, child in instances(cells, cell))


def servo_capacitors(cells, schematic, cell, path=()):
    """Each servo's capacitors: (servo path, expected count, capacitors found).

    A cell that the netlist holds flat, as an extraction does, has no servo instance left. Its
    servo's capacitors are then the cap_cmim whose every net is one of the servo's: a net inside
    it (x1/n becomes x1_n) or a net that the schematic's servo instance is wired to."""
    result = []
    simulated = {name.lower() for name, _, _ in instances(cells, cell)}
    for name, nets, child in instances(schematic, cell):
        where = "/".join((*path, name))
        if child == SERVO:
            expected = len(capacitors_below(schematic, SERVO))
            if name.lower() in simulated:
                found = capacitors_below(cells, SERVO, (*path, name))
            else:
                prefix = f"{name.lower()}_"
                own = set(nets) - {"vdd", "vss", "0"}
                found = [capacitor for capacitor in capacitors_below(cells, cell, path)
                         if all(net.startswith(prefix) or net in own for net in capacitor.nets)]
            result.append((where, expected, found))
        elif child in schematic and holds_servo(schematic, child):
            if name.lower() not in simulated:
                raise CapsError(f"{where} holds a servo and is flat in the netlist")
            result += servo_capacitors(cells, schematic, child, (*path, name))
    return result


def netlist_cells(netlist_text, folder=ROOT / "cells"):
    """The simulated cells (the netlist's, then the schematics of the rest) and the schematics."""
    cells = read_subckts(netlist_text)
    schematic = {}
    for source in sorted(Path(folder).glob("*.spice")):
        schematic.update(read_subckts(source.read_text()))
    for cell, body in schematic.items():
        cells.setdefault(cell, body)
    for cell in (TOP, SERVO):
        if cell not in schematic:
            raise CapsError(f"no schematic of {cell}")
    return cells, schematic


def chain_capacitors(cells, schematic):
    """Every servo capacitor of the chain; fails where a servo has fewer than its schematic."""
    servos = servo_capacitors(cells, schematic, TOP)
    if len(servos) != 3:
        raise CapsError(f"{len(servos)} servos in the chain, expected 3")
    capacitors = []
    for where, expected, found in servos:
        print(f"{where}: {len(found)} cap_cmim, {expected} in the servo's schematic")
        if len(found) < expected:
            raise CapsError(f"{where} has {len(found)} cap_cmim, fewer than the {expected} of its schematic")
        capacitors += found
    return capacitors


def deck(header, netlist, capacitors):
    hierarchy = hierarchy_text(Path(netlist).read_text())
    lines = [
        "servo integrating capacitance as the kit's model gives it",
        f".include {header}",
        f".include {netlist}",
        hierarchy,
        "VDD vdd 0 {vdd}",
        "VS inp inn dc 0",
        "RS inn 0 1k",
        f"XDUT inp inn outp outn vcm vdd 0 {TOP}",
        ".control",
        "set num_threads=1",
        "* one short step with initial conditions sets every device up; its values are not used",
        "tran 1n 2n 0 1n uic",
    ]
    for number, capacitor in enumerate(capacitors):
        lines.append(f"let c{number} = {capacitor.probe} * 1e12")
        lines.append(f'echo "cap {number} = $&c{number}"')
    return "\n".join(lines + ["quit 0", ".endc", ".end"]) + "\n"


def read_values(text, count):
    values = {}
    for match in re.finditer(r"^cap (\d+) = (\S+)\s*$", text, re.M):
        number = int(match.group(1))
        try:
            values[number] = float(match.group(2))
        except ValueError:
            raise CapsError(f"capacitor {number} reads {match.group(2)}") from None
    missing = [number for number in range(count) if number not in values]
    if missing:
        raise CapsError(f"no capacitance for capacitors {missing}")
    if any(not value > 0 for value in values.values()):
        raise CapsError("a capacitance that is not positive")
    return [values[number] for number in range(count)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells, schematic = netlist_cells(Path(netlist).read_text())
    capacitors = chain_capacitors(cells, schematic)
    path = folder / "caps.sp"
    path.write_text(deck(header, netlist, capacitors))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "caps.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
        raise CapsError("ngspice failed on caps.sp")
    values = read_values(result.stdout, len(capacitors))
    for capacitor, value in zip(capacitors, values):
        print(f"{'/'.join(capacitor.path)} {' '.join(capacitor.nets)}: {value:.4f} pF")
    print(f"servo_pf = {sum(values):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CapsError, LoopError, KeyError, OSError) as error:
        print(f"caps: {error}", file=sys.stderr)
        sys.exit(1)
