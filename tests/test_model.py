import json
import math

import pytest

from dartrim import model
from parameter_sets import ideal

LOOP = 54.8e-3 / 54.8e3


def parameters(**changes):
    return ideal(**({"nf": 1.02, "unit_ohm": 54.8e3 / model.STRING_UNITS} | changes))


def emission_for(volts, temp=model.REFERENCE_TEMP):
    return volts / (model.thermal_voltage(temp) * math.log(model.DENSITY))


def test_known_answer_one_microamp():
    # 54.8 mV across 54.8 kOhm at code 0
    known = parameters(nf=emission_for(54.8e-3))

    assert model.current(known, "isnk0", 27, 3.3, 0) == pytest.approx(1.000e-6, rel=1e-6)


def test_code_shortens_the_string():
    known = parameters(nf=emission_for(54.8e-3))

    assert model.loop_current(known, 27, 16) == pytest.approx(LOOP * 81 / 65, rel=1e-9)
    assert model.loop_current(known, 27, 31) > model.loop_current(known, 27, 30)


def test_emission_coefficient_raises_the_hot_current():
    flat = parameters(tnf=0.0)
    rising = parameters(tnf=150e-6)
    falling = parameters(tnf=-150e-6)

    def ratio(chosen):
        return model.loop_current(chosen, 125, 16) / model.loop_current(chosen, -40, 16)

    assert ratio(rising) > ratio(flat) > ratio(falling)
    # nf VT ln 8 alone rises as the absolute temperature
    assert ratio(flat) == pytest.approx((125 + 273.15) / (-40 + 273.15), rel=1e-9)


def test_offset_and_gain_and_supply():
    base = parameters(nf=emission_for(54.8e-3))
    shifted = parameters(nf=emission_for(54.8e-3), offset_v=0.548e-3)
    scaled = parameters(nf=emission_for(54.8e-3), gains={**base.gains, "isrc1": 1.01})
    sloped = parameters(nf=emission_for(54.8e-3), supply=0.01)

    assert model.current(shifted, "isnk0", 27, 3.3, 0) == pytest.approx(1.01e-6, rel=1e-9)
    assert model.current(scaled, "isrc1", 27, 3.3, 0) == pytest.approx(1.01e-6, rel=1e-9)
    assert model.current(scaled, "isnk0", 27, 3.3, 0) == pytest.approx(1.00e-6, rel=1e-9)
    assert model.current(sloped, "isnk0", 27, 3.6, 0) == pytest.approx(1.003e-6, rel=1e-9)
    assert model.current(sloped, "isnk0", 27, 3.0, 0) == pytest.approx(0.997e-6, rel=1e-9)


def test_swapped_weights_move_the_current():
    honest = parameters()
    swapped = parameters(weights=(1.0, 2.0, 4.0, 16.0, 8.0))

    assert model.resistance(swapped, 8, 27) == pytest.approx(model.resistance(honest, 16, 27))
    assert model.resistance(swapped, 24, 27) == pytest.approx(model.resistance(honest, 24, 27))


def test_fit_emission_known_answer():
    temps = [-40, 27, 125]
    dvbe = [1.02 * (1 + 150e-6 * (temp - 27)) * model.thermal_voltage(temp) * math.log(8)
            for temp in temps]

    nf, tnf = model.fit_emission(temps, dvbe)

    assert nf == pytest.approx(1.02, rel=1e-9)
    assert tnf == pytest.approx(150e-6, rel=1e-6)


def test_fit_emission_reversed_order_gives_the_same():
    temps = [125, 27, -40]
    dvbe = [1.02 * (1 + 150e-6 * (temp - 27)) * model.thermal_voltage(temp) * math.log(8)
            for temp in temps]

    nf, tnf = model.fit_emission(temps, dvbe)

    assert tnf == pytest.approx(150e-6, rel=1e-6)


def test_fit_weights_sees_swapped_bits():
    unit = 850.0
    switch = 30.0
    switches = (switch,) * model.BITS

    def string(order):
        values = {0: 81 * unit}
        for bit in range(model.BITS):
            segment = order[bit] * unit
            values[2**bit] = 81 * unit - segment + switch
        return values

    honest = model.fit_weights(string((1, 2, 4, 8, 16)), switches, unit)
    swapped = model.fit_weights(string((1, 2, 4, 16, 8)), switches, unit)

    assert honest == pytest.approx((1, 2, 4, 8, 16))
    assert swapped[3] / 8 == pytest.approx(2.0)
    assert swapped[4] / 16 == pytest.approx(0.5)


def test_segment_switches_from_taps():
    current = 1e-6
    taps = {"t1": 10e-6, "t2": 30e-6, "t4": 60e-6, "t8": 100e-6, "t16": 150e-6, "re": 0.1}

    switches = model.segment_switches(taps, current)

    assert switches == pytest.approx((10.0, 20.0, 30.0, 40.0, 50.0))


def test_fit_outputs_gain_and_slope():
    supplies = [2.7, 3.0, 3.3, 3.6]
    currents = {name: [1e-6 * (1 + 0.002 * (vdd - 3.3)) * (1.01 if name == "isnk1" else 1.0)
                       for vdd in supplies] for name in model.OUTPUTS}

    gains, slope = model.fit_outputs(supplies, currents, 1e-6)

    assert gains["isnk1"] == pytest.approx(1.01)
    assert gains["isrc0"] == pytest.approx(1.00)
    assert slope == pytest.approx(0.002)


def test_save_and_load(tmp_path):
    original = parameters(offset_v=1e-4)
    path = tmp_path / "model.json"

    original.save(path)

    assert model.Parameters.load(path) == original


@pytest.mark.parametrize(
    "change",
    [
        {"nf": "1.02"},
        {"nf": float("nan")},
        {"nf": 2.04},
        {"unit_ohm": 8.5},
        {"weights": (1.0, 2.0, 4.0, 8.0)},
        {"gains": {"isnk0": 1.0}},
        {"corner": ""},
    ],
)
def test_garbled_parameter_set_fails(change):
    with pytest.raises((ValueError, TypeError)):
        parameters(**change)


def test_missing_parameter_fails(tmp_path):
    data = json.loads(json.dumps(parameters().__dict__, default=list))
    del data["tnf"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))

    with pytest.raises(ValueError, match="tnf"):
        model.Parameters.load(path)


def test_unknown_parameter_fails():
    data = dict(parameters().__dict__)
    data["extra"] = 1.0

    with pytest.raises(ValueError, match="extra"):
        model.Parameters.from_dict(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text("nf = 1.02\n")

    with pytest.raises(ValueError):
        model.Parameters.load(path)


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        model.loop_current(parameters(), 27, 32)
    with pytest.raises(TypeError):
        model.loop_current(parameters(), 27, 16.0)


def test_noise_figures_by_output():
    assert model.output_noise("isnk1") is model.NOISE["sink"]
    assert model.output_noise("isrc1") is model.NOISE["source"]
    for figures in model.NOISE.values():
        assert figures["density_10hz"] > figures["density_10khz"] > 0
    with pytest.raises(ValueError):
        model.output_noise("vbp")


def test_load_at_another_corner_fails(tmp_path):
    path = tmp_path / "model.json"
    parameters(corner="slow_cold").save(path)

    assert model.Parameters.load(path, "slow_cold").corner == "slow_cold"
    with pytest.raises(ValueError, match="slow_cold"):
        model.Parameters.load(path, "tt")
