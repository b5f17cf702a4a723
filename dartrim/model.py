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


def _bits(code, count, name):
    highest = 2**count - 1
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"{name} {code!r} is not an integer")
    if not 0 <= code <= highest:
        raise ValueError(f"{name} {code} outside 0..{highest}")
    return [(code >> bit) & 1 for bit in range(count)]


def code_bits(code):
    return _bits(code, BITS, "code")


# the production trim's law: R(code) = r_u (81 - code), a fixed binary string
def binary_units(code):
    code_bits(code)
    return STRING_UNITS - code


def law_current(current, code_from, code_to):
    return current * binary_units(code_from) / binary_units(code_to)



# the zero-TC sink: rc = r_u (60 - tz), each bit shorting its binary segment, and a ptat copy of
# 2.85/8 of m4 beside the ctat part
RC_UNITS = 60
Z_BITS = 4
LOWEST_Z_CODE = 0
HIGHEST_Z_CODE = 2**Z_BITS - 1
MIDDLE_Z_CODE = 8
PTAT_SHARE = 2.85 / 8
Z_OUTPUT = "isnkz"


def z_code_bits(code):
    return _bits(code, Z_BITS, "tz code")


def rc_units(code):
    z_code_bits(code)
    return RC_UNITS - code


def ctat_law_code(isnkz, ptat, target=1.00):
    # isnkz(tz) = PTAT_SHARE ptat + ctat(middle) rc_units(middle) / rc_units(tz); returns the
    # unrounded tz that brings isnkz to the target, from isnkz measured at the middle code
    ptat_part = PTAT_SHARE * ptat
    ctat = isnkz - ptat_part
    wanted = target - ptat_part
    if ctat <= 0 or wanted <= 0:
        raise ValueError(f"no ctat part: isnkz {isnkz:g}, ptat part {ptat_part:g}")
    return RC_UNITS - rc_units(MIDDLE_Z_CODE) * ctat / wanted


def ctat_law_current(isnkz, ptat, code_from, code_to):
    ptat_part = PTAT_SHARE * ptat
    return ptat_part + (isnkz - ptat_part) * rc_units(code_from) / rc_units(code_to)

# the sink's fitted terms: VBE of q1 at 1 uA and VGS of m1 as polynomials in (T - 27) and
# ln(I / 1 uA), rc's unit, weights and switches as the ptat string's, and the sum's gains in
# powers of (T - 27)
SINK_CURRENT = 1e-6
PAIR_WIDTH = 20.0
COPY_WIDTH = 13.0
Z_SEGMENTS = (("t1", None), ("t2", "t1"), ("t4", "t2"), ("t8", "t4"))
VBE_DEGREE = 3
GATE_DEGREES = (2, 3)
BODY_DEGREES = (2, 2)
GAIN_DEGREE = 2


@dataclass(frozen=True)
class Sink:
    vbe: tuple
    gate: tuple
    body: tuple
    rc_unit_ohm: float
    rc_unit_tc1: float
    rc_unit_tc2: float
    rc_weights: tuple
    rc_switch_ohm: tuple
    rc_switch_tc1: float
    rc_switch_tc2: float
    sink_gain: tuple
    ptat_gain: tuple
    ctat_gain: tuple
    supply: float

    def __post_init__(self):
        _check_sink(self)

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("sink parameters are not a table")
        names = set(cls.__dataclass_fields__)
        missing = sorted(names - set(data))
        unknown = sorted(set(data) - names)
        if missing:
            raise ValueError("missing sink parameter " + ", ".join(missing))
        if unknown:
            raise ValueError("unknown sink parameter " + ", ".join(unknown))
        values = dict(data)
        for name in ("vbe", "rc_weights", "rc_switch_ohm", "sink_gain", "ptat_gain", "ctat_gain"):
            if not isinstance(values[name], (list, tuple)):
                raise ValueError(f"sink {name} is not a list")
            values[name] = tuple(values[name])
        for name in ("gate", "body"):
            if not isinstance(values[name], (list, tuple)) or not all(
                    isinstance(row, (list, tuple)) for row in values[name]):
                raise ValueError(f"sink {name} is not a table of rows")
            values[name] = tuple(tuple(row) for row in values[name])
        return cls(**values)


def _numbers(name, values, count):
    if not isinstance(values, tuple) or len(values) != count:
        raise ValueError(f"{name} must hold {count} values")
    for value in values:
        _number(name, value)


def _check_sink(sink):
    _numbers("vbe", sink.vbe, VBE_DEGREE + 1)
    for name, (rows, columns), first in (("gate", GATE_DEGREES, 0), ("body", BODY_DEGREES, 1)):
        table = getattr(sink, name)
        if not isinstance(table, tuple) or len(table) != rows + 1 - first:
            raise ValueError(f"{name} must hold {rows + 1 - first} rows")
        for row in table:
            _numbers(name, row, columns + 1)
    for name in ("rc_unit_ohm", "rc_unit_tc1", "rc_unit_tc2", "rc_switch_tc1", "rc_switch_tc2", "supply"):
        _number(name, getattr(sink, name))
    _numbers("rc_weights", sink.rc_weights, Z_BITS)
    _numbers("rc_switch_ohm", sink.rc_switch_ohm, Z_BITS)
    for name in ("sink_gain", "ptat_gain", "ctat_gain"):
        _numbers(name, getattr(sink, name), GAIN_DEGREE + 1)

    # ranges that a real diode, string and mirror can have
    if not 0.3 < sink.vbe[0] < 1.0:
        raise ValueError(f"vbe of q1 at 27 C {sink.vbe[0]} V outside 0.3..1.0")
    if not 0.3 < sink.gate[0][0] < 1.5:
        raise ValueError(f"vgs of m1 at 27 C {sink.gate[0][0]} V outside 0.3..1.5")
    if not 1e3 < sink.rc_unit_ohm < 1e5:
        raise ValueError(f"rc unit resistance {sink.rc_unit_ohm} Ohm outside 1k..100k")
    if not 0.1 < sink.ptat_gain[0] < 1:
        raise ValueError(f"ptat copy gain {sink.ptat_gain[0]} outside 0.1..1")
    for name in ("sink_gain", "ctat_gain"):
        if not 0.5 < getattr(sink, name)[0] < 1.5:
            raise ValueError(f"{name} {getattr(sink, name)[0]} outside 0.5..1.5")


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
    pair_source_v: float
    noise: dict
    sink: Sink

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
        if isinstance(values["sink"], dict):
            values["sink"] = Sink.from_dict(values["sink"])
        if isinstance(values["noise"], dict):
            values["noise"] = {
                group: dict(terms) if isinstance(terms, dict) else terms
                for group, terms in values["noise"].items()
            }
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
                 "offset_v", "supply", "pair_source_v"):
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
    if not 0 < parameters.pair_source_v < 0.5:
        raise ValueError(f"pair source voltage {parameters.pair_source_v} V outside 0..0.5")
    _check_noise(parameters.noise)
    if not isinstance(parameters.sink, Sink):
        raise ValueError("sink is not a set of sink parameters")


def _check_noise(noise):
    if not isinstance(noise, dict) or sorted(noise) != sorted(NOISE_GROUPS):
        raise ValueError("noise must name exactly " + ", ".join(NOISE_GROUPS))
    for group, terms in noise.items():
        if not isinstance(terms, dict) or sorted(terms) != sorted(NOISE_TERMS):
            raise ValueError(f"noise of {group} must name exactly " + ", ".join(NOISE_TERMS))
        for name, value in terms.items():
            _number(f"{group} {name}", value)
        if terms["flicker"] < 0 or terms["white"] < 0:
            raise ValueError(f"noise of {group} is negative")
        if not 0.5 <= terms["slope"] <= 2:
            raise ValueError(f"flicker slope of {group} {terms['slope']} outside 0.5..2")
    # the string's white term is its ratio to 4kTR, which a poly resistor holds near 1
    if not 0.5 < noise["string"]["white"] < 2:
        raise ValueError(f"string thermal noise {noise['string']['white']} times 4kTR outside 0.5..2")


# nf(T) = nf (1 + tnf (T - 27))
def emission(parameters, temp):
    return parameters.nf * (1 + parameters.tnf * (temp - REFERENCE_TEMP))


def delta_vbe(parameters, temp):
    return emission(parameters, temp) * thermal_voltage(temp) * math.log(DENSITY)


# a resistance at 27 C with its first- and second-order coefficients, at temp
def at_temp(ohm, tc1, tc2, temp):
    step = temp - REFERENCE_TEMP
    return ohm * (1 + tc1 * step + tc2 * step**2)


def unit_resistance(parameters, temp):
    return at_temp(parameters.unit_ohm, parameters.unit_tc1, parameters.unit_tc2, temp)


def switch_resistance(parameters, bit, temp):
    return at_temp(parameters.switch_ohm[bit], parameters.switch_tc1, parameters.switch_tc2, temp)


def string_units(parameters, code):
    bits = code_bits(code)
    return STRING_UNITS - sum(weight for bit, weight in zip(bits, parameters.weights) if bit)


# R(code, T) = r_u(T) (81 - sum of the set bits' weights) + the closed switches;
# with every weight at 2^bit this is r_u (81 - code) plus the switches
def resistance(parameters, code, temp):
    bits = code_bits(code)
    switches = sum(switch_resistance(parameters, index, temp) for index, bit in enumerate(bits) if bit)
    return unit_resistance(parameters, temp) * string_units(parameters, code) + switches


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


# the zero-TC sink

def _power_series(coefficients, step):
    return sum(value * step**power for power, value in enumerate(coefficients))


# VBE(Q1, I) = VBE(T, 1 uA) + nf(T) VT ln(I / 1 uA)
def q1_vbe(parameters, temp, current):
    step = temp - REFERENCE_TEMP
    diode = emission(parameters, temp) * thermal_voltage(temp)
    return _power_series(parameters.sink.vbe, step) + diode * math.log(current / SINK_CURRENT)


# VGS of a copy of m1 at m1's length, read from m1's own fit at the same current density, with its
# source at q1's vbe at 1 uA and the body term for a source that lies elsewhere
def gate_voltage(parameters, temp, current, source, width=PAIR_WIDTH):
    density = math.log(current * PAIR_WIDTH / width / SINK_CURRENT)
    step = temp - REFERENCE_TEMP
    lift = source - _power_series(parameters.sink.vbe, step)
    gate = sum(_power_series(row, step) * density**power for power, row in enumerate(parameters.sink.gate))
    return gate + body_voltage(parameters.sink.body, temp, lift)


def body_voltage(body, temp, lift):
    step = temp - REFERENCE_TEMP
    return sum(_power_series(row, step) * lift**power for power, row in enumerate(body, start=1))


def sink_switch_resistance(parameters, bit, temp):
    sink = parameters.sink
    return at_temp(sink.rc_switch_ohm[bit], sink.rc_switch_tc1, sink.rc_switch_tc2, temp)


def sink_unit_resistance(parameters, temp):
    sink = parameters.sink
    return at_temp(sink.rc_unit_ohm, sink.rc_unit_tc1, sink.rc_unit_tc2, temp)


# Rc(T, tz) = r_c(T) (60 - sum of the set bits' weights) + the closed switches
def sink_resistance(parameters, z_code, temp):
    bits = z_code_bits(z_code)
    units = RC_UNITS - sum(weight for bit, weight in zip(bits, parameters.sink.rc_weights) if bit)
    switches = sum(sink_switch_resistance(parameters, index, temp) for index, bit in enumerate(bits) if bit)
    return sink_unit_resistance(parameters, temp) * units + switches


@dataclass(frozen=True)
class Deviation:
    # relative errors of the loop current, of q1's branch against it, of rc and of the three
    # mirrors, and voltage errors of q1's vbe, m1's vgs and mc's vgs; all zero in the nominal part
    loop: float = 0.0
    branch: float = 0.0
    q1: float = 0.0
    m1: float = 0.0
    copy: float = 0.0
    rc: float = 0.0
    ptat: float = 0.0
    ctat: float = 0.0
    sink: float = 0.0


NOMINAL = Deviation()


# Ic = (VBE(Q1, I) + VGS(M1, I) - VGS(Mc, Ic)) / Rc(T, tz), with I the loop current in q1's branch
# and mc's source at Ic Rc; Ic stands on both sides, and the fixed point converges since VGS(Mc)
# moves by only a third of Ic Rc
def ctat_current(parameters, temp, code, z_code, deviation=NOMINAL):
    branch = loop_current(parameters, temp, code) * (1 + deviation.loop) * (1 + deviation.branch)
    diode = q1_vbe(parameters, temp, branch) + deviation.q1
    forced = diode + gate_voltage(parameters, temp, branch, diode) + deviation.m1
    rc = sink_resistance(parameters, z_code, temp) * (1 + deviation.rc)

    ctat = diode / rc
    for _ in range(200):
        copy = gate_voltage(parameters, temp, ctat, ctat * rc, COPY_WIDTH) + deviation.copy
        following = (forced - copy) / rc
        if following <= 0:
            raise ValueError(f"no ctat current at {temp:g} C, tz code {z_code}")
        if abs(following - ctat) < 1e-9 * ctat:
            return following
        ctat = following
    raise ValueError(f"ctat current does not settle at {temp:g} C, tz code {z_code}")


def _gain(coefficients, temp):
    return _power_series(coefficients, temp - REFERENCE_TEMP)


# isnkz(T, VDD, code, tz) = g_s(T) (g_p(T) I + g_c(T) Ic) (1 + s_z (VDD - 3.3 V))
def sink_current(parameters, temp, vdd, code, z_code, deviation=NOMINAL):
    sink = parameters.sink
    loop = loop_current(parameters, temp, code) * (1 + deviation.loop)
    ptat = _gain(sink.ptat_gain, temp) * loop * (1 + deviation.ptat)
    ctat = _gain(sink.ctat_gain, temp) * ctat_current(parameters, temp, code, z_code, deviation) * (1 + deviation.ctat)
    supply = 1 + sink.supply * (vdd - REFERENCE_VDD)
    return _gain(sink.sink_gain, temp) * (ptat + ctat) * supply * (1 + deviation.sink)


def worst_error(predicted, measured):
    # the point where the model lies furthest from the transistors, relative to the transistors
    if not isinstance(predicted, dict) or not isinstance(measured, dict) or not predicted:
        raise ValueError("model and transistors must be given as tables")
    if sorted(predicted) != sorted(measured):
        raise ValueError("model and transistors name different points")
    worst = None
    for point in predicted:
        _number(f"model at {point}", predicted[point])
        _number(f"transistors at {point}", measured[point])
        if measured[point] <= 0:
            raise ValueError(f"transistors' current at {point} is not positive")
        error = abs(predicted[point] - measured[point]) / measured[point]
        if worst is None or error > worst[1]:
            worst = (point, error)
    return worst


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


def segment_switches(taps, current, segments=SEGMENTS):
    # at the highest code every segment is shorted, so the drop across its taps is its switch in
    # parallel with the segment
    switches = []
    for upper, lower in segments:
        drop = taps[upper] - (taps[lower] if lower else 0.0)
        switches.append(drop / current)
    return tuple(switches)


def fit_weights(string, switches, unit, bits=BITS):
    # string maps the codes 0 and 2^bit to the string's resistance; a set bit removes its
    # segment and adds its closed switch, so the weight in units is
    # (R(0) - R(2^bit) + switch) / r_u
    weights = []
    for bit in range(bits):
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


def fit_vbe(temps, vbe):
    temps, vbe = _series(temps, vbe, "vbe of q1")
    return tuple(_polynomial(temps, vbe, VBE_DEGREE))


def fit_gate(points):
    # points of (temperature, current, vgs); least squares in powers of ln(I / 1 uA) and (T - 27)
    import numpy

    rows, columns = GATE_DEGREES
    if len(points) < (rows + 1) * (columns + 1):
        raise ValueError(f"vgs fit: {len(points)} points are too few")
    for point in points:
        if len(point) != 3:
            raise ValueError(f"vgs fit: point {point!r} is not (temperature, current, vgs)")
        for value in point:
            _number("vgs fit", value)
        if point[1] <= 0:
            raise ValueError(f"vgs fit: current {point[1]} is not positive")
    temps = sorted({point[0] for point in points})
    currents = sorted({point[1] for point in points})
    if len(temps) <= columns or temps[-1] - temps[0] < 50:
        raise ValueError("vgs fit: too few temperatures or a span under 50 K")
    if len(currents) <= rows or currents[-1] / currents[0] < 2:
        raise ValueError("vgs fit: too few currents or a span under a factor of 2")

    steps = numpy.array([point[0] for point in points]) - REFERENCE_TEMP
    densities = numpy.log(numpy.array([point[1] for point in points]) / SINK_CURRENT)
    matrix = numpy.vstack([densities**row * steps**column
                           for row in range(rows + 1) for column in range(columns + 1)]).T
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.array([point[2] for point in points]), rcond=None)
    return tuple(tuple(float(value) for value in solution[row * (columns + 1):(row + 1) * (columns + 1)])
                 for row in range(rows + 1))


def fit_body(points):
    # points of (temperature, source lift, vgs) at 1 uA; vgs less its value at no lift, in powers
    # of the lift and of (T - 27)
    import numpy

    rows, columns = BODY_DEGREES
    at_zero = {}
    for point in points:
        if len(point) != 3:
            raise ValueError(f"body fit: point {point!r} is not (temperature, lift, vgs)")
        for value in point:
            _number("body fit", value)
        if abs(point[1]) < 1e-5:
            at_zero[point[0]] = point[2]
    temps = sorted({point[0] for point in points})
    if len(temps) <= columns or temps[-1] - temps[0] < 50:
        raise ValueError("body fit: too few temperatures or a span under 50 K")
    missing = [temp for temp in temps if temp not in at_zero]
    if missing:
        raise ValueError(f"body fit: no point without lift at {missing[0]:g} C")
    lifted = [point for point in points if abs(point[1]) >= 1e-5]
    if len({point[1] for point in lifted}) < rows:
        raise ValueError("body fit: too few source voltages")

    steps = numpy.array([point[0] for point in lifted]) - REFERENCE_TEMP
    lifts = numpy.array([point[1] for point in lifted])
    matrix = numpy.vstack([lifts**row * steps**column
                           for row in range(1, rows + 1) for column in range(columns + 1)]).T
    values = numpy.array([point[2] - at_zero[point[0]] for point in lifted])
    solution, *_ = numpy.linalg.lstsq(matrix, values, rcond=None)
    return tuple(tuple(float(value) for value in solution[(row - 1) * (columns + 1):row * (columns + 1)])
                 for row in range(1, rows + 1))


def fit_gain(temps, gains):
    temps, gains = _series(temps, gains, "gain")
    return tuple(_polynomial(temps, gains, GAIN_DEGREE))


def fit_slope(supplies, values):
    # relative slope at 3.3 V
    import numpy

    if len(supplies) != len(values) or len(supplies) < 3:
        raise ValueError("supply sweep incomplete")
    for value in list(supplies) + list(values):
        _number("supply sweep", value)
    slope, intercept = numpy.polyfit(numpy.array(supplies) - REFERENCE_VDD, values, 1)
    if intercept == 0:
        raise ValueError("supply sweep holds no current at 3.3 V")
    return float(slope) / float(intercept)


# output current noise

# each group is K / f^a + W at 1 uA: V^2/Hz for q1 and q2, relative current noise for the mosfets
# (the pair for m1 and m2 together, the mirror for one of m3 and m4), and for the string one unit's
# relative resistance noise (K) and its white noise over 4kTR (W)
NOISE_GROUPS = ("string", "q1", "q2", "pair", "mirror", "source", "sink")
NOISE_TERMS = ("flicker", "slope", "white")
NOISE_CURRENT = 1e-6


def own_group(output):
    if output not in OUTPUTS:
        raise ValueError(f"unknown output {output!r}")
    return "sink" if output.startswith("isnk") else "source"


# x: a relative error e of m3 against m4 moves the loop current by x e, since the extra current
# in m1's branch lifts q1's diode by nf VT e and m1's source by its own I/gms times e, while the
# loop holds nf VT ln 8 + V_os across R
def mirror_transfer(parameters, temp):
    diode = emission(parameters, temp) * thermal_voltage(temp)
    return (diode + parameters.pair_source_v) / (delta_vbe(parameters, temp) + parameters.offset_v)


# S_k(f, T, code) = g_k^2 [(S_string + S_q1 + S_q2 + V_s^2 S_pair) / R(code, T)^2
#                          + I^2 S_mirror (x^2 + (1 + x)^2)] + I_k^2 S_own(k),
# each share returned as (K, a, W) in A^2/Hz
def noise_terms(parameters, output, temp, code):
    group = own_group(output)
    noise = parameters.noise
    loop = loop_current(parameters, temp, code)
    string_ohm = resistance(parameters, code, temp)
    gain = parameters.gains[output]
    own = current(parameters, output, temp, REFERENCE_VDD, code)
    kelvin = temp + KELVIN
    transfer = mirror_transfer(parameters, temp)

    # white terms follow 4kTR, the npn's shot noise 2q (nf VT)^2 / I and the mosfets' 1/I;
    # flicker terms and the pair's I/gms stay at their fitted values
    shot = NOISE_CURRENT / loop
    diode = emission(parameters, temp) * thermal_voltage(temp)
    diode_shot = (diode / (parameters.nf * thermal_voltage(REFERENCE_TEMP))) ** 2 * shot

    def scaled(name, scale, white):
        terms = noise[name]
        return scale * terms["flicker"], terms["slope"], scale * white * terms["white"]

    series = (gain / string_ohm) ** 2
    string = noise["string"]
    unit_drop = loop * unit_resistance(parameters, temp)
    return {
        "string": (
            series * string_units(parameters, code) * unit_drop**2 * string["flicker"],
            string["slope"],
            series * string["white"] * 4 * BOLTZMANN * kelvin * string_ohm,
        ),
        "q1": scaled("q1", series, diode_shot),
        "q2": scaled("q2", series, diode_shot),
        "pair": scaled("pair", series * parameters.pair_source_v**2, shot),
        # m3 enters the loop by x, and m4 by x and once more directly, since an output copies
        # m4's gate and not its current
        "mirror": scaled("mirror", (gain * loop) ** 2 * (transfer**2 + (1 + transfer) ** 2), shot),
        group: scaled(group, own**2, NOISE_CURRENT / own),
    }


def noise_density(parameters, output, frequency, temp, code):
    _number("frequency", frequency)
    if frequency <= 0:
        raise ValueError(f"frequency {frequency} Hz is not positive")
    terms = noise_terms(parameters, output, temp, code).values()
    return math.sqrt(sum(flicker / frequency**slope + white for flicker, slope, white in terms))


def noise_rms(parameters, output, low, high, temp, code):
    for name, value in (("low", low), ("high", high)):
        _number(name, value)
    if not 0 < low < high:
        raise ValueError(f"band {low} to {high} Hz is not a band")
    total = 0.0
    for flicker, slope, white in noise_terms(parameters, output, temp, code).values():
        if abs(slope - 1) < 1e-9:
            total += flicker * math.log(high / low)
        else:
            total += flicker * (high ** (1 - slope) - low ** (1 - slope)) / (1 - slope)
        total += white * (high - low)
    return math.sqrt(total)


# K, a and W of S(f) = K / f^a + W from a .noise spectrum in units per root hertz
def fit_noise(frequencies, densities):
    import numpy

    if len(frequencies) != len(densities):
        raise ValueError(f"{len(frequencies)} frequencies against {len(densities)} densities")
    if len(frequencies) < 6:
        raise ValueError("a noise fit needs at least six frequencies")
    for value in list(frequencies) + list(densities):
        _number("noise spectrum", value)
    if min(frequencies) <= 0 or min(densities) <= 0:
        raise ValueError("a noise spectrum holds a frequency or density that is not positive")
    if max(frequencies) / min(frequencies) < 1e3:
        raise ValueError("a noise fit needs three decades")

    # relative least squares for K and W at each slope on a grid, and the slope of least error
    frequency = numpy.array(frequencies, dtype=float)
    spectrum = numpy.array(densities, dtype=float) ** 2
    best = None
    for slope in numpy.arange(0.5, 2.0 + 1e-9, 0.001):
        columns = numpy.vstack([frequency**-slope / spectrum, 1 / spectrum]).T
        for keep in ((0, 1), (0,), (1,)):
            solution, *_ = numpy.linalg.lstsq(columns[:, keep], numpy.ones(len(frequency)), rcond=None)
            if min(solution) >= 0:
                break
        terms = numpy.zeros(2)
        terms[list(keep)] = solution
        error = float(numpy.sum((columns @ terms - 1) ** 2))
        if best is None or error < best[0]:
            best = (error, float(terms[0]), float(slope), float(terms[1]))
    _, flicker, slope, white = best
    return {"flicker": flicker, "slope": round(slope, 3), "white": white}


# block spectra on shared frequencies, V^2/Hz across q1, q2 and the string, A^2/Hz in m3's copy
# (pair, mirror) and in each output
BLOCK_SPECTRA = ("q1", "q2", "string", "pair", "mirror", "isnk0", "isrc0")
BLOCK_CURRENTS = ("string", "pair", "mirror", "isnk0", "isrc0")


def fit_groups(frequencies, spectra, currents, string_ohm, temp):
    if not isinstance(spectra, dict) or sorted(spectra) != sorted(BLOCK_SPECTRA):
        raise ValueError("block spectra must name exactly " + ", ".join(BLOCK_SPECTRA))
    if not isinstance(currents, dict) or sorted(currents) != sorted(BLOCK_CURRENTS):
        raise ValueError("block currents must name exactly " + ", ".join(BLOCK_CURRENTS))
    for name, value in currents.items():
        _number(f"current of {name}", value)
        if value <= 0:
            raise ValueError(f"current of {name} is not positive")
    _number("string resistance", string_ohm)
    _number("temperature", temp)
    for name, values in spectra.items():
        if len(values) != len(frequencies):
            raise ValueError(f"{name}: {len(values)} densities against {len(frequencies)} frequencies")

    # m3 and m4 are alike, so m4 is half of the mirror's copy, and every output carries it too
    m4 = [value / 2 for value in spectra["mirror"]]
    relative = {
        "string": spectra["string"],
        "q1": spectra["q1"],
        "q2": spectra["q2"],
        "pair": [(pair - mirror) / currents["pair"] ** 2 for pair, mirror in zip(spectra["pair"], spectra["mirror"])],
        "mirror": [value / currents["mirror"] ** 2 for value in m4],
        "source": [(own - shared) / currents["isrc0"] ** 2 for own, shared in zip(spectra["isrc0"], m4)],
        "sink": [(own - shared) / currents["isnk0"] ** 2 for own, shared in zip(spectra["isnk0"], m4)],
    }
    noise = {}
    for group in NOISE_GROUPS:
        if min(relative[group]) <= 0:
            raise ValueError(f"{group} noise is not positive at every frequency of the block runs")
        try:
            noise[group] = fit_noise(frequencies, [math.sqrt(value) for value in relative[group]])
        except ValueError as error:
            raise ValueError(f"{group} noise: {error}") from None

    # the string as one unit's relative resistance noise, and its white noise over 4kTR
    unit_drop = currents["string"] * string_ohm / STRING_UNITS
    noise["string"]["flicker"] /= STRING_UNITS * unit_drop**2
    noise["string"]["white"] /= 4 * BOLTZMANN * (temp + KELVIN) * string_ohm
    return noise


def main(arguments=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m dartrim.model",
                                     description="Output current noise of the model from a fitted parameter set")
    parser.add_argument("parameters", help="model.json as the model bench writes it")
    parser.add_argument("--output", choices=OUTPUTS, default="isnk0")
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--temp", type=float, default=REFERENCE_TEMP, help="C")
    parser.add_argument("--frequency", type=float, nargs="+", default=[10.0, 10e3], help="Hz")
    parser.add_argument("--band", type=float, nargs=2, default=[0.1, 10e3], metavar=("LOW", "HIGH"), help="Hz")
    options = parser.parse_args(arguments)

    try:
        parameters = Parameters.load(options.parameters)
        densities = [(frequency, noise_density(parameters, options.output, frequency, options.temp, options.code))
                     for frequency in options.frequency]
        low, high = options.band
        rms = noise_rms(parameters, options.output, low, high, options.temp, options.code)
    except (OSError, ValueError, TypeError) as error:
        parser.exit(1, f"model: {error}\n")

    where = f"{options.output} at {options.temp:g} C, code {options.code}, {parameters.corner}"
    for frequency, density in densities:
        print(f"{where}: {1e12 * density:.4g} pA/sqrt(Hz) at {frequency:g} Hz")
    print(f"{where}: {1e12 * rms:.4g} pA rms from {low:g} to {high:g} Hz")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
