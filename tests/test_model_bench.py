"""The model bench's fitting and reading code, on responses and records with known answers."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

FREQUENCIES = [10 ** (exponent / 20) for exponent in range(-20, 141)]  # 0.1 Hz to 10 MHz, 20 a decade
KNOWN = {"g": 10.0, "fp": 1.2e6, "fin": 1e9, "tau": 60e-6, "a0": 22.0, "k": 0.05}


def synthetic(q):
    return [model.stage_response(2j * math.pi * f, q) for f in FREQUENCIES]


def test_fit_recovers_a_known_stage():
    fitted = model.fit_stage(FREQUENCIES, synthetic(KNOWN), KNOWN["g"] * KNOWN["k"])
    assert fitted["g"] == pytest.approx(KNOWN["g"], rel=0.005)
    assert fitted["fp"] == pytest.approx(KNOWN["fp"], rel=0.02)
    assert fitted["tau"] == pytest.approx(KNOWN["tau"], rel=0.02)
    assert fitted["a0"] == pytest.approx(KNOWN["a0"], rel=0.02)


def test_fit_follows_a_doubled_time_constant():
    slow = dict(KNOWN, tau=2 * KNOWN["tau"])
    fitted = model.fit_stage(FREQUENCIES, synthetic(slow), KNOWN["g"] * KNOWN["k"])
    assert fitted["tau"] == pytest.approx(2 * KNOWN["tau"], rel=0.02)


def crossing(function, target, low, high):
    """Where |function| crosses target between low and high, by bisection in log frequency."""
    rising = abs(function(low)) < target
    for _ in range(100):
        middle = math.sqrt(low * high)
        if (abs(function(middle)) < target) == rising:
            low = middle
        else:
            high = middle
    return low


def test_corners_of_a_band_pass():
    # 3 dB under the value at 40 kHz, where each first-order corner already takes a little
    def band(f):
        return 1 / (1 + 2e3 / (1j * f)) / (1 + 1j * f / 150e3)
    low, high = model.corners(FREQUENCIES, [abs(band(f)) for f in FREQUENCIES])
    target = abs(band(40e3)) / math.sqrt(2)
    assert low == pytest.approx(crossing(band, target, 10, 40e3), rel=0.005)
    assert high == pytest.approx(crossing(band, target, 40e3, 10e6), rel=0.005)
    assert 1.8e3 < low < 2e3 and 150e3 < high < 170e3


def test_corners_fail_without_a_high_pass():
    response = [1 / (1 + 1j * f / 150e3) for f in FREQUENCIES]
    with pytest.raises(model.ModelError):
        model.corners(FREQUENCIES, [abs(value) for value in response])


def test_loop_ratio_from_resistor_lengths():
    text = ".subckt stage INP INN\nXRFP OUTP SUMN VSS rppd w=0.5u l=400u\nXRJP SERVOP SUMN VSS rppd w=0.5u l=1600u\n.ends stage\n"
    assert model.loop_ratio(text, "stage") == pytest.approx(0.25)
    with pytest.raises(model.ModelError):
        model.loop_ratio(text.replace("XRJP", "XRXP"), "stage")
    with pytest.raises(model.ModelError):
        model.loop_ratio(text, "stage1")


def test_recovery_of_a_decaying_step():
    times = [n * 1e-6 for n in range(2001)]
    # 0.3 V falling linearly to zero from 1.0 to 1.5 ms: 50 mV is left at 1.4167 ms
    values = [0.3 if t < 1e-3 else max(0.3 * (1.5e-3 - t) / 0.5e-3, 0.0) for t in times]
    assert model.recovery(times, values, 1e-3) == pytest.approx(0.4167e-3, abs=2e-6)
    negative = [-value for value in values]
    assert model.recovery(times, negative, 1e-3) == pytest.approx(0.4167e-3, abs=2e-6)
    with pytest.raises(model.ModelError):
        model.recovery(times, values, 3e-3)


def test_rising_fit_and_its_ends():
    assert model.fit_rising(lambda x: x * x, 0.25, 0.01, 10) == pytest.approx(0.5, rel=1e-3)
    assert model.fit_rising(lambda x: x, 100, 0.01, 10) == 10
    assert model.fit_rising(lambda x: x, 0.001, 0.01, 10) == 0.01


def test_columns_and_their_faults(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-6 1.5 1e-6 2.5\n")
    assert model.read_columns(path, 2) == [(0.0, [1.0, 2.0]), (1e-6, [1.5, 2.5])]
    path.write_text(" 0.0 1.0 0.0\n")
    with pytest.raises(model.ModelError):
        model.read_columns(path, 2)
    path.write_text(" 0.0 1.0 0.0 x\n")
    with pytest.raises(model.ModelError):
        model.read_columns(path, 2)
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "missing.dat", 2)


def test_nodesets_from_the_power_up_state(tmp_path):
    path = tmp_path / "powerup.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n.ic v(xdut.out1p) = 0.61\n")
    assert model.nodesets(path) == [".nodeset v(vdd) = 1.2", ".nodeset v(xdut.out1p) = 0.61"]
    path.write_text("* nothing\n")
    with pytest.raises(model.ModelError):
        model.nodesets(path)


def test_ping_sources_run_from_a_to_b_and_cancel():
    lines = model.ping_sources()
    assert lines[0].split()[1] == "a" and lines[-1].split()[2] == "b"
    for first, second in zip(lines, lines[1:]):
        assert first.split()[2] == second.split()[1]
    amplitudes = [float(line.split("sin(0 ")[1].split()[0]) for line in lines]
    assert sum(amplitudes) == pytest.approx(0.0, abs=1e-12)
    assert max(amplitudes) == pytest.approx(model.BURST_V) and min(amplitudes) == pytest.approx(-model.BURST_V)


def test_white_and_flicker_of_a_known_density():
    white, flicker = model.white_and_flicker(1e-15 + 4e-12 / 40e3, 1e-15 + 4e-12 / 10e3)
    assert white == pytest.approx(1e-15, rel=1e-6) and flicker == pytest.approx(4e-12, rel=1e-6)
    white, flicker = model.white_and_flicker(2e-15, 1e-15)
    assert flicker == 0 and white == 2e-15
    # steeper than 1/f: all flicker, still 1e-15 at 40 kHz
    white, flicker = model.white_and_flicker(1e-15, 1e-13)
    assert white == 0 and flicker / 40e3 == pytest.approx(1e-15)
    with pytest.raises(model.ModelError):
        model.white_and_flicker(-1e-18, 1e-15)


def sampled(signal, stop, count):
    """A record on uneven times, denser in its second half, as ngspice's time steps are."""
    times = [stop * (index / count) ** 0.8 for index in range(count + 1)]
    return times, [signal(t) for t in times]


def test_harmonics_of_a_known_record():
    def signal(t):
        phase = 2 * math.pi * 40e3 * t
        return 0.02 + 0.5 * math.sin(phase) + 5e-3 * math.sin(3 * phase + 0.4) + 1e-3 * math.cos(2 * phase)
    times, values = sampled(signal, 1e-3, 40000)
    amplitudes = model.harmonics(times, values, 40e3, 10)
    assert amplitudes[1] == pytest.approx(0.5, rel=1e-3)
    assert amplitudes[2] == pytest.approx(1e-3, rel=1e-2)
    assert amplitudes[3] == pytest.approx(5e-3, rel=1e-2)
    assert amplitudes[5] < 1e-5
    expected = 10 * math.log10((1e-3 ** 2 + 5e-3 ** 2) / 0.5 ** 2)
    assert model.thd_db(amplitudes) == pytest.approx(expected, abs=0.05)


def test_harmonics_fail_on_a_short_or_garbled_record():
    times, values = sampled(lambda t: math.sin(2 * math.pi * 40e3 * t), 0.1e-3, 1000)
    with pytest.raises(model.ModelError):
        model.harmonics(times, values, 40e3, 10)
    times, values = sampled(lambda t: math.sin(2 * math.pi * 40e3 * t), 1e-3, 4000)
    times[2000], times[2001] = times[2001], times[2000]
    with pytest.raises(model.ModelError):
        model.harmonics(times, values, 40e3, 10)
