import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"


def row_of(corner, count):
    return mismatch.summary_rows([mismatch.read_corner(CASES / corner, corner, count)])[0]


def test_worst_sample_of_each_sign_and_stage():
    row = row_of("a", 3)
    assert (row["pos_mv"], row["pos_mv_sample"]) == (7.25, 2)
    assert (row["neg_mv"], row["neg_mv_sample"]) == (9.5, 1)
    assert row["cm1_mv"] == pytest.approx(12.0) and row["cm1_sample"] == 2
    assert row["cm3_mv"] == pytest.approx(6.1) and row["cm3_sample"] == 3
    assert row["over_limit"] == 0 and row["dead"] == 0 and row["failed_runs"] == 0
    assert mismatch.passes(row, 3)


def test_worst_is_found_whatever_the_order():
    first, second = row_of("a", 3), row_of("b", 2)
    assert first["pos_mv"] == second["pos_mv"] == 7.25
    assert second["pos_mv_sample"] == 2
    assert second["cm3_mv"] == pytest.approx(6.1) and second["cm3_sample"] == 1


def test_dead_garbled_and_missing_samples_are_misses():
    row = row_of("b", 5)
    assert row["samples"] == 3
    assert row["failed_runs"] == 2  # sample 4 garbled, sample 5 has no log
    assert row["over_limit"] == 1 and row["dead"] == 1 and row["common_mode_over"] == 1
    assert row["pos_mv"] == 1080 and row["pos_mv_sample"] == 3
    assert not mismatch.passes(row, 5)


def test_common_modes_under_15_mv_pass():
    row = row_of("b", 2)
    assert row["common_mode_over"] == 0
    assert mismatch.passes(row, 2)
    row = row_of("a", 3)
    assert row["cm1_mv"] < mismatch.COMMON_MODE_MV


def test_read_sample_refuses_a_log_without_its_states(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("pos_mv = 1.0\nneg_mv = 2.0\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_sample(path, 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_sample(tmp_path / "missing.log", 1)


def test_summary_names_the_netlist_and_the_misses(tmp_path):
    corners = [mismatch.read_corner(CASES / "b", "b", 5)]
    rows = mismatch.summary_rows(corners)
    text = mismatch.write_summary(rows, corners, tmp_path, 5, {"b": "extracted"})
    assert "| b | extracted | 3 of 5 |" in text
    assert "2 runs gave no figure" in text and "1 read dead" in text
    assert (tmp_path / "summary.csv").read_text().startswith("corner,samples,failed_runs")


def test_drawn_cells_come_from_the_layout_keys(tmp_path):
    config = tmp_path / "chain.toml"
    config.write_text('[[cell]]\nname = "stage1"\nlayout = "build/gds/stage1.gds"\n\n[[cell]]\nname = "bias"\n')
    assert mismatch.drawn_cells(config) == ["stage1"]
    (tmp_path / "none.toml").write_text('[spice]\noptions = ""\n')
    assert mismatch.drawn_cells(tmp_path / "none.toml") == []
    with pytest.raises(OSError):
        mismatch.drawn_cells(tmp_path / "missing.toml")
