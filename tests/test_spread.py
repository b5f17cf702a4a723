import math

import pytest

from dartrim.model import OUTPUTS, Parameters, delta_vbe, thermal_voltage
from parameter_sets import ideal
from dartrim.spread import (
    MIRROR,
    PAIR,
    SINK,
    OperatingPoint,
    active_units,
    contributions,
    npn_sigma,
    sources,
    spread,
    unit_sigma,
    worst_output,
)

OPERATING = OperatingPoint(pair=10.0, mirror=5.0, sink=6.0)
VT = thermal_voltage(27.0)


def parameters(**changes):
    # nf of 1, no offset, exact weights and no switches, so that delta-VBE is VT ln 8
    # and R(code) is r_u (81 - code); 1306.2 Ohm a unit gives 0.92 uA at code 16
    return ideal(**({"unit_ohm": VT * math.log(8) / 0.92e-6 / 65} | changes))


# known answers

def test_npn_term_is_ten_percent_over_4_and_32_instances():
    ideal = parameters()
    q1, q2 = npn_sigma(ideal)

    assert q1 == pytest.approx(VT * 0.1 / 2, rel=1e-9)
    assert q2 == pytest.approx(VT * 0.1 / math.sqrt(32), rel=1e-9)

    expected = VT * 0.1 * math.sqrt(1 / 4 + 1 / 32)
    found = spread(ideal, 3.3, operating=OPERATING).groups["npn"] * delta_vbe(ideal, 27.0)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found != pytest.approx(2 * expected, rel=0.1)
    assert found != pytest.approx(expected / 2, rel=0.1)


def test_npn_groups_are_not_swapped():
    table = contributions(parameters(), operating=OPERATING)
    loop_voltage = VT * math.log(8)

    assert abs(table["q1"]["loop"]) * loop_voltage == pytest.approx(0.1 * VT / math.sqrt(4))
    assert abs(table["q2"]["loop"]) * loop_voltage == pytest.approx(0.1 * VT / math.sqrt(32))


def test_npn_term_follows_nf():
    assert npn_sigma(parameters(nf=1.018))[0] == pytest.approx(1.018 * VT * 0.05)


def test_mos_coefficients():
    # 7 mV um over 20 um by 20 um, 4.5 mV um over 8 um by 20 um
    assert PAIR.vt_sigma() == pytest.approx(0.35e-3)
    assert MIRROR.vt_sigma() == pytest.approx(0.0045 / math.sqrt(160))
    assert SINK.vt_sigma() == pytest.approx(0.35e-3)

    beta = math.sqrt((0.004 / math.sqrt(160)) ** 2 + (0.003 / 8) ** 2 + (0.003 / 20) ** 2)
    assert MIRROR.beta_sigma() == pytest.approx(beta)
    assert MIRROR.current_sigma(5.0) == pytest.approx(math.hypot(5.0 * MIRROR.vt_sigma(), beta))


def test_pair_term_is_the_difference_of_two_gates():
    ideal = parameters()
    found = spread(ideal, 3.3, operating=OPERATING).groups["pair"] * delta_vbe(ideal, 27.0)

    assert found == pytest.approx(math.sqrt(2) * PAIR.voltage_sigma(10.0))
    assert found == pytest.approx(0.495e-3, rel=0.01)


def test_mirror_ratio_acts_through_vbe_and_the_pair():
    ideal = parameters()
    found = spread(ideal, 3.3, operating=OPERATING).groups["mirror"]
    ratio = math.sqrt(2) * MIRROR.current_sigma(5.0)

    assert found == pytest.approx(ratio * (VT + 0.1) / (VT * math.log(8)))


def test_unit_sigma_of_a_2_by_6_3_um_unit():
    # 1.5 % um over sqrt(2.006 um 6.3 um), with w and l terms, on the 815 Ohm body of 850 Ohm
    assert unit_sigma(parameters(unit_ohm=850.0)) == pytest.approx(0.004599, rel=1e-3)


@pytest.mark.parametrize("code, units", [(0, 81), (16, 65), (21, 60), (31, 50)])
def test_string_averages_the_units_in_the_loop(code, units):
    ideal = parameters()
    found = spread(ideal, 3.3, code=code, operating=OPERATING).groups["string"]

    assert len(active_units(code)) == units
    assert found == pytest.approx(unit_sigma(ideal) / math.sqrt(units))


def test_own_mirror_of_sources_and_sinks():
    result = spread(parameters(), 3.3, operating=OPERATING)
    source = math.sqrt(2) * MIRROR.current_sigma(5.0)
    sink = math.sqrt(2 * MIRROR.current_sigma(5.0) ** 2 + 2 * SINK.current_sigma(6.0) ** 2)

    assert result.own["isrc0"] == pytest.approx(source)
    assert result.own["isrc1"] == pytest.approx(source)
    assert result.own["isnk0"] == pytest.approx(sink)
    assert result.own["isnk1"] == pytest.approx(sink)


def test_centring_code_follows_the_law():
    result = spread(parameters(), 3.3, operating=OPERATING)

    # 0.92 uA at code 16 centres at 81 - 65 * 0.92 = 21.2
    assert result.centre_code == pytest.approx(21.2)
    assert result.centre_sigma == pytest.approx(59.8 * result.mean)
    assert result.centre_sigma != pytest.approx(2 * 59.8 * result.mean, rel=0.1)
    assert 1.5 < result.centre_sigma < 1.8


def test_every_source_is_tabled():
    table = contributions(parameters(), operating=OPERATING)

    assert list(table) == list(sources())
    assert len(table) == 2 + 2 + 2 + 81 + 6
    for row in table.values():
        assert all(math.isfinite(value) for value in row.values())


# worst output

def test_worst_output_in_both_orders():
    values = [0.002, 0.004, 0.003, 0.001]
    forward = dict(zip(OUTPUTS, values))
    backward = dict(zip(OUTPUTS, reversed(values)))

    assert worst_output(forward) == ("isnk1", 0.004)
    assert worst_output(backward) == ("isrc0", 0.004)


def test_worst_of_the_circuit_is_a_sink():
    result = spread(parameters(), 3.3, operating=OPERATING)

    assert result.worst[0] in ("isnk0", "isnk1")
    assert result.worst[1] == max(result.outputs.values())
    assert result.outputs["isnk0"] > result.outputs["isrc0"]


# missing or garbled input

def test_missing_parameters_fail():
    with pytest.raises(TypeError):
        spread(None, 3.3, operating=OPERATING)


def test_garbled_parameter_set_fails():
    data = {"corner": "tt", "nf": "1.018"}
    with pytest.raises(ValueError):
        Parameters.from_dict(data)


def test_corner_without_operating_point_fails():
    with pytest.raises(ValueError, match="no operating point"):
        spread(parameters(corner="ss_wcs_2v7"), 2.7)


@pytest.mark.parametrize("value", [-1.0, 0.0, 55.0, float("nan"), "10", None, True])
def test_garbled_operating_point_fails(value):
    with pytest.raises(ValueError):
        OperatingPoint(pair=value, mirror=5.0, sink=6.0)


@pytest.mark.parametrize("vdd", [None, "3.3", float("nan"), 0.0, 33.0])
def test_garbled_supply_fails(vdd):
    with pytest.raises(ValueError):
        spread(parameters(), vdd, operating=OPERATING)


@pytest.mark.parametrize("code, error", [(32, ValueError), (-1, ValueError), ("16", TypeError), (16.0, TypeError)])
def test_garbled_code_fails(code, error):
    with pytest.raises(error):
        spread(parameters(), 3.3, code=code, operating=OPERATING)


@pytest.mark.parametrize(
    "sigmas",
    [
        {"isnk0": 0.01, "isnk1": 0.01, "isrc0": 0.01},
        {"isnk0": 0.01, "isnk1": 0.01, "isrc0": 0.01, "isrc1": float("nan")},
        {"isnk0": 0.01, "isnk1": 0.01, "isrc0": 0.01, "isrc1": -0.01},
        {"isnk0": 0.01, "isnk1": 0.01, "isrc0": 0.01, "isrc1": "0.01"},
        [0.01, 0.01, 0.01, 0.01],
    ],
)
def test_garbled_sigmas_fail(sigmas):
    with pytest.raises(ValueError):
        worst_output(sigmas)


# the zero-TC sink

from dartrim import model  # noqa: E402
from dartrim.spread import (  # noqa: E402
    COPY,
    PTAT_COPY,
    SINK_GROUPS,
    active_rc_units,
    deviation,
    rc_unit_sigma,
    sink_sources,
    sink_spread,
)


@pytest.mark.parametrize("z_code, units", [(0, 60), (8, 52), (7, 53), (15, 45)])
def test_rc_units_in_the_sink(z_code, units):
    assert len(active_rc_units(z_code)) == units


def test_rc_segment_of_bit_3_follows_the_fixed_part():
    assert set(range(45)) <= set(active_rc_units(8))
    assert not set(range(45, 53)) & set(active_rc_units(8))
    assert set(range(45, 53)) <= set(active_rc_units(7))


def test_rc_unit_sigma_of_a_half_by_36_um_unit():
    sheet = 0.015 / math.sqrt(0.506 * 36)
    width = 0.01 / math.sqrt(36) / 0.506
    length = 0.01 / math.sqrt(0.506) / 36
    unit = parameters().sink.rc_unit_ohm

    assert rc_unit_sigma(parameters()) == pytest.approx((unit - 140) / unit * math.sqrt(sheet**2 + width**2 + length**2))
    assert rc_unit_sigma(parameters()) == pytest.approx(0.0048, rel=0.02)


def test_sink_deviation_of_single_sources():
    known = parameters()
    mirror = MIRROR.current_sigma(OPERATING.mirror)

    assert deviation(known, 16, 8, {"mc": 1.0}, OPERATING).copy == pytest.approx(COPY.voltage_sigma(OPERATING.pair))
    assert deviation(known, 16, 8, {"mpz2": 1.0}, OPERATING).ctat == pytest.approx(mirror)
    assert deviation(known, 16, 8, {"mpz": 1.0}, OPERATING).ctat == pytest.approx(-mirror)
    assert deviation(known, 16, 8, {"mpp": 1.0}, OPERATING).ptat == pytest.approx(PTAT_COPY.current_sigma(OPERATING.mirror))
    four = deviation(known, 16, 8, {"m4": 1.0}, OPERATING)
    assert four.ptat == pytest.approx(-mirror)
    assert four.branch == pytest.approx(-mirror)
    assert deviation(known, 16, 8, {"mnz": 1.0}, OPERATING).sink == pytest.approx(SINK.current_sigma(OPERATING.sink))
    assert deviation(known, 16, 8, {"q1": 1.0}, OPERATING).q1 == pytest.approx(-npn_sigma(known)[0])


def test_rc_unit_counts_only_while_its_segment_is_in():
    known = parameters()
    sigma = rc_unit_sigma(known)

    assert deviation(known, 16, 7, {"rc50": 1.0}, OPERATING).rc == pytest.approx(sigma / 53)
    assert deviation(known, 16, 8, {"rc50": 1.0}, OPERATING).rc == 0.0
    assert deviation(known, 16, 8, {"rc1": 1.0}, OPERATING).rc == pytest.approx(sigma / 52)


def test_loop_sources_reach_the_sink_through_the_loop():
    known = parameters()
    table = contributions(known, 16, OPERATING)

    assert deviation(known, 16, 8, {"r3": 1.0}, OPERATING).loop == pytest.approx(table["r3"]["loop"])


@pytest.mark.parametrize("draws", [{"mx": 1.0}, {"mc": float("nan")}, {"mc": "1"}])
def test_garbled_sink_draws_fail(draws):
    with pytest.raises(ValueError):
        deviation(parameters(), 16, 8, draws, OPERATING)


def test_copy_threshold_lowers_isnkz_by_its_share_of_rc():
    # no body or density term: a higher vgs of mc takes dV / Rc from the ctat part
    known = parameters()
    found = sink_spread(known, 3.3, operating=OPERATING)
    rc = model.sink_resistance(known, 8, 27)

    expected = COPY.voltage_sigma(OPERATING.pair) / rc / found.current
    assert found.groups["copy"] == pytest.approx(expected, rel=1e-4)


def test_every_sink_source_is_grouped():
    assert set(sink_sources()) == set(sum(SINK_GROUPS.values(), ()))
    assert len(sink_sources()) == 6 + 60
    found = sink_spread(parameters(), 3.3, operating=OPERATING)
    assert found.sigma == pytest.approx(math.sqrt(sum(value**2 for value in found.groups.values())), rel=1e-9)
