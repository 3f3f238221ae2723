import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
ROWS = [
    crossings.Row("gain", "ac.gain_db", 58.5, 61.5),
    crossings.Row("highpass", "ac.f_low_khz", None, 5),
    crossings.Row("bias_current", "startup.iref_ua", 0.2, None),
    crossings.Row("wake", "wake.settle_ms", None, 2),
    crossings.Row("pm_stage1", "loops.stage1_dm_deg", 45, None),
]


def verdicts(benches=("ac", "wake", "startup")):
    figures = crossings.read_printed((CASES / "printed.txt").read_text())
    common = crossings.wake_common_mode((CASES / "wake_run.log").read_text())
    return {name: (values, verdict) for name, _, _, values, verdict in crossings.judge_corner(ROWS, figures, benches, common)}


def test_printed_figures_are_read_with_both_ends_of_a_range():
    figures = crossings.read_printed((CASES / "printed.txt").read_text())
    assert figures["ac.gain_db"] == [59.849, 61.7]
    assert figures["ac.f_low_khz"] == [3.3329]
    assert "row.gain" not in figures


def test_rows_are_judged_by_their_worst_value_against_either_bound():
    result = verdicts()
    assert result["gain"][1] == "missed"  # 61.7 over the 61.5 maximum
    assert result["highpass"][1] == "met"
    assert result["bias_current"][1] == "missed"  # 0.15 under the 0.2 minimum
    assert result["wake"][1] == "met"


def test_common_mode_is_the_worst_stage_in_millivolts():
    assert crossings.wake_common_mode((CASES / "wake_run.log").read_text()) == pytest.approx(17.1)
    assert verdicts()["common_mode"] == ([pytest.approx(17.1)], "missed")


def test_a_bench_that_printed_nothing_has_no_figure():
    assert verdicts(("ac", "wake", "startup", "loops"))["pm_stage1"] == ([], "no figure")
    assert "pm_stage1" not in verdicts()


def test_garbled_value_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.read_printed("ac tt: gain_db=abc\n")


def test_missing_state_line_gives_no_common_mode():
    assert crossings.wake_common_mode("settle_ms = 4\n") is None


def test_locked_rows_are_read():
    rows = {row.name: row for row in crossings.read_rows(crossings.ROW_FILES)}
    assert rows["gain"].low == 58.5 and rows["gain"].high == 61.5
    assert "echo_tt" not in rows and "offset_pos_mismatch" not in rows and "thd" not in rows
