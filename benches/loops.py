#!/usr/bin/env python3
"""Loop gains of every feedback loop of the chain, by voltage and current injection at a break."""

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
    pins: tuple  # (instance, pin index) pairs moved to the forward side, or to the return side
    returns: bool = False  # the listed pins are the return side, and the net itself is forward

    @property
    def moved(self):
        return f"{self.net}_ret" if self.returns else f"{self.net}_fwd"

    @property
    def forward(self):
        return self.net if self.returns else self.moved

    @property
    def back(self):
        return self.moved if self.returns else self.net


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
    """Copy of a cell's body with each side's listed pins moved to a new net and a probe between."""
    body = list(body)
    probes = []
    for number, side in enumerate(loop.sides):
        if any(word.lower() in (f"{side.net}_fwd".lower(), f"{side.net}_ret".lower())
               for line in body for word in line.split()):
            raise LoopError(f"net {side.net} is broken twice")
        for instance, pin in side.pins:
            index = find_instance(body, instance)
            words = body[index].split()
            last = instance_cell(words) if words[0].lower().startswith("x") else len(words)
            if not 0 <= pin < last - 1:
                raise LoopError(f"{instance} has no pin {pin}")
            if words[1 + pin].lower() != side.net.lower():
                raise LoopError(f"{instance} pin {pin} is on {words[1 + pin]}, not {side.net}")
            words[1 + pin] = side.moved
            body[index] = " ".join(words)
        probe = f"prb_{loop.name}_{number}"
        probes.append(probe)
        body.insert(len(body) - 1, f"v{probe} {side.forward} {side.back} dc 0 ac 0")
        body.insert(len(body) - 1, f"i{probe} 0 {side.forward} dc 0 ac 0")
    return body, probes


def hierarchy_text(netlist_text):
    """The levels above the listed cells, from their schematics, less every cell that the netlist
    holds itself (a drawn block's extraction)."""
    listed = read_subckts(netlist_text)
    bodies = []
    for name in HIERARCHY:
        for cell, body in read_subckts((ROOT / name).read_text()).items():
            if cell not in listed:
                bodies.append("\n".join(body))
    return "\n".join(bodies)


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


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
WIRE_LOAD = "cparasitic"


def devices(body):
    """(name, nets, model) for each X line of a cell body."""
    found = []
    for line in body[1:-1]:
        words = line.split()
        if words[0].lower().startswith("x"):
            last = instance_cell(words)
            found.append((words[0], [word.lower() for word in words[1:last]], words[last].lower()))
    return found


def flat_depth(cells, path):
    """How many instances of path the simulated netlist keeps; the cell there is held flat below it."""
    for depth in range(len(path)):
        body = cells[cell_of(cells, path[:depth])]
        if not any(line.split()[0].lower() == path[depth].lower() for line in body[1:-1]):
            return depth
    return len(path)


def flat_net(schematic, top, inner, net):
    """Name of a net of the cell at inner (instances below the flat cell top) in top's flat netlist."""
    inner = list(inner)
    net = net.lower()
    while inner:
        cell = cell_of(schematic, [*top, *inner])
        names = [port.lower() for port in ports(schematic[cell])]
        if net not in names:
            return "_".join([*inner, net]).lower()
        parent = schematic[cell_of(schematic, [*top, *inner[:-1]])]
        net = parent[find_instance(parent, inner[-1])].split()[1 + names.index(net)].lower()
        inner.pop()
    return net


def leaf_terminals(schematic, top, inner, instance, pin):
    """Every leaf device terminal that a schematic pin reaches: (inner path of the device, model, flat nets, terminal)."""
    cell = cell_of(schematic, [*top, *inner])
    words = schematic[cell][find_instance(schematic[cell], instance)].split()
    model = words[instance_cell(words)].lower()
    if model not in schematic:
        path = (*inner, instance)
        nets = [flat_net(schematic, top, inner, net) for net in words[1:instance_cell(words)]]
        return [] if model == WIRE_LOAD else [(path, model, nets, pin)]
    port = ports(schematic[model])[pin].lower()
    found = []
    for name, nets, _ in devices(schematic[model]):
        for index, net in enumerate(nets):
            if net == port:
                found += leaf_terminals(schematic, top, (*inner, instance), name, index)
    return found


def matches(model, nets, flat_model, flat_nets, terminal):
    """Whether a flat device is a finger or segment of a schematic device, judged by its nets."""
    if model != flat_model:
        return False
    if model in MOS:
        return (flat_nets[1] == nets[1] and flat_nets[3] == nets[3]
                and sorted((flat_nets[0], flat_nets[2])) == sorted((nets[0], nets[2])))
    # a resistor drawn as series segments: the segment that ends on the break net
    return nets[terminal] in flat_nets[:2]


def flat_terminal(model, flat_nets, terminal, net):
    """Which terminal of a flat device is the schematic's terminal on net; an extraction may swap drain and source."""
    if model in MOS and terminal in (0, 2):
        return next((index for index in (0, 2) if flat_nets[index] == net), None)
    if model in MOS:
        return terminal if flat_nets[terminal] == net else None
    return flat_nets.index(net)


def flat_side(schematic, flat_body, top, inner, side):
    """A side of a break on a flat cell: the net's flat name, and every flat terminal that the schematic pins reach."""
    net = flat_net(schematic, top, inner, side.net)
    pins = []
    for instance, pin in side.pins:
        terminals = leaf_terminals(schematic, top, inner, instance, pin)
        if not terminals:
            raise LoopError(f"{'/'.join(inner)} {instance} pin {pin} reaches no device")
        for path, model, nets, terminal in terminals:
            found = [(name, flat_terminal(model, flat_nets, terminal, net)) for name, flat_nets, flat_model in devices(flat_body)
                     if net in flat_nets and matches(model, nets, flat_model, flat_nets, terminal)
                     and flat_terminal(model, flat_nets, terminal, net) is not None]
            if not found:
                raise LoopError(f"no device of the flat netlist stands for {'/'.join(path)} on {net}")
            pins += [pin for pin in found if pin not in pins]
    return Side(net, tuple(pins), side.returns)


def flattened(cells, schematic, loop):
    """The loop as it breaks in the simulated netlist: unchanged, or moved into the flat cell that holds it."""
    depth = flat_depth(cells, loop.path)
    if depth == len(loop.path):
        body = cells[cell_of(cells, loop.path)]
        kept = {line.split()[0].lower() for line in body[1:-1]}
        if all(instance.lower() in kept for side in loop.sides for instance, _ in side.pins):
            return loop
    top, inner = tuple(loop.path[:depth]), tuple(loop.path[depth:])
    body = cells[cell_of(cells, top)]
    sides = tuple(flat_side(schematic, body, top, inner, side) for side in loop.sides)
    amplifier = tuple(flat_net(schematic, top, inner, net) for net in loop.amplifier)
    return Loop(loop.name, top, sides, loop.servo, loop.common, amplifier, loop.amplifier_name)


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


def source_name(kind, path, probe):
    return f"{kind}." + ".".join(["xdut", *path, kind + probe]).lower()


def injections(loop):
    """Drive of each side, and the amplitude of the combined voltage drive, for one loop's kind."""
    if len(loop.sides) == 1:
        return [1.0], 1.0
    if loop.common:
        return [0.5, 0.5], 0.5
    return [0.5, -0.5], 1.0


def measure_lines(cells, loop, probes, files):
    """Two AC runs: voltage injection, then current injection, each writing the forward voltage and probe current."""
    path = [part.lower() for part in loop.path]
    drives, _ = injections(loop)

    def voltage(net):
        return f"v({node(cells, loop.path, net)})"

    forwards = [voltage(side.forward) for side in loop.sides]
    # the probe source runs from the forward net to the return net, so its current is the
    # return side's current into the forward side with the sign turned
    currents = [f"(-i({source_name('v', path, probe)}))" for probe in probes]
    if len(loop.sides) == 1:
        forward, current = forwards[0], currents[0]
    elif loop.common:
        forward, current = f"(({forwards[0]} + {forwards[1]}) / 2)", f"({currents[0]} + {currents[1]})"
    else:
        forward, current = f"({forwards[0]} - {forwards[1]})", f"(({currents[0]} - {currents[1]}) / 2)"
    lines = []
    for run, kind in enumerate(("v", "i")):
        sources = [source_name(kind, path, probe) for probe in probes]
        lines += [f"alter {source} acmag={abs(drive)}" for source, drive in zip(sources, drives)]
        lines += [f"alter {source} acphase={180 if drive < 0 else 0}" for source, drive in zip(sources, drives)]
        lines += ["ac dec 40 0.1 1g", f"let forward = {forward}", f"let current = {current}"]
        vectors = "forward current"
        if loop.amplifier and kind == "v":
            lines.append(f"let gain = ({voltage(loop.amplifier[0])} - {voltage(loop.amplifier[1])}) / forward")
            vectors += " gain"
        lines += [f"wrdata {files[run]} {vectors}"]
        lines += [f"alter {source} acmag=0" for source in sources] + ["destroy all"]
    return lines


def deck_text(loops, cells, header, netlist, files, nodesets=None, stage="loops"):
    """The probed chain at one stage of the run: the power-up transient (powerup), Newton from its end
    state (operating), or every loop measured from the operating point (loops)."""
    copies, top, probes = probed_cells(cells, loops)
    hierarchy = hierarchy_text(Path(netlist).read_text())
    supply = "VDD vdd 0 {vdd}"
    guesses = [f".nodeset v({name})={value:.9g}" for name, value in (nodesets or {}).items()]
    if stage == "powerup":
        # as the other benches: Newton from zero finds the dead chain, and optran stopped in its
        # first steps on the chain with stage 1's sink mirrors
        supply = "VDD vdd 0 pwl(0 0 10u {vdd})"
        control = ["save vdd", "tran 4u 4m 0 4u", "wrnodev powerup.ic"]
    elif stage == "operating":
        # Newton from the power-up state settles the last of the servos exactly
        control = ["op", "set filetype=ascii", "write operating.raw all"]
    else:
        control = []
        for loop in loops:
            control += measure_lines(cells, loop, probes[loop.name], files[loop.name])
    return "\n".join([
        "loop gains of the chain",
        f".include {header}",
        f".include {netlist}",
        (ROOT / TRANSDUCER).read_text(),
        hierarchy,
        "\n".join("\n".join(body) for body in copies.values()),
        supply,
        "VS a b dc 0",
        "XSRC a b inp inn transducer",
        f"XDUT inp inn outp outn vcm vdd 0 {top}",
        "XLOAD outp outn adc_load",
        *guesses,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *control,
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n"


def read_initial_conditions(path):
    """Node voltages from the .ic lines that ngspice's wrnodev writes, without branch currents."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no power-up state file {path}")
    voltages = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\)\s*=\s*(\S+)", line.strip())
        if not match:
            raise LoopError(f"{path}:{number}: not an .ic line")
        try:
            value = float(match[2])
        except ValueError:
            raise LoopError(f"{path}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise LoopError(f"{path}:{number}: {match[1]} is not finite")
        if "#" not in match[1]:
            voltages[match[1]] = value
    if not voltages:
        raise LoopError(f"{path} holds no node voltage")
    return voltages


def read_operating_point(path):
    """Node voltages of an ascii raw file of one operating point, without the devices' inner nodes."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no operating point file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise LoopError(f"{path} is not an ascii raw file") from None
    variables = [line.split() for line in lines[names_at:names_at + count]]
    values = " ".join(lines[values_at:]).split()
    if len(values) != count + 1:
        raise LoopError(f"{path}: {len(values) - 1} values for {count} variables")
    voltages = {}
    for fields, value in zip(variables, values[1:]):
        if len(fields) != 3 or not fields[1].startswith("v(") or fields[2] != "voltage":
            continue
        name = fields[1][2:-1]
        if "#" in name or name == "0":
            continue
        number = float(value)
        if not math.isfinite(number):
            raise LoopError(f"{path}: {name} is not finite")
        voltages[name] = number
    if not voltages:
        raise LoopError(f"{path} holds no node voltage")
    return voltages


def read_vectors(path, count):
    """(frequency, [complex, ...]) rows from a wrdata file of complex vectors on one scale."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 1 + 2 * count:
            raise LoopError(f"{path}:{number}: {len(fields)} fields, expected {1 + 2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise LoopError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: value not finite")
        rows.append((values[0], [complex(values[k], values[k + 1]) for k in range(1, len(values), 2)]))
    if len(rows) < 10:
        raise LoopError(f"{path}: {len(rows)} rows")
    return rows


def loop_gain(forward_v, current_v, forward_i, current_i, volts):
    """Return ratio at a break from a voltage-injection run of amplitude volts and a current-injection run.

    The forward side is an impedance Zf, the return side a source -T0 v_forward behind Zr.
    The two runs give T0 and Zr, and the loop gain is T0 Zf / (Zf + Zr)."""
    determinant = forward_v * current_i - forward_i * current_v
    if determinant == 0 or forward_v == 0:
        raise LoopError("the probe runs do not determine the loop")
    open_gain = ((volts - forward_v) * current_i + forward_i * current_v) / determinant
    source_impedance = -volts * forward_i / determinant
    return open_gain / (1 + source_impedance * current_v / forward_v)


def read_loop(loop, voltage_file, current_file):
    """(frequency, loop gain) rows, and (frequency, amplifier gain) rows where the loop has an amplifier."""
    _, volts = injections(loop)
    by_voltage = read_vectors(voltage_file, 3 if loop.amplifier else 2)
    by_current = read_vectors(current_file, 2)
    if [row[0] for row in by_voltage] != [row[0] for row in by_current]:
        raise LoopError(f"{voltage_file} and {current_file} are on different frequencies")
    rows = [(frequency, loop_gain(first[0], first[1], second[0], second[1], volts))
            for (frequency, first), (_, second) in zip(by_voltage, by_current)]
    gain = [(frequency, values[2]) for frequency, values in by_voltage] if loop.amplifier else None
    return rows, gain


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
    """Least margin over every unity crossing; 0 for a servo loop of positive-feedback sign at 10 Hz."""
    if servo and value_at(rows, 10.0).real < 0:
        return 0.0
    phases = unwrapped_phases(rows)
    # a loop that starts with gain and the sign of positive feedback is counted from -180 deg,
    # so that its further lag reads as a negative margin
    first = rows[0][1]
    if first.real < 0 and abs(first) > 1 and phases[0] > 0:
        phases = [phase - 360 for phase in phases]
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


def simulate(deck, text, folder):
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    deck.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|singular matrix", result.stdout + result.stderr):
        raise LoopError(f"ngspice failed on {deck}")


def run(loops, cells, header, netlist, folder):
    files = {loop.name: (f"{loop.name}_v.dat", f"{loop.name}_i.dat") for loop in loops}
    for name in [*(name for pair in files.values() for name in pair), "powerup.ic", "operating.raw"]:
        (folder / name).unlink(missing_ok=True)
    simulate(folder / "powerup.sp", deck_text(loops, cells, header, netlist, files, stage="powerup"), folder)
    guesses = read_initial_conditions(folder / "powerup.ic")
    simulate(folder / "operating.sp", deck_text(loops, cells, header, netlist, files, guesses, "operating"), folder)
    nodesets = read_operating_point(folder / "operating.raw")
    simulate(folder / "loops.sp", deck_text(loops, cells, header, netlist, files, nodesets), folder)
    return {loop.name: read_loop(loop, folder / files[loop.name][0], folder / files[loop.name][1]) for loop in loops}


def differential(net_p, net_n, instance, pin_p, pin_n):
    return (Side(net_p, ((instance, pin_p),)), Side(net_n, ((instance, pin_n),)))


def stage_loops(number, instance, copies=()):
    """The loops of one stage; copies are the second-stage devices beside XM6 and XM7 whose gates
    sit on the first stage's outputs, (on firstn, on firstp)."""
    stage = (instance,)
    servo = (instance, "XSERVO")
    on_firstn = (("XM6", 1), ("XRZP", 0)) + tuple((copy, 1) for copy in copies[:1])
    on_firstp = (("XM7", 1), ("XRZN", 0)) + tuple((copy, 1) for copy in copies[1:])
    return (
        Loop(f"stage{number}_dm", stage, differential("SUMP", "SUMN", "XAMP", 0, 1),
             amplifier=("OUTP", "OUTN"), amplifier_name=f"stage{number}"),
        Loop(f"stage{number}_cm", (instance, "XAMP"), (Side("firstn", on_firstn), Side("firstp", on_firstp)),
             common=True),
        Loop(f"servo{number}", stage, differential("OUTP", "OUTN", "XSERVO", 0, 1), servo=True),
        Loop(f"int{number}_dm", servo, differential("AP", "AN", "XOTA", 0, 1)),
        Loop(f"int{number}_cm", servo, differential("OP", "ON", "XOTA", 4, 5), common=True),
    )


# Stage loops break at the op-amp's input gates. In common mode they break between the
# first stage and the Miller second stage, because the cmfb loop and the loop through Rf
# both pass there, and the second stage keeps its Miller capacitor closed around it.
# Servo loops break at the servo's inputs, integrator loops at the servo OTA's input
# gates and cmfb sense gates. Stage 1's sink mirrors take their gates from the first stage
# too, so they break with the pull-ups.
LOOPS = stage_loops(1, "XS1", ("XM6C", "XM7C")) + stage_loops(2, "XS2") + stage_loops(3, "XS3")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise LoopError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    cells = read_subckts(text + "\n" + hierarchy_text(text))
    schematic = read_subckts("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    loops = [flattened(cells, schematic, loop) for loop in LOOPS]
    results = run(loops, cells, header, netlist, folder)
    for loop in loops:
        rows, gain = results[loop.name]
        try:
            margin = phase_margin(rows, loop.servo)
        except LoopError as error:
            raise LoopError(f"{loop.name}: {error}") from None
        print(f"{loop.name}_deg = {margin:.2f}")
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
