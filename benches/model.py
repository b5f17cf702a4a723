import math
import os
import sys

from benches.session import BenchError, Session, circuit, signoff_paths
from dartrim import model
from dartrim.trim import RECORD_CODE, compute_code

FORCED = 1e-6
PAIR_SPAN = 0.015
PAIR_STEP = 0.0005
SUPPLY_SWEEP = (2.7, 3.6, 0.05)
COLD, HOT = -40, 125
TAP_NAMES = ("re", "t16", "t8", "t4", "t2", "t1")
AMMETERS = ("vmsnk0", "vmsnk1", "vmsrc0", "vmsrc1")

# the zero-TC sink: rc's taps, the sum's bench currents, m1's currents and temperatures, and the
# temperatures and tz code of the comparison with the transistors
RC_FORCED = 0.64e-6
RC_TAPS = ("rz", "t8", "t4", "t2", "t1")
CTAT_FORCED = 0.64e-6
SINK_FORCED = 0.64e-6
GATE_SWEEP = (0.4e-6, 1.4e-6, 0.1e-6)
# current added to q1's diodes at 1 uA in m1, which moves m1's source by -45 to +60 mV
LIFT_SWEEP = (-0.9e-6, 9e-6, 0.3e-6)
# each sweep's first point takes about 1.5 s of gmin stepping, so the temperatures are few
GATE_TEMPS = (COLD, -15, 10, 35, 60, 85, 110, HOT)
SINK_TEMPS = (27, COLD, HOT)
SINK_CODE = 7
# the ctat mirror runs first, since with no current in it its diode floats and the operating point is slow
SUM_SETTINGS = {"sum_ctat": (CTAT_FORCED, 0), "sum_sink": (0, SINK_FORCED), "sum": (0, 0)}
SUPPLY_SETTINGS = ("sum_ctat",)

# the sum's sweeps start at 27 C, where its operating point is found, and walk to each end, since
# at slow_cold an operating point straight at -40 C failed
SUM_SWEEPS = {"cold": (27, COLD, -1), "hot": (27, HOT, 7)}

# blocks fitted up to 10 kHz, below the whole loop's roll-off near 20 kHz
BLOCK_SWEEP = "dec 4 0.1 10k"
WHOLE_SWEEP = "dec 1 10 10k"
COMPARED = {"10hz": 10.0, "10khz": 10e3}
NOISE_OUTPUTS = {"isnk0": "vmsnk0", "isrc0": "vmsrc0"}

# printed as roots, flicker at 1 Hz
NOISE_UNITS = {
    "q1": (1e9, "nv_rthz"),
    "q2": (1e9, "nv_rthz"),
    "pair": (1e6, "ppm_rthz"),
    "mirror": (1e6, "ppm_rthz"),
    "source": (1e6, "ppm_rthz"),
    "sink": (1e6, "ppm_rthz"),
}

CIRCUITS = {
    "array": ("npn array and trim string", ["drive.spice", "fixture_array.spice"], 0),
    "mirrors": (
        "pmos mirror, output block and m1/m2 pair",
        ["drive.spice", "loads.spice", "fixture_mirrors.spice"],
        RECORD_CODE,
    ),
    "mirror_noise": (
        "pmos mirror and output block",
        ["drive.spice", "loads.spice", "fixture_mirror_noise.spice", "noise_outputs.spice"],
        RECORD_CODE,
    ),
    "sum": ("zero-TC sink's sum and mirrors", ["drive.spice", "loads.spice", "fixture_sink.spice"], RECORD_CODE),
    "gate": ("m1 over its own diodes", ["drive.spice", "fixture_gate.spice"], RECORD_CODE),
    "whole": ("the whole ip", ["whole.spice", "noise_outputs.spice"], RECORD_CODE),
}


def noise(session, folder, name, output, source, sweep=BLOCK_SWEEP):
    # plots destroyed first, so that the spectrum is always in noise1
    session.run(
        "destroy all",
        f"noise {output} {source} {sweep}",
        "setplot noise1",
        f"wrdata {folder / f'noise_{name}.txt'} onoise_spectrum",
    )


def string_resistances(session):
    # the ptat string and rc at code 0 and at each code with one bit set, and q1's node at the end
    string = {}
    for code in [0] + [2**bit for bit in range(model.BITS)]:
        session.run(f"alterparam code = {code}", "reset", "op")
        (drop,) = session.values("string", "v(xcore.re)")
        string[code] = drop / FORCED
    (base,) = session.values("base", "v(xcore.q1)")

    rc = {}
    for z_code in [0] + [2**bit for bit in range(model.Z_BITS)]:
        session.run(f"alterparam zcode = {z_code}", "reset", "op")
        (drop,) = session.values("rc", "v(xrc.rz)")
        rc[z_code] = drop / RC_FORCED
    return string, rc, base


def measure(session, folder, temp):
    taps = " ".join(f"v(xcore.{name})" for name in TAP_NAMES)
    rc_taps = " ".join(f"v(xrc.{name})" for name in RC_TAPS)
    outputs = " ".join(f"i({name})" for name in AMMETERS)
    low, high, step = SUPPLY_SWEEP

    # the ptat string and rc side by side, each at its lowest and highest code
    session.run("set wr_singlescale", "set wr_vecnames", f"source {folder / 'array.cir'}")
    for code, z_code, columns in ((0, 0, f"v(xcore.q1) v(xcore.q2) {taps} v(xrc.rz)"),
                                  (model.HIGHEST_CODE, model.HIGHEST_Z_CODE, f"{taps} {rc_taps}")):
        session.run(
            f"alterparam code = {code}",
            f"alterparam zcode = {z_code}",
            "reset",
            f"dc temp {COLD} {HOT} 1",
            f"wrdata {folder / f'array{code}.txt'} {columns}",
        )

    string, rc, base = string_resistances(session)

    # each diode stack and the whole string at code 0, every switch open
    session.run("alterparam code = 0", "reset", "alter @iq1[acmag] = 1")
    noise(session, folder, "q1", "v(xcore.q1)", "iq1")
    noise(session, folder, "q2", "v(xcore.q2, xcore.re)", "iq1")
    noise(session, folder, "string", "v(xcore.re)", "iq1")

    # the pair's m1 first sets the gate voltage at which both copies of m3 are held
    session.run(f"source {folder / 'mirrors.cir'}", f"alter vq1 = {base}", f"alter vq2 = {base}", "op")
    (gate,) = session.values("gate", "v(pair_vbn)")
    session.run(f"alter vmirrorcopy = {gate}", f"alter vpaircopy = {gate}", "op")
    (copy,) = session.values("copy", "i(vmirrorcopy)")
    session.run(
        f"dc vq2 {base - PAIR_SPAN} {base + PAIR_SPAN} {PAIR_STEP}",
        f"wrdata {folder / 'pair.txt'} i(vpaircopy)",
    )
    session.run(
        f"alter vq2 = {base}",
        f"dc vsupply {low} {high} {step}",
        f"wrdata {folder / 'mirror.txt'} {outputs}",
    )
    session.run("alter @ipair[acmag] = 1")
    noise(session, folder, "pair", "v(noise_paircopy)", "ipair")

    # m3 and m4 alone, and each output with m4 and its own mirror
    session.run(f"source {folder / 'mirror_noise.cir'}", "op")
    fixture = dict(zip(("mirror",) + tuple(NOISE_OUTPUTS), session.values(
        "fixture", "i(vmirrorcopy)", *[f"i({name})" for name in NOISE_OUTPUTS.values()]
    )))
    noise(session, folder, "mirror", "v(noise_mirrorcopy)", "imirror")
    for name in NOISE_OUTPUTS:
        noise(session, folder, name, f"v(noise_{name})", "imirror")

    # the sink's sum over temperature with each bench current alone, and over the supply
    session.run(f"source {folder / 'sum.cir'}", "op")
    cascode, pcascode = session.values("cascodes", "v(vbnc)", "v(vbpc)")
    for name, (ctat, sink) in SUM_SETTINGS.items():
        session.run(f"alter isumctat = {ctat}", f"alter isumsink = {sink}")
        for end, (start, stop, increment) in SUM_SWEEPS.items():
            session.run(f"dc temp {start} {stop} {increment}", f"wrdata {folder / f'{name}_{end}.txt'} i(vmsnkz)")
        if name in SUPPLY_SETTINGS:
            session.run(f"dc vsupply {low} {high} {step}", f"wrdata {folder / f'{name}_supply.txt'} i(vmsnkz)")

    # m1's vgs at each temperature over its current, and over its source voltage at 1 uA, since
    # mc's source sits up to 50 mV away from q1's
    session.run(f"source {folder / 'gate.cir'}", f"alter vgatecascode = {cascode}",
                f"alter vgatepcascode = {pcascode}")
    first, last, increment = GATE_SWEEP
    for index, gate_temp in enumerate(GATE_TEMPS):
        session.run(f"option temp = {gate_temp}", f"dc igate {first} {last} {increment}",
                    f"wrdata {folder / f'gate{index}.txt'} v(gate_vbn) v(xgate.q1)", f"alter igate = {FORCED}")
        low_lift, high_lift, lift_step = LIFT_SWEEP
        session.run(f"dc igatelift {low_lift} {high_lift} {lift_step}",
                    f"wrdata {folder / f'lift{index}.txt'} v(gate_vbn) v(xgate.q1)", "alter igatelift = 0")
    session.run(f"option temp = {temp}")

    # the transistors trimmed as in production: code 16, the law's code, then that code
    session.run(f"source {folder / 'whole.cir'}", "op")
    record = dict(zip(model.OUTPUTS, session.values("record", *[f"i({name})" for name in AMMETERS])))
    result = compute_code({name: 1e6 * value for name, value in record.items()})
    if not result.accepted:
        raise BenchError(f"production trim rejected the part: {result.reason}")
    session.run(f"alterparam code = {result.code}", "reset", "op")
    trimmed = session.values("trimmed", *[f"i({name})" for name in AMMETERS])

    session.run("alter @vsupply[acmag] = 1")
    for name in NOISE_OUTPUTS:
        noise(session, folder, f"whole_{name}", f"v(noise_{name})", "vsupply", WHOLE_SWEEP)

    # isnkz of the transistors at the same code and the sink's fixed code
    session.run(f"alterparam zcode = {SINK_CODE}", "reset")
    sink = {}
    for sink_temp in SINK_TEMPS:
        session.run(f"dc temp {sink_temp} {sink_temp} 1")
        (sink[sink_temp],) = session.values(f"isnkz{SINK_TEMPS.index(sink_temp)}", "i(vmsnkz)")

    return string, rc, base, gate, copy, fixture, result.code, dict(zip(model.OUTPUTS, trimmed)), sink


def read_table(path, columns):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds no data")
    names = rows[0]
    if len(names) != columns + 1:
        raise BenchError(f"{path.name}: {len(names)} columns, expected {columns + 1}")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise BenchError(f"{path.name} line {number}: {len(row)} fields")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name} line {number}: not finite")
        data.append(values)
    return [list(column) for column in zip(*data)]


def crossing(xs, ys, target):
    # the crossing and the slope of its segment
    for index in range(len(xs) - 1):
        low, high = ys[index] - target, ys[index + 1] - target
        slope = (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])
        if low == 0:
            return xs[index], slope
        if low * high < 0:
            return xs[index] + (xs[index + 1] - xs[index]) * low / (low - high), slope
    raise BenchError(f"mirror output never crosses {target:g} A in the pair's sweep")


def spectrum(folder, name):
    frequencies, densities = read_table(folder / f"noise_{name}.txt", 1)
    return frequencies, [value**2 for value in densities]


def fit_block_noise(folder, temp, string_ohm, fixture):
    spectra = {name: spectrum(folder, name) for name in model.BLOCK_SPECTRA}
    frequencies = spectra["q1"][0]
    for name, (other, _) in spectra.items():
        if len(other) != len(frequencies) or any(abs(a / b - 1) > 1e-6 for a, b in zip(other, frequencies)):
            raise BenchError(f"noise_{name}.txt holds other frequencies than noise_q1.txt")
    currents = {"string": FORCED, "pair": FORCED} | fixture
    try:
        return model.fit_groups(frequencies, {name: power for name, (_, power) in spectra.items()},
                                currents, string_ohm, temp)
    except ValueError as error:
        raise BenchError(str(error)) from None


def whole_noise(folder):
    found = {}
    for name in NOISE_OUTPUTS:
        frequencies, densities = read_table(folder / f"noise_whole_{name}.txt", 1)
        found[name] = {}
        for label, frequency in COMPARED.items():
            matches = [value for at, value in zip(frequencies, densities) if abs(at / frequency - 1) < 1e-6]
            if len(matches) != 1:
                raise BenchError(f"noise_whole_{name}.txt holds no point at {frequency:g} Hz")
            found[name][label] = matches[0]
    return found


def fit(folder, corner, temp, string, rc, base, copy, fixture):
    array0 = read_table(folder / "array0.txt", 3 + len(TAP_NAMES))
    temps, q1, q2, re = array0[0], array0[1], array0[2], array0[3]
    dvbe = [base1 - base2 + emitter for base1, base2, emitter in zip(q1, q2, re)]
    nf, tnf = model.fit_emission(temps, dvbe)

    # r_u(T) from the whole string at code 0, where no switch is closed
    unit_ohm, unit_tc1, unit_tc2 = model.fit_unit(
        temps, [value / FORCED / model.STRING_UNITS for value in re]
    )

    array31 = read_table(folder / "array31.txt", len(TAP_NAMES) + len(RC_TAPS))
    temps31 = array31[0]
    switches = [
        model.segment_switches(dict(zip(TAP_NAMES, row)), FORCED)
        for row in zip(*array31[1:1 + len(TAP_NAMES)])
    ]
    switch_tc1, switch_tc2 = model.fit_switches(temps31, [sum(row) for row in switches])
    nearest = min(range(len(temps31)), key=lambda index: abs(temps31[index] - model.REFERENCE_TEMP))
    switch_ohm = switches[nearest]

    unit_at_reference = string[0] / model.STRING_UNITS
    weights = model.fit_weights(string, switch_ohm, unit_at_reference)

    mirror_error = copy / FORCED - 1
    pair = read_table(folder / "pair.txt", 1)
    held, pair_slope = crossing(pair[0], pair[1], FORCED)
    offset = model.fit_offset(held - base, mirror_error, nf, model.REFERENCE_TEMP)

    mirror = read_table(folder / "mirror.txt", len(AMMETERS))
    gains, supply = model.fit_outputs(
        mirror[0], {name: mirror[index + 1] for index, name in enumerate(model.OUTPUTS)}, FORCED
    )

    parameters = model.Parameters(
        corner=corner,
        nf=nf,
        tnf=tnf,
        unit_ohm=unit_ohm,
        unit_tc1=unit_tc1,
        unit_tc2=unit_tc2,
        weights=weights,
        switch_ohm=switch_ohm,
        switch_tc1=switch_tc1,
        switch_tc2=switch_tc2,
        offset_v=offset,
        gains=gains,
        supply=supply,
        pair_source_v=FORCED / abs(pair_slope),
        noise=fit_block_noise(folder, temp, string[0], fixture),
        sink=fit_sink(folder, temps, q1, array0[-1], temps31, array31[-len(RC_TAPS):], rc),
    )
    return parameters, mirror_error


def fit_sink(folder, temps, q1, rz, temps15, taps15, rc):
    vbe = model.fit_vbe(temps, q1)

    # rc as the ptat string: its unit from tz = 0, its switches from the taps at tz = 15, each
    # segment's weight from the codes with one bit set
    unit_ohm, unit_tc1, unit_tc2 = model.fit_unit(temps, [value / RC_FORCED / model.RC_UNITS for value in rz])
    switches = [
        model.segment_switches(dict(zip(RC_TAPS, row)), RC_FORCED, model.Z_SEGMENTS) for row in zip(*taps15)
    ]
    switch_tc1, switch_tc2 = model.fit_switches(temps15, [sum(row) for row in switches])
    nearest = min(range(len(temps15)), key=lambda index: abs(temps15[index] - model.REFERENCE_TEMP))
    weights = model.fit_weights(rc, switches[nearest], rc[0] / model.RC_UNITS, model.Z_BITS)

    # each gain over temperature, and its own supply slope
    runs = {name: sum_run(folder, name) for name in SUM_SETTINGS}
    sum_temps = runs["sum"][0]
    for name, (other, _) in runs.items():
        if other != sum_temps:
            raise BenchError(f"{name}.txt holds other temperatures than sum.txt")
    ptat = runs["sum"][1]
    sink = [(value - base) / SINK_FORCED for value, base in zip(runs["sum_sink"][1], ptat)]
    ctat = [(value - base) / CTAT_FORCED / gain for value, base, gain in zip(runs["sum_ctat"][1], ptat, sink)]
    copy = [value / FORCED / gain for value, gain in zip(ptat, sink)]

    supplies, both = read_table(folder / "sum_ctat_supply.txt", 1)

    return model.Sink(
        vbe=vbe,
        **fit_gate(folder),
        rc_unit_ohm=unit_ohm,
        rc_unit_tc1=unit_tc1,
        rc_unit_tc2=unit_tc2,
        rc_weights=weights,
        rc_switch_ohm=switches[nearest],
        rc_switch_tc1=switch_tc1,
        rc_switch_tc2=switch_tc2,
        sink_gain=model.fit_gain(sum_temps, sink),
        ptat_gain=model.fit_gain(sum_temps, copy),
        ctat_gain=model.fit_gain(sum_temps, ctat),
        supply=model.fit_slope(supplies, both),
    )


def fit_gate(folder):
    # the body term first, since m1's source moves with its current in the current sweep too
    points, lifted = gate_points(folder)
    body = model.fit_body(lifted)
    sink = {"body": body}
    flat = [(temp, current, gate - model.body_voltage(body, temp, lift)) for temp, current, gate, lift in points]
    return sink | {"gate": model.fit_gate(flat)}


def sum_run(folder, name):
    # both walks from 27 C joined, 27 C once
    temps, currents = [], []
    for end in SUM_SWEEPS:
        walk = read_table(folder / f"{name}_{end}.txt", 1)
        for temp, value in zip(*walk):
            if temp not in temps:
                temps.append(temp)
                currents.append(value)
    return temps, currents


def gate_points(folder):
    # the source's lift is counted from q1's vbe at 1 uA in m1 and none added
    points, body = [], []
    for index, gate_temp in enumerate(GATE_TEMPS):
        currents, gates, sources = read_table(folder / f"gate{index}.txt", 2)
        at_forced = [source for current, source in zip(currents, sources) if abs(current / FORCED - 1) < 1e-6]
        if len(at_forced) != 1:
            raise BenchError(f"gate{index}.txt holds no point at {FORCED:g} A")
        _, lifted, lifted_sources = read_table(folder / f"lift{index}.txt", 2)
        body += [(gate_temp, source - at_forced[0], gate - source) for gate, source in zip(lifted, lifted_sources)]
        points += [(gate_temp, current, gate - source, source - at_forced[0])
                   for current, gate, source in zip(currents, gates, sources)]
    return points, body


def run():
    header, netlist, folder = signoff_paths()
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} not set") from None
    except ValueError as error:
        raise BenchError(f"corner setting: {error}") from None

    for name, (title, includes, code) in CIRCUITS.items():
        (folder / f"{name}.cir").write_text(circuit(title, header, netlist, includes, code))

    with Session(folder, "model") as session:
        string, rc, base, gate, copy, fixture, code, measured, sink = measure(session, folder, temp)
    parameters, mirror_error = fit(folder, corner, temp, string, rc, base, copy, fixture)
    parameters.save(folder / "model.json")

    return parameters, mirror_error, code, measured, whole_noise(folder), temp, vdd, sink


def main():
    try:
        parameters, mirror_error, code, measured, transistor_noise, temp, vdd, sink = run()
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"nf = {parameters.nf:.5f}")
    print(f"tnf_ppm = {1e6 * parameters.tnf:.2f}")
    print(f"unit_ohm = {parameters.unit_ohm:.2f}")
    print(f"unit_tc1_ppm = {1e6 * parameters.unit_tc1:.2f}")
    print(f"unit_tc2_ppm = {1e6 * parameters.unit_tc2:.4f}")
    for value in parameters.switch_ohm:
        print(f"switch_ohm = {value:.3f}")
    print(f"switch_tc1_ppm = {1e6 * parameters.switch_tc1:.1f}")
    for bit, weight in enumerate(parameters.weights):
        print(f"weight_ratio = {weight / 2**bit:.5f}")
    print(f"offset_uv = {1e6 * parameters.offset_v:.2f}")
    print(f"mirror_error_pct = {100 * mirror_error:.4f}")
    for name in model.OUTPUTS:
        print(f"gain = {parameters.gains[name]:.5f}")
    print(f"supply_pct_per_v = {100 * parameters.supply:.4f}")
    print(f"trim_code = {code}")

    for name in model.OUTPUTS:
        predicted = 1e6 * model.current(parameters, name, temp, vdd, code)
        actual = 1e6 * measured[name]
        print(f"transistors_ua = {actual:.5f}")
        print(f"model_ua = {predicted:.5f}")
        print(f"error_pct = {100 * abs(predicted - actual) / actual:.4f}")

    print(f"pair_source_mv = {1e3 * parameters.pair_source_v:.3f}")
    string = parameters.noise["string"]
    print(f"noise_string_flicker_ppm_rthz = {1e6 * math.sqrt(string['flicker']):.5g}")
    print(f"noise_string_thermal_ratio = {string['white']:.5f}")
    print(f"noise_string_slope = {string['slope']:.3f}")
    for group, (scale, unit) in NOISE_UNITS.items():
        terms = parameters.noise[group]
        print(f"noise_{group}_flicker_{unit} = {scale * math.sqrt(terms['flicker']):.5g}")
        print(f"noise_{group}_white_{unit} = {scale * math.sqrt(terms['white']):.5g}")
        print(f"noise_{group}_slope = {terms['slope']:.3f}")

    errors = []
    for name in NOISE_OUTPUTS:
        for label, frequency in COMPARED.items():
            predicted = model.noise_density(parameters, name, frequency, temp, code)
            actual = transistor_noise[name][label]
            print(f"{name}_model_{label}_pa_rthz = {1e12 * predicted:.4f}")
            print(f"{name}_transistors_{label}_pa_rthz = {1e12 * actual:.4f}")
            errors.append(100 * abs(predicted - actual) / actual)
    for error in errors:
        print(f"noise_error_pct = {error:.3f}")

    try:
        print_sink(parameters, code, vdd, sink)
    except ValueError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


def print_sink(parameters, code, vdd, measured):
    fitted = parameters.sink
    print(f"vbe_q1_mv = {1e3 * fitted.vbe[0]:.3f}")
    print(f"vbe_q1_tc_uv_per_k = {1e6 * fitted.vbe[1]:.2f}")
    print(f"rc_unit_ohm = {fitted.rc_unit_ohm:.1f}")
    print(f"rc_unit_tc1_ppm = {1e6 * fitted.rc_unit_tc1:.2f}")
    for value in fitted.rc_switch_ohm:
        print(f"rc_switch_ohm = {value:.2f}")
    for bit, weight in enumerate(fitted.rc_weights):
        print(f"rc_weight_ratio = {weight / 2**bit:.5f}")
    print(f"sink_gain = {fitted.sink_gain[0]:.5f}")
    print(f"ptat_copy_gain = {fitted.ptat_gain[0]:.5f}")
    print(f"ctat_mirror_gain = {fitted.ctat_gain[0]:.5f}")
    print(f"isnkz_supply_pct_per_v = {100 * fitted.supply:.4f}")

    predicted = {}
    for temp in SINK_TEMPS:
        loop = model.loop_current(parameters, temp, code)
        ctat = model.ctat_current(parameters, temp, code, SINK_CODE)
        source = ctat * model.sink_resistance(parameters, SINK_CODE, temp)
        difference = (model.gate_voltage(parameters, temp, loop, model.q1_vbe(parameters, temp, loop))
                      - model.gate_voltage(parameters, temp, ctat, source, model.COPY_WIDTH))
        predicted[temp] = model.sink_current(parameters, temp, vdd, code, SINK_CODE)
        print(f"vgs_difference_mv = {1e3 * difference:.3f}")
        print(f"isnkz_transistors_ua = {1e6 * measured[temp]:.5f}")
        print(f"isnkz_model_ua = {1e6 * predicted[temp]:.5f}")
    temp, error = model.worst_error(predicted, measured)
    print(f"isnkz_error_pct = {100 * error:.4f}")


if __name__ == "__main__":
    sys.exit(main())
