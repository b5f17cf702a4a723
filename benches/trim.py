import math
import sys

from benches.session import BenchError, Session, circuit, signoff_paths
from dartrim.model import HIGHEST_Z_CODE, LOWEST_Z_CODE, MIDDLE_Z_CODE, Z_OUTPUT
from dartrim.trim import (
    HIGHEST_CODE,
    LOWEST_CODE,
    OUTPUTS,
    RECORD_CODE,
    centre_search,
    compute_code,
    compute_ctat_code,
    law_current,
    trim,
)

AMMETERS = {"isnk0": "vmsnk0", "isnk1": "vmsnk1", "isrc0": "vmsrc0", "isrc1": "vmsrc1", Z_OUTPUT: "vmsnkz"}

# temperature sweep in C, one point a kelvin
COLDEST = -40
HOTTEST = 125
REFERENCE_TEMP = 27


class Tester:
    # the five outputs at a code and tz in uA, as the tester reads them; each pair is simulated once

    def __init__(self, session):
        self.session = session
        self.table = {}

    def __call__(self, code, tz=MIDDLE_Z_CODE):
        if (code, tz) not in self.table:
            self.session.run(f"alterparam code = {code}", f"alterparam zcode = {tz}", "reset", "op")
            names = OUTPUTS + (Z_OUTPUT,)
            currents = self.session.values("outputs", *[f"i({AMMETERS[name]})" for name in names])
            self.table[code, tz] = {name: 1e6 * value for name, value in zip(names, currents)}
        return self.table[code, tz]

    def sweep(self, code, tz):
        # isnkz in uA against temperature, in the same session so that the draw stays the same;
        # two sweeps out from 27 C, since a sweep that starts cold needs gmin stepping twice and
        # takes three times as long
        self.session.run(f"alterparam code = {code}", f"alterparam zcode = {tz}", "reset")
        curve = []
        for end, step in ((HOTTEST, 1), (COLDEST, -1)):
            temps = list(range(REFERENCE_TEMP, end + step, step))
            self.session.run(f"dc temp {REFERENCE_TEMP} {end} {step}")
            (count,) = self.session.values("count", f"length(i({AMMETERS[Z_OUTPUT]}))")
            if count != len(temps):
                raise BenchError(f"temperature sweep holds {count:g} points, not {len(temps)}")
            currents = self.session.values(
                "sweep", *[f"i({AMMETERS[Z_OUTPUT]})[{index}]" for index in range(len(temps))]
            )
            curve += [(temp, 1e6 * current) for temp, current in zip(temps, currents)]
        return sorted(curve)


def record_text(currents, isnkz=None):
    lines = [f"code {RECORD_CODE}"] + [f"{name} {currents[name]:.6g}" for name in OUTPUTS]
    if isnkz is not None:
        lines.append(f"{Z_OUTPUT} {isnkz:.6g}")
    return "\n".join(lines) + "\n"


def mean(currents):
    return sum(currents[name] for name in OUTPUTS) / len(OUTPUTS)


def nearest(computed, lowest, highest):
    if not math.isfinite(computed):
        return highest if computed > 0 else lowest
    return min(max(math.floor(computed + 0.5), lowest), highest)


def figures(measure, sweep):
    # measure(code, tz) gives the five outputs, tz at its middle code when left out;
    # sweep(code, tz) gives isnkz against temperature
    notes = []
    at_record = measure(RECORD_CODE)
    try:
        ptat = compute_code({name: at_record[name] for name in OUTPUTS})
    except ValueError as error:
        raise BenchError(f"trim: {error}") from None
    code = ptat.code if ptat.accepted else nearest(ptat.computed, LOWEST_CODE, HIGHEST_CODE)

    # a dead sink reads no positive isnkz, so its record is the four outputs alone and isnkz is
    # shown at the end code of the highest current, where its figures fail
    isnkz = measure(code)[Z_OUTPUT]
    if isnkz > 0:
        record = record_text(at_record, isnkz)
    else:
        record = record_text(at_record)
        notes.append(f"isnkz {isnkz:.4g} uA at code {code} and tz {MIDDLE_Z_CODE}, no ctat trim")

    try:
        result = trim(record, measure)
    except ValueError as error:
        raise BenchError(f"trim: {error}") from None

    # a rejected part is shown at the end codes nearest its computed codes
    tz = result["tz"]
    computed = result["tz_computed"]
    if computed is None:
        computed = math.inf
        if isnkz > 0:
            computed = compute_ctat_code(isnkz, law_current(ptat.mean, RECORD_CODE, code)).computed
    if tz is None:
        tz = nearest(computed, LOWEST_Z_CODE, HIGHEST_Z_CODE)

    if result["code"] is None:
        notes.append(f"rejected, {result['reason']}; shown at code {code} and tz {tz}")
    elif result["tz"] is None and isnkz > 0:
        notes.append(f"rejected, {result['reason']}; shown at tz {tz}")
    elif not result["verified"]:
        where = f"code {code}" if result["tz"] is None else f"code {code} and tz {tz}"
        notes.append(f"verify failed at {where}, {result['reason']}")

    trimmed = measure(code, tz)
    lines = [f"iout_ua = {trimmed[name]:#.6g}" for name in OUTPUTS]

    # a current that falls between the two codes around 1.00 uA has no centring code; the
    # trimmed currents are printed all the same, and the missing figure fails the centring rows
    try:
        lines.append(f"centre_code = {centre_search(lambda step: mean(measure(step)), code):.4f}")
    except ValueError as error:
        notes.append(f"no centring code, {error}")

    if result["code"] is not None:
        lines.append(f"trim_code = {code}")

    lines.append(f"isnkz_ua = {trimmed[Z_OUTPUT]:#.6g}")
    curve = dict(sweep(code, tz))
    currents = list(curve.values())
    if curve.get(REFERENCE_TEMP, 0) > 0:
        drift = (max(currents) - min(currents)) / curve[REFERENCE_TEMP] * 100
        lines.append(f"isnkz_drift_pct = {drift:#.4g}")
    else:
        notes.append(f"no isnkz drift, isnkz at {REFERENCE_TEMP} C is {curve.get(REFERENCE_TEMP)}")
    lines.append(f"isnkz_cold_ua = {curve[COLDEST]:#.6g}")
    lines.append(f"isnkz_hot_ua = {curve[HOTTEST]:#.6g}")

    # tz as computed, so that a rejected one lands beyond 0..15 and fails its row; with no ctat
    # part there is no computed tz, and isnkz far from the target fails instead
    if result["tz"] is not None:
        lines.append(f"tz_code = {tz}")
    elif math.isfinite(computed):
        lines.append(f"tz_code = {math.floor(computed + 0.5)}")
    else:
        notes.append("no tz code, isnkz has no ctat part")

    return lines, notes, record


def run():
    header, netlist, folder = signoff_paths()
    (folder / "whole.cir").write_text(
        circuit("dartrim production trim at 27 C", header, netlist, ["whole.spice"], RECORD_CODE)
    )

    # one session a sample, so that the mismatch draw stays the same at every code
    with Session(folder, "trim") as session:
        session.run(f"source {folder / 'whole.cir'}")
        tester = Tester(session)
        lines, notes, record = figures(tester, tester.sweep)

    (folder / "record.txt").write_text(record, encoding="utf-8")
    return lines, notes


def main():
    try:
        lines, notes = run()
    except (BenchError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"trim bench: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
