import argparse
import json
import math
import re
from collections import defaultdict, namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "stage1"

# schematic reading

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?!\w)", re.I)
FUNCTIONS = {"sqrt": math.sqrt, "min": min, "max": max, "abs": abs}

Device = namedtuple("Device", "name model nets size")


def evaluate(text, scope):
    expression = NUMBER.sub(lambda m: repr(float(m[1]) * SCALE.get((m[2] or "").lower(), 1)), text.strip().strip("{}'\""))
    try:
        return eval(expression, {"__builtins__": {}, **FUNCTIONS}, dict(scope))
    except Exception as error:
        raise SystemExit(f"cannot evaluate '{text}': {error}")


def read_subcircuits(paths):
    found = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            raw = raw.split(";")[0].rstrip()
            if not raw.strip() or raw.lstrip().startswith("*"):
                continue
            if raw.lstrip().startswith("+") and lines:
                lines[-1] += " " + raw.lstrip()[1:]
            else:
                lines.append(raw.strip())
        body = None
        for line in lines:
            words = re.sub(r"\s*=\s*", "=", line).split()
            if words[0].lower() == ".subckt":
                body = found[words[1]] = (words[2:], [])
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None and words[0][0] in "Xx":
                body[1].append(words)
    return found


def flatten(subcircuits, top=TOP):
    """Every kit device under top, keyed by its instance path (XAMP/XM1), on nets named the same way."""
    devices = {}

    def walk(name, prefix, outer, scope):
        for words in subcircuits[name][1]:
            args = [word for word in words[1:] if "=" not in word]
            given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model, nets = args[-1], [outer.get(node, prefix + node) for node in args[:-1]]
            if model in subcircuits:
                head = subcircuits[model][0]
                inner = {key: evaluate(value, scope) for key, value in (word.split("=", 1) for word in head if "=" in word)}
                inner.update({key: evaluate(value, scope) for key, value in given.items()})
                walk(model, prefix + words[0] + "/", dict(zip([w for w in head if "=" not in w], nets)), inner)
            elif model != "cparasitic":
                devices[prefix + words[0]] = Device(prefix + words[0], model, nets, {key: evaluate(value, scope) for key, value in given.items()})

    walk(top, "", {port: port for port in subcircuits[top][0] if "=" not in port}, {})
    return devices


def schematic(folder):
    folder = Path(folder)
    return flatten(read_subcircuits([folder / "stage1.spice", folder / "opamp_ln.spice", folder / "servo.spice"]))


# placement

Slot = namedtuple("Slot", "row order")
Member = namedtuple("Member", "array letter")

# rows, bottom to top; each MOS row routes into the channel of the same name above it.
# The servo's replica rows lie next to each other under its capacitors, so that the
# nodes of its active resistors stay within two channels.
ROWS = ["res", "n_input", "n_cascode", "n_boost", "n_servo", "p_output", "p_load_a", "p_load_b", "p_bias",
        "n_replica", "p_replica", "caps"]

# fingers (MOS) or segments (rppd) left to right: a letter is one finger or segment of the
# device that names it below, d is a dummy, and in a MOS array a space breaks the diffusion
ARRAYS = {
    "pair": ("n_input", 1, "d ABBAABBAABBAABBA d"),
    "stack": ("n_cascode", 9, "ABCDEFGH"),
    "servo_pair": ("n_servo", 1, "d AB d"),
    "clamp": ("p_replica", 1, "d AB d"),
    "boost": ("n_boost", 1, "d SSP NTT d"),
    "threshold": ("n_boost", 2, "d JJ B KK d"),
    "pull_up_p": ("p_output", 1, "AAAAAAAAC"),
    "pull_up_n": ("p_output", 2, "AAAAAAAAC"),
    "load_a": ("p_load_a", 1, "d A B A B A B A B A B A B A B A B A d"),
    "load_b": ("p_load_b", 1, "d B A B A B A B A B A B A B A B A B d"),
    "rs_halves_p": ("p_replica", 6, "AB"),
    "rs_halves_n": ("p_replica", 7, "AB"),
    "gain": ("res", 1, "d IH FGFGFGFGFGFGFGFG JKJKJKJKJKJKJKJKJKJKJKJKJKJK d"),
    "sense": ("res", 2, "d " + "PN" * 36 + " d"),
    "local": ("res", 0, "d ZY JJJJJJJ OCOCOCOC AB d"),
    "hold": ("res", 3, "d " + "H" * 36 + " d"),
    "pullup": ("res", 4, "d " + "LM" * 8 + " d"),
}

PLACE = {
    # stage resistors, Rin and Rf set the gain
    "XRINP": Member("gain", "I"),
    "XRINN": Member("gain", "H"),
    "XRFP": Member("gain", "F"),
    "XRFN": Member("gain", "G"),
    "XRJP": Member("gain", "J"),
    "XRJN": Member("gain", "K"),

    # op-amp input stage
    "XAMP/XM1": Member("pair", "A"),
    "XAMP/XM2": Member("pair", "B"),
    "XAMP/XMT": Slot("n_input", 2),
    "XAMP/XMB0": Slot("n_input", 3),
    "XAMP/XMB1": Slot("n_input", 4),
    "XAMP/XMCT": Slot("n_input", 5),
    "XAMP/XMCB": Slot("n_input", 6),
    # XMTC sits beside the pair to keep cmfb short: run across the row, its wiring cost
    # the common-mode loop 6 degrees at tt
    "XAMP/XMTC": Slot("n_input", 1.5),

    # cascodes, output sinks, cmfb and start-up nmos
    "XAMP/XM1C": Slot("n_cascode", 1),
    "XAMP/XM2C": Slot("n_cascode", 2),
    "XAMP/XM8": Slot("n_cascode", 3),
    "XAMP/XM9": Slot("n_cascode", 4),
    "XAMP/XMC1": Slot("n_cascode", 5),
    "XAMP/XMC2": Slot("n_cascode", 6),
    "XAMP/XMC6": Slot("n_cascode", 7),
    "XAMP/XMDS1": Member("stack", "A"),
    "XAMP/XMDS2": Member("stack", "B"),
    "XAMP/XMDS3": Member("stack", "C"),
    "XAMP/XMDS4": Member("stack", "D"),
    "XAMP/XMDS5": Member("stack", "E"),
    "XAMP/XMDS6": Member("stack", "F"),
    "XAMP/XMDS7": Member("stack", "G"),
    "XAMP/XMDS8": Member("stack", "H"),

    # sink boost, in a row of its own above the sinks so that the cmfb devices right of XM9
    # keep their places and their short wiring
    "XAMP/XM8B": Member("boost", "S"),
    "XAMP/XMDP": Member("boost", "P"),
    "XAMP/XMDN": Member("boost", "N"),
    "XAMP/XM9B": Member("boost", "T"),
    "XAMP/XMJP": Member("threshold", "J"),
    "XAMP/XMJB": Member("threshold", "B"),
    "XAMP/XMJN": Member("threshold", "K"),

    # op-amp pmos; the sink boost copies share the diffusion of their pull-ups
    "XAMP/XM6": Member("pull_up_p", "A"),
    "XAMP/XM6C": Member("pull_up_p", "C"),
    "XAMP/XM7": Member("pull_up_n", "A"),
    "XAMP/XM7C": Member("pull_up_n", "C"),
    "XAMP/XMC3": Slot("p_output", 3),
    "XAMP/XMC4": Slot("p_output", 4),
    "XAMP/XMC4M": Slot("p_output", 4.5),
    "XAMP/XMC5": Slot("p_output", 5),
    "XAMP/XMD1": Slot("p_output", 6),
    "XAMP/XMSP": Slot("p_output", 7),
    "XAMP/XMSN": Slot("p_output", 8),
    "XAMP/XM3A": Member(("load_a", "load_b"), "A"),
    "XAMP/XM4A": Member(("load_a", "load_b"), "B"),
    "XAMP/XMJS": Slot("p_bias", 0.5),
    "XAMP/XMP0": Slot("p_bias", 1),
    "XAMP/XMPC": Slot("p_bias", 2),

    # op-amp resistors and capacitors
    "XAMP/XRSP": Member("sense", "P"),
    "XAMP/XRSN": Member("sense", "N"),
    "XAMP/XRZP": Member("local", "Z"),
    "XAMP/XRZN": Member("local", "Y"),
    "XAMP/XR0": Member("local", "O"),
    "XAMP/XRC": Member("local", "C"),
    "XAMP/XR3A": Member("local", "A"),
    "XAMP/XR4A": Member("local", "B"),
    "XAMP/XRJS": Member("local", "J"),
    "XAMP/XRLP": Member("pullup", "L"),
    "XAMP/XRLN": Member("pullup", "M"),
    "XAMP/XRH": Member("hold", "H"),
    "XAMP/XCCP": Slot("res", 1),
    "XAMP/XCSP": Slot("res", 1.5),
    "XAMP/XCSN": Slot("res", 2.5),
    "XAMP/XCCN": Slot("res", 2),
    "XAMP/XCH": Slot("caps", 0),   # left, above the cmref and cmhold pins

    # servo ota
    "XSERVO/XOTA/XMN1": Member("servo_pair", "A"),
    "XSERVO/XOTA/XMN2": Member("servo_pair", "B"),
    "XSERVO/XOTA/XMT": Slot("n_servo", 2),
    "XSERVO/XOTA/XMIB": Slot("n_servo", 3),
    "XSERVO/XOTA/XMCB": Slot("n_servo", 4),
    "XSERVO/XOTA/XMC5": Slot("n_servo", 5),
    "XSERVO/XOTA/XMC6": Slot("n_servo", 6),
    "XSERVO/XOTA/XMC1": Slot("n_servo", 7),
    "XSERVO/XOTA/XMC2": Slot("n_servo", 8),
    "XSERVO/XOTA/XMC3": Slot("n_servo", 9),
    "XSERVO/XOTA/XMC4": Slot("n_servo", 10),
    "XSERVO/XOTA/XMN5": Slot("n_cascode", 11),
    "XSERVO/XOTA/XMN6": Slot("n_cascode", 12),
    "XSERVO/XOTA/XMN7": Slot("n_servo", 13),
    "XSERVO/XOTA/XMN8": Slot("n_servo", 14),
    "XSERVO/XOTA/XMN5C": Slot("n_cascode", 15),
    "XSERVO/XOTA/XMN6C": Slot("n_cascode", 16),
    "XSERVO/XOTA/XMN9": Slot("n_cascode", 17),
    "XSERVO/XOTA/XMN10": Slot("n_cascode", 18),
    "XSERVO/XOTA/XMP1": Slot("p_output", 11),
    "XSERVO/XOTA/XMP2": Slot("p_output", 12),
    "XSERVO/XOTA/XMP3": Slot("p_output", 13),
    "XSERVO/XOTA/XMP4": Slot("p_output", 14),
    "XSERVO/XOTA/XMP5": Slot("p_output", 15),
    "XSERVO/XOTA/XMP6": Slot("p_output", 16),
    "XSERVO/XOTA/XMPC": Slot("p_output", 17),
    "XSERVO/XOTA/XMPD": Slot("p_output", 18),
    "XSERVO/XOTA/XMPC1": Slot("p_output", 19),
    "XSERVO/XOTA/XMPC2": Slot("p_output", 20),

    # input common-mode clamp: the follower at the left of the replica row, the pmos pair in
    # the well at VDD above it
    "XSERVO/XOTA/XMKR": Slot("n_replica", 1),
    "XSERVO/XOTA/XMKS": Slot("n_replica", 2),
    "XSERVO/XOTA/XMK1": Member("clamp", "A"),
    "XSERVO/XOTA/XMK2": Member("clamp", "B"),

    # servo active resistors, the two halves of each in one well at their centre tap, with
    # the follower under its wells and the n side mirroring the p side
    "XSERVO/XNET/XRP/XMRA": Member("rs_halves_p", "A"),
    "XSERVO/XNET/XRP/XMRB": Member("rs_halves_p", "B"),
    "XSERVO/XNET/XRN/XMRA": Member("rs_halves_n", "A"),
    "XSERVO/XNET/XRN/XMRB": Member("rs_halves_n", "B"),
    "XSERVO/XNET/XRP/XML4": Slot("p_replica", 2),
    "XSERVO/XNET/XRP/XML3": Slot("p_replica", 3),
    "XSERVO/XNET/XRP/XML5": Slot("p_replica", 4),
    "XSERVO/XNET/XRP/XML6": Slot("p_replica", 5),
    "XSERVO/XNET/XRN/XML6": Slot("p_replica", 8),
    "XSERVO/XNET/XRN/XML5": Slot("p_replica", 9),
    "XSERVO/XNET/XRN/XML3": Slot("p_replica", 10),
    "XSERVO/XNET/XRN/XML4": Slot("p_replica", 11),
    "XSERVO/XNET/XRP/XML10": Slot("n_replica", 3),
    "XSERVO/XNET/XRP/XML8": Slot("n_replica", 4),
    "XSERVO/XNET/XRP/XML7": Slot("n_replica", 5),
    "XSERVO/XNET/XRP/XML9": Slot("n_replica", 6),
    "XSERVO/XNET/XRP/XML2": Slot("n_replica", 7),
    "XSERVO/XNET/XRP/XML1": Slot("n_replica", 8),
    "XSERVO/XNET/XRN/XML1": Slot("n_replica", 9),
    "XSERVO/XNET/XRN/XML2": Slot("n_replica", 10),
    "XSERVO/XNET/XRN/XML9": Slot("n_replica", 11),
    "XSERVO/XNET/XRN/XML7": Slot("n_replica", 12),
    "XSERVO/XNET/XRN/XML8": Slot("n_replica", 13),
    "XSERVO/XNET/XRN/XML10": Slot("n_replica", 14),

    # integrating capacitors side by side, compensation next to them
    "XSERVO/XNET/XCSP": Slot("caps", 1),
    "XSERVO/XNET/XCSN": Slot("caps", 2),
    "XSERVO/XNET/XCC": Slot("caps", 3),
}

# Items of the servo's n side are drawn as mirror images of their p partners about this
# x, finger order and gate contact included, so that both sides see the same wiring.
MIRROR_AXIS = 100.0
MIRROR = {"rs_halves_n": "rs_halves_p",
          **{name.replace("/XRP/", "/XRN/"): name for name, entry in PLACE.items() if "/XRP/" in name and isinstance(entry, Slot)}}

# wiring

# channel tracks on Metal3, bottom to top; nets that share a track are written in one
# string and must not overlap; res_low and res_high lie below and above the resistors
TRACKS = {
    "res_low": [
        "XAMP/zerop", "VDD INP OUTP", "SUMN XAMP/sense", "INN OUTN", "XAMP/zeron", "XAMP/degen0", "XAMP/degenc",
        "SUMP", "SERVOP", "SERVON",
    ],
    "res_high": [
        "XAMP/firstn", "XAMP/firstp", "XAMP/degen3a", "XAMP/degen4a", "XAMP/limitp XAMP/degenj", "XAMP/limitn",
        "SUMN", "SUMP", "XAMP/cmsense", "VDD", "XAMP/cmhold",
    ],
    "n_input": [
        "XAMP/drainp XAMP/cmtail", "SUMP XAMP/cmfb", "XAMP/tail", "SUMN XAMP/biasp", "XAMP/drainn IBA",
        "XAMP/cascode",
    ],
    "n_cascode": [
        "XAMP/drainp OUTP SERVOP", "XAMP/firstn XAMP/cmtail XAMP/cmfb XSERVO/XOTA/FSP XSERVO/XOTA/KP",
        "XAMP/firstp XSERVO/XOTA/KN", "XAMP/cascode", "XAMP/drainn XAMP/cmsense VCM SERVON", "IBA",
        "XAMP/cmref XSERVO/XOTA/FXP", "XAMP/detect XSERVO/XOTA/FSN", "OUTN XSERVO/XOTA/FXN", "XAMP/sense", "IBS",
    ],
    "n_boost": [
        "OUTN", "OUTP", "XAMP/jbias", "XAMP/mirp", "XAMP/mirn",
    ],
    "n_servo": [
        "XSERVO/XOTA/XP SERVOP XSERVO/XOTA/CP XSERVO/XOTA/KP", "XSERVO/AP XSERVO/NB XSERVO/XOTA/CT2",
        "XSERVO/XOTA/TL IBS XSERVO/XOTA/FXN", "XSERVO/AN XSERVO/XOTA/CT1 VCM XSERVO/XOTA/FXP",
        "XSERVO/XOTA/XN XSERVO/XOTA/CD", "SERVON", "XSERVO/XOTA/KN",
    ],
    "p_output": [
        "OUTP XAMP/cmfb", "XAMP/firstn XSERVO/XOTA/FXP", "OUTN XSERVO/XOTA/XN",
        "XAMP/firstp XSERVO/XOTA/FXN", "XAMP/cmsense XAMP/limitp", "XAMP/cmref XSERVO/XOTA/CP",
        "XAMP/detect XSERVO/XOTA/CD", "XAMP/cmhold XAMP/limitn", "XSERVO/XOTA/XP XAMP/mirp XAMP/mirn", "SUMP SERVOP", "SUMN SERVON",
    ],
    "p_load_a": [
        "XAMP/degen3a", "XAMP/biasp", "XAMP/firstn", "XAMP/degen4a", "XAMP/firstp",
    ],
    "p_load_b": [
        "XAMP/degen4a", "XAMP/biasp", "XAMP/firstp", "XAMP/degen3a", "XAMP/firstn",
    ],
    "p_bias": [
        "XAMP/degen0", "XAMP/degenc XAMP/degenj", "XAMP/cascode XAMP/jbias", "XAMP/biasp",
    ],
    # The p and n nodes of the servo share each track. VDD and the empty tracks keep the
    # long tracks of OUTP, OUTN, AP and AN away from them, and OUTP and OUTN away from AP
    # and AN, because a neighbour along those 60 to 90 um adds about 0.15 fF/um.
    "n_replica": [
        "VCM", "XSERVO/NB", "VDD XSERVO/XNET/XRP/HS XSERVO/XNET/XRN/HS",
        "XSERVO/XOTA/KR XSERVO/XNET/XRP/HG XSERVO/XNET/XRN/HG", "XSERVO/XNET/XRP/S1 XSERVO/XNET/XRN/S1",
        "XSERVO/XNET/XRP/D XSERVO/XNET/XRN/D", "XSERVO/XNET/XRP/G XSERVO/XNET/XRN/G",
        "XSERVO/XNET/XRP/Q XSERVO/XNET/XRN/Q", "XSERVO/XNET/XRP/S2 XSERVO/XNET/XRN/S2",
        "XSERVO/XNET/XRP/T XSERVO/XNET/XRN/T",
    ],
    "p_replica": [
        "XSERVO/XNET/XRP/G XSERVO/XNET/XRN/G", "XSERVO/XNET/XRP/S2 XSERVO/XNET/XRN/S2",
        "VSS XSERVO/XNET/XRP/D XSERVO/XNET/XRN/D", "XSERVO/XOTA/KR XSERVO/XNET/XRP/Q XSERVO/XNET/XRN/Q", "VDD", "",
        "XSERVO/AP", "XSERVO/AN", "", "OUTP", "OUTN",
    ],
}

# Metal4 trunks that join a net's tracks across channels, at x in um from the left edge
# (negative: from the right edge); a capacitor's plates drop trunks of their own.
# cmsense and cmref keep 1.2 um or more from other trunks, because coupling between
# them and into OUTP took several degrees off the common-mode loop.
TRUNKS = {
    "VSS": [0.5],
    "VDD": [1.5],
    "XAMP/drainp": [20.1],
    "XAMP/drainn": [24.3],
    "OUTP": [25.5],
    "XAMP/cmsense": [45.9],
    "XAMP/cmref": [43.5],
    "XAMP/detect": [33.9],
    "SUMP": [35.1],
    "SUMN": [35.7],
    "OUTN": [39.9],
    "XSERVO/XOTA/XP": [40.5],
    "XSERVO/XOTA/XN": [48.3],
    "XSERVO/NB": [58.5],
    "XAMP/limitp": [63.3],
    "XAMP/limitn": [64.5],
    "SERVOP": [68.1],
    "XAMP/firstn": [77.1],
    "XAMP/firstp": [78.3],
    "XAMP/degen3a": [82.5],
    "XAMP/degen4a": [84.3],
    "XAMP/cmtail": [84.9],
    "VCM": [87.3],
    "XAMP/cmfb": [91.5],
    "XAMP/biasp": [96.3],
    "SERVON": [97.5],
    "XSERVO/XOTA/CD": [113.7],
    "XAMP/sense": [117.3],
    "XSERVO/XOTA/FXP": [118.5],
    "XSERVO/XOTA/KN": [120.9],
    "XSERVO/XOTA/FXN": [126.3],
    "IBS": [125.1],
    "XSERVO/XOTA/CP": [129.3],
    "XAMP/degen0": [21.3],
    "XAMP/degenc": [37.5],
    "XAMP/cascode": [147.9],
    "IBA": [149.7],
    "XSERVO/XOTA/KP": [156.3],
    "XAMP/cmhold": [31.5],

    # servo inputs, clamp gate and follower nodes, the n side mirrored
    "XSERVO/AP": [16.5],
    "XSERVO/AN": [17.7],
    "XSERVO/XOTA/KR": [13.4],
    "XSERVO/XNET/XRP/Q": [42.2],
    "XSERVO/XNET/XRP/D": [47.6],
    "XSERVO/XNET/XRP/G": [70.2],
    "XSERVO/XNET/XRN/G": [2 * MIRROR_AXIS - 70.2],
    "XSERVO/XNET/XRN/D": [2 * MIRROR_AXIS - 47.6],
    "XSERVO/XNET/XRN/Q": [2 * MIRROR_AXIS - 42.2],

    # sink boost nets in free columns at the left, 1.2 um or more from any trunk beside them
    "XAMP/degenj": [7.5],
    "XAMP/mirp": [10.5],
    "XAMP/jbias": [14.1],
    "XAMP/mirn": [20.1],
}

# ports are labelled on their track in this channel, or on their trunk
LABELS = {"INP": "res_low", "INN": "res_low", "OUTP": "res_low", "OUTN": "res_low", "VCM": "n_cascode",
          "IBA": "n_input", "IBS": "n_servo", "VDD": "trunk", "VSS": "trunk"}

# resistors whose first node sits at the top of their first segment: a one-segment
# resistor then reaches the channel of its capacitor, and one of an even number of
# segments brings both ends up to res_high
FROM_TOP = {"XAMP/XRZP", "XAMP/XRZN", "XAMP/XRH", "XAMP/XRLP", "XAMP/XRLN"}

SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}


def array_fingers(pattern):
    """[(position, letter)] of the fingers or segments, diffusion breaks left out."""
    return [(position, letter) for position, letter in enumerate(pattern.replace(" ", ""))]


def centroid(array, letter, arrays=ARRAYS):
    """Mean finger position of one device in an array, in finger pitches."""
    places = [position for position, each in array_fingers(arrays[array][2]) if each == letter]
    if not places:
        raise ValueError(f"array {array} has no {letter}")
    return sum(places) / len(places)


def alternates(array, first, second, arrays=ARRAYS):
    order = [letter for _, letter in array_fingers(arrays[array][2]) if letter in (first, second)]
    return len(order) >= 2 and all(a != b for a, b in zip(order, order[1:]))


def dummies_at_ends(array, arrays=ARRAYS):
    letters = arrays[array][2].split()
    return len(letters) >= 3 and letters[0] == "d" and letters[-1] == "d" and "d" not in "".join(letters[1:-1])


def check_placement(devices, place=PLACE, arrays=ARRAYS):
    problems = [f"{name} ({device.model}) has no placement entry" for name, device in devices.items() if name not in place]
    problems += [f"placement entry {name} is no device of the schematic" for name in place if name not in devices]
    for name, entry in place.items():
        if isinstance(entry, Member):
            for array in member_arrays(entry):
                if array not in arrays:
                    problems.append(f"{name} names an unknown array {array}")
                elif entry.letter not in arrays[array][2]:
                    problems.append(f"{name} has no {entry.letter} in array {array}")
            if name in devices and all(array in arrays for array in member_arrays(entry)):
                count = sum(arrays[array][2].count(entry.letter) for array in member_arrays(entry))
                wanted = mos_size(devices[name])[3] if devices[name].model.endswith(("nmos", "pmos")) else count
                if count != wanted:
                    problems.append(f"{name} has {count} fingers in its arrays and ng={wanted} in the schematic")
        elif entry.row not in ROWS:
            problems.append(f"{name} names an unknown row {entry.row}")
    for array, (row, _, pattern) in arrays.items():
        owners = set(letters_of(array, place))
        problems += [f"array {array} has a {letter} that no device owns" for letter in sorted(set(pattern) - owners - {"d", " "})]
        if row not in ROWS:
            problems.append(f"array {array} names an unknown row {row}")
    if problems:
        raise SystemExit("placement:\n  " + "\n  ".join(problems))


def member_arrays(entry):
    return entry.array if isinstance(entry.array, tuple) else (entry.array,)


def letters_of(array, place=PLACE):
    return {entry.letter: name for name, entry in place.items() if isinstance(entry, Member) and array in member_arrays(entry)}


# geometry, in um

GRID = 0.005
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
NWELL, PSD, SALBLOCK, EXTBLOCK = (31, 0), (14, 0), (28, 0), (111, 0)
LABEL_TYPE = 25
SPACING = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21}

SIDE = 2.0           # ring side strip, which the supply trunks land on
MARGIN = 1.2         # ring side strip to the first device
ISLAND_GAP = 0.6     # activ to activ between islands
TAP = 0.4            # tap strip width
BASE = 1.4           # ring bottom to device activ
HEADROOM = 1.3       # device top (strap included) to the ring top strip
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
CHANNEL_MARGIN = 0.8
WELL_MARGIN = 0.4
WELL_GAP = 2.0
COLUMN_PITCH = 0.8
LENGTH_GAP = 0.6     # extra space where a resistor array changes segment length
CAP_GAP = 4.0


def snap(value):
    return round(value / GRID) * GRID


def pcell_name(kind, params):
    return kind + "_" + "_".join(f"{key}{value.rstrip('u')}" for key, value in sorted(params.items()))


def micron(value):
    return f"{snap(value * 1e6):.3f}".rstrip("0").rstrip(".") + "u"


Pin = namedtuple("Pin", "net x y channel kind")


class Block:
    """The drawn stage: shapes by layer, each metal shape with its net for the short check."""

    def __init__(self, devices):
        self.devices = devices
        self.shapes = defaultdict(list)
        self.references = []
        self.labels = []
        self.pins = []
        self.rings = []         # (net, x0, y0, x1, y1, side strips) of every tap ring
        self.channels = {}      # name: y of its bottom edge
        self.cap_trunks = []    # (net, x, y_top)
        self.stacks = []        # (x, y) of each trunk's via stack onto a ring
        self.requests = {}
        self.tracks = TRACKS

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes[layer].append((x0, y0, x1, y1, net))

    def via(self, layer, x, y, size=0.19):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, kind, params, x, y):
        name = pcell_name(kind, params)
        self.requests[name] = (kind, params)
        self.references.append((name, snap(x), snap(y)))


def mos_size(device):
    ng = int(round(device.size.get("ng", 1)))
    return device.model.split("_")[-1], device.size["w"] * 1e6 / ng, device.size["l"] * 1e6, ng


def island_width(n, length):
    return n * (length + 0.38) + 0.30


def solve_stripes(fingers):
    """Nets of the n + 1 stripes of an island, each finger as (drain, source)."""
    for first in (1, 0):
        stripes = [fingers[0][first], fingers[0][1 - first]]
        for drain, source in fingers[1:]:
            if stripes[-1] == source:
                stripes.append(drain)
            elif stripes[-1] == drain:
                stripes.append(source)
            else:
                break
        else:
            return stripes
    raise SystemExit(f"fingers {fingers} cannot share their diffusion")


def row_items(row, devices, place=PLACE, arrays=ARRAYS):
    """Slots and arrays of a row, left to right: (order, name, kind)."""
    items = [(entry.order, name, "device") for name, entry in place.items() if isinstance(entry, Slot) and entry.row == row]
    items += [(order, array, "array") for array, (where, order, _) in arrays.items() if where == row]
    return sorted(items)


def islands_of(item, devices):
    """An item as islands: [(model, w_f, l, [device name or None per finger], body net)]."""
    order, name, what = item
    if what == "device":
        model, w_f, length, ng = mos_size(devices[name])
        return [(model, w_f, length, [name] * ng, devices[name].nets[3])]
    owners = letters_of(name)
    sizes = {mos_size(devices[owner])[:3] for owner in owners.values()}
    if len(sizes) != 1:
        raise SystemExit(f"array {name} mixes finger sizes {sorted(sizes)}")
    model, w_f, length = sizes.pop()
    bodies = {devices[owner].nets[3] for owner in owners.values()}
    if len(bodies) != 1:
        raise SystemExit(f"array {name} mixes bodies {sorted(bodies)}")
    body = bodies.pop()
    return [(model, w_f, length, [None if letter == "d" else owners[letter] for letter in part], body)
            for part in ARRAYS[name][2].split()]


def place_row(row, devices):
    """Islands of a MOS row left to right, in well segments: [body, start, [(x, island,
    flip, item name)]]. A mirrored item starts where the image of its partner does."""
    items = row_items(row, devices)
    if not items:
        raise SystemExit(f"row {row} is empty")
    kind = islands_of(items[0], devices)[0][0]
    segments, x, ends = [], SIDE + MARGIN, {}
    for item in items:
        name = item[1]
        parts = islands_of(item, devices)
        flip = name in MIRROR
        for number, island in enumerate(reversed(parts) if flip else parts):
            body = SUPPLIES[kind] if kind == "nmos" else island[4]
            fresh = not segments or segments[-1][0] != body
            if fresh and segments:
                x += WELL_GAP + 2 * (MARGIN + TAP + WELL_MARGIN)
            if flip and number == 0:
                if MIRROR[name] not in ends:
                    raise SystemExit(f"{name} mirrors {MIRROR[name]}, which is not drawn before it in row {row}")
                image = snap(2 * MIRROR_AXIS - ends[MIRROR[name]])
                if image < x - 1e-6:
                    raise SystemExit(f"{name} would overlap its neighbour as the image of {MIRROR[name]}")
                x = image
            if fresh:
                segments.append([body, x, []])
            segments[-1][2].append((x, island, flip, name))
            x += island_width(len(island[3]), island[2]) + ISLAND_GAP
        ends[name] = x - ISLAND_GAP
    return segments


def draw_mos_row(block, row, y, width, below=None):
    """One row of transistors between two tap strips: (height, width used). below names
    the channel under the row."""
    devices = block.devices
    segments = place_row(row, devices)
    islands = [island for _, _, placed in segments for _, island, _, _ in placed]
    tallest = max(w_f for _, w_f, _, _, _ in islands)
    kind = islands[0][0]
    top = y + BASE + tallest + 0.48 + HEADROOM
    last = segments[-1][2][-1]
    used = last[0] + island_width(len(last[1][3]), last[1][2]) + MARGIN + SIDE

    wells = []
    for number, (body, start, placed) in enumerate(segments):
        left = 0 if number == 0 else start - MARGIN - TAP
        end = placed[-1][0] + island_width(len(placed[-1][1][3]), placed[-1][1][2])
        right = width if number == len(segments) - 1 else end + MARGIN + TAP
        draw_ring(block, kind, body, left, y, right, top + TAP, wide_sides=(number == 0, number == len(segments) - 1))
        if kind == "pmos":
            block.box(PSD, start - 0.3, y + BASE - 0.3, end + 0.3, y + BASE + tallest + 0.6)
        for x0, island, flip, _ in placed:
            draw_island(block, row, island, x0, y + BASE, top, body, flip)
        wells.append((number, body, left, right, all(flip for _, _, flip, _ in placed)))

    # A well of its own, or a supply well that no trunk lands on, joins its net through
    # the channel above or below, at the point nearest to the net's other pins there.
    for number, body, left, right, flip in wells:
        if body in SUPPLIES.values() and number == 0:
            continue
        ways = [(row, top + TAP / 2), (below, y + TAP / 2)]
        ways = [(channel, ring_y) for channel, ring_y in ways if body in track_nets(block, channel)]
        if body in SUPPLIES.values():
            ways = ways[:1]
        low, high = left + TAP + 0.6, right - TAP - 0.6
        for channel, ring_y in ways:
            others = [pin.x for pin in block.pins if pin.net == body and pin.channel == channel
                      and not (left <= pin.x <= right and y <= pin.y <= top + TAP)]
            if others:
                target = min(others, key=lambda each: max(low - each, each - high, 0))
            else:
                target = high if flip else low
            block.pins.append(Pin(body, snap(min(max(target, low), high)), ring_y, channel, "ring"))
    return top + TAP - y, used


def track_nets(block, channel):
    return {net for entry in block.tracks.get(channel, []) for net in entry.split()}


def draw_ring(block, kind, net, x0, y0, x1, y1, wide_sides=(True, True)):
    """Tap ring: p+ in the substrate for nmos, n+ in the well for pmos."""
    inner = [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
    for number, (a, b, c, d) in enumerate(inner):
        block.box(ACTIV, a, b, c, d)
        block.box(METAL1, a, b, c, d, net)
        # the side strips leave the corners to the contacts of the top and bottom strips
        low, high = (a, c) if number < 2 else (b + TAP + 0.2, d - TAP - 0.2)
        count = int((high - low - 0.3) / 0.5) + 1
        first = (low + high) / 2 - 0.25 * (count - 1)
        for k in range(count):
            if number < 2:
                block.via(CONT, first + 0.5 * k, (b + d) / 2, 0.16)
            else:
                block.via(CONT, (a + c) / 2, first + 0.5 * k, 0.16)
    sides = []
    if wide_sides[0]:
        block.box(METAL1, x0, y0, x0 + SIDE, y1, net)
        sides.append((x0, x0 + SIDE))
    if wide_sides[1]:
        block.box(METAL1, x1 - SIDE, y0, x1, y1, net)
        sides.append((x1 - SIDE, x1))
    if kind == "nmos":
        for a, b, c, d in inner:
            block.box(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    else:
        block.box(NWELL, x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
    block.rings.append((net, x0, y0, x1, y1, sides))


def draw_island(block, row, island, x, y, top, ring_net, flip=False):
    """One diffusion island; flip draws it as its mirror image."""
    model, w_f, length, owners, body = island
    n = len(owners)
    block.place(model, {"w": micron(w_f * n * 1e-6), "l": micron(length * 1e-6), "ng": str(n)}, x, y)
    pitch = length + 0.38
    stripes_x = [x + 0.15 + k * pitch for k in range(n + 1)]
    gates_x = [x + 0.34 + length / 2 + k * pitch for k in range(n)]
    devices = block.devices
    if all(owner is None for owner in owners):
        fingers = [(ring_net, ring_net)] * n
        gates = [ring_net] * n
    else:
        if any(owner is None for owner in owners):
            raise SystemExit(f"dummy fingers share a diffusion with {sorted(set(owners) - {None})}")
        fingers = [(devices[owner].nets[0], devices[owner].nets[2]) for owner in owners]
        gates = [devices[owner].nets[1] for owner in owners]
    stripes = solve_stripes(fingers)
    if flip:
        stripes, gates = stripes[::-1], gates[::-1]
    activ_top = y + w_f

    # pcell stripes as wires, for the short check
    for sx, net in zip(stripes_x, stripes):
        block.shapes[METAL1].append((snap(sx - 0.08), snap(y), snap(sx + 0.08), snap(activ_top), net))

    # gate straps, one for each run of fingers on one net
    start = 0
    for k in range(1, n + 1):
        if k < n and gates[k] == gates[start]:
            continue
        net = gates[start]
        x0 = x + 0.34 + start * pitch
        x1 = x + 0.34 + (k - 1) * pitch + length
        block.box(GATPOLY, x0, activ_top + 0.10, x1, activ_top + 0.50)
        for g in gates_x[start:k]:
            block.via(CONT, g, activ_top + 0.35, 0.16)
        block.box(METAL1, min(x0, gates_x[start] - 0.13), activ_top + 0.22, max(x1, gates_x[k - 1] + 0.13), activ_top + 0.48, net)
        middle = gates_x[(start + k) // 2 if flip else (start + k - 1) // 2]
        block.pins.append(Pin(net, middle, activ_top + 0.35, row, "gate"))
        start = k

    # stripes reach their nets from the top end, but for a node that stays inside the island
    counts = defaultdict(int)
    for net in stripes:
        counts[net] += 1
    inside = {net for net in stripes if counts[net] == 1 and terminals_within(devices, net, set(owners))}
    for sx, net in zip(stripes_x, stripes):
        if net in inside:
            continue
        if net == ring_net and net not in SUPPLIES.values():
            # a well of its own takes its stripes from below, clear of the gate straps
            block.box(METAL1, sx - 0.105, y - BASE + TAP / 2, sx + 0.105, y + min(0.3, w_f / 2), net)
            continue
        # 0.45 um keeps a narrow finger's stripe above the minimum Metal1 area
        block.box(METAL1, sx - 0.105, activ_top - 0.45, sx + 0.105, activ_top, net)
        block.pins.append(Pin(net, sx, activ_top - 0.145, row, "stripe"))


def terminals_within(devices, net, owners):
    """Whether every terminal on a net belongs to these devices."""
    return all(device.name in owners for device in devices.values() for k, each in enumerate(device.nets)
               if each == net and not (device.model == "rppd" and k == 2))


# resistors

def draw_resistor_row(block, y, width):
    devices = block.devices
    arrays = [item for item in row_items("res", devices) if item[2] == "array"]
    columns = []   # (x, length, owner or None, index of the segment)
    x = SIDE + MARGIN
    for _, array, _ in arrays:
        owners = letters_of(array)
        letters = ARRAYS[array][2].replace(" ", "")
        counts = defaultdict(int)
        for letter in letters:
            counts[letter] += 1
        lengths = {}
        for letter, owner in owners.items():
            lengths[letter] = snap(devices[owner].size["l"] * 1e6 / counts[letter])
        seen, previous = defaultdict(int), None
        for k, letter in enumerate(letters):
            if letter == "d":
                neighbour = letters[k + 1] if k == 0 else letters[k - 1]
                length, owner, index = lengths[neighbour], None, 0
            else:
                length, owner, index = lengths[letter], owners[letter], seen[letter]
                seen[letter] += 1
            if previous is not None and abs(previous - length) > 1e-6:
                x += LENGTH_GAP
            columns.append((x, length, owner, index, array, k))
            previous = length
            x += COLUMN_PITCH
        x += 2 * LENGTH_GAP
    tallest = max(length for _, length, *_ in columns)
    body = y + TAP + 3.3
    top = body + tallest + 3.3
    used = draw_caps(block, "res", x - 2 * LENGTH_GAP + CAP_GAP, body - 2.0) + MARGIN + SIDE
    draw_ring(block, "nmos", "VSS", 0, y, width, top + TAP)

    # shared implant, extension and silicide blocks of each run of equal segments
    runs = []
    for column in columns:
        if runs and runs[-1][-1][1] == column[1] and runs[-1][-1][4] == column[4] and abs(column[0] - runs[-1][-1][0] - COLUMN_PITCH) < 1e-6:
            runs[-1].append(column)
        else:
            runs.append([column])
    for _, array, _ in arrays:
        members = [column for column in columns if column[4] == array]
        high = max(column[1] for column in members)
        x0, x1 = members[0][0] - 0.18, members[-1][0] + 0.68
        block.box(PSD, x0, body - 0.61, x1, body + high + 0.61)
        block.box(EXTBLOCK, x0, body - 0.61, x1, body + high + 0.61)
    for run in runs:
        block.box(SALBLOCK, run[0][0] - 0.2, body, run[-1][0] + 0.7, body + run[0][1])

    deviation = []
    for column in columns:
        block.place("rppd", {"w": "0.5u", "l": micron(column[1] * 1e-6), "b": "0"}, column[0], body)

    # series chains: jumpers alternate ends, and the two levels of an array alternate columns
    chains = defaultdict(list)
    for column in columns:
        if column[2] is not None:
            chains[column[2]].append(column)
    for owner, segments in chains.items():
        level = segments[0][5] % 2
        first, second = devices[owner].nets[:2]
        count = len(segments)
        ends = []   # (column, end) where end is 0 bottom, 1 top
        start = 1 if owner in FROM_TOP else 0
        for k, column in enumerate(segments):
            entry = (column, (start + k) % 2)
            ends.append((entry, (column, 1 - entry[1])))
        terminals = [(ends[0][0], first), (ends[-1][1], second)]
        for (column, end), net in terminals:
            head_x, head_y = column[0] + 0.25, head_of(body, column, end)
            block.via(VIA1, head_x, head_y)
            block.pins.append(Pin(net, head_x, head_y, "res_high" if end else "res_low", "head"))
        for k in range(count - 1):
            (a, end), (b, _) = ends[k][1], ends[k + 1][0]
            net = f"{owner}#{k}"
            jumper(block, body, a, b, end, level, net)
        resistance = 507.8 * devices[owner].size["l"] * 1e6 + 141
        drawn = 507.8 * sum(column[1] for column in segments) + 141 * count
        deviation.append((owner, count, segments[0][1], 100 * (drawn / resistance - 1)))

    # dummies tie to the ring
    for column in columns:
        if column[2] is None:
            for end in (0, 1):
                head_x, head_y = column[0] + 0.25, head_of(body, column, end)
                block.via(VIA1, head_x, head_y)
                ring_y = y + TAP / 2 if end == 0 else top + TAP / 2
                block.box(METAL2, head_x - 0.1, min(head_y, ring_y) - 0.145, head_x + 0.1, max(head_y, ring_y) + 0.145, "VSS")
                block.via(VIA1, head_x, ring_y)
    block.resistor_report = deviation
    return top + TAP - y, used


def head_of(body, column, end):
    return body - 0.28 if end == 0 else body + column[1] + 0.28


def jumper(block, body, a, b, end, level, net):
    """Join the heads of two segments at one end: Metal1 one level, Metal2 the other."""
    xa, xb = a[0] + 0.25, b[0] + 0.25
    ya, yb = head_of(body, a, end), head_of(body, b, end)
    sign = -1 if end == 0 else 1
    if level == 0:
        for xs, ys in ((xa, ya), (xb, yb)):
            far = ys + sign * 1.07
            block.box(METAL1, xs - 0.15, ys, xs + 0.15, far + sign * 0.15, net)
        far = ya + sign * 1.07
        block.box(METAL1, xa - 0.15, far - 0.15, xb + 0.15, far + 0.15, net)
    else:
        for xs, ys in ((xa, ya), (xb, yb)):
            block.via(VIA1, xs, ys)
            far = ys + sign * 1.82
            block.box(METAL2, xs - 0.1, min(ys, far) - 0.145, xs + 0.1, max(ys, far) + 0.145, net)
        far = ya + sign * 1.82
        block.box(METAL2, xa - 0.1, far - 0.15, xb + 0.1, far + 0.15, net)


# capacitors

def draw_caps(block, row, x, y):
    """Capacitors of a row left to right; those of one whole order stack upwards, each
    shifted right so that the trunks of the upper one pass beside the plates below.
    Returns the right edge."""
    devices = block.devices
    columns = defaultdict(list)
    for order, name, what in row_items(row, devices):
        if what == "device" and devices[name].model == "cap_cmim":
            columns[int(order)].append(name)
    right = x
    for _, names in sorted(columns.items()):
        low, shift = y, 0.0
        for name in names:
            device = devices[name]
            w, length = snap(device.size["w"] * 1e6), snap(device.size["l"] * 1e6)
            draw_cap(block, name, x + shift, low, w, length)
            right = max(right, x + shift + w + 0.6)
            low += length + 4.0 + 1.2 + 0.6
            shift += 4.0
        x = right + CAP_GAP
    return right


def draw_cap(block, name, x, y, w, length):
    """One cap_cmim with both plates brought out below it to Metal4 trunks."""
    device = block.devices[name]
    block.place("cmim", {"w": micron(w * 1e-6), "l": micron(length * 1e-6)}, x, y + 4.0)
    plate, bottom_plate = device.nets[0], device.nets[1]

    # bottom plate: a Metal5 tab down to a Via4 and the trunk
    xb = x + 1.0
    block.box(METAL5, xb - 0.5, y + 2.2, xb + 0.5, y + 4.0 - 0.6, bottom_plate)
    block.via(VIA4, xb, y + 2.6)
    block.box(METAL4, xb - 0.15, y + 2.3, xb + 0.15, y + 2.9, bottom_plate)
    block.cap_trunks.append((bottom_plate, xb, y + 2.9))

    # top plate: a TopMetal1 tab over the edge to its own Metal5 island
    xt = x + w - 1.6
    block.box(TOPMETAL1, xt - 1.0, y + 0.2, xt + 1.0, y + 4.0 + 2.5, plate)
    block.box(METAL5, xt - 0.7, y + 0.3, xt + 0.7, y + 1.7, plate)
    block.via(TOPVIA1, xt, y + 1.0, 0.42)
    block.via(VIA4, xt, y + 1.0)
    block.box(METAL4, xt - 0.15, y + 0.7, xt + 0.15, y + 1.3, plate)
    block.cap_trunks.append((plate, xt, y + 1.3))


def draw_caps_row(block, y):
    return draw_caps(block, "caps", SIDE + MARGIN, y) + MARGIN + SIDE


# wiring

def draw_channels(block, tracks=None, trunks=None):
    tracks = TRACKS if tracks is None else tracks
    trunks = TRUNKS if trunks is None else trunks
    width = block.width
    y_of = {}
    for channel, entries in tracks.items():
        if channel not in block.channels:
            raise SystemExit(f"TRACKS names an unknown channel {channel}")
        nets = [net for entry in entries for net in entry.split()]
        if len(set(nets)) != len(nets):
            raise SystemExit(f"channel {channel} lists a net twice")
        for k, entry in enumerate(entries):
            for net in entry.split():
                y_of[channel, net] = block.channels[channel] + CHANNEL_MARGIN + k * TRACK_PITCH + TRACK_WIDTH / 2
    spans = defaultdict(list)

    # stubs from pins to tracks, or to the ring of their own net
    problems = []
    for pin in block.pins:
        ring = ring_under(block, pin)
        if ring is not None and pin.kind != "ring":
            target = ring
        elif (pin.channel, pin.net) in y_of:
            target = y_of[pin.channel, pin.net]
            spans[pin.channel, pin.net].append(pin.x)
        else:
            problems.append(f"{pin.net} reaches channel {pin.channel} at x={pin.x:.2f} but has no track there")
            continue
        block.box(METAL2, pin.x - 0.1, min(pin.y, target) - 0.145, pin.x + 0.1, max(pin.y, target) + 0.145, pin.net)
        if pin.kind != "head":
            block.via(VIA1, pin.x, pin.y)
        block.via(VIA2 if target != ring else VIA1, pin.x, target)

    # trunks
    nets_of = defaultdict(list)
    for (channel, net), y in y_of.items():
        nets_of[net].append(y)
    runs = []
    for net, places in trunks.items():
        levels = list(nets_of.get(net, []))
        stacks = []
        for x in places:
            x = snap(x if x >= 0 else width + x)
            here = [ring for ring in block.rings if ring[0] == net and any(a <= x - 0.3 and x + 0.3 <= b for a, b in ring[5])]
            stacks += [(x, (ring[2] + ring[4]) / 2) for ring in here]
            ys = levels + [(ring[2] + ring[4]) / 2 for ring in here]
            if len(ys) < 2:
                problems.append(f"trunk of {net} at x={x:.2f} joins fewer than two tracks or rings")
                continue
            runs.append((net, x, min(ys), max(ys)))
            for (channel, other), y in y_of.items():
                if other == net:
                    spans[channel, net].append(x)
        block.stacks += stacks
        for x, y in stacks:
            for layer in (VIA1, VIA2, VIA3):
                block.via(layer, x, y)
            block.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
            block.box(METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    for net, x, y_top in block.cap_trunks:
        below = [(y, key) for key, y in y_of.items() if key[1] == net and y < y_top]
        if not below:
            problems.append(f"capacitor plate on {net} at x={x:.2f} finds no track below it")
            continue
        y, key = max(below)
        runs.append((net, x, y, y_top))
        spans[key].append(x)
    for net, x, low, high in runs:
        block.box(METAL4, x - 0.15, low - 0.15, x + 0.15, high + 0.15, net)
        for (channel, other), y in y_of.items():
            if other == net and low - 1e-6 <= y <= high + 1e-6:
                block.via(VIA3, x, y)

    # tracks
    for key, y in y_of.items():
        if not spans[key]:
            problems.append(f"track of {key[1]} in channel {key[0]} joins nothing")
            continue
        block.box(METAL3, min(spans[key]) - 0.3, y - TRACK_WIDTH / 2, max(spans[key]) + 0.3, y + TRACK_WIDTH / 2, key[1])
    block.track_y, block.trunk_runs = y_of, runs

    # every net is in one piece, and every ring reaches its net
    for net in sorted({pin.net for pin in block.pins}):
        channels = {pin.channel for pin in block.pins if pin.net == net and ring_under(block, pin) is None}
        # a well tapped from two channels joins them
        for ring in block.rings:
            taps = {pin.channel for pin in block.pins if pin.kind == "ring" and pin.net == net == ring[0]
                    and ring[1] <= pin.x <= ring[3] and ring[2] <= pin.y <= ring[4]}
            if len(taps) > 1 and taps & channels:
                channels = (channels - taps) | {min(taps)}
        if len(channels) > 1 and net not in trunks:
            problems.append(f"{net} has pins in channels {sorted(channels)} but no trunk")
    for ring in block.rings:
        fed = any(abs(y - (ring[2] + ring[4]) / 2) < 1e-6 and ring[1] <= x <= ring[3] for x, y in block.stacks)
        if not fed and not any(pin.kind == "ring" and pin.net == ring[0] and ring[1] <= pin.x <= ring[3] for pin in block.pins):
            problems.append(f"the {ring[0]} ring at ({ring[1]:.1f}, {ring[2]:.1f}) reaches no trunk")
    if problems:
        raise SystemExit("wiring:\n  " + "\n  ".join(problems))


def ring_under(block, pin):
    """The ring top strip that a pin of the ring's own net ends on, if any."""
    if pin.kind in ("head",):
        return None
    for net, x0, y0, x1, y1, _ in block.rings:
        if net == pin.net and x0 <= pin.x <= x1 and y0 <= pin.y <= y1:
            return y1 - TAP / 2
    return None


def check_shorts(block):
    """Different nets on one metal must keep the layer's spacing."""
    problems = []
    for layer, space in SPACING.items():
        shapes = sorted((shape for shape in block.shapes[layer] if shape[4] is not None), key=lambda s: s[0])
        active = []
        for shape in shapes:
            active = [other for other in active if other[2] + space > shape[0]]
            for other in active:
                if other[4] != shape[4] and other[1] < shape[3] + space and shape[1] < other[3] + space:
                    gap_x = max(other[0] - shape[2], shape[0] - other[2])
                    gap_y = max(other[1] - shape[3], shape[1] - other[3])
                    if max(gap_x, gap_y) < space - 1e-6:
                        problems.append(f"layer {layer[0]}: {other[4]} and {shape[4]} at ({shape[0]:.2f}, {shape[1]:.2f})")
            active.append(shape)
    if problems:
        raise SystemExit(f"{len(problems)} shorts or spacing faults in the wiring:\n  " + "\n  ".join(problems[:40]))


# the block

def build(devices, tracks=None, trunks=None, wire=True):
    check_placement(devices)
    block = Block(devices)
    block.tracks = TRACKS if tracks is None else tracks

    # widths first, then the rows at full width
    probe = Block(devices)
    probe.tracks = block.tracks
    widths = []
    for row in ROWS:
        if row == "res":
            widths.append(draw_resistor_row(probe, 0, 1000)[1])
        elif row == "caps":
            widths.append(draw_caps_row(probe, 0))
        else:
            widths.append(draw_mos_row(probe, row, 0, 1000)[1])
    block.width = width = snap(max(widths))
    y = 0.0
    counts = {channel: len(nets) for channel, nets in (TRACKS if tracks is None else tracks).items()}

    def channel(name):
        nonlocal y
        block.channels[name] = y
        y += 2 * CHANNEL_MARGIN + max(counts.get(name, 0) * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH), 0)

    block.row_y = {}
    channel("res_low")
    below = "res_low"
    for row in ROWS:
        block.row_y[row] = y
        if row == "res":
            y += draw_resistor_row(block, y, width)[0]
            channel("res_high")
            below = "res_high"
        elif row == "caps":
            draw_caps_row(block, y)
            y += 4.0 + max(block.devices[name].size["l"] * 1e6 for _, name, _ in row_items("caps", devices)) + 0.6
        else:
            well = WELL_MARGIN if row.startswith("p") else 0
            y += well
            block.row_y[row] = y
            y += draw_mos_row(block, row, y, width, below)[0] + well
            channel(row)
            below = row
    block.height = y
    if not wire:
        return block
    draw_channels(block, tracks, trunks)
    check_shorts(block)
    for port, where in LABELS.items():
        if where == "trunk":
            net, x, low, high = next(run for run in block.trunk_runs if run[0] == port)
            block.labels.append((port, METAL4, x, (low + high) / 2))
        else:
            y = block.track_y.get((where, port))
            if y is None:
                raise SystemExit(f"port {port} has no track in {where} to carry its label")
            xs = [pin.x for pin in block.pins if pin.net == port and pin.channel == where]
            block.labels.append((port, METAL3, min(xs) if xs else width / 2, y))
    return block


def write_gds(block, cells_gds, out):
    import gdstk

    source = {cell.name: cell for cell in gdstk.read_gds(str(cells_gds)).cells}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    used = set()
    for name, x, y in block.references:
        if name not in source:
            raise SystemExit(f"{cells_gds} has no cell {name}; run the pcell step again")
        top.add(gdstk.Reference(source[name], (x, y)))
        used.add(name)
    for name in sorted(used):
        for cell in [source[name], *source[name].dependencies(True)]:
            if cell.name not in [c.name for c in library.cells]:
                library.add(cell)
    for layer, shapes in block.shapes.items():
        for x0, y0, x1, y1, _ in shapes:
            if x1 - x0 > 0 and y1 - y0 > 0:
                top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for text, layer, x, y in block.labels:
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))
    library.add(top)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


def main():
    parser = argparse.ArgumentParser(description="Draw stage 1 with servo 1.")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the schematic cells")
    parser.add_argument("--pcells", help="write the device cells wanted, as JSON, and stop")
    parser.add_argument("--devices", default=str(ROOT / "build/layout/devices.gds"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/stage1.gds"))
    args = parser.parse_args()
    devices = schematic(args.cells)
    block = build(devices, wire=not args.pcells)
    if args.pcells:
        Path(args.pcells).parent.mkdir(parents=True, exist_ok=True)
        Path(args.pcells).write_text(json.dumps([[name, *block.requests[name]] for name in sorted(block.requests)], indent=0))
        return
    for owner, count, length, error in block.resistor_report:
        note = "" if abs(error) <= 0.5 else "  over 0.5%"
        print(f"{owner}: {count} x {length:g} um, {error:+.2f}% against the schematic at tt{note}")
    write_gds(block, args.devices, args.out)
    print(f"{args.out}: {block.width:.1f} x {block.height:.1f} um")


if __name__ == "__main__":
    main()
