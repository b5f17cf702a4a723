import math
from dataclasses import dataclass

from dartrim.model import (
    FIXED_UNITS,
    MIDDLE_Z_CODE,
    OUTPUTS,
    RC_UNITS,
    REFERENCE_TEMP,
    STRING_UNITS,
    Z_BITS,
    Deviation,
    Parameters,
    binary_units,
    code_bits,
    ctat_law_code,
    delta_vbe,
    emission,
    mean_current,
    resistance,
    sink_current,
    thermal_voltage,
    unit_resistance,
    z_code_bits,
)
from dartrim.trim import RECORD_CODE, TARGET

# npn13G2, sg13g2_hbt_mod_mismatch.lib: qarea = agauss(1, 0.1, 1) scales every instance's
# currents, one draw an instance whatever its nx, so a group of n units averages n draws
NPN_AREA = 0.1
Q1_UNITS = 4
Q2_UNITS = 32

# sg13g2_moshv_mismatch.lib, each divided by sqrt(m W L) in um2 in sg13g2_moshv_mod_mismatch.lib
NMOS_VT = 0.007  # sg13g2_hv_nmos_delvto_mm, V um
NMOS_BETA = 0.005  # sg13g2_hv_nmos_factuo_mm, um
PMOS_VT = 0.0045  # sg13g2_hv_pmos_delvto_mm, V um
PMOS_BETA = 0.004  # sg13g2_hv_pmos_factuo_mm, um

# w and l also take agauss(w, 3e-9, 1) and agauss(l, 3e-9, 1), in metres whatever the size
# (sg13g2_hv_nmos_dw_mm, _dl_mm, sg13g2_hv_pmos_dw_mm, _dl_mm)
MOS_EDGE = 3e-3  # um

# rppd, resistors_mod_mismatch.lib: r3_cmc with sw_mman = 1 and smm_rsh = 1.5 (% um),
# smm_w = smm_l = 0.01 (um^1.5); the kit draws nsmm_rsh, nsmm_w and nsmm_l as gauss(1, 1, 1)
RPPD_SHEET = 0.015
RPPD_WIDTH = 0.01
RPPD_LENGTH = 0.01

# the rppd subcircuit passes w + 6 nm to r3_cmc, which takes its mismatch geometry from that
UNIT_WIDTH = 2.006  # um
UNIT_LENGTH = 6.3  # um

# contact resistance at each end of a unit, rzspec / w = 35e-6 / 2e-6 Ohm, which has no mismatch
UNIT_END_OHM = 17.5


@dataclass(frozen=True)
class Device:
    width: float
    length: float
    pmos: bool

    @property
    def area(self):
        return self.width * self.length

    def vt_sigma(self):
        return (PMOS_VT if self.pmos else NMOS_VT) / math.sqrt(self.area)

    def beta_sigma(self):
        gain = (PMOS_BETA if self.pmos else NMOS_BETA) / math.sqrt(self.area)
        return math.hypot(gain, MOS_EDGE / self.width, MOS_EDGE / self.length)

    # relative drain current at a fixed gate voltage
    def current_sigma(self, gm_over_id):
        return math.hypot(gm_over_id * self.vt_sigma(), self.beta_sigma())

    # gate voltage at a fixed drain current
    def voltage_sigma(self, gm_over_id):
        return math.hypot(self.vt_sigma(), self.beta_sigma() / gm_over_id)


# sizes of cells/dartrim_core.spice and cells/dartrim_out.spice, total width over both fingers
PAIR = Device(20, 20, pmos=False)
MIRROR = Device(8, 20, pmos=True)
SINK = Device(10, 40, pmos=False)


@dataclass(frozen=True)
class OperatingPoint:
    pair: float
    mirror: float
    sink: float

    def __post_init__(self):
        for name in ("pair", "mirror", "sink"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"gm/ID of {name} {value!r} is not a number")
            # weak inversion bounds gm/ID near 1/(n VT), under 40 /V at 27 C
            if not 0 < value < 40:
                raise ValueError(f"gm/ID of {name} {value!r} /V outside 0..40")


# gm/ID at 1 uA and 27 C of each device alone, diode-connected, m1 with its source 0.7 V up;
# from `signoff sim records/gm.toml gm --corner tt,slow_cold,fast_hot --at temp=27 --schematic`
OPERATING = {
    "tt": OperatingPoint(pair=10.906, mirror=4.5015, sink=6.2774),
    "slow_cold": OperatingPoint(pair=10.656, mirror=4.3974, sink=6.1164),
    "fast_hot": OperatingPoint(pair=11.172, mirror=4.601, sink=6.449),
}

GROUPS = {
    "npn": ("q1", "q2"),
    "pair": ("m1", "m2"),
    "mirror": ("m3", "m4"),
    "string": tuple(f"r{unit + 1}" for unit in range(STRING_UNITS)),
}
OWN_SOURCES = ("mp0", "mp1", "mpr", "mnr", "mn0", "mn1")
QUANTITIES = ("loop",) + OUTPUTS


def sources():
    return sum(GROUPS.values(), ()) + OWN_SOURCES


def operating_point(parameters):
    if parameters.corner not in OPERATING:
        raise ValueError(f"no operating point recorded for corner {parameters.corner!r}")
    return OPERATING[parameters.corner]


# units left in a string: the fixed ones, then the binary segments from the largest down in the
# order of the string, each shorted while its bit is set
def units_left(bits, fixed):
    units = list(range(fixed))
    start = fixed
    for bit in reversed(range(len(bits))):
        size = 2**bit
        if not bits[bit]:
            units += range(start, start + size)
        start += size
    return units


def active_units(code):
    return units_left(code_bits(code), FIXED_UNITS)


# an rppd unit's relative sigma from its sheet, width and length terms, the end resistance left out
def rppd_sigma(unit_width, unit_length, unit_ohm, end_ohm):
    sheet = RPPD_SHEET / math.sqrt(unit_width * unit_length)
    width = RPPD_WIDTH / math.sqrt(unit_length) / unit_width
    length = RPPD_LENGTH / math.sqrt(unit_width) / unit_length
    return (unit_ohm - 2 * end_ohm) / unit_ohm * math.sqrt(sheet**2 + width**2 + length**2)


def unit_sigma(parameters):
    return rppd_sigma(UNIT_WIDTH, UNIT_LENGTH, parameters.unit_ohm, UNIT_END_OHM)


def npn_sigma(parameters):
    scale = emission(parameters, REFERENCE_TEMP) * thermal_voltage(REFERENCE_TEMP) * NPN_AREA
    return scale / math.sqrt(Q1_UNITS), scale / math.sqrt(Q2_UNITS)


def _checked(parameters, code, operating):
    if not isinstance(parameters, Parameters):
        raise TypeError(f"{parameters!r} is not a Parameters set")
    code_bits(code)
    if operating is None:
        operating = operating_point(parameters)
    if not isinstance(operating, OperatingPoint):
        raise TypeError(f"{operating!r} is not an OperatingPoint")
    return operating


# relative change of the loop current and of each output for one sigma of each source, at 27 C;
# I R = VBE1 - VBE2 + VGS1 - VGS2 with I1 = I2 (1 + d3 - d4), and each output copies m4
def contributions(parameters, code=RECORD_CODE, operating=None):
    operating = _checked(parameters, code, operating)
    temp = REFERENCE_TEMP
    loop_voltage = delta_vbe(parameters, temp) + parameters.offset_v
    thermal = emission(parameters, temp) * thermal_voltage(temp)

    q1, q2 = npn_sigma(parameters)
    pair = PAIR.voltage_sigma(operating.pair)
    mirror = MIRROR.current_sigma(operating.mirror)
    sink = SINK.current_sigma(operating.sink)
    ratio = (thermal + 1 / operating.pair) / loop_voltage

    loop = {
        "q1": -q1 / loop_voltage,
        "q2": q2 / loop_voltage,
        "m1": pair / loop_voltage,
        "m2": -pair / loop_voltage,
        "m3": mirror * ratio,
        "m4": -mirror * ratio,
    }
    string = -unit_sigma(parameters) * unit_resistance(parameters, temp) / resistance(parameters, code, temp)
    active = set(active_units(code))
    for unit, name in enumerate(GROUPS["string"]):
        loop[name] = string if unit in active else 0.0

    own = {
        "m4": {name: -mirror for name in OUTPUTS},
        "mp0": {"isrc0": mirror},
        "mp1": {"isrc1": mirror},
        "mpr": {"isnk0": mirror, "isnk1": mirror},
        "mnr": {"isnk0": -sink, "isnk1": -sink},
        "mn0": {"isnk0": sink},
        "mn1": {"isnk1": sink},
    }

    table = {}
    for name in sources():
        shared = loop.get(name, 0.0)
        extra = own.get(name, {})
        table[name] = {"loop": shared} | {output: shared + extra.get(output, 0.0) for output in OUTPUTS}
    return table


def _sigma(table, weights, names=None):
    names = table if names is None else names
    return math.sqrt(sum(sum(weight * table[name][quantity] for quantity, weight in weights.items()) ** 2
                         for name in names))


@dataclass(frozen=True)
class Spread:
    corner: str
    code: int
    loop: float
    outputs: dict
    own: dict
    mean: float
    centre_code: float
    centre_sigma: float
    groups: dict

    @property
    def worst(self):
        return worst_output(self.outputs)


def spread(parameters, vdd, code=RECORD_CODE, operating=None):
    table = contributions(parameters, code, operating)
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 1 < vdd < 5:
        raise ValueError(f"supply {vdd!r} V outside 1..5")

    outputs = {name: _sigma(table, {name: 1}) for name in OUTPUTS}
    own = {name: _sigma(table, {name: 1, "loop": -1}) for name in OUTPUTS}
    total = sum(parameters.gains.values())
    mean = _sigma(table, {name: parameters.gains[name] / total for name in OUTPUTS})
    groups = {group: _sigma(table, {"loop": 1}, names) for group, names in GROUPS.items()}

    # the trim's law from code 16: centre = 81 - 65 I(16) / 1.00 uA
    steps = binary_units(RECORD_CODE) * 1e6 * mean_current(parameters, REFERENCE_TEMP, vdd, RECORD_CODE) / TARGET
    return Spread(
        corner=parameters.corner,
        code=code,
        loop=_sigma(table, {"loop": 1}),
        outputs=outputs,
        own=own,
        mean=mean,
        centre_code=STRING_UNITS - steps,
        centre_sigma=steps * mean,
        groups=groups,
    )


def worst_output(sigmas):
    if not isinstance(sigmas, dict) or sorted(sigmas) != sorted(OUTPUTS):
        raise ValueError("sigmas must name exactly " + ", ".join(OUTPUTS))
    for name, value in sigmas.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"sigma of {name} {value!r} is not a finite non-negative number")

    worst = OUTPUTS[0]
    for name in OUTPUTS[1:]:
        if sigmas[name] > sigmas[worst]:
            worst = name
    return worst, sigmas[worst]


# the zero-TC sink's own sources: rc's units (rppd 0.5 um by 36 um), mc's threshold against m1's,
# the ctat mirror mpz/mpz2, the ptat copy mpp against m4 and the sink mirror mnr/mn of
# cells/dartrim_ztc.spice; the loop's sources act through the loop current and through q1's vbe
# and m1's vgs, which mc copies onto rc
COPY = Device(13, 20, pmos=False)
PTAT_COPY = Device(2.85, 20, pmos=True)
RC_WIDTH = 0.506  # um
RC_LENGTH = 36.0  # um
RC_END_OHM = 70.0
RC_FIXED_UNITS = RC_UNITS - (2**Z_BITS - 1)

SINK_GROUPS = {
    "copy": ("mc",),
    "ctat_mirror": ("mpz", "mpz2"),
    "ptat_copy": ("mpp",),
    "sink_mirror": ("mnrz", "mnz"),
    "rc": tuple(f"rc{unit + 1}" for unit in range(RC_UNITS)),
}


def sink_sources():
    return sum(SINK_GROUPS.values(), ())


def active_rc_units(z_code):
    return units_left(z_code_bits(z_code), RC_FIXED_UNITS)


def rc_unit_sigma(parameters):
    return rppd_sigma(RC_WIDTH, RC_LENGTH, parameters.sink.rc_unit_ohm, RC_END_OHM)


# the sink's errors for normal draws of every source (names of sources() and sink_sources(), absent
# ones at zero): the loop's share at this ptat code from the table, the rest from each device
def deviation(parameters, code, z_code, normals, operating=None):
    operating = _checked(parameters, code, operating)
    z_code_bits(z_code)
    unknown = sorted(set(normals) - set(sources()) - set(sink_sources()))
    if unknown:
        raise ValueError("unknown source " + ", ".join(unknown))

    def drawn(name):
        value = normals.get(name, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"draw of {name} {value!r} is not a finite number")
        return value

    table = contributions(parameters, code, operating)
    mirror = MIRROR.current_sigma(operating.mirror)
    active = active_rc_units(z_code)
    q1, _ = npn_sigma(parameters)
    return Deviation(
        loop=sum(table[name]["loop"] * drawn(name) for name in sources()),
        branch=mirror * (drawn("m3") - drawn("m4")),
        q1=-q1 * drawn("q1"),
        m1=PAIR.voltage_sigma(operating.pair) * drawn("m1"),
        copy=COPY.voltage_sigma(operating.pair) * drawn("mc"),
        rc=rc_unit_sigma(parameters) * sum(drawn(f"rc{unit + 1}") for unit in active) / len(active),
        ptat=PTAT_COPY.current_sigma(operating.mirror) * drawn("mpp") - mirror * drawn("m4"),
        ctat=mirror * (drawn("mpz2") - drawn("mpz")),
        sink=SINK.current_sigma(operating.sink) * (drawn("mnz") - drawn("mnrz")),
    )


@dataclass(frozen=True)
class SinkSpread:
    corner: str
    code: int
    z_code: int
    current: float
    sigma: float
    groups: dict
    centre_code: float
    centre_sigma: float


# one sigma of each source moves isnkz at 27 C by a share found on the model itself, and the
# centring of tz follows through the fixed law
def sink_spread(parameters, vdd, code=RECORD_CODE, z_code=MIDDLE_Z_CODE, operating=None):
    operating = _checked(parameters, code, operating)
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 1 < vdd < 5:
        raise ValueError(f"supply {vdd!r} V outside 1..5")
    nominal = sink_current(parameters, REFERENCE_TEMP, vdd, code, z_code)
    ptat = 1e6 * mean_current(parameters, REFERENCE_TEMP, vdd, code)
    centre = ctat_law_code(1e6 * nominal, ptat)

    shares = {}
    for name in sources() + sink_sources():
        moved = sink_current(parameters, REFERENCE_TEMP, vdd, code, z_code,
                             deviation(parameters, code, z_code, {name: 1.0}, operating))
        shares[name] = moved / nominal - 1

    groups = {group: math.sqrt(sum(shares[name] ** 2 for name in names))
              for group, names in (GROUPS | SINK_GROUPS).items()}
    sigma = math.sqrt(sum(value**2 for value in shares.values()))
    step = abs(ctat_law_code(1e6 * nominal * (1 + sigma), ptat) - centre)
    return SinkSpread(parameters.corner, code, z_code, nominal, sigma, groups, centre, step)
