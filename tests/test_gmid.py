import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import gmid  # noqa: E402

UT = 0.02585


def weak_inversion(n, points=20):
    rows = []
    for step in range(points):
        vgs = 0.05 + 0.01 * step
        ids = 1e-9 * math.exp(vgs / (n * UT))
        gm = ids / (n * UT)
        rows.append((vgs, ids, gm, gm / 50, gm / (2 * math.pi * 1e9)))
    return rows


def square_law(k, vt, points=20):
    rows = []
    for step in range(points):
        vov = 0.1 + 0.02 * step
        ids = k * vov ** 2
        gm = 2 * k * vov
        rows.append((vt + vov, ids, gm, ids / 10, 1e-13))
    return rows


def test_weak_inversion_gm_id():
    rows = gmid.table_rows(1.0, 10.0, weak_inversion(1.3))
    for row in rows:
        assert row["gm_id"] == pytest.approx(1 / (1.3 * UT), rel=1e-9)
        assert row["gm_gds"] == pytest.approx(50, rel=1e-9)
        assert row["ft_hz"] == pytest.approx(1e9, rel=1e-9)


def test_square_law_gm_id_and_density():
    rows = gmid.table_rows(0.5, 4.0, square_law(2e-4, 0.35))
    for row in rows:
        vov = row["vgs"] - 0.35
        assert row["gm_id"] == pytest.approx(2 / vov, rel=1e-9)
        assert row["id_per_um"] == pytest.approx(2e-4 * vov ** 2 / 4.0, rel=1e-9)
        assert row["gm_gds"] == pytest.approx(10 * 2 / vov, rel=1e-9)


def test_pmos_sweep_scale_is_made_positive():
    signed = [(-vgs, ids, gm, gds, cgg) for vgs, ids, gm, gds, cgg in weak_inversion(1.4)]
    rows = gmid.table_rows(2.0, 10.0, signed)
    assert all(row["vgs"] > 0 for row in rows)
    assert rows[0]["vgs"] < rows[-1]["vgs"]


def test_swapped_current_sign_is_refused():
    swapped = [(vgs, -ids, gm, gds, cgg) for vgs, ids, gm, gds, cgg in weak_inversion(1.3)]
    with pytest.raises(gmid.SweepError):
        gmid.table_rows(1.0, 10.0, swapped)


def test_lookup_interpolates_in_either_order():
    rows = gmid.table_rows(0.5, 1.0, square_law(1e-4, 0.3))
    for ordered in (rows, list(reversed(rows))):
        hit = gmid.lookup(ordered, 0.5, 10.0)
        assert hit["vgs"] == pytest.approx(0.5, abs=2e-3)
        hit = gmid.lookup(ordered, 0.5, 5.0)
        assert hit["vgs"] == pytest.approx(0.7, abs=5e-3)


def test_lookup_outside_range_or_length_fails():
    rows = gmid.table_rows(0.5, 1.0, square_law(1e-4, 0.3))
    with pytest.raises(gmid.SweepError):
        gmid.lookup(rows, 0.5, 40.0)
    with pytest.raises(gmid.SweepError):
        gmid.lookup(rows, 2.0, 10.0)


def test_pmos_deck_sweeps_negative():
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    text = gmid.deck_text("sg13_lv_pmos", corner, 1.0, "out.dat", Path("/kit"))
    assert "vd d 0 -0.4" in text
    assert "dc vg 0 -1.2 -0.01" in text
    assert "mos_tt" in text


@pytest.mark.parametrize("content, message", [
    (None, "no data file"),
    ("0 1e-6 1e-5 1e-7\n", "fields"),
    ("0 1e-6 1e-5 1e-7 abc\n" * 4, "could not convert"),
    ("0 1e-6 1e-5 1e-7 nan\n" * 4, "not finite"),
    ("0 1e-6 1e-5 1e-7 1e-14\n", "rows"),
])
def test_missing_or_garbled_output_fails(tmp_path, content, message):
    path = tmp_path / "sweep.dat"
    if content is not None:
        path.write_text(content)
    with pytest.raises(gmid.SweepError, match=message):
        gmid.parse_wrdata(path, 5)


def test_table_round_trip(tmp_path):
    rows = gmid.table_rows(1.0, 10.0, weak_inversion(1.3))
    gmid.write_table(tmp_path / "t.csv", rows)
    again = gmid.read_table(tmp_path / "t.csv")
    assert len(again) == len(rows)
    assert again[3]["gm_id"] == pytest.approx(rows[3]["gm_id"], rel=1e-5)


def test_kit_sweep_gives_weak_inversion_slope(tmp_path):
    models = gmid.kit_models()
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    rows = gmid.sweep("sg13_lv_nmos", corner, 1.0, tmp_path, models)
    peak = max(row["gm_id"] for row in rows)
    assert 20 < peak < 1 / UT


def test_broken_model_fails(tmp_path):
    models = tmp_path / "kit"
    (models / "models").mkdir(parents=True)
    (models / ".spiceinit").write_text("")
    (models / "models" / "cornerMOSlv.lib").write_text("* empty\n")
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    with pytest.raises(gmid.SweepError):
        gmid.sweep("sg13_lv_nmos", corner, 1.0, tmp_path / "run", models)
