import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import stage1  # noqa: E402

RESISTOR_PAIRS = [(stage1.PLACE[p], stage1.PLACE[n]) for p, n in [
    ("XRINP", "XRINN"), ("XRFP", "XRFN"), ("XRJP", "XRJN"), ("XAMP/XRSP", "XAMP/XRSN"),
    ("XAMP/XRZP", "XAMP/XRZN"), ("XAMP/XR0", "XAMP/XRC"), ("XAMP/XR3A", "XAMP/XR4A"), ("XAMP/XRLP", "XAMP/XRLN")]]


def letter(name):
    return stage1.PLACE[name].letter


def test_input_pair_shares_its_centroid():
    a, b = letter("XAMP/XM1"), letter("XAMP/XM2")
    assert a != b
    assert stage1.centroid("pair", a) == pytest.approx(stage1.centroid("pair", b))


def test_input_pair_has_dummies_at_both_ends():
    assert stage1.dummies_at_ends("pair")
    fingers = stage1.ARRAYS["pair"][2].split()
    assert fingers[0] == fingers[-1] == "d"


def test_load_pair_shares_its_centroid_along_the_rows():
    a, b = letter("XAMP/XM3A"), letter("XAMP/XM4A")
    for array in ("load_a", "load_b"):
        assert stage1.dummies_at_ends(array)
    left = sum(stage1.centroid(array, a) for array in ("load_a", "load_b"))
    right = sum(stage1.centroid(array, b) for array in ("load_a", "load_b"))
    assert left == pytest.approx(right)


def assert_mirrored(first, second, array):
    assert stage1.PLACE[first].array == stage1.PLACE[second].array == array
    middle = (len(stage1.ARRAYS[array][2].replace(" ", "")) - 1) / 2
    assert stage1.centroid(array, letter(first)) + stage1.centroid(array, letter(second)) == pytest.approx(2 * middle)


def test_servo_pairs_are_symmetric():
    for first, second, array in [("XSERVO/XOTA/XMN1", "XSERVO/XOTA/XMN2", "servo_pair"),
                                 ("XSERVO/XNET/XRP/XMRA", "XSERVO/XNET/XRP/XMRB", "rs_halves_p"),
                                 ("XSERVO/XNET/XRN/XMRA", "XSERVO/XNET/XRN/XMRB", "rs_halves_n"),
                                 ("XSERVO/XOTA/XMK1", "XSERVO/XOTA/XMK2", "clamp")]:
        assert_mirrored(first, second, array)


def test_sink_boost_pairs_are_symmetric_with_dummies():
    for first, second, array in [("XAMP/XM8B", "XAMP/XM9B", "boost"), ("XAMP/XMDP", "XAMP/XMDN", "boost"),
                                 ("XAMP/XMJP", "XAMP/XMJN", "threshold")]:
        assert_mirrored(first, second, array)
        assert stage1.dummies_at_ends(array)


def test_clamp_pair_has_dummies_in_a_well_at_vdd():
    devices = stage1.schematic(ROOT / "cells")
    assert stage1.dummies_at_ends("clamp")
    segments = stage1.place_row(stage1.ARRAYS["clamp"][0], devices)
    wells = [body for body, _, placed in segments if any(name == "clamp" for *_, name in placed)]
    assert wells == ["VDD"]


def test_servo_n_side_is_the_mirror_image_of_the_p_side():
    devices = stage1.schematic(ROOT / "cells")
    for row in ("n_replica", "p_replica"):
        spans = {}
        for _, _, placed in stage1.place_row(row, devices):
            for x, island, _, name in placed:
                right = x + stage1.island_width(len(island[3]), island[2])
                low, high = spans.get(name, (x, right))
                spans[name] = (min(low, x), max(high, right))
        pairs = [(n, p) for n, p in stage1.MIRROR.items() if n in spans]
        assert len(pairs) >= 5, row
        for n, p in pairs:
            assert spans[n][0] + spans[p][1] == pytest.approx(2 * stage1.MIRROR_AXIS), n
            assert spans[n][1] + spans[p][0] == pytest.approx(2 * stage1.MIRROR_AXIS), n


def test_every_servo_n_device_has_a_p_partner_in_its_row():
    for n, p in stage1.MIRROR.items():
        where = stage1.PLACE[n].row if n in stage1.PLACE else stage1.ARRAYS[n][0]
        there = stage1.PLACE[p].row if p in stage1.PLACE else stage1.ARRAYS[p][0]
        assert where == there, n


def test_resistor_arrays_have_dummies_at_both_ends():
    for array, (row, _, _) in stage1.ARRAYS.items():
        if row == "res":
            assert stage1.dummies_at_ends(array), array


def test_resistor_pairs_alternate_in_one_array():
    for p, n in RESISTOR_PAIRS:
        assert p.array == n.array
        assert stage1.alternates(p.array, p.letter, n.letter), f"{p} and {n}"


def test_integrating_capacitors_stand_side_by_side():
    order = [name for _, name, _ in stage1.row_items("caps", {})]
    p, n = order.index("XSERVO/XNET/XCSP"), order.index("XSERVO/XNET/XCSN")
    assert abs(p - n) == 1


# the same checks must catch a broken placement

def test_centroids_apart_are_caught():
    arrays = dict(stage1.ARRAYS, pair=("n_input", 1, "d AAAABBBBAAAABBBB d"))
    assert stage1.centroid("pair", "A", arrays) != pytest.approx(stage1.centroid("pair", "B", arrays))
    arrays = dict(stage1.ARRAYS, pair=("n_input", 1, "d ABBAABBAABBAABBA"))
    assert not stage1.dummies_at_ends("pair", arrays)


def test_resistors_that_do_not_alternate_are_caught():
    arrays = dict(stage1.ARRAYS, gain=("res", 1, "d IH FFGGFGFGFGFGFGFG JKJKJKJKJKJKJKJKJKJKJKJKJKJK d"))
    assert not stage1.alternates("gain", "F", "G", arrays)
    assert stage1.alternates("gain", "J", "K", arrays)


def test_half_the_fingers_is_caught():
    devices = stage1.schematic(ROOT / "cells")
    arrays = dict(stage1.ARRAYS, pair=("n_input", 1, "d ABBAABBA d"))
    with pytest.raises(SystemExit, match="XAMP/XM1 has 4 fingers"):
        stage1.check_placement(devices, arrays=arrays)


def test_a_swapped_or_missing_entry_is_caught():
    devices = stage1.schematic(ROOT / "cells")
    place = dict(stage1.PLACE)
    place["XAMP/XM2"] = stage1.Member("pair", "A")
    with pytest.raises(SystemExit, match="no device owns"):
        stage1.check_placement(devices, place=place)
    place = dict(stage1.PLACE)
    del place["XSERVO/XOTA/XMN2"]
    with pytest.raises(SystemExit, match="XSERVO/XOTA/XMN2 .* has no placement entry"):
        stage1.check_placement(devices, place=place)
