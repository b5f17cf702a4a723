import math
import os
import re
import subprocess
import sys
from pathlib import Path

from dartrim.trim import (
    HIGHEST_CODE,
    LOWEST_CODE,
    NUMBER,
    OUTPUTS,
    RECORD_CODE,
    centre_code,
    trim,
)

AMMETERS = {"isnk0": "vmsnk0", "isnk1": "vmsnk1", "isrc0": "vmsrc0", "isrc1": "vmsrc1"}
FIXTURES = ("benches/drive.spice", "benches/loads.spice", "benches/nodeset.spice")
CODES = range(LOWEST_CODE, HIGHEST_CODE + 1)
TIMEOUT = 600

SWEEP = "sweep"
FAILURE = re.compile(
    r"\berror\b|timestep too small|singular|no convergence|transient op"
    r"|iteration limit|simulation\(s\) aborted",
    re.IGNORECASE,
)


class BenchError(RuntimeError):
    pass


def deck_text(header, netlist, root):
    root = Path(root)
    fixtures = "\n".join(f".include {root / name}" for name in FIXTURES)
    names = [f"current_{name}" for name in OUTPUTS]
    measures = "\n".join(
        f"  let {vector} = i({AMMETERS[name]})" for vector, name in zip(names, OUTPUTS)
    )
    values = " ".join(f"$&{vector}" for vector in names)

    # the whole sweep stays in one session so that the mismatch draw is the same at every code
    return f"""* dartrim production trim: every code at 27 C
.include {header}
.option reltol=1e-4 method=gear chgtol=1e-15
.include {netlist}
.include {root / "cells/dartrim.spice"}
{fixtures}
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 dartrim
vsupply vsupply 0 {{vdd}}
venable enable 0 {{vdd}}

.control
optran 1 1 1 0 0 0
set code = {LOWEST_CODE}
repeat {len(CODES)}
  alterparam code = $code
  reset
  dc temp 27 27 1
{measures}
  echo "{SWEEP} $code {values}"
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
"""


def check_log(log_text, where="log"):
    for number, line in enumerate(log_text.splitlines(), start=1):
        if FAILURE.search(line):
            raise BenchError(f"{where} line {number}: {line.strip()}")


def parse_sweep(log_text):
    check_log(log_text)
    sweep = {}

    for number, line in enumerate(log_text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != SWEEP:
            continue

        if len(fields) != 2 + len(OUTPUTS):
            raise BenchError(f"log line {number}: expected code and {len(OUTPUTS)} currents")
        if not fields[1].isdigit() or int(fields[1]) not in CODES:
            raise BenchError(f"log line {number}: bad code {fields[1]!r}")
        code = int(fields[1])
        if code in sweep:
            raise BenchError(f"log line {number}: code {code} twice")

        currents = {}
        for name, value in zip(OUTPUTS, fields[2:]):
            if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                raise BenchError(f"log line {number}: {name} {value!r} is not a number")
            currents[name] = float(value)
        sweep[code] = currents

    missing = [str(code) for code in CODES if code not in sweep]
    if missing:
        raise BenchError("no currents at code " + ", ".join(missing))

    return sweep


def record_text(currents):
    lines = [f"code {RECORD_CODE}"] + [f"{name} {currents[name]:.6g}" for name in OUTPUTS]
    return "\n".join(lines) + "\n"


def simulate(deck, folder):
    deck_path = folder / "trim.sp"
    log_path = folder / "trim.log"
    error_path = folder / "trim.err"
    deck_path.write_text(deck, encoding="utf-8")

    # stderr in a file of its own, since its notes would otherwise cut into the sweep lines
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
    return log_path.read_text(encoding="utf-8", errors="replace")


def run():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as error:
        raise BenchError(f"{error.args[0]} not set") from None

    log_text = simulate(deck_text(header, netlist, Path.cwd()), folder)
    sweep = parse_sweep(log_text)

    # microamps from here on, as the tester reads them
    table = {
        code: {name: 1e6 * current for name, current in currents.items()}
        for code, currents in sweep.items()
    }

    record = record_text(table[RECORD_CODE])
    (folder / "record.txt").write_text(record, encoding="utf-8")
    return figures(table)


def figures(table):
    try:
        result = trim(record_text(table[RECORD_CODE]), lambda code: table[code])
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

    lines = [f"iout_ua = {table[code][name]:#.6g}" for name in OUTPUTS]

    # a current that falls somewhere along the codes has no centring code; the trimmed currents
    # are printed all the same, and the missing figure fails the centring rows
    means = {step: sum(table[step].values()) / len(OUTPUTS) for step in CODES}
    try:
        lines.append(f"centre_code = {centre_code(means):.4f}")
    except ValueError as error:
        notes.append(f"no centring code, {error}")

    if result["accepted"]:
        lines.append(f"trim_code = {code}")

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
