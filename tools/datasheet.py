#!/usr/bin/env python3
"""The datasheet (doc/datasheet.rst and its figures) from one signoff run of both configurations and the
model's records at tt."""

import argparse
import math
import re
import statistics
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model_records  # noqa: E402
import results_table  # noqa: E402
from loops import LoopError, read_vectors  # noqa: E402
from model import loop_ratio  # noqa: E402

CORNERS = results_table.CORNERS
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
FIGURE_SIZE = (6.4, 3.0)


PORTS = (
    ("INP, INN", "input", "transducer terminals, DC-coupled; the source floats in common mode"),
    ("OUTP, OUTN", "output", "differential output to the ADC, 2 pF per side"),
    ("VCM", "output", "common-mode reference, half the supply from the bias block's divider"),
    ("VDD", "supply", "1.08 to 1.32 V"),
    ("VSS", "ground", ""),
)

DIAGRAM = """\
            stage 1                 stage 2                 stage 3
  INP -Rin-+-[opamp_ln]-+-OUT1-Rin-+-[opamp]-+-OUT2-Rin-+-[opamp]-+- OUTP
  INN -Rin-+  +--Rf--+  |          +  +-Rf-+ |          +  +-Rf-+ |  OUTN
           +-Rinj-[servo 1]<-+     +-Rinj-[servo 2]<-+  +-Rinj-[servo 3]<-+
  bias: beta multiplier with start-up, 0.5 uA to every block, VCM = VDD / 2"""


class DatasheetError(RuntimeError):
    pass


# reading the run

def printed_figures(path):
    """name -> number from the "name = number" lines of a run's log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    figures = {}
    for name, text in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", path.read_text()):
        try:
            figures[name] = float(text)
        except ValueError:
            continue
    return figures


def figure(folder, bench, corner, name):
    log = "command.log" if (folder / bench / corner / "command.log").is_file() else "run.log"
    figures = printed_figures(folder / bench / corner / log)
    if name not in figures or not math.isfinite(figures[name]):
        raise DatasheetError(f"{bench} at {corner} printed no {name}")
    return figures[name]


def columns(path, count, least=10):
    """Rows of numbers from a wrdata or csv file, each with count fields, and at least least rows."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.replace(",", " ").split()
        if not fields or not re.match(r"[-+\d.]", fields[0]):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable line") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number}: {len(values)} fields, expected {count} finite ones")
        rows.append(values)
    if len(rows) < least:
        raise DatasheetError(f"{path} holds {len(rows)} rows")
    return rows


# summaries

def summary(spec, found):
    """(least, typical, greatest, count) of a row: over the corners, typical at tt; over the samples of a
    mismatch row, typical their median."""
    if spec.get("samples"):
        numbers = [value for where, value, _ in found if "sample" in where]
        if not numbers:
            raise DatasheetError(f"{spec['name']} has no sample")
        return min(numbers), statistics.median(numbers), max(numbers), len(numbers)
    numbers = {corner: values for corner, values in results_table.by_corner(found).items() if corner in CORNERS}
    if not numbers:
        raise DatasheetError(f"{spec['name']} has no corner")
    # a row swept with at gives each corner its worst figure
    worst = {corner: results_table.worst(spec, values) for corner, values in numbers.items()}
    return min(worst.values()), worst.get("tt"), max(worst.values()), len(worst)


def met(spec, found):
    """Whether every figure of a row (every corner, or every sample) is within its limit."""
    numbers = [value for where, value, _ in found if ("sample" in where) == bool(spec.get("samples"))]
    return bool(numbers) and all(spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)
                                 for value in numbers)


def tag(spec):
    netlist = results_table.netlist_of(spec)
    if netlist.startswith("model"):
        return "model"
    if netlist.startswith("extracted"):
        return "extracted"
    return "schematic"


def single_loop(gain_db, injection, corner_khz, resistance_mohm):
    """Integrator time constant (ms) and capacitance per side (pF) of one servo that senses the chain's
    output and injects into stage 1 as servo 1 does (injection: its volts at stage 1's input per volt
    of integrator), for the same high-pass corner and active resistance."""
    if min(injection, corner_khz, resistance_mohm) <= 0:
        raise DatasheetError("the single-loop arithmetic needs positive inputs")
    loop = 10 ** (gain_db / 20) * injection
    tau = loop / (2 * math.pi * corner_khz * 1e3)
    return tau * 1e3, tau / (resistance_mohm * 1e6) * 1e12


# figures

def tagged(axis, text, label):
    axis.set_title(f"{text} [{label}]", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)


def save(figure_, path):
    figure_.tight_layout()
    figure_.savefig(path, dpi=90)
    plt.close(figure_)


def plot_gain(folder, out):
    figure_, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    transistor, model = [], []
    for corner in CORNERS:
        try:
            rows = read_vectors(folder / "model" / corner / "response.dat", 4)
        except LoopError as error:
            raise DatasheetError(str(error)) from None
        left.semilogx([row[0] for row in rows], [20 * math.log10(abs(row[1][3])) for row in rows],
                      color=COLOURS[corner], label=corner, linewidth=1)
        transistor.append(figure(folder, "model", corner, "transistor_hp_khz"))
        model.append(figure(folder, "model", corner, "model_hp_khz"))
    left.set_xlim(10, 10e6)
    left.set_ylim(0, 65)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("gain (dB)")
    left.legend(fontsize=7)
    tagged(left, "gain", "extracted")
    places = range(len(CORNERS))
    right.plot(places, transistor, "o", color="black", label="extracted")
    right.plot(places, model, "x", color="tab:green", label="model")
    right.set_xticks(list(places), CORNERS, fontsize=7)
    right.set_ylabel("high-pass corner (kHz)")
    right.legend(fontsize=7)
    tagged(right, "high-pass corner", "extracted, model")
    save(figure_, out / "gain.png")
    return transistor, model


def plot_noise_offset(folder, values, out):
    figure_, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner in CORNERS:
        rows = columns(folder / "noise" / corner / "noise.dat", 2)
        left.loglog([row[0] for row in rows], [row[1] * 1e9 for row in rows], color=COLOURS[corner],
                    label=corner, linewidth=1)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("input noise (nV/rtHz)")
    left.legend(fontsize=7)
    tagged(left, "noise referred to the source", "extracted")
    for row, marker in (("offset_pos_mismatch", "o"), ("offset_neg_mismatch", "x")):
        samples = [(int(where.split()[-1]), value) for where, value, _ in values.get(row, []) if "sample" in where]
        if not samples:
            raise DatasheetError(f"the run has no {row} sample")
        right.plot([n for n, _ in samples], [v for _, v in samples], marker, markersize=4,
                   label="+10 mV" if "pos" in row else "-10 mV")
    right.axhline(25, color="tab:red", linewidth=1)
    right.set_xlabel("mismatch sample at tt")
    right.set_ylabel("|output offset| (mV)")
    right.legend(fontsize=7)
    tagged(right, "output offset", "extracted")
    save(figure_, out / "noise_offset.png")


def plot_transients(folder, out):
    figure_, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner in CORNERS:
        rows = columns(folder / "wake" / corner / "wake.dat", 4)
        left.plot([row[0] * 1e3 for row in rows], [row[3] for row in rows], color=COLOURS[corner],
                  label=corner, linewidth=1)
        rows = columns(folder / "burst" / corner / "burst.dat", 2)
        right.plot([row[0] * 1e3 for row in rows], [row[1] for row in rows], color=COLOURS[corner],
                   label=corner, linewidth=0.6)
    left.set_xlabel("time from the supply's start (ms)")
    left.set_ylabel("differential output (V)")
    left.legend(fontsize=7)
    tagged(left, "wake, 10 us supply ramp, +10 mV", "extracted")
    right.set_xlabel("time (ms)")
    right.set_ylabel("differential output (V)")
    tagged(right, "100 mV burst, 2.1 to 2.6 ms", "extracted")
    save(figure_, out / "transients.png")


def plot_ping(records, out):
    rows = columns(records / "ping_train.csv", 2)
    figure_, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot([row[0] * 1e3 for row in rows], [row[1] for row in rows], color="tab:green", linewidth=0.4)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("differential output (V)")
    tagged(axis, "ping train at tt: 100 mV transmit bursts, 0.3 mV echoes", "model")
    save(figure_, out / "ping.png")


# the document

def cell(value):
    return "" if value is None else f"{value:.4g}"


def table(header, rows):
    widths = [max(len(str(line[index])) for line in [header, *rows]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    text += [" ".join(str(v).ljust(w) for v, w in zip(line, widths)) for line in rows]
    return "\n".join(text + [rule])


def characteristics(rows, values):
    lines = []
    for name, spec in rows.items():
        found = values.get(name)
        if not found:
            lines.append((name, results_table.limit_text(spec), "no figure", "", "", spec.get("unit", ""), tag(spec),
                          "no"))
            continue
        least, typical, greatest, count = summary(spec, found)
        where = f"{count} samples" if spec.get("samples") else f"{count} corners" if count > 1 else "one corner"
        lines.append((name, results_table.limit_text(spec), cell(least), cell(typical), cell(greatest), found[0][2],
                      f"{tag(spec)}, {where}", "yes" if met(spec, found) else "no"))
    return lines


def about(name, spec):
    text = spec.get("about", spec["figure"])
    source = results_table.SOURCE.get(name)
    # a row whose own words already name the source's DC is not told it twice
    return f"{text}, {source}" if source and "DC" not in text else text


def burst_feature(rows, values):
    """The feature line on burst recovery, as the run's two burst rows read."""
    plain = "burst_recovery" in rows and met(rows["burst_recovery"], values.get("burst_recovery", []))
    offset = ("burst_recovery_offset" in rows
              and met(rows["burst_recovery_offset"], values.get("burst_recovery_offset", [])))
    if plain and offset:
        return "- recovers from a 100 mV transmit burst within 200 us, also with +/-10 mV of DC at the source\n"
    if plain:
        return ("- recovers from a 100 mV transmit burst within 200 us when the source carries no DC, and not at "
                "every corner with +/-10 mV\n")
    return ""


def write(args):
    run = Path(args.run)
    folder = run / "tacit_servo" / "spec"
    records = Path(args.records) / "tt"
    out = Path(args.out)
    pictures = out / "datasheet"
    pictures.mkdir(parents=True, exist_ok=True)
    rows = results_table.read_rows()
    values = results_table.read_values([run / "stage1" / "spec" / "values.csv", folder / "values.csv"])

    transistor, model = plot_gain(folder, pictures)
    plot_noise_offset(folder, values, pictures)
    plot_transients(folder, pictures)
    plot_ping(records, pictures)

    gain_db = figure(folder, "ac", "tt", "gain_db")
    corner_khz = figure(folder, "ac", "tt", "f_low_khz")
    resistance = figure(folder, "servo_block", "tt", "servo1_rs_mohm")
    servo_pf = figure(folder, "caps", "tt", "servo_pf")
    ratio = loop_ratio((ROOT / "cells" / "stage1.spice").read_text(), "stage1")
    stage_db = [value for where, value, _ in values.get("stage1_gain", []) if where == "tt"]
    if not stage_db:
        raise DatasheetError("the run has no stage1_gain at tt")
    stage_gain = 10 ** (stage_db[0] / 20)
    injection = ratio / stage_gain
    tau_ms, per_side = single_loop(gain_db, injection, corner_khz, resistance)
    loop = 10 ** (gain_db / 20) * injection
    single_text = textwrap.fill(
        f"One servo around the whole 60 dB, sensing the chain's output and injecting into stage 1 as servo 1 "
        f"does, would see a loop gain of the chain's gain times servo 1's injection, {10 ** (gain_db / 20):.4g} "
        f"times {injection:.4g} (stage 1's Rf over Rinj, {ratio:.4g}, over stage 1's gain from the source, "
        f"{stage_gain:.4g}, as the chain's gain is taken from the source too), or "
        f"{loop:.4g}. For the chain's high-pass corner of {corner_khz:.4g} kHz its integrator needs a time "
        f"constant of {loop:.4g} / (2 pi {corner_khz:.4g} kHz) = {tau_ms:.4g} ms. With servo 1's active "
        f"resistance of {resistance:.4g} MOhm that is {per_side:.4g} pF a side, {2 * per_side:.4g} pF for the "
        f"pair, against {servo_pf:.4g} pF of cap_cmim in the three servos of this design (caps bench), "
        f"{2 * per_side / servo_pf:.3g} times as much. All figures are at tt from the same run (extracted).",
        width=100)
    recoveries = columns(records / "recovery.csv", 2, least=len(model_records.BURSTS_V))
    tones = columns(records / "thd.csv", 3, least=len(model_records.TONES_MV))
    harmonics = columns(records / "echo_harmonics.csv", 3, least=6)

    text = f"""\
tacit-servo datasheet
=====================

This file and its figures are generated by tools/datasheet.py (``make datasheet``) from {args.label}
and from the behavioural model's records at tt (``make records`` on that run's fitted parameters). Every
figure is tagged with its netlist: extracted (stage 1 with servo 1 from its drawn layout, the bias,
stages 2 and 3 and their servos from their schematics), schematic (blocks simulated alone) or model
(the Verilog-A model whose parameters the model bench fits to the extracted chain at the same corner).

tacit-servo is the fully differential receive channel for the piezo transducer of an air-coupled
ultrasonic ranging chip, on IHP SG13G2 with sg13_lv devices only. The transducer is coupled at DC.
Three inverting 20 dB stages with rppd feedback give 60 dB from 20 to 80 kHz, and each stage carries
its own DC servo: an integrator through a split PMOS active resistor onto cap_cmim, injected into the
stage's summing nodes through rppd.

Features
--------

- 60 dB from the source voltage at 40 kHz, -3 dB corners below 5 kHz and above 120 kHz
- DC-coupled transducer input, no coupling capacitor on or off the die
- output offset within 25 mV with 10 mV of offset at the source, over mismatch
- under 100 uW from 1.08 to 1.32 V and -20 to 85 C
- 30 pF or less of cap_cmim in the three servos
{burst_feature(rows, values)}
Block diagram
-------------

::

{chr(10).join('  ' + line for line in DIAGRAM.splitlines())}

Ports
-----

{table(("Port", "Direction", "Description"), PORTS)}

Operating conditions
--------------------

{table(("Corner", "Devices", "Supply (V)", "Temperature (C)", "Passives"),
       [("tt", "tt", "1.2", "27", "typical"), ("ss_cold", "ss", "1.08", "-20", "wcs"),
        ("ss_hot", "ss", "1.08", "85", "wcs"), ("ff_hot", "ff", "1.32", "85", "bcs")])}

The source is the transducer model of the benches: 1 kOhm as two 500 Ohm halves, 1 nF across the
inputs, floating in common mode. The output is loaded with 2 pF per side.

Electrical characteristics
--------------------------

Least, typical (tt) and greatest figure of every row over the four corners, or over the 30 mismatch
samples at tt (typical there is their median), from {args.label}.

{table(("Row", "Limit", "Least", "Typical", "Greatest", "Unit", "Netlist", "Met"), characteristics(rows, values))}

A row that is not met stands on the pending list (signoff/pending) with its reason. A row swept over
the DC at the source gives each corner the worse of its two runs.

The rows measure:

{chr(10).join(f"{name}{chr(10)}   {about(name, spec)} ({spec['figure']})" for name, spec in rows.items())}

Typical curves
--------------

.. figure:: datasheet/gain.png

   Gain from the source voltage at every corner, and the chain's high-pass corner of the transistors
   beside the model's [extracted, model].

.. figure:: datasheet/noise_offset.png

   Noise referred to the source voltage, source resistance included, at every corner, and the output
   offset of the 30 mismatch samples at tt with +10 and -10 mV at the source [extracted].

.. figure:: datasheet/transients.png

   The wake bench's power-up with a 10 us supply ramp and +10 mV at the source, and the burst bench's
   100 mV burst and recovery [extracted].

.. figure:: datasheet/ping.png

   The 20 ms ping train at tt: five transmit bursts of 100 mV at the source, each followed by a 0.3 mV
   echo 1.8 ms later [model].

.. figure:: stage1_layout.png

   Stage 1 with servo 1 as drawn [extracted].

One servo against three
-----------------------

{single_text}

Model records
-------------

Long records on the behavioural model at tt, outside CI. The model's clip has the knee that the model
bench fits to the transistors' distortion of a 1 Vpp tone (model_knee in the model bench's output).

{table(("Burst at the source (V)", "Recovery to 50 mV (us)"), [(f"{a:g}", f"{b:.1f}") for a, b in recoveries])}

{table(("Tone at the source (mV)", "Output (Vpp)", "THD (dB)"), [(f"{a:g}", f"{b:.3f}", f"{c:.1f}") for a, b, c in tones])}

Harmonics of a 0.3 mV echo held for 20 ms:

{table(("Frequency (kHz)", "Amplitude (V)", "Against the fundamental (dB)"), [(f"{a:g}", f"{b:.3g}", f"{c:.1f}") for a, b, c in harmonics])}

Not in this release
-------------------

Programmable gain steps and a second receive band are later work.
"""
    (out / "datasheet.rst").write_text(text)
    print(f"wrote {out / 'datasheet.rst'} and {len(list(pictures.glob('*.png')))} figures in {pictures}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff", help="signoff's folder of one run of both configurations")
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default="doc")
    return write(parser.parse_args(argv))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, results_table.TableError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
