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


def quiet(**groups):
    # every group silent but those given
    noise = {group: {"flicker": 0.0, "slope": 1.0, "white": 0.0} for group in model.NOISE_GROUPS}
    noise["string"]["white"] = 1.0
    for group, terms in groups.items():
        noise[group] = noise[group] | terms
    return noise


def test_string_alone_gives_its_thermal_noise():
    known = parameters(nf=emission_for(54.8e-3), gains={"isnk0": 1.0, "isnk1": 1.0, "isrc0": 1.02, "isrc1": 1.0})
    kelvin = 27 + model.KELVIN

    thermal = 4 * model.BOLTZMANN * kelvin / (81 * known.unit_ohm)

    assert model.noise_density(known, "isnk0", 10.0, 27, 0) ** 2 == pytest.approx(thermal, rel=1e-9, abs=0)
    assert model.noise_density(known, "isrc0", 1e4, 27, 0) ** 2 == pytest.approx(1.02**2 * thermal, rel=1e-9, abs=0)


def test_flicker_doubles_when_the_frequency_halves():
    flicker = parameters(noise=quiet(string={"white": 1.0}, mirror={"flicker": 1e-10}))
    white = model.noise_density(parameters(), "isrc0", 1e9, 27, 16) ** 2

    low = model.noise_density(flicker, "isrc0", 5.0, 27, 16) ** 2 - white
    high = model.noise_density(flicker, "isrc0", 10.0, 27, 16) ** 2 - white

    assert low == pytest.approx(2 * high, rel=1e-6, abs=0)


def test_fitted_slope_is_kept():
    steep = parameters(noise=quiet(q1={"flicker": 1e-15, "slope": 1.2}))
    white = model.noise_density(parameters(), "isnk0", 1.0, 27, 16) ** 2

    ratio = (model.noise_density(steep, "isnk0", 1.0, 27, 16) ** 2 - white) / (
        model.noise_density(steep, "isnk0", 10.0, 27, 16) ** 2 - white)

    assert ratio == pytest.approx(10**1.2, rel=1e-6, abs=0)


def test_series_voltage_scales_as_one_over_r():
    # a voltage noise in series with delta-VBE gives v / R(code) in the loop
    flicker = parameters(noise=quiet(q2={"flicker": 1e-14}))

    def share(code):
        return model.noise_terms(flicker, "isnk0", 27, code)["q2"][0]

    assert share(0) == pytest.approx(1e-14 / (81 * flicker.unit_ohm) ** 2, rel=1e-9, abs=0)
    assert share(16) / share(0) == pytest.approx((81 / 65) ** 2, rel=1e-9, abs=0)
    assert share(31) / share(0) == pytest.approx((81 / 50) ** 2, rel=1e-9, abs=0)


def test_string_flicker_grows_with_its_units():
    flicker = parameters(noise=quiet(string={"flicker": 1e-12}))

    def share(code):
        loop = model.loop_current(flicker, 27, code)
        return model.noise_terms(flicker, "isnk0", 27, code)["string"][0] / loop**2

    # units (I r_u)^2 K / R^2, over I^2, is K / units
    assert share(0) == pytest.approx(1e-12 / 81, rel=1e-9, abs=0)
    assert share(16) == pytest.approx(1e-12 / 65, rel=1e-9, abs=0)


@pytest.mark.parametrize("transfer, share", [(1.0, 1 + 2**2), (2.0, 2**2 + 3**2)])
def test_mirror_enters_twice_through_the_loop(transfer, share):
    # x = (nf VT + V_s) / (nf VT ln 8), and the mirror's share is x^2 + (1 + x)^2 times one
    # device's noise
    nf = emission_for(54.8e-3)
    diode = nf * model.thermal_voltage(27)
    pair_source = diode * (transfer * math.log(8) - 1)
    known = parameters(nf=nf, pair_source_v=pair_source, noise=quiet(mirror={"white": 1e-13}))
    loop = model.loop_current(known, 27, 0)

    assert model.mirror_transfer(known, 27) == pytest.approx(transfer, rel=1e-9, abs=0)
    assert model.noise_terms(known, "isrc1", 27, 0)["mirror"][2] == pytest.approx(
        share * loop**2 * 1e-13 * model.NOISE_CURRENT / loop, rel=1e-9, abs=0)


def test_pair_referred_by_its_source_voltage():
    # a relative current noise S of m1 against m2 is a voltage noise V_s^2 S in series with delta-VBE
    known = parameters(pair_source_v=0.07, noise=quiet(pair={"flicker": 3e-10}))
    string_ohm = model.resistance(known, 16, 27)

    assert model.noise_terms(known, "isnk0", 27, 16)["pair"][0] == pytest.approx(
        0.07**2 * 3e-10 / string_ohm**2, rel=1e-9, abs=0)


def test_white_noise_follows_temperature():
    known = parameters(nf=1.02, tnf=1e-4, noise=quiet(q1={"white": 2.2e-16}))
    hot = 125

    def white(temp, group):
        return model.noise_terms(known, "isnk0", temp, 0)[group][2] * model.resistance(known, 0, temp) ** 2

    # the string's 4kTR, and the diode's 2q (nf VT)^2 / I with the loop current of each temperature
    kelvin = (hot + model.KELVIN) / (27 + model.KELVIN)
    diode = model.emission(known, hot) * model.thermal_voltage(hot) / (1.02 * model.thermal_voltage(27))
    loop = model.loop_current(known, 27, 0) / model.loop_current(known, hot, 0)
    resistance = model.resistance(known, 0, hot) / model.resistance(known, 0, 27)
    assert white(hot, "string") / white(27, "string") == pytest.approx(kelvin * resistance, rel=1e-9, abs=0)
    assert white(hot, "q1") / white(27, "q1") == pytest.approx(diode**2 * loop, rel=1e-9, abs=0)


def test_own_mirror_by_output():
    own = parameters(noise=quiet(sink={"white": 4e-13}, source={"white": 1e-13}))
    base = model.noise_density(parameters(), "isnk1", 10.0, 27, 16) ** 2
    current = model.current(own, "isnk1", 27, 3.3, 16)

    sink = model.noise_density(own, "isnk1", 10.0, 27, 16) ** 2 - base
    source = model.noise_density(own, "isrc1", 10.0, 27, 16) ** 2 - base

    assert sink == pytest.approx(4e-13 * current * model.NOISE_CURRENT, rel=1e-6, abs=0)
    assert source == pytest.approx(sink / 4, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.noise_density(own, "vbp", 10.0, 27, 16)


def test_rms_over_a_band():
    flicker = parameters(noise=quiet(string={"white": 1.0}, pair={"flicker": 1e-8}))
    white = model.noise_density(flicker, "isnk0", 1e12, 27, 16) ** 2
    at_one_hz = model.noise_density(flicker, "isnk0", 1.0, 27, 16) ** 2 - white

    rms = model.noise_rms(flicker, "isnk0", 0.1, 1e3, 27, 16)

    assert rms**2 == pytest.approx(at_one_hz * math.log(1e4) + white * (1e3 - 0.1), rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.noise_rms(flicker, "isnk0", 1e3, 0.1, 27, 16)
    with pytest.raises(ValueError):
        model.noise_density(flicker, "isnk0", 0.0, 27, 16)


def test_fit_noise_known_answer():
    frequencies = [0.1 * 10 ** (step / 4) for step in range(21)]
    densities = [math.sqrt(2e-20 / frequency**1.15 + 3e-25) for frequency in frequencies]

    fitted = model.fit_noise(frequencies, densities)

    assert fitted["slope"] == pytest.approx(1.15)
    assert fitted["flicker"] == pytest.approx(2e-20, rel=1e-3, abs=0)
    assert fitted["white"] == pytest.approx(3e-25, rel=1e-3, abs=0)


def test_fit_noise_reversed_order_gives_the_same():
    frequencies = [0.1 * 10 ** (step / 4) for step in range(21)]
    densities = [math.sqrt(1e-20 / frequency + 1e-24) for frequency in frequencies]

    forward = model.fit_noise(frequencies, densities)
    backward = model.fit_noise(frequencies[::-1], densities[::-1])

    assert backward == pytest.approx(forward, rel=1e-9, abs=0)
    assert forward["slope"] == pytest.approx(1.0)


@pytest.mark.parametrize(
    "frequencies, densities",
    [
        ([1, 10, 100, 1e3, 1e4, 1e5], [1e-9, 1e-9, 1e-9, -1e-9, 1e-9, 1e-9]),
        ([1, 10, 100, 1e3, 1e4, 1e5], [1e-9, 1e-9, float("nan"), 1e-9, 1e-9, 1e-9]),
        ([1, 10, 100, 1e3, 1e4], [1e-9] * 5),
        ([1, 2, 3, 4, 5, 6], [1e-9] * 6),
        ([1, 10, 100, 1e3, 1e4, 1e5], [1e-9] * 5),
        ([1, 10, 100, 1e3, 1e4, "1e5"], [1e-9] * 6),
    ],
)
def test_fit_noise_garbled_spectrum_fails(frequencies, densities):
    with pytest.raises(ValueError):
        model.fit_noise(frequencies, densities)


def block_spectra(frequencies, mirror_device, own_source, own_sink, pair):
    # each run's spectrum in A^2/Hz from known relative noise at 1 uA: m3 and m4 alike, every
    # output sharing m4, the pair's copy carrying both m3 and m4
    current = 1e-6
    string_ohm = 81 * 850.0

    def power(relative):
        return [current**2 * relative(frequency) for frequency in frequencies]

    def string(frequency):
        # 81 units, each with a relative resistance noise of 1.75e-11 / f
        flicker = 81 * (current * 850.0) ** 2 * 1.75e-11 / frequency
        return 4 * model.BOLTZMANN * (27 + model.KELVIN) * string_ohm + flicker

    def shot(frequency):
        return 2.2e-16 + 8e-16 / frequency

    spectra = {
        "string": [string(frequency) for frequency in frequencies],
        "q1": [shot(frequency) for frequency in frequencies],
        "q2": [shot(frequency) for frequency in frequencies],
        "mirror": power(lambda frequency: 2 * mirror_device(frequency)),
        "isrc0": power(lambda frequency: mirror_device(frequency) + own_source(frequency)),
        "isnk0": power(lambda frequency: mirror_device(frequency) + own_sink(frequency)),
        "pair": power(lambda frequency: 2 * mirror_device(frequency) + pair(frequency)),
    }
    currents = {name: current for name in model.BLOCK_CURRENTS}
    return spectra, currents, string_ohm


FREQUENCIES = [0.1 * 10 ** (step / 4) for step in range(21)]


def test_fit_groups_known_answer():
    spectra, currents, string_ohm = block_spectra(
        FREQUENCIES,
        mirror_device=lambda frequency: 1.8e-10 / frequency + 7e-14,
        own_source=lambda frequency: 1.8e-10 / frequency + 7e-14,
        own_sink=lambda frequency: 2.8e-10 / frequency + 2.5e-13,
        pair=lambda frequency: 2.9e-10 / frequency + 2.8e-13,
    )

    noise = model.fit_groups(FREQUENCIES, spectra, currents, string_ohm, 27)

    # a slip that gave m4 the whole of the mirror's copy would double these
    assert noise["mirror"]["flicker"] == pytest.approx(1.8e-10, rel=1e-3, abs=0)
    assert noise["mirror"]["white"] == pytest.approx(7e-14, rel=1e-3, abs=0)
    assert noise["source"]["flicker"] == pytest.approx(1.8e-10, rel=1e-3, abs=0)
    assert noise["sink"]["white"] == pytest.approx(2.5e-13, rel=1e-3, abs=0)
    assert noise["pair"]["flicker"] == pytest.approx(2.9e-10, rel=1e-3, abs=0)
    assert noise["q1"]["white"] == pytest.approx(2.2e-16, rel=1e-3, abs=0)
    assert noise["string"]["white"] == pytest.approx(1.0, rel=1e-3, abs=0)
    assert noise["string"]["flicker"] == pytest.approx(1.75e-11, rel=1e-3, abs=0)


def quiet_blocks():
    return block_spectra(
        FREQUENCIES,
        mirror_device=lambda frequency: 1e-10 / frequency,
        own_source=lambda frequency: 1e-10 / frequency,
        own_sink=lambda frequency: 1e-10 / frequency,
        pair=lambda frequency: 1e-10 / frequency,
    )


def drop(table, name):
    return {key: value for key, value in table.items() if key != name}


@pytest.mark.parametrize(
    "garble",
    [
        lambda spectra, currents: (drop(spectra, "pair"), currents),
        lambda spectra, currents: (spectra | {"isrc0": [value / 4 for value in spectra["isrc0"]]}, currents),
        lambda spectra, currents: (spectra | {"q1": spectra["q1"][:-1]}, currents),
        lambda spectra, currents: (spectra | {"q2": spectra["q2"][:-1] + [float("nan")]}, currents),
        lambda spectra, currents: (spectra, currents | {"mirror": 0.0}),
        lambda spectra, currents: (spectra, drop(currents, "isnk0")),
        lambda spectra, currents: (spectra, currents | {"pair": "1e-6"}),
    ],
)
def test_fit_groups_garbled_runs_fail(garble):
    spectra, currents, string_ohm = quiet_blocks()
    spectra, currents = garble(spectra, currents)

    with pytest.raises(ValueError):
        model.fit_groups(FREQUENCIES, spectra, currents, string_ohm, 27)


@pytest.mark.parametrize(
    "noise",
    [
        quiet(string={"white": 4.0}),
        quiet(mirror={"flicker": -1e-10}),
        quiet(pair={"slope": 3.0}),
        quiet(q1={"white": float("inf")}),
        quiet(q2={"white": "1e-16"}),
        {group: terms for group, terms in quiet().items() if group != "sink"},
        quiet() | {"start": {"flicker": 0.0, "slope": 1.0, "white": 0.0}},
        quiet() | {"source": {"flicker": 0.0, "white": 0.0}},
        quiet() | {"source": [0.0, 1.0, 0.0]},
    ],
)
def test_garbled_noise_fails(noise):
    with pytest.raises((ValueError, TypeError)):
        parameters(noise=noise)


@pytest.mark.parametrize("value", [0.0, -0.07, 7.0, float("nan"), True])
def test_garbled_pair_source_fails(value):
    with pytest.raises((ValueError, TypeError)):
        parameters(pair_source_v=value)


def test_noise_survives_save_and_load(tmp_path):
    original = parameters(noise=quiet(mirror={"flicker": 1.8e-10, "slope": 1.152, "white": 7.3e-14}))
    path = tmp_path / "model.json"

    original.save(path)
    loaded = model.Parameters.load(path)

    assert loaded == original
    assert model.noise_density(loaded, "isrc0", 10.0, 27, 16) == model.noise_density(original, "isrc0", 10.0, 27, 16)


def test_load_at_another_corner_fails(tmp_path):
    path = tmp_path / "model.json"
    parameters(corner="slow_cold").save(path)

    assert model.Parameters.load(path, "slow_cold").corner == "slow_cold"
    with pytest.raises(ValueError, match="slow_cold"):
        model.Parameters.load(path, "tt")
