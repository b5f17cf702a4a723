import json
import math
from dataclasses import asdict, dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

DENSITY = 8
STRING_UNITS = 81
FIXED_UNITS = 50
BITS = 5
LOWEST_CODE = 0
HIGHEST_CODE = 2**BITS - 1

REFERENCE_TEMP = 27.0
REFERENCE_VDD = 3.3
OUTPUTS = ("isnk0", "isnk1", "isrc0", "isrc1")


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code {code!r} is not an integer")
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise ValueError(f"code {code} outside {LOWEST_CODE}..{HIGHEST_CODE}")
    return [(code >> bit) & 1 for bit in range(BITS)]


# the production trim's law: R(code) = r_u (81 - code), a fixed binary string
def binary_units(code):
    code_bits(code)
    return STRING_UNITS - code


def law_current(current, code_from, code_to):
    return current * binary_units(code_from) / binary_units(code_to)


@dataclass(frozen=True)
class Parameters:
    corner: str
    nf: float
    tnf: float
    unit_ohm: float
    unit_tc1: float
    unit_tc2: float
    weights: tuple
    switch_ohm: tuple
    switch_tc1: float
    switch_tc2: float
    offset_v: float
    gains: dict
    supply: float

    def __post_init__(self):
        _check(self)

    def save(self, path):
        with open(path, "w", encoding="utf-8") as file:
            json.dump(asdict(self), file, indent=1)
            file.write("\n")

    @classmethod
    def load(cls, path, corner=None):
        with open(path, encoding="utf-8") as file:
            data = json.load(file)
        parameters = cls.from_dict(data)
        if corner is not None and parameters.corner != corner:
            raise ValueError(f"parameters fitted at {parameters.corner}, not {corner}")
        return parameters

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("parameter set is not a table")
        names = {name for name in cls.__dataclass_fields__}
        missing = sorted(names - set(data))
        unknown = sorted(set(data) - names)
        if missing:
            raise ValueError("missing parameter " + ", ".join(missing))
        if unknown:
            raise ValueError("unknown parameter " + ", ".join(unknown))
        values = dict(data)
        for name in ("weights", "switch_ohm"):
            if not isinstance(values[name], (list, tuple)):
                raise ValueError(f"{name} is not a list")
            values[name] = tuple(values[name])
        return cls(**values)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not finite")


def _check(parameters):
    if not isinstance(parameters.corner, str) or not parameters.corner:
        raise ValueError("corner is not named")
    for name in ("nf", "tnf", "unit_ohm", "unit_tc1", "unit_tc2", "switch_tc1", "switch_tc2",
                 "offset_v", "supply"):
        _number(name, getattr(parameters, name))
    for name in ("weights", "switch_ohm"):
        values = getattr(parameters, name)
        if len(values) != BITS:
            raise ValueError(f"{name} holds {len(values)} values, not {BITS}")
        for value in values:
            _number(name, value)
    if not isinstance(parameters.gains, dict) or sorted(parameters.gains) != sorted(OUTPUTS):
        raise ValueError("gains must name exactly " + ", ".join(OUTPUTS))
    for name, value in parameters.gains.items():
        _number(f"gain of {name}", value)

    # ranges that a real npn array, string and mirror can have; a garbled set lands outside them
    if not 0.9 < parameters.nf < 1.2:
        raise ValueError(f"nf {parameters.nf} outside 0.9..1.2")
    if not 100 < parameters.unit_ohm < 10000:
        raise ValueError(f"unit resistance {parameters.unit_ohm} Ohm outside 100..10000")
    if not all(0 < value < 2 for value in parameters.gains.values()):
        raise ValueError("an output gain lies outside 0..2")


# nf(T) = nf (1 + tnf (T - 27))
def emission(parameters, temp):
    return parameters.nf * (1 + parameters.tnf * (temp - REFERENCE_TEMP))


def delta_vbe(parameters, temp):
    return emission(parameters, temp) * thermal_voltage(temp) * math.log(DENSITY)


def unit_resistance(parameters, temp):
    step = temp - REFERENCE_TEMP
    return parameters.unit_ohm * (1 + parameters.unit_tc1 * step + parameters.unit_tc2 * step**2)


def switch_resistance(parameters, bit, temp):
    step = temp - REFERENCE_TEMP
    scale = 1 + parameters.switch_tc1 * step + parameters.switch_tc2 * step**2
    return parameters.switch_ohm[bit] * scale


# R(code, T) = r_u(T) (81 - sum of the set bits' weights) + the closed switches;
# with every weight at 2^bit this is r_u (81 - code) plus the switches
def resistance(parameters, code, temp):
    bits = code_bits(code)
    removed = sum(weight for bit, weight in zip(bits, parameters.weights) if bit)
    switches = sum(switch_resistance(parameters, index, temp) for index, bit in enumerate(bits) if bit)
    return unit_resistance(parameters, temp) * (STRING_UNITS - removed) + switches


def loop_current(parameters, temp, code):
    return (delta_vbe(parameters, temp) + parameters.offset_v) / resistance(parameters, code, temp)


# I_k(T, VDD, code) = g_k (nf(T) VT ln 8 + V_os) / R(code, T) (1 + s (VDD - 3.3 V))
def current(parameters, output, temp, vdd, code):
    if output not in parameters.gains:
        raise ValueError(f"unknown output {output!r}")
    supply = 1 + parameters.supply * (vdd - REFERENCE_VDD)
    return parameters.gains[output] * loop_current(parameters, temp, code) * supply


def mean_current(parameters, temp, vdd, code):
    return sum(current(parameters, name, temp, vdd, code) for name in OUTPUTS) / len(OUTPUTS)


# fits from block simulations, each block driven by bench currents of its own

def _series(temps, values, name):
    temps = [float(temp) for temp in temps]
    values = [float(value) for value in values]
    if len(temps) != len(values):
        raise ValueError(f"{name}: {len(temps)} temperatures against {len(values)} values")
    if len(temps) < 3:
        raise ValueError(f"{name}: at least three temperatures are needed")
    for value in temps + values:
        _number(name, value)
    if max(temps) - min(temps) < 50:
        raise ValueError(f"{name}: temperatures span under 50 K")
    return temps, values


def _polynomial(temps, values, degree):
    # least squares in powers of (T - 27)
    import numpy

    steps = numpy.array(temps) - REFERENCE_TEMP
    matrix = numpy.vstack([steps**power for power in range(degree + 1)]).T
    coefficients, *_ = numpy.linalg.lstsq(matrix, numpy.array(values), rcond=None)
    return [float(value) for value in coefficients]


def fit_emission(temps, dvbe):
    temps, dvbe = _series(temps, dvbe, "delta-VBE")
    ratios = [value / (thermal_voltage(temp) * math.log(DENSITY)) for temp, value in zip(temps, dvbe)]
    constant, slope = _polynomial(temps, ratios, 1)
    return constant, slope / constant


def fit_unit(temps, resistances):
    temps, resistances = _series(temps, resistances, "unit resistance")
    constant, linear, square = _polynomial(temps, resistances, 2)
    return constant, linear / constant, square / constant


def fit_switches(temps, sums):
    temps, sums = _series(temps, sums, "switch resistance")
    constant, linear, square = _polynomial(temps, sums, 2)
    return linear / constant, square / constant


# segment taps from the top: bit 4's segment lies between t16 and t8, bit 0's between t1 and vss
SEGMENTS = (("t1", None), ("t2", "t1"), ("t4", "t2"), ("t8", "t4"), ("t16", "t8"))


def segment_switches(taps, current):
    # at code 31 every segment is shorted, so the drop across its taps is its switch in
    # parallel with the segment
    switches = []
    for upper, lower in SEGMENTS:
        drop = taps[upper] - (taps[lower] if lower else 0.0)
        switches.append(drop / current)
    return tuple(switches)


def fit_weights(string, switches, unit):
    # string maps the codes 0 and 2^bit to the string's resistance; a set bit removes its
    # segment and adds its closed switch, so the weight in units is
    # (R(0) - R(2^bit) + switch) / r_u
    weights = []
    for bit in range(BITS):
        if 0 not in string or 2**bit not in string:
            raise ValueError(f"string resistance at code {2**bit} or 0 missing")
        weights.append((string[0] - string[2**bit] + switches[bit]) / unit)
    return tuple(weights)


def fit_offset(pair_offset, mirror_error, nf, temp):
    # the loop holds I1 = (1 + e) I2, so the npn pair sees a density of 8 (1 + e) and the
    # gates of m1 and m2 differ by the pair's own offset at those currents
    return pair_offset + nf * thermal_voltage(temp) * math.log(1 + mirror_error)


def fit_outputs(supplies, currents, reference):
    import numpy

    gains = {}
    slopes = []
    for name in OUTPUTS:
        values = currents[name]
        if len(values) != len(supplies) or len(supplies) < 3:
            raise ValueError(f"{name}: supply sweep incomplete")
        slope, intercept = numpy.polyfit(numpy.array(supplies) - REFERENCE_VDD, values, 1)
        gains[name] = float(intercept) / reference
        slopes.append(float(slope) / float(intercept))
    return gains, sum(slopes) / len(slopes)


# output current noise, carried as figures and not computed: .noise on the transistors at tt,
# 27 C, code 16, extracted core, bench noise of make curves (isnk0 stands for both sinks and
# isrc0 for both sources); amperes per root hertz at 10 Hz and 10 kHz, amperes rms over
# 0.1 Hz to 100 kHz
NOISE = {
    "sink": {"density_10hz": 14.72e-12, "density_10khz": 1.433e-12, "rms": 390.9e-12},
    "source": {"density_10hz": 14.37e-12, "density_10khz": 1.370e-12, "rms": 370.9e-12},
}


def output_noise(output):
    if output not in OUTPUTS:
        raise ValueError(f"unknown output {output!r}")
    return NOISE["sink" if output.startswith("isnk") else "source"]
