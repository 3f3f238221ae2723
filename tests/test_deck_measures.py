"""The measurements that the benches compute in ngspice's control language, run on signals with known answers."""

import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def block(bench, first, last, count=1):
    """Lines of a bench's control block from the one starting with first to the count-th one starting with last."""
    lines = (BENCHES / bench).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().startswith(first))
    ends = [index for index, line in enumerate(lines[start:], start) if line.strip().startswith(last)]
    return lines[start:ends[count - 1] + 1]


def run(tmp_path, circuit, control):
    deck = "\n".join(["measure check", *circuit, ".control", "set num_threads=1", *control, ".endc", ".end"])
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    assert result.returncode == 0 and "rror" not in result.stdout + result.stderr, result.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("second, third, expected", [
    (2.5e-3, 0.0, -40.0),
    (5e-3, 0.0, 20 * __import__("math").log10(0.02)),
    (0.0, 2.5e-3, -40.0),
    (2.5e-3, 2.5e-3, 10 * __import__("math").log10(2 * 1e-4)),
])
def test_thd_of_known_harmonics(tmp_path, second, third, expected):
    circuit = [
        "VF outp m2 dc 0.6 sin(0 0.25 40k 0)",
        f"V2 m2 m3 dc 0 sin(0 {second} 80k 0)",
        f"V3 m3 0 dc 0 sin(0 {third} 120k 0)",
        "VN outn 0 dc 0.6",
    ]
    control = block("thd.sp", "tran 0.05u", 'echo "thd_db')
    figures = run(tmp_path, circuit, control)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.1)
    assert figures["vpp"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("bench", ["wake.sp", "wake_slow.sp", "burst.sp"])
@pytest.mark.parametrize("start, expected_ms", [(0.3, 1.5 - 0.5 * 0.05 / 0.3), (-0.3, 1.5 - 0.5 * 0.05 / 0.3)])
def test_last_time_outside_50_mv(tmp_path, bench, start, expected_ms):
    # a step of either sign that ramps to zero between 1 and 1.5 ms
    circuit = [f"VP outp 0 pwl(0 {start} 1m {start} 1.5m 0 4m 0)", "VN outn 0 0", "VDD vdd 0 1.2"]
    lines = block(bench, "let vd = v(outp) - v(outn)", "end", 2)
    last = next(line for line in (BENCHES / bench).read_text().splitlines()
                if re.match(r"\s*let (settle_ms|recover_us) = ", line))
    control = ["tran 1u 4m 0 1u", *lines, last.strip(), 'echo "figure = $&' + last.split()[1] + '"']
    figures = run(tmp_path, circuit, control)
    scale = {"wake.sp": 1.0, "wake_slow.sp": 1.0, "burst.sp": 1000.0}[bench]
    offset = {"wake.sp": 0.0, "wake_slow.sp": -1.0, "burst.sp": -2.6}[bench]
    assert figures["figure"] == pytest.approx((expected_ms + offset) * scale, abs=0.005 * scale)


def test_settled_signal_reads_from_the_start(tmp_path):
    circuit = ["VP outp 0 0.01", "VN outn 0 0", "VDD vdd 0 1.2"]
    lines = block("wake.sp", "let vd = v(outp) - v(outn)", "end", 2)
    figures = run(tmp_path, circuit, ["tran 1u 4m 0 1u", *lines, "let settle_ms = time[index] * 1000",
                                      'echo "figure = $&settle_ms"'])
    assert figures["figure"] == 0.0


@pytest.mark.parametrize("offset", [0.0, 0.02, -0.02])
def test_echo_gain_over_the_last_cycles(tmp_path, offset):
    # 0.3 V of differential amplitude over the last five cycles, 0.6 V before them, and an output offset
    circuit = [
        f"BP outp 0 v = 0.6 + {offset / 2} + (time < 2.97m ? 0.3 : 0.15) * sin(2 * pi * 40k * time)",
        f"BN outn 0 v = 0.6 - {offset / 2} - (time < 2.97m ? 0.3 : 0.15) * sin(2 * pi * 40k * time)",
    ]
    control = block("echo.sp", "tran 0.1u", 'echo "gain_db')
    figures = run(tmp_path, circuit, control)
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.02)
