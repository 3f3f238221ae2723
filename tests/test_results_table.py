"""The results table's reading and its pick of each row's worst figure."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_of_each_kind_in_both_orders(order):
    assert results_table.worst({"max": 25}, list(order)) == 3.0
    assert results_table.worst({"min": 45}, list(order)) == 1.0
    # a window: the figure nearest either end
    assert results_table.worst({"min": 0.0, "max": 3.5}, list(order)) == 3.0
    assert results_table.worst({"min": 0.5, "max": 10.0}, list(order)) == 1.0


def test_table_takes_the_worst_sample_and_each_corner(tmp_path):
    rows = {
        "offset_pos_mismatch": {"name": "offset_pos_mismatch", "figure": "offset.pos_mv", "max": 25, "samples": 30},
        "noise": {"name": "noise", "figure": "noise.vn_nv", "max": 60},
    }
    path = write(tmp_path, "offset_pos_mismatch,tt sample 1,12.5,mV,schematic\n"
                           "offset_pos_mismatch,tt sample 2,3.0,mV,schematic\n"
                           "noise,tt,40.1,nV/rtHz,schematic\nnoise,ff_hot,42.0,nV/rtHz,schematic\n")
    text = results_table.table(rows, results_table.read_values([path]))
    assert "| offset_pos_mismatch | offset.pos_mv (mV), worst of 2 samples |" in text
    assert "| 12.5 |  |  |  |" in text
    assert "| 40.1 |  |  | 42 |" in text


def test_a_row_without_figures_says_so(tmp_path):
    rows = {"model_highpass": {"name": "model_highpass", "figure": "model.hp_error_pct", "max": 15}}
    text = results_table.table(rows, results_table.read_values([write(tmp_path, "")]))
    assert "no figure" in text and "model, fitted" in text


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values([tmp_path / "missing.csv"])
    with pytest.raises(results_table.TableError):
        results_table.read_values([write(tmp_path, "noise,tt,forty,nV/rtHz,schematic\n")])
    other = tmp_path / "other.csv"
    other.write_text("name,value\nnoise,40\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values([other])


@pytest.mark.parametrize("order", [("10m", "-10m"), ("-10m", "10m")])
def test_a_row_swept_with_at_gives_each_corner_its_worst(tmp_path, order):
    rows = {"burst_recovery_offset": {"name": "burst_recovery_offset", "figure": "burst.recover_us", "max": 200,
                                      "stretch": True}}
    figures = {"10m": (82.0, 230.0), "-10m": (26.0, 303.0)}
    text = "".join(f"burst_recovery_offset,{corner} offset={offset},{figures[offset][n]},us,schematic\n"
                   for offset in order for n, corner in enumerate(("tt", "ff_hot")))
    table = results_table.table(rows, results_table.read_values([write(tmp_path, text)]))
    assert "| 82 |  |  | 303 |" in table
    assert "+10 and -10 mV of DC at the source" in table
