import json
import math
from dataclasses import asdict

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
    data = json.loads(json.dumps(asdict(parameters())))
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


# the zero-TC sink

from parameter_sets import ideal_sink  # noqa: E402

VBE = 0.62
CTAT = 0.64e-6


def with_sink(**changes):
    return parameters(nf=emission_for(54.8e-3), sink=ideal_sink(**changes))


def test_sink_known_answer_without_gate_terms():
    # no density or body term and 1 uA in the loop at code 0: Ic = VBE / Rc, 0.62 V across 53 units
    # of 0.62 V / 0.64 uA / 53
    known = with_sink()
    loop = model.loop_current(known, 27, 0)

    assert model.ctat_current(known, 27, 0, 7) == pytest.approx(CTAT, rel=1e-9)
    assert model.sink_current(known, 27, 3.3, 0, 7) == pytest.approx(model.PTAT_SHARE * loop + CTAT, rel=1e-9)


def test_sink_code_shortens_rc():
    known = with_sink()

    assert model.ctat_current(known, 27, 0, 8) == pytest.approx(CTAT * 53 / 52, rel=1e-9)
    assert model.ctat_current(known, 27, 0, 0) == pytest.approx(CTAT * 53 / 60, rel=1e-9)
    assert model.ctat_current(known, 27, 0, 15) > model.ctat_current(known, 27, 0, 14)


def test_gate_difference_follows_the_densities():
    # a slope s per e-fold of current: Ic Rc = VBE + s ln(I / (Ic 20 / 13)); a copy taken as wide
    # as m1 would lose the 20/13
    slope = 0.04
    known = with_sink(gate=((0.9, 0.0, 0.0, 0.0), (slope, 0.0, 0.0, 0.0), (0.0,) * 4))
    loop = model.loop_current(known, 27, 0)
    rc = model.sink_resistance(known, 7, 27)

    ctat = model.ctat_current(known, 27, 0, 7)

    assert ctat * rc == pytest.approx(VBE + slope * math.log(loop * 13 / (20 * ctat)), rel=1e-9)
    wide = ctat * rc - slope * math.log(loop / ctat) - VBE
    assert abs(wide) > 0.01


def test_body_term_lifts_the_copy_by_its_source():
    # k per volt of source above q1's vbe at 1 uA; m1's source sits nf VT ln(I / 1 uA) above it
    lift = 0.25
    known = with_sink(body=((lift, 0.0, 0.0), (0.0,) * 3))
    loop = model.loop_current(known, 27, 0)
    rc = model.sink_resistance(known, 7, 27)
    diode = model.q1_vbe(known, 27, loop)

    ctat = model.ctat_current(known, 27, 0, 7)

    forced = diode + 0.9 + lift * (diode - VBE)
    copy = 0.9 + lift * (ctat * rc - VBE)
    assert ctat * rc == pytest.approx(forced - copy, rel=1e-9)


def test_q1_vbe_carries_its_current():
    known = with_sink()
    diode = model.emission(known, 27) * model.thermal_voltage(27)

    assert model.q1_vbe(known, 27, 1e-6) == pytest.approx(VBE, rel=1e-12)
    assert model.q1_vbe(known, 27, 2e-6) - model.q1_vbe(known, 27, 1e-6) == pytest.approx(diode * math.log(2))
    assert model.q1_vbe(known, 125, 1e-6) == pytest.approx(VBE - 1.6e-3 * 98)


def test_sink_gains_and_supply():
    known = with_sink(sink_gain=(1.01, 0.0, 0.0), supply=0.01)
    plain = with_sink()

    assert model.sink_current(known, 27, 3.3, 0, 7) == pytest.approx(
        1.01 * model.sink_current(plain, 27, 3.3, 0, 7), rel=1e-9)
    assert model.sink_current(known, 27, 3.6, 0, 7) == pytest.approx(
        1.003 * model.sink_current(known, 27, 3.3, 0, 7), rel=1e-9)


def test_swapped_rc_weights_move_rc():
    honest = with_sink(rc_unit_ohm=18e3)
    swapped = with_sink(rc_unit_ohm=18e3, rc_weights=(1.0, 2.0, 8.0, 4.0))

    assert model.sink_resistance(swapped, 4, 27) == pytest.approx(model.sink_resistance(honest, 8, 27))
    assert model.sink_resistance(swapped, 12, 27) == pytest.approx(model.sink_resistance(honest, 12, 27))


def test_fit_rc_weights_sees_the_planted_swap():
    # bits 3 and 2 gating each other's switch: the weights come out 0.5 and 2 of binary
    unit = 18.4e3
    switch = 470.0
    switches = (switch,) * model.Z_BITS

    def rc(order):
        values = {0: 60 * unit}
        for bit in range(model.Z_BITS):
            values[2**bit] = 60 * unit - order[bit] * unit + switch
        return values

    honest = model.fit_weights(rc((1, 2, 4, 8)), switches, unit, model.Z_BITS)
    swapped = model.fit_weights(rc((1, 2, 8, 4)), switches, unit, model.Z_BITS)

    assert honest == pytest.approx((1, 2, 4, 8))
    assert swapped[3] / 8 == pytest.approx(0.5)
    assert swapped[2] / 4 == pytest.approx(2.0)


def test_rc_switches_from_taps():
    taps = {"t1": 0.3e-3, "t2": 0.6e-3, "t4": 0.9e-3, "t8": 1.2e-3, "rz": 0.5}

    switches = model.segment_switches(taps, 0.6e-6, model.Z_SEGMENTS)

    assert switches == pytest.approx((500.0, 500.0, 500.0, 500.0))


def test_fit_vbe_known_answer_in_both_orders():
    temps = list(range(-40, 126, 5))
    vbe = [0.62 - 1.6e-3 * (temp - 27) + 2e-7 * (temp - 27) ** 2 for temp in temps]

    forward = model.fit_vbe(temps, vbe)
    backward = model.fit_vbe(temps[::-1], vbe[::-1])

    assert forward[:3] == pytest.approx((0.62, -1.6e-3, 2e-7), rel=1e-6, abs=1e-12)
    assert backward == pytest.approx(forward, rel=1e-9, abs=1e-15)


def gate_grid(slope=0.035, curve=0.002):
    temps = range(-40, 126, 15)
    currents = [0.4e-6 + 0.1e-6 * step for step in range(11)]
    return [(temp, current, 0.9 - 1.2e-3 * (temp - 27) + slope * (1 + 3e-3 * (temp - 27)) * math.log(current / 1e-6)
             + curve * math.log(current / 1e-6) ** 2)
            for temp in temps for current in currents]


def test_fit_gate_known_answer_in_both_orders():
    points = gate_grid()

    forward = model.fit_gate(points)
    backward = model.fit_gate(points[::-1])

    assert forward[0][:2] == pytest.approx((0.9, -1.2e-3), rel=1e-6)
    assert forward[1][:2] == pytest.approx((0.035, 0.035 * 3e-3), rel=1e-6)
    assert forward[2][0] == pytest.approx(0.002, rel=1e-6)
    assert sum(backward, ()) == pytest.approx(sum(forward, ()), rel=1e-9, abs=1e-12)


def test_fit_body_known_answer():
    points = [(temp, lift, 0.8 + 0.28 * (1 - 1e-3 * (temp - 27)) * lift - 0.05 * lift**2)
              for temp in range(-40, 126, 15) for lift in [step * 0.01 for step in range(-8, 9)]]

    body = model.fit_body(points)

    assert body[0][:2] == pytest.approx((0.28, -0.28e-3), rel=1e-6)
    assert body[1][0] == pytest.approx(-0.05, rel=1e-6)


@pytest.mark.parametrize(
    "garble",
    [
        lambda points: points[:5],
        lambda points: [point for point in points if point[0] < 0],
        lambda points: [point for point in points if point[1] < 0.6e-6],
        lambda points: points[:-1] + [(125, -1e-6, 0.8)],
        lambda points: points[:-1] + [(125, 1e-6, float("nan"))],
        lambda points: points[:-1] + [(125, 1e-6)],
    ],
)
def test_fit_gate_garbled_points_fail(garble):
    with pytest.raises(ValueError):
        model.fit_gate(garble(gate_grid()))


def test_fit_body_without_a_point_at_q1_fails():
    points = [(temp, lift, 0.8 + 0.28 * lift) for temp in range(-40, 126, 15) for lift in (-0.02, 0.02)]

    with pytest.raises(ValueError, match="without lift"):
        model.fit_body(points)


def test_fit_gain_and_slope():
    temps = [-40, 0, 27, 80, 125]
    assert model.fit_gain(temps, [0.36 * (1 - 1e-5 * (temp - 27)) for temp in temps]) == pytest.approx(
        (0.36, -3.6e-6, 0.0), abs=1e-12)
    supplies = [2.7, 3.0, 3.3, 3.6]
    assert model.fit_slope(supplies, [1e-6 * (1 + 0.001 * (vdd - 3.3)) for vdd in supplies]) == pytest.approx(0.001)
    with pytest.raises(ValueError):
        model.fit_slope(supplies[:2], [1e-6, 1e-6])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_error_in_any_order(order):
    temps = [27, -40, 125]
    predicted = {27: 1.001e-6, -40: 0.990e-6, 125: 1.012e-6}
    measured = {27: 1.000e-6, -40: 1.000e-6, 125: 1.000e-6}
    shuffled = {temps[index]: predicted[temps[index]] for index in order}

    assert model.worst_error(shuffled, measured) == (125, pytest.approx(0.012))


def test_worst_error_picks_the_larger_of_two_signs():
    assert model.worst_error({1: 0.98, 2: 1.01}, {1: 1.0, 2: 1.0}) == (1, pytest.approx(0.02))
    assert model.worst_error({1: 1.01, 2: 0.98}, {1: 1.0, 2: 1.0}) == (2, pytest.approx(0.02))


@pytest.mark.parametrize(
    "predicted, measured",
    [
        ({27: 1e-6}, {27: 1e-6, 125: 1e-6}),
        ({27: 1e-6}, {27: 0.0}),
        ({27: float("nan")}, {27: 1e-6}),
        ({27: "1e-6"}, {27: 1e-6}),
        ({}, {}),
    ],
)
def test_worst_error_garbled_fails(predicted, measured):
    with pytest.raises(ValueError):
        model.worst_error(predicted, measured)


@pytest.mark.parametrize(
    "change",
    [
        {"vbe": (0.62, -1.6e-3, 0.0)},
        {"vbe": (6.2, -1.6e-3, 0.0, 0.0)},
        {"gate": ((0.9, 0.0, 0.0, 0.0), (0.0,) * 4)},
        {"body": ((0.0,) * 3, (0.0, float("nan"), 0.0))},
        {"rc_unit_ohm": 18.4},
        {"rc_weights": (1.0, 2.0, 4.0)},
        {"ptat_gain": (3.56, 0.0, 0.0)},
        {"ctat_gain": (1.0, 0.0)},
        {"supply": "0"},
    ],
)
def test_garbled_sink_fails(change):
    with pytest.raises((ValueError, TypeError)):
        ideal_sink(**change)


def test_sink_survives_save_and_load(tmp_path):
    original = with_sink(body=((0.28, -1e-4, 0.0), (0.01, 0.0, 0.0)), rc_switch_ohm=(460.0, 470.0, 471.0, 472.0))
    path = tmp_path / "model.json"

    original.save(path)
    loaded = model.Parameters.load(path)

    assert loaded == original
    assert model.sink_current(loaded, -40, 3.3, 0, 7) == model.sink_current(original, -40, 3.3, 0, 7)


def test_missing_sink_parameter_fails(tmp_path):
    data = json.loads(json.dumps(asdict(with_sink())))
    del data["sink"]["body"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))

    with pytest.raises(ValueError, match="body"):
        model.Parameters.load(path)
