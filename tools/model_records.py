#!/usr/bin/env python3
"""Records too long for CI, run on the behavioural model with the parameters that the model bench fitted
at one corner: recovery against burst amplitude, THD against output amplitude, the harmonics of a long
echo, and the 20 ms ping train's waveform."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

BURSTS_V = (0.01, 0.03, 0.1, 0.3, 1.0)
TONES_MV = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0)
LONG_ECHO_S = 20e-3


class RecordError(RuntimeError):
    pass


def read_card(path):
    """The three stages' parameters from a .model card of receive_chain, as the model bench writes it."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no {path}")
    values = dict(re.findall(r"(\w+)=(\S+)", path.read_text()))
    stages = []
    for index in (1, 2, 3):
        stage = {}
        for key in model.KEYS:
            text = values.get(f"{key}{index}")
            if text is None:
                raise RecordError(f"{path}: no {key}{index}")
            try:
                stage[key] = float(text)
            except ValueError:
                raise RecordError(f"{path}: {key}{index} is {text!r}") from None
        stages.append(stage)
    return stages


def read_supply(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no {path}")
    match = re.search(r"\.param vdd=(\S+)", path.read_text())
    if not match:
        raise RecordError(f"{path} gives no supply")
    return float(match.group(1))


def run_burst(folder, osdi, stages, supply, amplitude):
    model.simulate(folder, "record_burst", model.model_deck(
        "model record: burst", osdi, stages,
        [f".param vdd={supply}", f"VBURST a mid dc 0 sin(0 {amplitude} 40k 0.1m)",
         f"VSTOP mid b dc 0 sin(0 {-amplitude} 40k 0.6m)"],
        ["save outp outn", "tran 0.1u 1.6m 0 0.25u", "let v3 = v(outp) - v(outn)", "wrdata record_burst.dat v3",
         "quit 0"]))
    rows = model.read_columns(folder / "record_burst.dat", 1)
    return rows, model.recovery([row[0] for row in rows], [row[1][0] for row in rows], 0.6e-3)


def run_ping(folder, osdi, stages, supply):
    end = (model.PING_COUNT - 1) * model.PING_PERIOD + model.ECHO_DELAY + model.ECHO_LENGTH
    model.simulate(folder, "record_ping", model.model_deck(
        "model record: ping train", osdi, stages, [f".param vdd={supply}", *model.ping_sources()],
        ["save outp outn", f"tran 1u {end:.6g} 0 0.25u", "let v3 = v(outp) - v(outn)", "wrdata record_ping.dat v3",
         "quit 0"]))
    return model.read_columns(folder / "record_ping.dat", 1)


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/tacit_servo/spec/model",
                        help="the model bench's run folder, holding one folder a corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/records")
    args = parser.parse_args(argv)
    folder = Path(args.out) / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    osdi = ROOT / "build" / "tacit_servo.osdi"
    if not osdi.is_file():
        raise RecordError("build/tacit_servo.osdi is missing: run make model")
    card = Path(args.run) / args.corner / "parameters.inc"
    stages = read_card(card)
    supply = read_supply(Path(args.run) / args.corner / "header.spice")
    lines = [f"Model records at {args.corner} (behavioural model, parameters from {card})", ""]

    lines += ["| Burst at the source (V) | Recovery to 50 mV (us) |", "|---|---|"]
    recoveries = []
    for amplitude in BURSTS_V:
        rows, recover = run_burst(folder, osdi, stages, supply, amplitude)
        recoveries.append((amplitude, recover * 1e6))
        lines.append(f"| {amplitude:g} | {recover * 1e6:.1f} |")
        if amplitude == model.BURST_V:
            write_csv(folder / "burst.csv", ("time_s", "output_v"), [(t, v[0]) for t, v in rows])
    write_csv(folder / "recovery.csv", ("burst_v", "recover_us"), recoveries)

    lines += ["", "| Tone at the source (mV) | Output (Vpp) | THD (dB) |", "|---|---|---|"]
    tones = []
    for millivolts in TONES_MV:
        amplitudes = model.model_tone(folder, osdi, stages, supply, amplitude=millivolts * 1e-3)
        tones.append((millivolts, 2 * amplitudes[1], model.thd_db(amplitudes)))
        lines.append(f"| {millivolts:g} | {2 * amplitudes[1]:.3f} | {model.thd_db(amplitudes):.1f} |")
    write_csv(folder / "thd.csv", ("tone_mv", "output_vpp", "thd_db"), tones)

    amplitudes = model.model_tone(folder, osdi, stages, supply, amplitude=model.ECHO_V, stop=LONG_ECHO_S,
                                  cycles=400)
    lines += ["", "| Long echo, 0.3 mV for 20 ms | Amplitude (V) | Against the fundamental (dB) |", "|---|---|---|"]
    spectrum = []
    for order in (1, *model.HARMONICS):
        relative = 20 * math.log10(amplitudes[order] / amplitudes[1]) if amplitudes[order] > 0 else -300.0
        spectrum.append((order * model.SIGNAL_HZ / 1e3, amplitudes[order], relative))
        lines.append(f"| {order * 40} kHz | {amplitudes[order]:.3g} | {relative:.1f} |")
    write_csv(folder / "echo_harmonics.csv", ("frequency_khz", "amplitude_v", "relative_db"), spectrum)

    rows = run_ping(folder, osdi, stages, supply)
    write_csv(folder / "ping_train.csv", ("time_s", "output_v"), [(t, v[0]) for t, v in rows])
    lines += ["", f"Ping train: {len(rows)} points in ping_train.csv"]
    (folder / "records.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, model.ModelError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
