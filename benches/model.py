import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dartrim import model  # noqa: E402
from dartrim.bench import BenchError, check_log, deck_text, parse_sweep  # noqa: E402
from dartrim.trim import RECORD_CODE, compute_code  # noqa: E402

FORCED = 1e-6
PAIR_SPAN = 0.015
PAIR_STEP = 0.0005
SUPPLY_SWEEP = (2.7, 3.6, 0.05)
COLD, HOT = -40, 125
TAP_NAMES = ("re", "t16", "t8", "t4", "t2", "t1")
TIMEOUT = 1200
AMMETERS = ("vmsnk0", "vmsnk1", "vmsrc0", "vmsrc1")


def circuit(title, header, netlist, fixture, code):
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches/drive.spice'}",
    ]
    if "mirrors" in fixture:
        lines.append(f".include {ROOT / 'benches/loads.spice'}")
    lines += [f".include {ROOT / 'benches' / fixture}", f".param code={code}", ".end", ""]
    return "\n".join(lines)


def control(folder):
    taps = " ".join(f"v(xcore.{name})" for name in TAP_NAMES)
    singles = "\n".join(
        f"""alterparam code = {2**bit}
reset
op
let drop = v(xcore.re)
echo "string {2**bit} $&drop"
"""
        for bit in range(model.BITS)
    )
    outputs = " ".join(f"i({name})" for name in AMMETERS)
    low, high, step = SUPPLY_SWEEP

    # every block in its own circuit of the one session; values pass between them as variables
    return f"""* dartrim model: block fixtures, then the whole ip at every code
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0

source {folder / 'array.cir'}
alterparam code = 0
reset
dc temp {COLD} {HOT} 1
wrdata {folder / 'array0.txt'} v(xcore.q1) v(xcore.q2) {taps}
alterparam code = 31
reset
dc temp {COLD} {HOT} 1
wrdata {folder / 'array31.txt'} {taps}
{singles}
alterparam code = 0
reset
op
let drop = v(xcore.re)
echo "string 0 $&drop"
let base = v(xcore.q1)
set base = "$&base"

source {folder / 'mirrors.cir'}
alter vq1 = $base
alter vq2 = $base
op
let gate = v(pair_vbn)
set gate = "$&gate"
alter vmirrorcopy = $gate
alter vpaircopy = $gate
op
let copy = i(vmirrorcopy)
echo "mirror $base $gate $&copy"
let low = $base - {PAIR_SPAN}
let high = $base + {PAIR_SPAN}
dc vq2 $&low $&high {PAIR_STEP}
wrdata {folder / 'pair.txt'} i(vpaircopy)
alter vq2 = $base
dc vsupply {low} {high} {step}
wrdata {folder / 'mirror.txt'} {outputs}

source {folder / 'whole.cir'}
.endc
.end
"""


def run_ngspice(deck, folder, name):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    error_path = folder / f"{name}.err"
    deck_path.write_text(deck, encoding="utf-8")

    try:
        with open(log_path, "w") as log, open(error_path, "w") as errors:
            finished = subprocess.run(
                ["ngspice", "-b", str(deck_path)],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=errors,
                timeout=TIMEOUT,
            )
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {TIMEOUT} s, see {folder}") from None
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None

    if finished.returncode != 0:
        raise BenchError(f"ngspice exited with {finished.returncode}, see {folder}")

    check_log(error_path.read_text(encoding="utf-8", errors="replace"), error_path.name)
    log_text = log_path.read_text(encoding="utf-8", errors="replace")
    check_log(log_text)
    return log_text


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


def tagged(log_text, tag, fields):
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise BenchError(f"log: {line.strip()!r} has {len(words) - 1} fields")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"log: {line.strip()!r} is not numbers") from None
        found[len(found)] = values
    if not found:
        raise BenchError(f"log: no {tag} line")
    return list(found.values())


def crossing(xs, ys, target):
    for index in range(len(xs) - 1):
        low, high = ys[index] - target, ys[index + 1] - target
        if low == 0:
            return xs[index]
        if low * high < 0:
            return xs[index] + (xs[index + 1] - xs[index]) * low / (low - high)
    raise BenchError(f"mirror output never crosses {target:g} A in the pair's sweep")


def fit(folder, log_text, corner, temp, vdd):
    array0 = read_table(folder / "array0.txt", 2 + len(TAP_NAMES))
    temps, q1, q2, re = array0[0], array0[1], array0[2], array0[3]
    dvbe = [base1 - base2 + emitter for base1, base2, emitter in zip(q1, q2, re)]
    nf, tnf = model.fit_emission(temps, dvbe)

    # r_u(T) from the whole string at code 0, where no switch is closed
    unit_ohm, unit_tc1, unit_tc2 = model.fit_unit(
        temps, [value / FORCED / model.STRING_UNITS for value in re]
    )

    array31 = read_table(folder / "array31.txt", len(TAP_NAMES))
    sums = []
    switches_by_temp = []
    for index in range(len(array31[0])):
        taps = {name: array31[column + 1][index] for column, name in enumerate(TAP_NAMES)}
        switches = model.segment_switches(taps, FORCED)
        switches_by_temp.append((array31[0][index], switches))
        sums.append(sum(switches))
    switch_tc1, switch_tc2 = model.fit_switches(array31[0], sums)
    nearest = min(switches_by_temp, key=lambda item: abs(item[0] - model.REFERENCE_TEMP))
    switch_ohm = nearest[1]

    string = {int(code): drop / FORCED for code, drop in tagged(log_text, "string", 2)}
    unit_at_reference = string[0] / model.STRING_UNITS
    weights = model.fit_weights(string, switch_ohm, unit_at_reference)

    base, gate, copy = tagged(log_text, "mirror", 3)[-1]
    mirror_error = copy / FORCED - 1
    pair = read_table(folder / "pair.txt", 1)
    held = crossing(pair[0], pair[1], FORCED)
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
    )
    return parameters, mirror_error


def run():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} not set") from None
    except ValueError as error:
        raise BenchError(f"corner setting: {error}") from None

    fixtures = {
        "array": ("npn array and trim string", "fixture_array.spice", 0),
        "mirrors": ("pmos mirror, output block and m1/m2 pair", "fixture_mirrors.spice", RECORD_CODE),
    }
    for name, (title, fixture, code) in fixtures.items():
        (folder / f"{name}.cir").write_text(circuit(title, header, netlist, fixture, code))
    (folder / "whole.cir").write_text(deck_text(header, netlist, ROOT))

    log_text = run_ngspice(control(folder), folder, "model")
    parameters, mirror_error = fit(folder, log_text, corner, temp, vdd)
    parameters.save(folder / "model.json")

    # the transistors' trimmed current, at the code that the production trim picks from code 16
    sweep = parse_sweep(log_text)
    table = {code: {name: 1e6 * value for name, value in currents.items()}
             for code, currents in sweep.items()}
    result = compute_code(table[RECORD_CODE])
    if not result.accepted:
        raise BenchError(f"production trim rejected the part: {result.reason}")
    code = result.code

    return parameters, mirror_error, code, table[code], temp, vdd


def main():
    try:
        parameters, mirror_error, code, measured, temp, vdd = run()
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
        print(f"transistors_ua = {measured[name]:.5f}")
        print(f"model_ua = {predicted:.5f}")
        print(f"error_pct = {100 * abs(predicted - measured[name]) / measured[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
