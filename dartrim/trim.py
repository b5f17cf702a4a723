import argparse
import math
import re
import sys
from dataclasses import dataclass

from dartrim.model import (
    HIGHEST_CODE,
    HIGHEST_Z_CODE,
    LOWEST_CODE,
    LOWEST_Z_CODE,
    MIDDLE_Z_CODE,
    OUTPUTS,
    STRING_UNITS,
    Z_OUTPUT,
    binary_units,
    ctat_law_code,
    ctat_law_current,
    law_current,
)

TARGET = 1.00
RECORD_CODE = 16

END_TOLERANCE = 0.04
VERIFY_LOW = 0.95
VERIFY_HIGH = 1.05

NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
INTEGER = re.compile(r"[+-]?[0-9]+")


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    accepted: bool
    code: int | None
    computed: float
    mean: float
    reason: str


@dataclass(frozen=True)
class CtatResult:
    accepted: bool
    code: int | None
    computed: float
    isnkz: float
    ptat: float
    reason: str


def parse_record(text):
    # one "name value" pair a line, in any order: "code N" with N in 0..31
    # and one line for each output pin with its current in uA; blank lines
    # and lines starting with "#" are ignored; an optional isnkz line holds
    # isnkz at the chosen code with tz at its middle code
    code = None
    currents = {}
    seen = False

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        seen = True

        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"line {number}: expected 'name value', got {line!r}")
        name, value = fields

        if name == "code":
            if code is not None:
                raise RecordError(f"line {number}: duplicate code line")
            if not INTEGER.fullmatch(value):
                raise RecordError(f"line {number}: code {value!r} is not an integer")
            code = int(value)
            if not LOWEST_CODE <= code <= HIGHEST_CODE:
                raise RecordError(
                    f"line {number}: code {code} outside {LOWEST_CODE}..{HIGHEST_CODE}"
                )
            continue

        if name not in OUTPUTS and name != Z_OUTPUT:
            raise RecordError(f"line {number}: unknown name {name!r}")
        if name in currents:
            raise RecordError(f"line {number}: duplicate output {name}")
        currents[name] = _current(value, f"line {number}: {name}", RecordError)

    if not seen:
        raise RecordError("empty record")
    if code is None:
        raise RecordError("missing code line")
    missing = [name for name in OUTPUTS if name not in currents]
    if missing:
        raise RecordError("missing output " + ", ".join(missing))

    return code, currents


def _current(value, where, error):
    try:
        current = float(value)
    except (TypeError, ValueError):
        raise error(f"{where}: {value!r} is not a number") from None

    if not math.isfinite(current):
        raise error(f"{where}: current {value!r} is not finite")
    if isinstance(value, str) and not NUMBER.fullmatch(value):
        raise error(f"{where}: {value!r} is not a number")
    if current <= 0:
        raise error(f"{where}: current {value!r} must be positive")

    return current


def _checked(currents, outputs=OUTPUTS):
    unknown = sorted(set(currents) - set(outputs))
    if unknown:
        raise ValueError("unknown output " + ", ".join(unknown))
    missing = [name for name in outputs if name not in currents]
    if missing:
        raise ValueError("missing output " + ", ".join(missing))

    return {name: _current(currents[name], name, ValueError) for name in outputs}


def _settled(computed, lowest, highest, predict, name):
    # halves round up, toward the higher current; a code beyond the range is set to the nearer end
    # while predict(end) lies within the end tolerance of the target, and rejected otherwise
    code = math.floor(computed + 0.5)
    if lowest <= code <= highest:
        return code, ""

    end = lowest if code < lowest else highest
    predicted = predict(end)
    error = abs(predicted - TARGET) / TARGET

    # a prediction exactly on the 4 % edge counts as inside
    if error <= END_TOLERANCE + 1e-9:
        return end, ""

    return None, (
        f"computed {name} {computed:.2f} beyond {lowest}..{highest}; "
        f"{name} {end} predicts {predicted:.3f} uA, {100 * error:.1f} % from "
        f"{TARGET:.2f} uA"
    )


def compute_code(currents_at_16):
    currents = _checked(currents_at_16)
    mean = sum(currents.values()) / len(OUTPUTS)
    # the code at which the model's binary law brings the mean to the target
    computed = STRING_UNITS - binary_units(RECORD_CODE) * mean / TARGET

    code, reason = _settled(
        computed, LOWEST_CODE, HIGHEST_CODE, lambda end: law_current(mean, RECORD_CODE, end), "code"
    )
    return TrimResult(code is not None, code, computed, mean, reason)


def compute_ctat_code(isnkz_at_middle, ptat):
    # ptat is the outputs' current at the chosen code, as the production trim's law predicts it
    isnkz = _current(isnkz_at_middle, Z_OUTPUT, ValueError)
    ptat = _current(ptat, "ptat", ValueError)

    try:
        computed = ctat_law_code(isnkz, ptat, TARGET)
    except ValueError as error:
        # no tz reaches the target; the infinite code points to the nearer end
        computed = math.inf if isnkz < TARGET else -math.inf
        return CtatResult(False, None, computed, isnkz, ptat, str(error))

    code, reason = _settled(
        computed,
        LOWEST_Z_CODE,
        HIGHEST_Z_CODE,
        lambda end: ctat_law_current(isnkz, ptat, MIDDLE_Z_CODE, end),
        "tz",
    )
    return CtatResult(code is not None, code, computed, isnkz, ptat, reason)


def verify(currents_at_code, outputs=None):
    # every output given when outputs is None, isnkz included if present
    if outputs is None:
        outputs = OUTPUTS + ((Z_OUTPUT,) if Z_OUTPUT in currents_at_code else ())
    currents = _checked(currents_at_code, outputs)
    passed = all(VERIFY_LOW <= currents[name] <= VERIFY_HIGH for name in outputs)

    worst_name = outputs[0]
    for name in outputs[1:]:
        if abs(currents[name] - TARGET) > abs(currents[worst_name] - TARGET):
            worst_name = name

    return passed, worst_name, currents[worst_name]


def centre_code(table):
    codes = list(range(LOWEST_CODE, HIGHEST_CODE + 1))
    if sorted(table) != codes:
        raise ValueError(f"table must hold every code {LOWEST_CODE}..{HIGHEST_CODE}")

    means = [float(table[code]) for code in codes]
    if not all(math.isfinite(mean) for mean in means):
        raise ValueError("table holds a non-finite current")
    for code in codes[:-1]:
        if means[code + 1] <= means[code]:
            raise ValueError(f"table not monotonic increasing at code {code + 1}")

    return centre_search(lambda code: means[code], LOWEST_CODE)


def centre_search(mean_at, start):
    # walks from the start code to the two codes around the target; beyond code 0 or 31 the
    # end segment is extended
    code = start
    if mean_at(code) < TARGET:
        while code < HIGHEST_CODE and mean_at(code + 1) < TARGET:
            code += 1
        lower = min(code, HIGHEST_CODE - 1)
    else:
        while code > LOWEST_CODE and mean_at(code - 1) >= TARGET:
            code -= 1
        lower = max(code - 1, LOWEST_CODE)

    low, high = float(mean_at(lower)), float(mean_at(lower + 1))
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ValueError(f"non-finite current at code {lower} or {lower + 1}")
    if high <= low:
        raise ValueError(f"current not increasing from code {lower} to {lower + 1}")
    return lower + (TARGET - low) / (high - low)


def _record_currents(record_text):
    code, currents = parse_record(record_text)
    if code != RECORD_CODE:
        raise RecordError(f"record taken at code {code}, trim needs code {RECORD_CODE}")
    isnkz = currents.pop(Z_OUTPUT, None)
    return currents, isnkz


def _ctat(result, isnkz):
    return compute_ctat_code(isnkz, law_current(result.mean, RECORD_CODE, result.code))


def trim(record_text, measure):
    # a record with isnkz also gets tz, and measure then takes the code and tz
    currents, isnkz = _record_currents(record_text)
    result = compute_code(currents)
    answer = {
        "code": None,
        "computed": result.computed,
        "accepted": False,
        "verified": False,
        "worst": None,
        "reason": result.reason,
        "tz": None,
        "tz_computed": None,
    }
    if not result.accepted:
        return answer
    answer["code"] = result.code

    if isnkz is None:
        outputs = OUTPUTS
        measured = measure(result.code)
    else:
        ctat = _ctat(result, isnkz)
        answer["tz_computed"] = ctat.computed
        if not ctat.accepted:
            answer["reason"] = f"tz at code {result.code}: {ctat.reason}"
            return answer
        answer["tz"] = ctat.code
        outputs = OUTPUTS + (Z_OUTPUT,)
        measured = measure(result.code, ctat.code)

    # verify what the record holds, even if the measurement holds more
    currents_at_code = {name: measured[name] for name in outputs if name in measured}
    passed, worst_name, worst_value = verify(currents_at_code, outputs)
    answer.update(
        accepted=True,
        verified=passed,
        worst=(worst_name, worst_value),
        reason="" if passed else f"{worst_name} at {worst_value:.3f} uA",
    )
    return answer


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dartrim.trim",
        description="trim code, and tz when the record holds isnkz, from a tester record taken at code 16",
    )
    parser.add_argument("record")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.record, encoding="utf-8") as file:
            currents, isnkz = _record_currents(file.read())
    except (OSError, UnicodeDecodeError, RecordError) as error:
        print(f"{arguments.record}: {error}", file=sys.stderr)
        return 2

    result = compute_code(currents)
    if not result.accepted:
        print(f"rejected: {result.reason}")
        return 1
    if isnkz is None:
        print(f"code {result.code}")
        return 0

    ctat = _ctat(result, isnkz)
    if not ctat.accepted:
        print(f"rejected: tz at code {result.code}: {ctat.reason}")
        return 1

    print(f"code {result.code}")
    print(f"tz {ctat.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
