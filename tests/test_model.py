"""The Verilog-A model against its own equations: each test deck's figures from ngspice and from Python."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_reference as reference  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "models" / "tacit_servo.va"
CASES = ROOT / "tests" / "cases" / "model"
DECKS = ("ac", "noise", "offset", "burst", "ping", "blocks")


def build(folder, text):
    """A folder with the model compiled from text, the test decks and the transducer."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tacit_servo.va").write_text(text)
    result = subprocess.run(["openvaf", "tacit_servo.va", "-o", "tacit_servo.osdi"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    for path in CASES.iterdir():
        shutil.copy(path, folder)
    shutil.copy(ROOT / "benches" / "transducer.spice", folder)
    return folder


def run(folder, deck):
    """The figures a deck prints; an error, a failed measure or a missing run fails."""
    result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    text = result.stdout + result.stderr
    problems = [line for line in text.splitlines() if re.search(r"error|failed|abort", line, re.I)]
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+) = (\S+)\s*$", result.stdout):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return result.returncode, problems, values


def misses(folder, deck, figures):
    """The figures of one deck that are missing or off their expected value."""
    code, problems, values = run(folder, deck)
    found = [f"ngspice returned {code}"] if code else []
    found += problems
    for name, (expected, tolerance) in figures[deck].items():
        limit = abs(expected) * float(tolerance.rstrip("%")) / 100 if isinstance(tolerance, str) else tolerance
        if name not in values:
            found.append(f"{name} missing")
            continue
        difference = values[name] - expected
        if name.startswith("phase"):
            difference = (difference + 180) % 360 - 180
        if abs(difference) > limit:
            found.append(f"{name} = {values[name]:.6g}, expected {expected:.6g} +/- {limit:.3g}")
    return found


@pytest.fixture(scope="module")
def expected():
    return reference.expected_figures(reference.Chain(reference.read_parameters(CASES / "chain.inc")))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"), SOURCE.read_text())


@pytest.mark.parametrize("deck", DECKS)
def test_deck_meets_the_equations(model, expected, deck):
    assert misses(model, deck, expected) == []


@pytest.mark.parametrize("label", sorted(reference.MUTANTS))
def test_broken_copy_is_caught(tmp_path, expected, label):
    old, new = reference.MUTANTS[label]
    text = SOURCE.read_text()
    assert old in text
    folder = build(tmp_path, text.replace(old, new))
    assert any(misses(folder, deck, expected) for deck in DECKS)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "chain.inc"
    path.write_text((CASES / "chain.inc").read_text().replace("g2=8", "g2=eight"))
    with pytest.raises(ValueError):
        reference.read_parameters(path)
    path.write_text((CASES / "chain.inc").read_text().replace("tau3=40u", ""))
    with pytest.raises(ValueError):
        reference.read_parameters(path)
