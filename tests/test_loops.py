import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loops  # noqa: E402


def sweep(function, start=0.1, stop=1e9, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    rows = []
    for index in range(count + 1):
        frequency = start * 10 ** (index / per_decade)
        rows.append((frequency, function(2j * math.pi * frequency)))
    return rows


def two_pole(gain, first, second):
    return lambda s: gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact_margin(function, low=1.0, high=1e9):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(2j * math.pi * middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(function(2j * math.pi * low)))


@pytest.mark.parametrize("second", [1e5, 1e6, 3e6])
def test_two_pole_margin(second):
    function = two_pole(1000, 100, second)
    assert loops.phase_margin(sweep(function)) == pytest.approx(exact_margin(function), abs=0.3)


def test_margin_tells_30_from_60_degrees():
    wide = loops.phase_margin(sweep(two_pole(1000, 100, 150e3)))
    narrow = loops.phase_margin(sweep(two_pole(1000, 100, 28.9e3)))
    assert wide == pytest.approx(60, abs=1)
    assert narrow == pytest.approx(30, abs=1)


def test_positive_feedback_reads_zero_or_less():
    function = two_pole(-20, 10, 1e4)
    assert loops.phase_margin(sweep(function)) == pytest.approx(-90, abs=2)
    # an open-loop pole in the right half plane: one encirclement, stable, with a margin at unity
    first, second = 2.0, 7.3e5
    unstable_pole = lambda s: -2e5 / (1 - s / (2 * math.pi * first)) / (1 + s / (2 * math.pi * second))
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(unstable_pole(2j * math.pi * middle)) > 1 else (low, middle)
    lag = -180 + math.degrees(math.atan(low / first) - math.atan(low / second))
    assert loops.phase_margin(sweep(unstable_pole)) == pytest.approx(180 + lag, abs=0.5)
    assert 60 < 180 + lag < 70


def test_least_margin_whichever_crossing_is_worse():
    zero, pole = 2 * math.pi * 100, 2 * math.pi * 1e4
    # rising crossing near 1 Hz with 91 deg, falling one near 1 MHz with about 45 deg
    late = lambda s: 100 * (s / zero) / (1 + s / zero) / ((1 + s / pole) * (1 + s / (2 * math.pi * 1e6)))
    # rising crossing near 10 Hz with about 11 deg, falling one near 1 MHz with about 90 deg
    early = lambda s: 100 * (s / zero) ** 2 / (1 + s / zero) ** 2 / (1 + s / pole)
    assert loops.phase_margin(sweep(late)) == pytest.approx(exact_margin(late, low=1e3), abs=0.5)
    expected = 180 - math.degrees(cmath.phase(early(2j * math.pi * 10.05)))
    assert loops.phase_margin(sweep(early)) == pytest.approx(expected, abs=1)
    assert loops.phase_margin(sweep(early)) < 15


def test_no_crossing_fails():
    with pytest.raises(loops.LoopError):
        loops.phase_margin(sweep(lambda s: 0.5 / (1 + s)))


def test_value_at_interpolates():
    rows = sweep(lambda s: 7.0)
    assert loops.value_at(rows, 1.0) == pytest.approx(7.0)
    with pytest.raises(loops.LoopError):
        loops.value_at(rows, 1e10)


@pytest.mark.parametrize("content, message", [
    (None, "no data file"),
    ("1 2 3\n", "fields"),
    ("1 2 x 3 4\n" * 20, "could not convert"),
    ("1 nan 0 1 1\n" * 20, "not finite"),
    ("1 2 3 4 5\n", "rows"),
])
def test_missing_or_garbled_data_fails(tmp_path, content, message):
    path = tmp_path / "loop.dat"
    if content is not None:
        path.write_text(content)
    with pytest.raises(loops.LoopError, match=message):
        loops.read_vectors(path, 2)


def probe_runs(open_gain, forward, source, volts, amps):
    """What the two probe runs read at a break with a known forward impedance and return source."""
    current_v = volts / (forward * (1 + open_gain) + source)
    forward_v = forward * current_v
    forward_i = forward * amps / (1 + forward * (1 + open_gain) / source)
    current_i = -forward_i * (1 + open_gain) / source
    return forward_v, current_v, forward_i, current_i


@pytest.mark.parametrize("open_gain, forward, source, volts, amps", [
    (100, 1e9, 1e3, 1.0, 1.0),
    (100 * cmath.exp(-2j), 2e4 - 3e4j, 5e3 + 1e3j, 1.0, 0.5),
    (-3 + 0.5j, 1e3, 1e5, 0.5, 1.0),
    (0.2j, 50 - 1e3j, 1e6, 1.0, 1.0),
])
def test_loop_gain_recovers_the_return_ratio(open_gain, forward, source, volts, amps):
    runs = probe_runs(open_gain, forward, source, volts, amps)
    expected = open_gain * forward / (forward + source)
    assert loops.loop_gain(*runs, volts) == pytest.approx(expected, rel=1e-9)


def test_loading_is_not_ignored():
    # an equal forward and source impedance halves the loop gain that a bare voltage ratio shows
    runs = probe_runs(50, 1e4, 1e4, 1.0, 1.0)
    assert abs(loops.loop_gain(*runs, 1.0)) == pytest.approx(25, rel=1e-9)


def test_loop_from_files(tmp_path):
    loop = loops.Loop("x", ("XS1",), (loops.Side("A", (("X", 0),)),), amplifier=("P", "N"))
    voltage_rows, current_rows = [], []
    for index in range(12):
        frequency = 10.0 ** index
        forward_v, current_v, forward_i, current_i = probe_runs(20 / (1 + 1j * frequency / 1e3), 1e6, 1e3, 1.0, 1.0)
        voltage_rows.append(f"{frequency} {forward_v.real} {forward_v.imag} {current_v.real} {current_v.imag} 7 0")
        current_rows.append(f"{frequency} {forward_i.real} {forward_i.imag} {current_i.real} {current_i.imag}")
    (tmp_path / "v.dat").write_text("\n".join(voltage_rows) + "\n")
    (tmp_path / "i.dat").write_text("\n".join(current_rows) + "\n")
    rows, gain = loops.read_loop(loop, tmp_path / "v.dat", tmp_path / "i.dat")
    assert rows[0][1] == pytest.approx(20 / (1 + 1e-3j) * 1e6 / (1e6 + 1e3), rel=1e-6)
    assert gain[3][1] == 7
    (tmp_path / "i.dat").write_text("\n".join(current_rows[1:] + current_rows[:1]) + "\n")
    with pytest.raises(loops.LoopError, match="different frequencies"):
        loops.read_loop(loop, tmp_path / "v.dat", tmp_path / "i.dat")


NETLIST = """
.subckt amp INP INN OUTP OUTN VDD VSS
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=1u l=1u
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=1u
+ l=1u
.ends
.subckt stage INP INN OUTP OUTN VDD VSS
RIP INP SUMN 1k
RIN INN SUMP 1k
XA SUMP SUMN OUTP OUTN VDD VSS amp
.ends
.subckt tacit_servo INP INN OUTP OUTN VCM VDD VSS
XS1 INP INN A B VDD VSS stage
XS2 A B OUTP OUTN VDD VSS stage
.ends
"""


def test_break_moves_only_listed_pins():
    cells = loops.read_subckts(NETLIST)
    assert cells["amp"][2].endswith("l=1u")
    loop = loops.Loop("s2", ("XS2",), (loops.Side("SUMP", (("XA", 0),)), loops.Side("SUMN", (("XA", 1),))))
    copies, top, probes = loops.probed_cells(cells, [loop])
    assert top == "tacit_servo__probed"
    assert "XS2 A B OUTP OUTN VDD VSS stage__probed__xs2" in copies["tacit_servo__probed"]
    assert "XS1 INP INN A B VDD VSS stage" in copies["tacit_servo__probed"]
    body = copies["stage__probed__xs2"]
    assert "XA SUMP_fwd SUMN_fwd OUTP OUTN VDD VSS amp" in body
    assert "RIN INN SUMP 1k" in body
    assert f"v{probes['s2'][0]} SUMP_fwd SUMP dc 0 ac 0" in body
    assert f"i{probes['s2'][0]} 0 SUMP_fwd dc 0 ac 0" in body
    assert body[-1] == ".ends"
    assert cells["stage"][3].startswith("XA SUMP SUMN")


def test_breaks_at_several_levels_share_one_copy():
    cells = loops.read_subckts(NETLIST)
    outer = loops.Loop("outer", ("XS1",), (loops.Side("SUMP", (("XA", 0),)),))
    inner = loops.Loop("inner", ("XS1", "XA"), (loops.Side("TAIL", (("XM1", 2),)),))
    copies, top, probes = loops.probed_cells(cells, [outer, inner])
    assert set(copies) == {"tacit_servo__probed", "stage__probed__xs1", "amp__probed__xs1__xa"}
    assert "XA SUMP_fwd SUMN OUTP OUTN VDD VSS amp__probed__xs1__xa" in copies["stage__probed__xs1"]
    assert "XM1 OUTN INP TAIL_fwd VSS sg13_lv_nmos w=1u l=1u" in copies["amp__probed__xs1__xa"]
    assert "XS2 A B OUTP OUTN VDD VSS stage" in copies["tacit_servo__probed"]


def test_common_and_differential_drives():
    sides = (loops.Side("OP", (("X", 0),)), loops.Side("ON", (("X", 1),)))
    cells = loops.read_subckts(NETLIST)
    common = loops.measure_lines(cells, loops.Loop("c", ("XS1",), sides, common=True), ["p0", "p1"], ("c_v.dat", "c_i.dat"))
    assert "acphase=180" not in " ".join(common)
    assert "let forward = ((v(xdut.xs1.op_fwd) + v(xdut.xs1.on_fwd)) / 2)" in common
    assert "let current = ((-i(v.xdut.xs1.vp0)) + (-i(v.xdut.xs1.vp1)))" in common
    differential = loops.measure_lines(cells, loops.Loop("d", ("XS1",), sides), ["p0", "p1"], ("d_v.dat", "d_i.dat"))
    assert "alter v.xdut.xs1.vp1 acphase=180" in differential
    assert "alter i.xdut.xs1.ip1 acphase=180" in differential
    assert "let forward = (v(xdut.xs1.op_fwd) - v(xdut.xs1.on_fwd))" in differential
    assert "wrdata d_i.dat forward current" in differential
    assert differential.index("alter v.xdut.xs1.vp0 acmag=0") < differential.index("alter i.xdut.xs1.ip0 acmag=0.5")


def test_port_nets_take_the_names_above():
    cells = loops.read_subckts(NETLIST)
    assert loops.node(cells, ("XS1",), "OUTP") == "xdut.a"
    assert loops.node(cells, ("XS2",), "OUTN") == "outn"
    assert loops.node(cells, ("XS2", "XA"), "INP") == "xdut.xs2.sump"
    assert loops.node(cells, ("XS2", "XA"), "TAIL") == "xdut.xs2.xa.tail"
    assert loops.node(cells, ("XS1",), "SUMP_fwd") == "xdut.xs1.sump_fwd"


def test_break_on_wrong_net_or_pin_fails():
    cells = loops.read_subckts(NETLIST)
    wrong = loops.Loop("w", ("XS1",), (loops.Side("SUMN", (("XA", 0),)),))
    with pytest.raises(loops.LoopError, match="not SUMN"):
        loops.probed_cells(cells, [wrong])
    missing = loops.Loop("m", ("XS1",), (loops.Side("SUMP", (("XB", 0),)),))
    with pytest.raises(loops.LoopError, match="no instance"):
        loops.probed_cells(cells, [missing])
    deep = loops.Loop("d", ("XS1", "XA"), (loops.Side("TAIL", (("XM1", 9),)),))
    with pytest.raises(loops.LoopError, match="no pin"):
        loops.probed_cells(cells, [deep])
    twice = loops.Loop("t", ("XS1",), (loops.Side("SUMP", (("XA", 0),)),))
    with pytest.raises(loops.LoopError, match="twice"):
        loops.probed_cells(cells, [twice, loops.Loop("u", ("XS1",), (loops.Side("SUMP", (("XA", 0),)),))])


def test_unterminated_subckt_fails():
    with pytest.raises(loops.LoopError):
        loops.read_subckts(".subckt a x\nR1 x 0 1\n")


IDEAL_LOOP = """
.subckt tacit_servo INP INN OUTP OUTN VCM VDD VSS
XL INP VSS loopcell
.ends
.subckt loopcell X VSS
E1 E VSS X VSS -100
RO E X 1k
R2 X VSS 3k
RIN X VSS 10k
CIN X VSS 1n
.ends
"""


def test_probe_in_ngspice_gives_the_return_ratio(tmp_path):
    # open gain 100 x 3k/4k behind 750 ohm, into 10k || 1 nF: the loop gain is known in closed form
    cells = loops.read_subckts(IDEAL_LOOP)
    loop = loops.Loop("t", ("XL",), (loops.Side("X", (("E1", 2), ("RIN", 0), ("CIN", 0))),))
    copies, top, probes = loops.probed_cells(cells, [loop])
    files = ("t_v.dat", "t_i.dat")
    deck = "\n".join([
        "ideal loop", IDEAL_LOOP, *("\n".join(body) for body in copies.values()),
        f"XDUT inp inn outp outn vcm vdd 0 {top}", ".control", "set wr_singlescale",
        "op", *loops.measure_lines(cells, loop, probes["t"], files), "quit 0", ".endc", ".end"])
    (tmp_path / "t.sp").write_text(deck)
    import subprocess
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60, check=True)
    rows, _ = loops.read_loop(loop, tmp_path / files[0], tmp_path / files[1])
    for frequency, value in rows[::40]:
        forward = 1 / (1 / 10e3 + 2j * math.pi * frequency * 1e-9)
        assert value == pytest.approx(75 * forward / (forward + 750), rel=1e-4)


def test_return_side_break_keeps_the_port_forward():
    cells = loops.read_subckts(NETLIST)
    loop = loops.Loop("o", ("XS1", "XA"), (loops.Side("OUTP", (("XM2", 0),), returns=True),))
    copies, _, probes = loops.probed_cells(cells, [loop])
    body = copies["amp__probed__xs1__xa"]
    assert "XM2 OUTP_ret INN TAIL VSS sg13_lv_nmos w=1u l=1u" in body
    assert f"v{probes['o'][0]} OUTP OUTP_ret dc 0 ac 0" in body
    assert f"i{probes['o'][0]} 0 OUTP dc 0 ac 0" in body
    lines = loops.measure_lines(cells, loop, probes["o"], ("o_v.dat", "o_i.dat"))
    assert "let forward = v(xdut.a)" in lines


RAW = """Title: t
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdut.xs1.sump)\tvoltage
\t2\tv(n.xdut.xm1.nsg13_lv_nmos#gp)\tvoltage
\t3\ti(vdd)\tcurrent
\t4\tv(outp)\tvoltage
Values:
 0\t1.2
\t0.59
\t0.3
\t-5e-05
\t0.6
"""


def test_operating_point_keeps_plain_nodes(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    assert loops.read_operating_point(tmp_path / "op.raw") == {"vdd": 1.2, "xdut.xs1.sump": 0.59, "outp": 0.6}


@pytest.mark.parametrize("text, message", [
    (None, "no operating point"),
    ("Title: t\n", "not an ascii raw"),
    (RAW.replace("\t0.6\n", ""), "4 values for 5"),
    (RAW.replace("0.59", "nan"), "not finite"),
])
def test_broken_operating_point_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "op.raw").write_text(text)
    with pytest.raises(loops.LoopError, match=message):
        loops.read_operating_point(tmp_path / "op.raw")


POWERUP = """* Intermediate Transient Solution
* Circuit: loop gains of the chain
* Recorded at simulation time: 0.004
.ic v(vdd) = 1.2
.ic v(xdut.xs1.sump) = 0.59
.ic v(vdd#branch) = -5e-05
.ic v(outp) = 0.6
"""


def test_power_up_state_keeps_plain_nodes(tmp_path):
    (tmp_path / "powerup.ic").write_text(POWERUP)
    assert loops.read_initial_conditions(tmp_path / "powerup.ic") == {"vdd": 1.2, "xdut.xs1.sump": 0.59, "outp": 0.6}


@pytest.mark.parametrize("text, message", [
    (None, "no power-up state"),
    ("* only a comment\n", "no node voltage"),
    (POWERUP.replace(".ic v(outp)", ".nodeset v(outp)"), "not an .ic line"),
    (POWERUP.replace("0.59", "nan"), "not finite"),
    (POWERUP.replace("0.59", "0.5.9"), "not a number"),
])
def test_broken_power_up_state_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "powerup.ic").write_text(text)
    with pytest.raises(loops.LoopError, match=message):
        loops.read_initial_conditions(tmp_path / "powerup.ic")


FLAT = Path(__file__).resolve().parent / "cases" / "loops"


def flat_cells(name):
    schematic = loops.read_subckts((FLAT / "schematic.spice").read_text())
    cells = dict(schematic)
    cells.update(loops.read_subckts((FLAT / name).read_text()))
    return cells, schematic


def test_flat_break_reaches_every_finger_and_the_switch():
    cells, schematic = flat_cells("stage1_flat.spice")
    loop = loops.Loop("dm", ("XS1",), loops.differential("SUMP", "SUMN", "XAMP", 0, 1), amplifier=("OUTP", "OUTN"))
    flat = loops.flattened(cells, schematic, loop)
    assert flat.path == ("XS1",)
    assert flat.sides[0].net == "sump" and flat.sides[1].net == "sumn"
    assert sorted(flat.sides[0].pins) == [("X0", 1), ("X1", 1), ("X7", 0)]
    assert sorted(flat.sides[1].pins) == [("X2", 1), ("X3", 1)]
    assert flat.amplifier == ("outp", "outn")


def test_flat_break_inside_a_flattened_instance():
    cells, schematic = flat_cells("stage1_flat.spice")
    loop = loops.Loop("cm", ("XS1", "XAMP"), (loops.Side("firstn", (("XM6", 1), ("XRZP", 0))),))
    flat = loops.flattened(cells, schematic, loop)
    assert flat.path == ("XS1",)
    assert flat.sides[0].net == "xamp_firstn"
    assert sorted(flat.sides[0].pins) == [("X4", 1), ("X5", 0)]


def test_flat_break_follows_a_swapped_drain():
    cells, schematic = flat_cells("stage1_flat.spice")
    loop = loops.Loop("drain", ("XS1", "XAMP"), (loops.Side("firstn", (("XM1", 0),)),))
    flat = loops.flattened(cells, schematic, loop)
    assert sorted(flat.sides[0].pins) == [("X0", 0), ("X1", 2)]
    body, _ = loops.with_break(cells["stage1"], flat)
    line = next(line for line in body if line.startswith("X1 "))
    assert line.split()[1:4] == ["xamp_tail", "sump", "xamp_firstn_fwd"]


def test_flat_break_with_a_device_missing_fails():
    cells, schematic = flat_cells("stage1_flat_short.spice")
    loop = loops.Loop("cm", ("XS1", "XAMP"), (loops.Side("firstn", (("XM6", 1), ("XRZP", 0))),))
    with pytest.raises(loops.LoopError, match="no device"):
        loops.flattened(cells, schematic, loop)


def test_schematic_loop_is_left_as_it_is():
    schematic = loops.read_subckts((FLAT / "schematic.spice").read_text())
    loop = loops.Loop("cm", ("XS1", "XAMP"), (loops.Side("firstn", (("XM6", 1), ("XRZP", 0))),))
    assert loops.flattened(schematic, schematic, loop) is loop
