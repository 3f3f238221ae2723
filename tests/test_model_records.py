"""The model records' reading of the fitted parameters and the supply."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_records  # noqa: E402


def test_card_as_the_bench_writes_it(tmp_path):
    stages = [{key: float(index + 1) for key in model.KEYS} for index in range(3)]
    stages[2]["tau"] = 4e-05
    card = tmp_path / "parameters.inc"
    card.write_text(model.model_card(stages) + "\n")
    assert model_records.read_card(card) == stages
    card.write_text(card.read_text().replace("tau3=4e-05", "tau3=slow"))
    with pytest.raises(model_records.RecordError):
        model_records.read_card(card)
    card.write_text(".model chain receive_chain g1=10\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_card(card)
    with pytest.raises(model_records.RecordError):
        model_records.read_card(tmp_path / "missing.inc")


def test_supply_from_the_run_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n.temp 27\n")
    assert model_records.read_supply(header) == 1.2
    header.write_text(".temp 27\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_supply(header)
