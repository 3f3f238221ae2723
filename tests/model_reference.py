"""The model's equations in Python, independent of ngspice: the expected figures of its test decks."""

import cmath
import math
import re

# transducer and bench conditions, as in the decks
SOURCE_OHM = 1000.0
SHUNT_FARAD = 1e-9
KELVIN = 300.15
BOLTZMANN = 1.380649e-23
SIGNAL_HZ = 40e3
OFFSET_V = 10e-3
BURST_V = 100e-3
BURST_START = 0.1e-3
BURST_STOP = 0.6e-3
BURST_END = 1.6e-3
ECHO_V = 0.3e-3
ECHO_LENGTH = 0.5e-3
RECOVERY_BAND = 0.05

STAGE_KEYS = ("g", "fp", "fin", "rin", "clip", "knee", "vos", "white", "kf", "af",
              "k", "tau", "a0", "ilim", "vlin", "vsos")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_parameters(path):
    values = {}
    in_param = False
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            in_param = True
            line = line[len(".param"):]
        elif line.startswith("+") and in_param:
            line = line[1:]
        else:
            in_param = False
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            values[name.lower()] = spice_number(value)
    stages = []
    for index in (1, 2, 3):
        missing = [key for key in STAGE_KEYS if f"{key}{index}" not in values]
        if missing:
            raise ValueError(f"{path.name}: stage {index} lacks {', '.join(missing)}")
        stages.append({key: values[f"{key}{index}"] for key in STAGE_KEYS})
    return stages


class Chain:
    """The model's equations, evaluated independently of ngspice."""

    def __init__(self, stages):
        self.stages = stages

    # small signal

    def source(self, s):
        shunt = 1 / (1 / (2 * self.stages[0]["rin"]) + s * SHUNT_FARAD)
        return shunt / (shunt + SOURCE_OHM)

    def stage(self, s, index):
        q = self.stages[index]
        loop = q["g"] * q["k"]
        servo = loop / (s * q["tau"] + loop / q["a0"])
        input_pole = 1 + s / (2 * math.pi * q["fin"])
        closed_pole = 1 + s / (2 * math.pi * q["fp"])
        return -q["g"] / input_pole / (closed_pole + servo)

    def response(self, frequency, stages=3):
        s = 2j * math.pi * frequency
        value = self.source(s)
        for index in range(stages):
            value *= self.stage(s, index)
        return value

    def gain_db(self, frequency):
        return 20 * math.log10(abs(self.response(frequency)))

    def corner(self, low, high):
        target = self.gain_db(SIGNAL_HZ) - 3
        rising = self.gain_db(low) < target
        for _ in range(200):
            middle = math.sqrt(low * high)
            if (self.gain_db(middle) < target) == rising:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def noise(self, frequency):
        density = 4 * BOLTZMANN * KELVIN * SOURCE_OHM
        for index, q in enumerate(self.stages):
            own = q["white"] + q["kf"] / frequency ** q["af"]
            density += own / abs(self.response(frequency, index)) ** 2
        return density

    # large signal

    def clipped(self, q, amp):
        share = (amp * amp / (4 * q["clip"] ** 2) + 1e-18) ** (q["knee"] / 2)
        return amp / (1 + share) ** (1 / q["knee"])

    def servo_rate(self, q, vout, state):
        leak = q["g"] * q["k"] / q["a0"]
        return (q["vlin"] * math.tanh((vout - q["vsos"]) / q["vlin"]) - leak * state) / q["tau"]

    def operating_point(self, source_volts):
        """Settled state for a DC source, one stage at a time by bisection."""
        rin = 2 * self.stages[0]["rin"]
        vin = source_volts * rin / (rin + SOURCE_OHM)
        state = [vin]
        for q in self.stages:
            def balance(vout):
                servo = q["a0"] / (q["g"] * q["k"]) * q["vlin"] * math.tanh((vout - q["vsos"]) / q["vlin"])
                amp = -q["g"] * (vin + q["vos"] + q["k"] * servo)
                return vout - self.clipped(q, amp), servo, amp
            low, high = -2 * q["clip"], 2 * q["clip"]
            for _ in range(200):
                middle = (low + high) / 2
                if balance(middle)[0] > 0:
                    high = middle
                else:
                    low = middle
            vout = (low + high) / 2
            _, servo, amp = balance(vout)
            state += [vin, amp, servo]
            vin = vout
        return state, vin

    def derivative(self, t, state, source):
        rin = 2 * self.stages[0]["rin"]
        rate = [((source(t) - state[0]) / SOURCE_OHM - state[0] / rin) / SHUNT_FARAD]
        vin = state[0]
        for index, q in enumerate(self.stages):
            pole, amp, servo = state[1 + 3 * index:4 + 3 * index]
            vout = self.clipped(q, amp)
            rate.append((vin - pole) * 2 * math.pi * q["fin"])
            rate.append((-amp - q["g"] * (pole + q["vos"] + q["k"] * servo)) * 2 * math.pi * q["fp"])
            rate.append(self.servo_rate(q, vout, servo))
            vin = vout
        return rate, vin

    def transient(self, source, stop, step=10e-9):
        """Classical Runge-Kutta from the operating point at zero input."""
        state, _ = self.operating_point(0.0)
        times, outputs = [], []
        count = int(round(stop / step))
        for n in range(count + 1):
            t = n * step
            k1, vout = self.derivative(t, state, source)
            times.append(t)
            outputs.append(vout)
            if n == count:
                break
            k2, _ = self.derivative(t + step / 2, [x + step / 2 * d for x, d in zip(state, k1)], source)
            k3, _ = self.derivative(t + step / 2, [x + step / 2 * d for x, d in zip(state, k2)], source)
            k4, _ = self.derivative(t + step, [x + step * d for x, d in zip(state, k3)], source)
            state = [x + step / 6 * (a + 2 * b + 2 * c + d)
                     for x, a, b, c, d in zip(state, k1, k2, k3, k4)]
        return times, outputs


def recovery(times, outputs, start):
    final = outputs[-1]
    index = len(outputs) - 1
    while index > 0 and abs(outputs[index] - final) < RECOVERY_BAND:
        index -= 1
    return (times[index] - start) * 1e6


def burst_source(t):
    if BURST_START <= t < BURST_STOP:
        return BURST_V * math.sin(2 * math.pi * SIGNAL_HZ * (t - BURST_START))
    return 0.0


def echo_source(t):
    if t < ECHO_LENGTH:
        return ECHO_V * math.sin(2 * math.pi * SIGNAL_HZ * t)
    return 0.0


def expected_figures(chain):
    stages = chain.stages
    figures = {}

    product = 1.0
    for q in stages:
        product *= q["g"]
    response = chain.response(SIGNAL_HZ)
    figures["ac"] = {
        "inner_db": (20 * math.log10(product), 0.1),
        "gain_db": (chain.gain_db(SIGNAL_HZ), 0.02),
        "phase_deg": (math.degrees(cmath.phase(response)), 0.5),
        "phase_2k_deg": (math.degrees(cmath.phase(chain.response(2e3))), 0.5),
        "f_high_khz": (chain.corner(SIGNAL_HZ, 100e6) / 1e3, "1%"),
        "f_low_khz": (chain.corner(1.0, SIGNAL_HZ) / 1e3, "1%"),
    }

    figures["noise"] = {
        "vn_nv": (math.sqrt(chain.noise(SIGNAL_HZ)) * 1e9, "2%"),
        "vn_2k_nv": (math.sqrt(chain.noise(2e3)) * 1e9, "2%"),
    }

    figures["offset"] = {
        "pos_mv": (chain.operating_point(OFFSET_V)[1] * 1e3, 0.002),
        "neg_mv": (chain.operating_point(-OFFSET_V)[1] * 1e3, 0.002),
        "vcm_v": (0.6, 1e-6),
    }

    times, outputs = chain.transient(burst_source, BURST_END)
    inside = [v for t, v in zip(times, outputs) if 0.2e-3 <= t <= BURST_STOP]
    figures["burst"] = {
        "top_v": (max(inside) / 2, 1e-3),
        "bottom_v": (min(inside) / 2, 1e-3),
        "recover_us": (recovery(times, outputs, BURST_STOP), 2.0),
        "final_mv": (outputs[-1] * 1e3, 0.02),
    }

    times, outputs = chain.transient(echo_source, ECHO_LENGTH)
    window = [v for t, v in zip(times, outputs) if t >= ECHO_LENGTH - 5 / SIGNAL_HZ]
    amplitude = (max(window) - min(window)) / 2
    figures["ping"] = {
        "ping_gain_db": (20 * math.log10(amplitude / ECHO_V), 0.1),
        "tx_top_v": (max(inside), 2e-3),
        "source_top_mv": (ECHO_V * 1e3, 0.005),
    }
    figures["blocks"] = {name: figures[deck][name] for deck, names in
                         (("ac", ("gain_db", "f_high_khz", "f_low_khz")),
                          ("offset", ("pos_mv", "neg_mv")))
                         for name in names}
    return figures


# deliberate slips in a copy of the model, each of which at least one test must catch
MUTANTS = {
    "servo sign": ("(V(pole) + (vos) + (inject))", "(V(pole) + (vos) - (inject))"),
    "stage sign": ("I(amp) <+ V(amp) + (g)", "I(amp) <+ V(amp) - (g)"),
    "closed-loop pole x2": ("`M_TWO_PI * (fp)", "`M_PI * (fp)"),
    "input pole x2": ("`M_TWO_PI * (fin)", "`M_PI * (fin)"),
    "tau x2": ("ddt((cs) * V(state))", "ddt(2 * (cs) * V(state))"),
    "leak x2": ("V(state) / (rleak)", "2 * V(state) / (rleak)"),
    "clip x2": ("(4 * (clip) * (clip))", "((clip) * (clip))"),
    "knee ignored": ("1 / (knee)))", "0.5))"),
    "white noise x2": ("white_noise(white,", "white_noise(2 * (white),"),
    "offset sign": ("(V(pole) + (vos)", "(V(pole) - (vos)"),
    "servo offset sign": ("V(sensep, sensen) - (vsos)", "V(sensep, sensen) + (vsos)"),
    "slew x2": ("- (ilim) * tanh(", "- 2 * (ilim) * tanh(0.5 * "),
}
