import sys

from benches.session import BenchError, Session, circuit, signoff_paths
from dartrim.trim import HIGHEST_CODE, LOWEST_CODE, OUTPUTS, RECORD_CODE, centre_search, trim

AMMETERS = {"isnk0": "vmsnk0", "isnk1": "vmsnk1", "isrc0": "vmsrc0", "isrc1": "vmsrc1"}


class Tester:
    # the four outputs at a code in uA, as the tester reads them; each code is simulated once

    def __init__(self, session):
        self.session = session
        self.table = {}

    def __call__(self, code):
        if code not in self.table:
            self.session.run(f"alterparam code = {code}", "reset", "op")
            currents = self.session.values("outputs", *[f"i({AMMETERS[name]})" for name in OUTPUTS])
            self.table[code] = {name: 1e6 * value for name, value in zip(OUTPUTS, currents)}
        return self.table[code]


def record_text(currents):
    lines = [f"code {RECORD_CODE}"] + [f"{name} {currents[name]:.6g}" for name in OUTPUTS]
    return "\n".join(lines) + "\n"


def mean(currents):
    return sum(currents.values()) / len(OUTPUTS)


def figures(measure):
    try:
        result = trim(record_text(measure(RECORD_CODE)), measure)
    except ValueError as error:
        raise BenchError(f"trim: {error}") from None

    # a rejected part is shown at the end code nearest its computed code
    notes = []
    code = result["code"]
    if code is None:
        code = min(max(round(result["computed"]), LOWEST_CODE), HIGHEST_CODE)
        notes.append(f"rejected, {result['reason']}; shown at code {code}")
    elif not result["verified"]:
        notes.append(f"verify failed at code {code}, {result['reason']}")

    lines = [f"iout_ua = {measure(code)[name]:#.6g}" for name in OUTPUTS]

    # a current that falls between the two codes around 1.00 uA has no centring code; the
    # trimmed currents are printed all the same, and the missing figure fails the centring rows
    try:
        lines.append(f"centre_code = {centre_search(lambda step: mean(measure(step)), code):.4f}")
    except ValueError as error:
        notes.append(f"no centring code, {error}")

    if result["accepted"]:
        lines.append(f"trim_code = {code}")

    return lines, notes


def run():
    header, netlist, folder = signoff_paths()
    (folder / "whole.cir").write_text(
        circuit("dartrim production trim at 27 C", header, netlist, ["whole.spice"], RECORD_CODE)
    )

    # one session a sample, so that the mismatch draw stays the same at every code
    with Session(folder, "trim") as session:
        session.run(f"source {folder / 'whole.cir'}")
        tester = Tester(session)
        lines, notes = figures(tester)

    (folder / "record.txt").write_text(record_text(tester(RECORD_CODE)), encoding="utf-8")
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
