"""The datasheet's summaries, its single-loop arithmetic and its build from a small run with known figures."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

WINDOW = {"name": "gain", "min": 58.5, "max": 61.5}
SAMPLES = {"name": "offset_pos_mismatch", "max": 25, "samples": 30}


def corners(values):
    return [(corner, value, "dB") for corner, value in zip(datasheet.CORNERS, values)]


@pytest.mark.parametrize("values", [(60.0, 59.2, 60.9, 59.8), (59.8, 60.9, 59.2, 60.0)])
def test_least_typical_greatest_in_either_order(values):
    least, typical, greatest, count = datasheet.summary(WINDOW, corners(values))
    assert (least, greatest, count) == (59.2, 60.9, 4)
    assert typical == values[0]


def test_samples_give_their_median():
    found = [(f"tt sample {n}", value, "mV") for n, value in enumerate((3.0, 12.5, 0.2, 7.0, 5.0), 1)]
    found.append(("tt", 99.0, "mV"))
    assert datasheet.summary(SAMPLES, found) == (0.2, 5.0, 12.5, 5)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.summary(SAMPLES, [("tt", 1.0, "mV")])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.summary(WINDOW, [("tt sample 1", 1.0, "dB")])


@pytest.mark.parametrize("order", [("10m", "-10m"), ("-10m", "10m")])
def test_a_row_swept_with_at_takes_each_corners_worst(order):
    spec = {"name": "burst_recovery_offset", "max": 200}
    figures = {"10m": (82.0, 156.0, 121.0, 230.0), "-10m": (26.0, 303.0, 57.0, 55.0)}
    found = [(f"{corner} offset={offset}", figures[offset][n], "us")
             for offset in order for n, corner in enumerate(datasheet.CORNERS)]
    assert datasheet.summary(spec, found) == (82.0, 82.0, 303.0, 4)
    assert not datasheet.met(spec, found)
    assert datasheet.met(spec, [(where, value / 2, unit) for where, value, unit in found])


def test_the_burst_feature_follows_both_burst_rows():
    rows = {"burst_recovery": {"name": "burst_recovery", "max": 200},
            "burst_recovery_offset": {"name": "burst_recovery_offset", "max": 200}}
    plain = [("tt", 42.0, "us"), ("ff_hot", 180.0, "us")]
    swept = [("tt offset=10m", 82.0, "us"), ("ff_hot offset=10m", 230.0, "us")]
    both = datasheet.burst_feature(rows, {"burst_recovery": plain, "burst_recovery_offset": swept[:1]})
    assert "also with +/-10 mV" in both
    only = datasheet.burst_feature(rows, {"burst_recovery": plain, "burst_recovery_offset": swept})
    assert "no DC" in only and "not at every corner" in only
    assert datasheet.burst_feature(rows, {"burst_recovery": [("tt", 250.0, "us")]}) == ""


def test_met_at_every_corner_or_sample():
    assert datasheet.met(WINDOW, corners((60.0, 59.2, 60.9, 59.8)))
    assert not datasheet.met(WINDOW, corners((60.0, 59.2, 61.6, 59.8)))
    assert not datasheet.met(WINDOW, corners((58.4, 59.2, 60.0, 59.8)))
    found = [(f"tt sample {n}", value, "mV") for n, value in enumerate((3.0, 12.5), 1)]
    assert datasheet.met(SAMPLES, found + [("tt", 30.0, "mV")])
    assert not datasheet.met(SAMPLES, found + [("tt sample 3", 25.5, "mV")])
    assert not datasheet.met(SAMPLES, [("tt", 1.0, "mV")])


def test_single_loop_capacitance():
    tau_ms, per_side = datasheet.single_loop(60.0, 0.05, 1.0, 10.0)
    assert tau_ms == pytest.approx(50 / (2 * math.pi * 1e3) * 1e3, rel=1e-9)
    assert per_side == pytest.approx(795.775, rel=1e-5)
    assert datasheet.single_loop(66.0206, 0.05, 1.0, 10.0)[1] == pytest.approx(2 * per_side, rel=1e-4)
    assert datasheet.single_loop(60.0, 0.05, 2.0, 10.0)[1] == pytest.approx(per_side / 2, rel=1e-9)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.single_loop(60.0, 0.05, 0.0, 10.0)


def test_tags_follow_the_netlist():
    assert datasheet.tag({"figure": "model.ping_gain_db"}) == "model"
    assert datasheet.tag({"figure": "ac.gain_db"}) == "extracted"
    assert datasheet.tag({"figure": "stage1_ac.gain_db"}) == "extracted"
    assert datasheet.tag({"figure": "startup.iref_ua"}) == "schematic"


def test_logs_and_data_that_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 59.9\nf_low_khz = nan\nnote = text\n")
    figures = datasheet.printed_figures(log)
    assert figures["gain_db"] == 59.9 and math.isnan(figures["f_low_khz"]) and "note" not in figures
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "ac" / "tt" / "run.log").write_text(log.read_text())
    assert datasheet.figure(tmp_path, "ac", "tt", "gain_db") == 59.9
    for name in ("f_low_khz", "note", "missing"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.figure(tmp_path, "ac", "tt", name)
    data = tmp_path / "wake.dat"
    data.write_text("".join(f"{n * 1e-6} 1.2 {n * 1e-6} 0.01\n" for n in range(20)))
    assert len(datasheet.columns(data, 4)) == 20
    with pytest.raises(datasheet.DatasheetError):
        datasheet.columns(data, 2)
    data.write_text(data.read_text().replace("0.01\n", "x\n", 1))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.columns(data, 4)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.columns(tmp_path / "none.dat", 4)


def small_run(root):
    """A run folder and records with round figures, the layout of what signoff and make records leave."""
    spec = root / "signoff" / "tacit_servo" / "spec"
    (root / "signoff" / "stage1" / "spec").mkdir(parents=True)
    (root / "signoff" / "stage1" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"stage1_gain,{c},20.0,dB,schematic\n" for c in datasheet.CORNERS))
    rows = ["row,where,value,unit,netlist"]
    rows += [f"gain,{c},{60 + n / 10},dB,schematic" for n, c in enumerate(datasheet.CORNERS)]
    rows += [f"offset_pos_mismatch,tt sample {n},{n / 3},mV,schematic" for n in range(1, 31)]
    rows += [f"offset_neg_mismatch,tt sample {n},{n / 4},mV,schematic" for n in range(1, 31)]
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    frequencies = [10 ** (k / 10) for k in range(0, 71)]
    for corner in datasheet.CORNERS:
        for bench in ("model", "noise", "wake", "burst", "ac", "servo_block", "caps"):
            (spec / bench / corner).mkdir(parents=True)
        (spec / "model" / corner / "response.dat").write_text("".join(
            f"{f} 0.9 0 9 0 90 0 {1000 / math.hypot(1, 2e3 / f)} 0\n" for f in frequencies))
        (spec / "model" / corner / "command.log").write_text("transistor_hp_khz = 2.0\nmodel_hp_khz = 2.1\n")
        (spec / "noise" / corner / "noise.dat").write_text("".join(f"{f} {40e-9 * (1 + 1e3 / f)}\n" for f in frequencies))
        (spec / "wake" / corner / "wake.dat").write_text("".join(
            f"{n * 1e-5} 1.2 {n * 1e-5} {0.5 * math.exp(-n / 20)}\n" for n in range(400)))
        (spec / "burst" / corner / "burst.dat").write_text("".join(
            f"{2e-3 + n * 1e-6} {math.sin(n / 4)}\n" for n in range(1600)))
        (spec / "ac" / corner / "run.log").write_text("gain_db = 60\nf_low_khz = 2.5\n")
        (spec / "servo_block" / corner / "run.log").write_text("servo1_rs_mohm = 14\n")
        (spec / "caps" / corner / "command.log").write_text("servo_pf = 26\n")
    records = root / "records" / "tt"
    records.mkdir(parents=True)
    (records / "recovery.csv").write_text("burst_v,recover_us\n0.01,50\n0.03,45\n0.1,42\n0.3,47\n1,60\n")
    (records / "thd.csv").write_text("tone_mv,output_vpp,thd_db\n" + "".join(
        f"{m},{m * 2},{-80 + 40 * m}\n" for m in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0)))
    (records / "echo_harmonics.csv").write_text("frequency_khz,amplitude_v,relative_db\n" + "".join(
        f"{40 * k},{0.3 / k ** 4},{-80 * math.log10(k)}\n" for k in range(1, 7)))
    (records / "ping_train.csv").write_text("time_s,output_v\n" + "".join(
        f"{n * 1e-5},{math.sin(n / 3) * 1e-3}\n" for n in range(2000)))
    return root


def test_build_from_a_small_run(tmp_path):
    root = small_run(tmp_path)
    out = tmp_path / "doc"
    assert datasheet.main(["--run", str(root / "signoff"), "--records", str(root / "records"),
                           "--label", "a test run", "--out", str(out)]) == 0
    text = (out / "datasheet.rst").read_text()
    assert sorted(path.name for path in (out / "datasheet").glob("*.png")) == [
        "gain.png", "noise_offset.png", "ping.png", "transients.png"]
    assert "a test run" in text
    gain = next(line for line in text.splitlines() if line.startswith("gain "))
    assert "60 " in gain and "60.3" in gain and "extracted, 4 corners" in gain and gain.rstrip().endswith("yes")
    mismatch = next(line for line in text.splitlines() if line.startswith("offset_pos_mismatch "))
    assert "0.3333" in mismatch and "10 " in mismatch and "30 samples" in mismatch
    # 1000 times stage 1's Rf / Rinj over its 20 dB, over 2 pi 2.5 kHz and 14 MOhm
    ratio = datasheet.loop_ratio((ROOT / "cells" / "stage1.spice").read_text(), "stage1")
    assert 0.4 < ratio < 0.6
    assert f"{100 * ratio / (2 * math.pi * 2.5e3) / 14e6 * 1e12:.4g} pF a side" in " ".join(text.split())


def test_a_missing_record_fails(tmp_path):
    root = small_run(tmp_path)
    (root / "records" / "tt" / "thd.csv").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main(["--run", str(root / "signoff"), "--records", str(root / "records"),
                        "--label", "a test run", "--out", str(tmp_path / "doc")])
