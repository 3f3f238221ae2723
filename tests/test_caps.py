import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import caps  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "caps"


def schematic_netlist():
    """The listed cells as the schematic netlist gives them: everything but the levels above."""
    return "\n".join((CASES / "cells" / f"{name}.spice").read_text() for name in ("bias", "opamp", "servo"))


def found(netlist):
    cells, schematic = caps.netlist_cells(netlist, CASES / "cells")
    return [("/".join(capacitor.path), capacitor.nets) for capacitor in caps.chain_capacitors(cells, schematic)]


def test_schematic_chain_gives_every_servo_capacitor_and_no_other():
    names = [path for path, _ in found(schematic_netlist())]
    assert len(names) == 9
    for stage in ("XS1", "XS2", "XS3"):
        assert f"{stage}/XSERVO/XNET/XCSP" in names
        assert f"{stage}/XSERVO/XNET/XCSN" in names
        assert f"{stage}/XSERVO/XOTA/XCC" in names
    assert not any("XAMP" in name or "XBIAS" in name for name in names)


def test_probe_names_follow_the_instance_path():
    cells, schematic = caps.netlist_cells(schematic_netlist(), CASES / "cells")
    probes = {capacitor.probe for capacitor in caps.chain_capacitors(cells, schematic)}
    assert "@c.xdut.xs1.xservo.xnet.xcsp.c1[capacitance]" in probes
    assert "@c.xdut.xs3.xservo.xota.xcc.c1[capacitance]" in probes


def test_flat_stage_takes_its_servo_capacitors_by_their_nets():
    netlist = schematic_netlist() + "\n" + (CASES / "stage1_extracted.spice").read_text()
    rows = found(netlist)
    stage1 = sorted(path for path, _ in rows if path.startswith("XS1/"))
    assert stage1 == ["XS1/X3", "XS1/X4", "XS1/X5"]
    assert len(rows) == 9


def test_flat_stage_with_a_capacitor_missing_fails():
    netlist = schematic_netlist() + "\n" + (CASES / "stage1_extracted_short.spice").read_text()
    with pytest.raises(caps.CapsError, match="fewer than the 3"):
        found(netlist)


def test_chain_without_its_servo_cell_fails():
    with pytest.raises(caps.CapsError):
        caps.netlist_cells("", CASES / "missing")


def test_values_are_read_in_order():
    text = "cap 1 = 1.5\nnoise\ncap 0 = 4.0\n"
    assert caps.read_values(text, 2) == [4.0, 1.5]


@pytest.mark.parametrize("text", ["cap 0 = 4.0\n", "cap 0 = 4.0\ncap 1 = abc\n", "cap 0 = 4.0\ncap 1 = 0\n", ""])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(caps.CapsError):
        caps.read_values(text, 2)
