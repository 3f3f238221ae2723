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


def test_positive_feedback_reads_zero():
    function = two_pole(-20, 10, 1e4)
    assert loops.phase_margin(sweep(function)) == 0.0
    servo = lambda s: -20 / (1 + s / (2 * math.pi * 50))
    assert loops.phase_margin(sweep(servo), servo=True) == 0.0
    assert loops.phase_margin(sweep(lambda s: -servo(s)), servo=True) > 80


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
    ("1 2\n", "fields"),
    ("1 2 x\n" * 20, "could not convert"),
    ("1 nan 0\n" * 20, "not finite"),
    ("1 2 3\n", "rows"),
])
def test_missing_or_garbled_data_fails(tmp_path, content, message):
    path = tmp_path / "loop.dat"
    if content is not None:
        path.write_text(content)
    with pytest.raises(loops.LoopError, match=message):
        loops.read_response(path)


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
    assert f"{probes['s2'][0]} SUMP SUMP_fwd dc 0 ac 0" in body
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
    common = loops.measure_lines(cells, loops.Loop("c", ("XS1",), sides, common=True), ["p0", "p1"], "c.dat", "c_gain.dat")
    assert "acphase=180" not in " ".join(common)
    assert "let loop = -(v(xdut.xs1.op) + v(xdut.xs1.on)) / (v(xdut.xs1.op_fwd) + v(xdut.xs1.on_fwd))" in common
    differential = loops.measure_lines(cells, loops.Loop("d", ("XS1",), sides), ["p0", "p1"], "d.dat", "d_gain.dat")
    assert "alter v.xdut.xs1.p1 acphase=180" in differential
    assert "let loop = -(v(xdut.xs1.op) - v(xdut.xs1.on)) / (v(xdut.xs1.op_fwd) - v(xdut.xs1.on_fwd))" in differential
    assert differential[-2] == "alter v.xdut.xs1.p1 acmag=0"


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
