#!/usr/bin/env python3
"""Loop gains of every feedback loop of the chain, by voltage injection at a gate."""

import cmath
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HIERARCHY = ("cells/stage1.spice", "cells/stage.spice", "cells/tacit_servo.spice")
TRANSDUCER = "benches/transducer.spice"
TOP = "tacit_servo"


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Side:
    net: str
    pins: tuple  # (instance, pin index) pairs moved to the forward side


@dataclass(frozen=True)
class Loop:
    name: str
    path: tuple  # instances from the top cell down to the cell that holds the break
    sides: tuple  # one Side for a common-mode loop, two (P then N) for a differential one
    servo: bool = False
    common: bool = False  # two sides driven in phase: the common-mode loop of a differential pair of nets
    amplifier: tuple = ()  # output nets (P, N) of the amplifier whose loaded gain is printed
    amplifier_name: str = ""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckts(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            if current in cells:
                raise LoopError(f"subcircuit {current} defined twice")
            cells[current] = [line]
        elif keyword == ".ends":
            if current is None:
                raise LoopError(".ends outside a subcircuit")
            cells[current].append(".ends")
            current = None
        elif current is not None:
            cells[current].append(line)
    if current is not None:
        raise LoopError(f"subcircuit {current} has no .ends")
    return cells


def instance_cell(words):
    """Index of the subcircuit name in an X line: the last word that is not a parameter."""
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return index
    raise LoopError(f"no subcircuit in {' '.join(words)}")


def find_instance(body, name):
    for index, line in enumerate(body):
        if line.split()[0].lower() == name.lower():
            return index
    raise LoopError(f"no instance {name}")


def with_break(body, loop):
    """Copy of a cell's body with each side's listed pins moved to NET_fwd and a probe source between."""
    body = list(body)
    probes = []
    for number, side in enumerate(loop.sides):
        forward = f"{side.net}_fwd"
        if any(forward.lower() in line.lower().split() for line in body):
            raise LoopError(f"net {side.net} is broken twice")
        for instance, pin in side.pins:
            index = find_instance(body, instance)
            words = body[index].split()
            last = instance_cell(words) if words[0].lower().startswith("x") else len(words)
            if not 0 <= pin < last - 1:
                raise LoopError(f"{instance} has no pin {pin}")
            if words[1 + pin].lower() != side.net.lower():
                raise LoopError(f"{instance} pin {pin} is on {words[1 + pin]}, not {side.net}")
            words[1 + pin] = forward
            body[index] = " ".join(words)
        probe = f"vprb_{loop.name}_{number}"
        probes.append(probe)
        body.insert(len(body) - 1, f"{probe} {side.net} {forward} dc 0 ac 0")
    return body, probes


def cell_of(cells, path):
    cell = TOP
    for instance in path:
        body = cells[cell]
        words = body[find_instance(body, instance)].split()
        cell = words[instance_cell(words)].lower()
        if cell not in cells:
            raise LoopError(f"{instance} names unknown cell {cell}")
    return cell


def copy_name(cell, path):
    return "__".join([cell, "probed", *path]).lower()


def probed_cells(cells, loops):
    """Copies of every cell on the loops' paths, each holding its own breaks, and each loop's probe sources."""
    paths = {()}
    for loop in loops:
        paths |= {tuple(loop.path[:depth]) for depth in range(len(loop.path) + 1)}
    copies = {}
    probes = {}
    for path in sorted(paths, key=len):
        cell = cell_of(cells, path)
        body = list(cells[cell])
        header = body[0].split()
        header[1] = copy_name(cell, path)
        body[0] = " ".join(header)
        for child in sorted(other for other in paths if len(other) == len(path) + 1 and other[:-1] == path):
            index = find_instance(body, child[-1])
            words = body[index].split()
            words[instance_cell(words)] = copy_name(cell_of(cells, child), child)
            body[index] = " ".join(words)
        for loop in loops:
            if tuple(loop.path) == path:
                body, probes[loop.name] = with_break(body, loop)
        copies[copy_name(cell, path)] = body
    return copies, copy_name(TOP, ()), probes


BENCH_NETS = ("inp", "inn", "outp", "outn", "vcm", "vdd", "0")


def ports(body):
    return [word for word in body[0].split()[2:] if "=" not in word]


def node(cells, path, net):
    """ngspice's name for a net of the cell at path; a port takes the name of the net it is wired to above."""
    path = list(path)
    while True:
        names = [port.lower() for port in ports(cells[cell_of(cells, path)])]
        if net.lower() not in names:
            return ".".join(["xdut", *path, net]).lower()
        position = names.index(net.lower())
        if not path:
            return BENCH_NETS[position]
        parent = cells[cell_of(cells, path[:-1])]
        net = parent[find_instance(parent, path[-1])].split()[1 + position]
        path = path[:-1]


def probes_path(path, probe):
    return "v." + ".".join(["xdut", *path, probe]).lower()


def measure_lines(cells, loop, probes, data_file, gain_file):
    path = [part.lower() for part in loop.path]

    def voltage(net):
        return f"v({node(cells, loop.path, net)})"

    sides = loop.sides
    sources = [probes_path(path, probe) for probe in probes]
    if len(sides) == 2:
        combine = "+" if loop.common else "-"
        forward = f"({voltage(sides[0].net + '_fwd')} {combine} {voltage(sides[1].net + '_fwd')})"
        back = f"({voltage(sides[0].net)} {combine} {voltage(sides[1].net)})"
        on = [f"alter {source} acmag=0.5" for source in sources]
        on += [] if loop.common else [f"alter {sources[1]} acphase=180"]
    else:
        forward = voltage(sides[0].net + "_fwd")
        back = voltage(sides[0].net)
        on = [f"alter {sources[0]} acmag=1"]
    lines = [*on, "ac dec 40 0.1 1g", f"let loop = -{back} / {forward}", f"wrdata {data_file} loop"]
    if loop.amplifier:
        output = f"({voltage(loop.amplifier[0])} - {voltage(loop.amplifier[1])})"
        lines += [f"let gain = {output} / {forward}", f"wrdata {gain_file} gain"]
    return lines + [f"alter {source} acmag=0" for source in sources] + ["destroy all"]


def deck_text(loops, cells, header, netlist, files):
    copies, top, probes = probed_cells(cells, loops)
    hierarchy = "\n".join((ROOT / name).read_text() for name in HIERARCHY)
    measures = []
    for loop in loops:
        measures += measure_lines(cells, loop, probes[loop.name], *files[loop.name])
    return "\n".join([
        "loop gains of the chain",
        f".include {header}",
        f".include {netlist}",
        (ROOT / TRANSDUCER).read_text(),
        hierarchy,
        "\n".join("\n".join(body) for body in copies.values()),
        "VDD vdd 0 {vdd}",
        "VS a b dc 0",
        "XSRC a b inp inn transducer",
        f"XDUT inp inn outp outn vcm vdd 0 {top}",
        "XLOAD outp outn adc_load",
        ".control",
        "set num_threads=1",
        "* the operating point is a 4 ms power-up transient, as in the other benches",
        "optran 0 0 0 10u 4m 10u",
        "op",
        *measures,
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n"


def read_response(path):
    """(frequency, complex value) rows from a wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise LoopError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            frequency, real, imaginary = (float(field) for field in fields)
        except ValueError as error:
            raise LoopError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise LoopError(f"{path}:{number}: value not finite")
        rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 10:
        raise LoopError(f"{path}: {len(rows)} rows")
    return rows


def value_at(rows, frequency):
    """Loop gain at a frequency, interpolated linearly in log frequency."""
    for (f_low, low), (f_high, high) in zip(rows, rows[1:]):
        if f_low <= frequency <= f_high:
            share = math.log(frequency / f_low) / math.log(f_high / f_low)
            return low + share * (high - low)
    raise LoopError(f"{frequency} Hz outside the sweep")


def unwrapped_phases(rows):
    phases = []
    for _, value in rows:
        phase = math.degrees(cmath.phase(value))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def phase_margin(rows, servo=False):
    """Least margin over every unity crossing; 0 for a loop of positive-feedback sign."""
    reference = value_at(rows, 10.0) if servo else rows[0][1]
    if reference.real < 0 and (servo or abs(reference) > 1):
        return 0.0
    phases = unwrapped_phases(rows)
    margins = []
    for index in range(len(rows) - 1):
        (f_low, low), (f_high, high) = rows[index], rows[index + 1]
        if (abs(low) - 1) * (abs(high) - 1) > 0 or abs(low) == abs(high):
            continue
        share = (math.log(abs(low))) / (math.log(abs(low)) - math.log(abs(high)))
        phase = phases[index] + share * (phases[index + 1] - phases[index])
        margins.append(180.0 - abs(phase))
    if not margins:
        raise LoopError("the loop gain never crosses unity in the sweep")
    return min(margins)


def run(loops, cells, header, netlist, folder):
    files = {loop.name: (f"{loop.name}.dat", f"{loop.name}_gain.dat") for loop in loops}
    for names in files.values():
        for name in names:
            (folder / name).unlink(missing_ok=True)
    deck = folder / "loops.sp"
    deck.write_text(deck_text(loops, cells, header, netlist, files))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "loops.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|singular matrix", result.stdout + result.stderr):
        raise LoopError(f"ngspice failed on {deck}")
    return {loop.name: (read_response(folder / files[loop.name][0]),
                        read_response(folder / files[loop.name][1]) if loop.amplifier else None) for loop in loops}


def differential(net_p, net_n, instance, pin_p, pin_n):
    return (Side(net_p, ((instance, pin_p),)), Side(net_n, ((instance, pin_n),)))


def stage_loops(number, instance):
    stage = (instance,)
    servo = (instance, "XSERVO")
    return (
        Loop(f"stage{number}_dm", stage, differential("SUMP", "SUMN", "XAMP", 0, 1),
             amplifier=("OUTP", "OUTN"), amplifier_name=f"stage{number}"),
        Loop(f"stage{number}_cm", (instance, "XAMP"), (Side("cmfb", (("XMTC", 1),)),)),
        Loop(f"servo{number}", stage, differential("OUTP", "OUTN", "XSERVO", 0, 1), servo=True),
        Loop(f"int{number}_dm", servo, differential("AP", "AN", "XOTA", 0, 1)),
        Loop(f"int{number}_cm", servo, differential("OP", "ON", "XOTA", 4, 5), common=True),
    )


# stage loops break at the op-amp's input gates, servo loops at the servo's inputs,
# integrator loops at the servo OTA's input gates and cmfb sense gates
LOOPS = stage_loops(1, "XS1") + stage_loops(2, "XS2") + stage_loops(3, "XS3")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise LoopError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = read_subckts(Path(netlist).read_text() + "\n" +
                         "\n".join((ROOT / name).read_text() for name in HIERARCHY))
    results = run(LOOPS, cells, header, netlist, folder)
    for loop in LOOPS:
        rows, gain = results[loop.name]
        print(f"{loop.name}_deg = {phase_margin(rows, loop.servo):.2f}")
        if loop.servo:
            print(f"{loop.name}_dc_gain = {abs(value_at(rows, 1.0)):.4g}")
        if gain:
            print(f"{loop.amplifier_name}_aol = {abs(value_at(gain, 10.0)):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, KeyError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        sys.exit(1)
