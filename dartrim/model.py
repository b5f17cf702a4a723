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
    def load(cls, path):
        with open(path, encoding="utf-8") as file:
            data = json.load(file)
        return cls.from_dict(data)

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
