#!/usr/bin/env python3
"""The behavioural model at one corner: its parameters from the transistor chain, its high-pass corner
against the transistors', its noise and offset beside theirs, and a 20 ms ping train."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from loops import LoopError, hierarchy_text, read_vectors  # noqa: E402

TRANSDUCER = ROOT / "benches" / "transducer.spice"
SOURCE_OHM = 1000.0
SHUNT_FARAD = 1e-9
BOLTZMANN = 1.380649e-23
SIGNAL_HZ = 40e3
FLICKER_HZ = 10e3
STAGES = (("cells/stage1.spice", "stage1"), ("cells/stage.spice", "stage"), ("cells/stage.spice", "stage"))
STAGE_NODES = (("inp", "inn"), ("xdut.out1p", "xdut.out1n"), ("xdut.out2p", "xdut.out2n"), ("outp", "outn"))
RECOVERY_BAND = 0.05
# burst of the burst row: 100 mV at the source from 2.1 to 2.6 ms after power-up
BURST_V = 0.1
BURST_START = 2.1e-3
BURST_STOP = 2.6e-3
# ping train: a clipping transmit burst every 4 ms, an echo 1.8 ms after each
PING_PERIOD = 4e-3
PING_COUNT = 5
TRANSMIT_LENGTH = 0.2e-3
ECHO_DELAY = 1.8e-3
ECHO_LENGTH = 0.6e-3
ECHO_V = 0.3e-3
# the thd bench's tone, after the burst has settled: the knee of the clip from its distortion
TONE_V = 0.515e-3
TONE_START = 3.7e-3
TONE_STOP = 4.2e-3
TONE_CYCLES = 10
HARMONICS = range(2, 7)
KEYS = ("g", "fp", "fin", "rin", "clip", "knee", "vos", "white", "kf", "af", "k", "tau", "a0", "ilim", "vlin", "vsos")


class ModelError(RuntimeError):
    pass


# the model's equations

def source_divider(s, rin):
    """Transducer voltage at the chain input per volt at the source, with 2 rin across the input."""
    shunt = 1 / (1 / (2 * rin) + s * SHUNT_FARAD)
    return shunt / (shunt + SOURCE_OHM)


def stage_response(s, q):
    """One stage with its servo: -g over its input pole, closed-loop pole and servo loop."""
    loop = q["g"] * q["k"]
    servo = loop / (s * q["tau"] + loop / q["a0"])
    return -q["g"] / (1 + s / (2 * math.pi * q["fin"])) / (1 + s / (2 * math.pi * q["fp"]) + servo)


# reading responses

def interpolate(frequencies, values, frequency):
    """Value at frequency, linear in log frequency between the two nearest points."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ModelError(f"{frequency:g} Hz is outside the sweep")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            low, high = frequencies[index - 1], frequencies[index]
            share = math.log(frequency / low) / math.log(high / low) if high > low else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ModelError("the sweep is not in rising frequency")


def corners(frequencies, magnitudes):
    """Frequencies where the magnitude is 3 dB under its value at 40 kHz, below and above it."""
    decibels = [20 * math.log10(value) for value in magnitudes]
    target = interpolate(frequencies, decibels, SIGNAL_HZ) - 3
    low = high = None
    for index in range(1, len(frequencies)):
        before, after = decibels[index - 1] - target, decibels[index] - target
        if before * after > 0 or before == after:
            continue
        share = before / (before - after)
        crossing = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
        if crossing <= SIGNAL_HZ and before < 0:
            low = crossing
        if crossing > SIGNAL_HZ and before > 0 and high is None:
            high = crossing
    if low is None or high is None:
        raise ModelError("the response has no 3 dB corner on one side of 40 kHz")
    return low, high


def fit_stage(frequencies, response, loop_ratio):
    """g, fp, tau and a0 of one stage from its transfer function, with g k = loop_ratio (Rf / Rinj)."""
    magnitudes = [abs(value) for value in response]
    if min(magnitudes) <= 0:
        raise ModelError("a stage's response is zero somewhere")
    mid = interpolate(frequencies, magnitudes, SIGNAL_HZ)
    low, high = corners(frequencies, magnitudes)
    floor = magnitudes[0]
    q = {"g": mid, "fp": high, "fin": 1e9, "a0": max(mid / floor - 1, 1.0)}
    q["k"] = loop_ratio / q["g"]
    q["tau"] = loop_ratio * (1 + 1 / q["a0"]) / (2 * math.pi * low)
    for _ in range(20):
        model = [abs(stage_response(2j * math.pi * f, q)) for f in frequencies]
        model_low, model_high = corners(frequencies, model)
        q["g"] *= mid / interpolate(frequencies, model, SIGNAL_HZ)
        q["k"] = loop_ratio / q["g"]
        q["a0"] = max(q["g"] / floor - 1, 1.0) if frequencies[0] < low / 100 else q["a0"]
        q["tau"] *= model_low / low
        q["fp"] *= high / model_high
    return q


def white_and_flicker(at_40k, at_low):
    """White density and flicker coefficient (af = 1) of a density known at 40 kHz and FLICKER_HZ;
    all of it flicker where the two points fall faster than 1/f."""
    if at_40k <= 0:
        raise ModelError("the chain's noise at 40 kHz is below the source's own")
    flicker = max((at_low - at_40k) / (1 / FLICKER_HZ - 1 / SIGNAL_HZ), 0.0)
    if flicker / SIGNAL_HZ > at_40k:
        return 0.0, at_40k * SIGNAL_HZ
    return at_40k - flicker / SIGNAL_HZ, flicker


def loop_ratio(text, cell):
    """Rf / Rinj of a stage, from the lengths of its rppd resistors (same width)."""
    body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
    if not body:
        raise ModelError(f"no subcircuit {cell}")
    lengths = {}
    for name in ("XRFP", "XRJP"):
        match = re.search(rf"(?m)^{name} .* l=([\d.]+)u", body.group(0))
        if not match:
            raise ModelError(f"{cell} has no {name} with a length")
        lengths[name] = float(match.group(1))
    return lengths["XRFP"] / lengths["XRJP"]


def harmonics(times, values, frequency, cycles):
    """Amplitude of the fundamental and of each harmonic over the last whole cycles of a record, from the
    mean of the signal times a cosine and a sine on an even grid of 200 points a cycle."""
    period = 1 / frequency
    start = times[-1] - cycles * period
    if len(times) < 2 or times[0] > start or any(b <= a for a, b in zip(times, times[1:])):
        raise ModelError("the record is too short for the harmonics or its time does not rise")
    count = 200 * cycles
    grid = [start + index * period / 200 for index in range(count)]
    samples = []
    index = 0
    for t in grid:
        while times[index + 1] < t:
            index += 1
        share = (t - times[index]) / (times[index + 1] - times[index])
        samples.append(values[index] + share * (values[index + 1] - values[index]))
    amplitudes = {}
    for order in (1, *HARMONICS):
        phases = [2 * math.pi * order * index / 200 for index in range(count)]
        cosine = sum(v * math.cos(phase) for v, phase in zip(samples, phases)) / count
        sine = sum(v * math.sin(phase) for v, phase in zip(samples, phases)) / count
        amplitudes[order] = 2 * math.hypot(cosine, sine)
    if amplitudes[1] <= 0:
        raise ModelError("the record has no fundamental")
    return amplitudes


def thd_db(amplitudes):
    power = sum(amplitudes[order] ** 2 for order in HARMONICS)
    if power <= 0:
        raise ModelError("the record has no harmonic at all")
    return 10 * math.log10(power / amplitudes[1] ** 2)


def recovery(times, values, start):
    """From start until the last time the signal is 50 mV or more from its final value."""
    if len(times) < 2 or times[-1] <= start:
        raise ModelError("the record ends before the burst does")
    final = values[-1]
    index = len(values) - 1
    while index > 0 and abs(values[index] - final) < RECOVERY_BAND:
        index -= 1
    return max(times[index] - start, 0.0)


def fit_rising(function, target, low, high, steps=24):
    """x in [low, high] where a rising function meets target, by bisection in log x; an end of the
    range where the target lies beyond it."""
    if function(low) >= target:
        return low
    if function(high) <= target:
        return high
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# simulations

def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|failed", output):
        raise ModelError(f"ngspice failed on {deck}")
    return output


def printed(output, name):
    match = re.search(rf"(?m)^{name} = (\S+)\s*$", output)
    if not match:
        raise ModelError(f"no {name} in the output")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise ModelError(f"{name} is not a number")
    return value


def chain_deck(title, header, netlist, lines, control):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        TRANSDUCER.read_text(),
        hierarchy_text(Path(netlist).read_text()),
        *lines,
        "XSRC a b inp inn transducer",
        "XDUT inp inn outp outn vcm vdd 0 tacit_servo",
        "XLOAD outp outn adc_load",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def nodesets(path):
    """.nodeset lines from ngspice's wrnodev file of the power-up's end state."""
    if not path.is_file():
        raise ModelError(f"no power-up state {path}")
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in path.read_text().splitlines() if line.startswith(".ic ")]
    if not lines:
        raise ModelError(f"{path} holds no node voltage")
    return lines


def transistor_runs(folder, header, netlist):
    """Stage responses, noise, offsets and the burst, from the transistor chain at this corner."""
    differential = [f"let v{index} = v({p}) - v({n})" for index, (p, n) in enumerate(STAGE_NODES)]

    # power-up, then Newton from its end state (the offset bench's way)
    simulate(folder, "powerup", chain_deck(
        "power-up of the chain", header, netlist,
        ["VDD vdd 0 pwl(0 0 10u {vdd})", "VS a b dc 0", ".option klu"],
        ["tran 4u 4m 0 4u", "wrnodev powerup.ic", "quit 0"]))
    output = simulate(folder, "small", chain_deck(
        "stage responses, noise and offset of the chain", header, netlist,
        ["VDD vdd 0 {vdd}", "VS a b dc 0 ac 1", *nodesets(folder / "powerup.ic")],
        ["set wr_singlescale", "op", "ac dec 20 0.1 10meg", *differential, "wrdata response.dat v0 v1 v2 v3",
         "noise v(outp, outn) VS lin 3 39k 41k", "setplot noise1", "let density = inoise_spectrum[1]",
         'echo "noise_40k = $&density"',
         "noise v(outp, outn) VS lin 3 9k 11k", "setplot noise3", "let density = inoise_spectrum[1]",
         'echo "noise_10k = $&density"',
         "alter vs dc = 10m", "op", "let out = v(outp) - v(outn)", 'echo "out_pos = $&out"',
         "alter vs dc = -10m", "op", "let out = v(outp) - v(outn)", 'echo "out_neg = $&out"',
         "quit 0"]))
    rows = read_vectors(folder / "response.dat", 4)
    frequencies = [row[0] for row in rows]
    response = [row[1] for row in rows]

    # the burst row's burst, which clips every stage, then the thd bench's tone
    simulate(folder, "burst", chain_deck(
        "clipping burst through the chain, then a tone near full swing", header, netlist,
        ["VDD vdd 0 pwl(0 0 10u {vdd})",
         f"VBURST a mid dc 0 sin(0 {BURST_V} 40k {BURST_START})",
         f"VSTOP mid tone dc 0 sin(0 {-BURST_V} 40k {BURST_STOP})",
         f"VTONE tone b dc 0 sin(0 {TONE_V} 40k {TONE_START})", ".option klu trtol=1"],
        ["save " + " ".join(node for pair in STAGE_NODES[1:] for node in pair),
         f"tran 0.1u {TONE_STOP:.6g} 2m 0.25u", *differential[1:], "wrdata burst.dat v1 v2 v3", "quit 0"]))
    burst = read_columns(folder / "burst.dat", 3)
    return {
        "frequencies": frequencies,
        "response": response,
        "noise_40k": printed(output, "noise_40k"),
        "noise_10k": printed(output, "noise_10k"),
        "out_pos": printed(output, "out_pos"),
        "out_neg": printed(output, "out_neg"),
        "burst": burst,
    }


def read_columns(path, count):
    """(time, [value, ...]) rows of a wrdata file of real vectors on one scale."""
    if not path.is_file():
        raise ModelError(f"no {path}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not re.match(r"[-+\d.]", fields[0]):
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}: unreadable line {line!r}") from None
        if len(numbers) != 2 * count:
            raise ModelError(f"{path}: {len(numbers)} columns for {count} vectors")
        rows.append((numbers[0], numbers[1::2]))
    if not rows:
        raise ModelError(f"{path} holds no data")
    return rows


# fitting

def parameters(runs, ratios, temperature):
    """The model's parameters at this corner from the transistor runs."""
    frequencies = runs["frequencies"]
    points = runs["response"]
    stages = []
    for index in range(3):
        response = [point[index + 1] / point[index] for point in points]
        stages.append(fit_stage(frequencies, response, ratios[index]))

    # stage 1's input resistance from the divider it makes with the source at 1 kHz
    divider = abs(interpolate(frequencies, [point[0] for point in points], 1e3))
    if not 0 < divider < 1:
        raise ModelError("the chain input is not a divider of the source")
    rin = SOURCE_OHM / 2 * divider / (1 - divider)

    # noise: all of it at stage 1's input, white + kf / f through 10 kHz and 40 kHz (at 1 kHz the
    # servos' high pass shapes it)
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * SOURCE_OHM
    at_40k = (runs["noise_40k"] ** 2 - thermal) * abs(source_divider(2j * math.pi * SIGNAL_HZ, rin)) ** 2
    at_10k = (runs["noise_10k"] ** 2 - thermal) * abs(source_divider(2j * math.pi * FLICKER_HZ, rin)) ** 2
    white, flicker = white_and_flicker(at_40k, at_10k)

    # swing of each stage in the burst, and the knee from the tone's distortion
    inside = [row[1] for row in runs["burst"] if BURST_START <= row[0] <= BURST_STOP]
    if not inside:
        raise ModelError("the burst record misses the burst")
    for index, q in enumerate(stages):
        q["clip"] = max(abs(values[index]) for values in inside) / 2
        q["rin"] = rin
        q.update(vos=0.0, white=0.0, kf=0.0, af=1.0, vsos=0.0, ilim=1e-9, vlin=0.05)
    stages[0]["white"] = white
    stages[0]["kf"] = flicker
    tone = [row for row in runs["burst"] if row[0] >= TONE_START]
    amplitudes = harmonics([row[0] for row in tone], [row[1][2] for row in tone], SIGNAL_HZ, TONE_CYCLES)
    for q in stages:
        q["knee"] = 4.0

    # the last servo's offset carries the chain's output offset at zero input
    middle = (runs["out_pos"] + runs["out_neg"]) / 2
    stages[2]["vsos"] = middle * (1 + stages[2]["a0"]) / stages[2]["a0"]
    before = [row for row in runs["burst"] if row[0] <= BURST_STOP + 1e-3]
    target = recovery([row[0] for row in before], [row[1][2] for row in before], BURST_STOP)
    return stages, target, amplitudes


def model_card(stages):
    fields = [f"{key}{index + 1}={q[key]:.6g}" for index, q in enumerate(stages) for key in KEYS]
    return "\n".join([".model chain receive_chain"] + [f"+ {' '.join(fields[i:i + 6])}" for i in range(0, len(fields), 6)])


def model_deck(title, osdi, stages, lines, control):
    return "\n".join([
        title,
        model_card(stages),
        TRANSDUCER.read_text(),
        "VDD vdd 0 {vdd}",
        *lines,
        "XSRC a b inp inn transducer",
        "NDUT inp inn outp outn vcm vdd 0 chain",
        "XLOAD outp outn adc_load",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def model_recovery(folder, osdi, stages, vlin, supply):
    trial = [dict(q, vlin=vlin) for q in stages]
    simulate(folder, "model_burst", model_deck(
        "model: burst", osdi, trial,
        [f".param vdd={supply}", f"VBURST a mid dc 0 sin(0 {BURST_V} 40k {BURST_START - 2e-3})",
         f"VSTOP mid b dc 0 sin(0 {-BURST_V} 40k {BURST_STOP - 2e-3})"],
        ["save outp outn", "tran 0.1u 1.6m 0 0.25u", "let v3 = v(outp) - v(outn)", "wrdata model_burst.dat v3",
         "quit 0"]))
    rows = read_columns(folder / "model_burst.dat", 1)
    return recovery([row[0] for row in rows], [row[1][0] for row in rows], BURST_STOP - 2e-3)


def model_tone(folder, osdi, stages, supply, temperature=None, amplitude=TONE_V, stop=0.5e-3, cycles=TONE_CYCLES):
    """Harmonics of the model's output for a tone at the source, over the last cycles of the record."""
    temperature_line = [f".temp {temperature}"] if temperature is not None else []
    simulate(folder, "model_tone", model_deck(
        "model: tone", osdi, stages,
        [f".param vdd={supply}", *temperature_line, f"VS a b dc 0 sin(0 {amplitude} 40k 0)"],
        ["save outp outn", f"tran 0.1u {stop:.6g} 0 0.25u", "let v3 = v(outp) - v(outn)", "wrdata model_tone.dat v3",
         "quit 0"]))
    rows = read_columns(folder / "model_tone.dat", 1)
    return harmonics([row[0] for row in rows], [row[1][0] for row in rows], SIGNAL_HZ, cycles)


def ping_sources():
    """Transmit bursts of 100 mV and echoes of 0.3 mV, each a sine switched on and off at zero crossings."""
    lines = []
    node = "a"
    for ping in range(PING_COUNT):
        start = ping * PING_PERIOD
        for label, amplitude, begin, length in (("T", BURST_V, start, TRANSMIT_LENGTH),
                                                ("E", ECHO_V, start + ECHO_DELAY, ECHO_LENGTH)):
            for edge, sign, at in (("on", 1, begin), ("off", -1, begin + length)):
                following = f"n{label}{ping}{edge}"
                lines.append(f"V{label}{ping}{edge} {node} {following} dc 0 sin(0 {sign * amplitude} 40k {at})")
                node = following
    lines[-1] = lines[-1].replace(f" {node} ", " b ", 1)
    return lines


def model_figures(folder, osdi, stages, supply, temperature):
    common = [f".param vdd={supply}", f".temp {temperature}"]
    output = simulate(folder, "model_small", model_deck(
        "model: ac, noise and offset", osdi, stages, [*common, "VS a b dc 0 ac 1"],
        ["op", "ac dec 20 0.1 10meg", "let v3 = v(outp) - v(outn)", "wrdata model_ac.dat v3",
         "noise v(outp, outn) VS lin 3 39k 41k", "setplot noise1", "let density = inoise_spectrum[1]",
         'echo "noise_40k = $&density"',
         "alter vs dc = 10m", "op", "let out = v(outp) - v(outn)", 'echo "out_pos = $&out"',
         "alter vs dc = -10m", "op", "let out = v(outp) - v(outn)", 'echo "out_neg = $&out"', "quit 0"]))
    rows = read_vectors(folder / "model_ac.dat", 1)
    low, _ = corners([row[0] for row in rows], [abs(row[1][0]) for row in rows])

    end = (PING_COUNT - 1) * PING_PERIOD + ECHO_DELAY + ECHO_LENGTH
    simulate(folder, "model_ping", model_deck(
        "model: ping train", osdi, stages, [*common, *ping_sources()],
        ["save outp outn", f"tran 0.1u {end:.6g} 0 0.25u", "let v3 = v(outp) - v(outn)",
         f"meas tran top max v3 from={end - 5 / SIGNAL_HZ:.6g} to={end:.6g}",
         f"meas tran bottom min v3 from={end - 5 / SIGNAL_HZ:.6g} to={end:.6g}",
         "let gain = 20 * log10((top - bottom) / 2 / 0.3m)", 'echo "ping_gain = $&gain"', "quit 0"]))
    ping = printed((folder / "model_ping.log").read_text(), "ping_gain")
    tone = model_tone(folder, osdi, stages, supply, temperature)
    return {"tone": tone, "low": low, "noise_40k": printed(output, "noise_40k"), "out_pos": printed(output, "out_pos"),
            "out_neg": printed(output, "out_neg"), "ping": ping}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    osdi = ROOT / "build" / "tacit_servo.osdi"
    if not osdi.is_file():
        raise ModelError("build/tacit_servo.osdi is missing: run make model")
    ratios = [loop_ratio((ROOT / path).read_text(), cell) for path, cell in STAGES]

    runs = transistor_runs(folder, header, netlist)
    stages, target, tone = parameters(runs, ratios, temperature)

    # vlin sets the recovery and, through the servos' own distortion, some of the THD that the knee
    # sets, so each is fitted twice with the other's last value
    def with_value(key, value):
        return [dict(q, **{key: value}) for q in stages]

    for _ in range(2):
        vlin = fit_rising(lambda value: model_recovery(folder, osdi, stages, value, supply), target, 2e-3, 2.0,
                          steps=14)
        stages = with_value("vlin", vlin)
        knee = fit_rising(lambda value: -thd_db(model_tone(folder, osdi, with_value("knee", value), supply,
                                                           temperature)), -thd_db(tone), 1.0, 40.0, steps=12)
        stages = with_value("knee", knee)
    (folder / "parameters.inc").write_text(model_card(stages) + "\n")
    model = model_figures(folder, osdi, stages, supply, temperature)

    transistor_low, _ = corners(runs["frequencies"], [abs(point[3]) for point in runs["response"]])
    print(f"transistor_hp_khz = {transistor_low / 1e3:.4g}")
    print(f"model_hp_khz = {model['low'] / 1e3:.4g}")
    print(f"hp_error_pct = {abs(model['low'] / transistor_low - 1) * 100:.3g}")
    print(f"ping_gain_db = {model['ping']:.4g}")
    print(f"transistor_noise_nv = {runs['noise_40k'] * 1e9:.4g}")
    print(f"model_noise_nv = {model['noise_40k'] * 1e9:.4g}")
    print(f"transistor_offset_pos_mv = {abs(runs['out_pos']) * 1e3:.4g}")
    print(f"model_offset_pos_mv = {abs(model['out_pos']) * 1e3:.4g}")
    print(f"transistor_offset_neg_mv = {abs(runs['out_neg']) * 1e3:.4g}")
    print(f"model_offset_neg_mv = {abs(model['out_neg']) * 1e3:.4g}")
    print(f"transistor_tone_vpp = {2 * tone[1]:.4g}")
    print(f"model_tone_vpp = {2 * model['tone'][1]:.4g}")
    print(f"transistor_thd_db = {thd_db(tone):.4g}")
    print(f"model_thd_db = {thd_db(model['tone']):.4g}")
    print(f"model_knee = {stages[0]['knee']:.4g}")
    print(f"transistor_recover_us = {target * 1e6:.4g}")
    print(f"model_vlin_mv = {vlin * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, LoopError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
