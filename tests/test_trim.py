import math
import subprocess
import sys
from pathlib import Path

import pytest

from dartrim.trim import (
    OUTPUTS,
    RecordError,
    centre_code,
    compute_code,
    compute_ctat_code,
    parse_record,
    trim,
    verify,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def law(current_at_16, code):
    return current_at_16 * 65 / (81 - code)


def mean_for(computed):
    return (81 - computed) / 65


def uniform(current):
    return {name: current for name in OUTPUTS}


def record(currents, code=16):
    lines = [f"code {code}"] + [f"{name} {value}" for name, value in currents.items()]
    return "\n".join(lines) + "\n"


def law_measure(currents_at_16, calls):
    def measure(code):
        calls.append(code)
        return {name: law(value, code) for name, value in currents_at_16.items()}

    return measure


# known answer

def test_mean_of_0_920_gives_code_21():
    result = compute_code(uniform(0.920))

    assert result.accepted
    assert result.code == 21
    assert result.code != 11
    assert result.code != 26
    assert result.computed == pytest.approx(21.2)


def test_chosen_code_brings_the_law_to_target():
    result = compute_code(uniform(0.920))

    assert law(0.920, result.code) == pytest.approx(1.0, abs=0.01)


# end codes

def test_computed_minus_2_is_set_to_0():
    mean = mean_for(-2)
    assert abs(law(mean, 0) - 1.0) <= 0.04

    result = compute_code(uniform(mean))

    assert result.computed == pytest.approx(-2)
    assert result.accepted
    assert result.code == 0


def test_computed_minus_5_is_rejected():
    mean = mean_for(-5)
    assert abs(law(mean, 0) - 1.0) > 0.04

    result = compute_code(uniform(mean))

    assert result.computed == pytest.approx(-5)
    assert not result.accepted
    assert result.code is None
    assert result.reason


def test_computed_33_is_set_to_31_on_the_edge():
    # code 31 predicts 48/50 = 0.96 uA, exactly 4 % low
    mean = mean_for(33)
    assert law(mean, 31) == pytest.approx(0.96)

    result = compute_code(uniform(mean))

    assert result.computed == pytest.approx(33)
    assert result.accepted
    assert result.code == 31


def test_just_beyond_the_top_edge_is_rejected():
    inside = compute_code(uniform(mean_for(32.9)))
    outside = compute_code(uniform(mean_for(33.2)))

    assert inside.accepted and inside.code == 31
    assert not outside.accepted and outside.code is None


def test_computed_36_is_rejected():
    mean = mean_for(36)
    assert abs(law(mean, 31) - 1.0) > 0.04

    result = compute_code(uniform(mean))

    assert result.computed == pytest.approx(36)
    assert not result.accepted
    assert result.code is None


def test_codes_inside_the_range_are_kept():
    for code in range(0, 32):
        result = compute_code(uniform(mean_for(code)))
        assert result.accepted
        assert result.code == code


# pin order

def test_order_of_values_does_not_matter():
    values = [0.90, 0.93, 0.95, 0.96]
    forward = dict(zip(OUTPUTS, values))
    backward = dict(zip(OUTPUTS, reversed(values)))

    assert compute_code(forward).code == compute_code(backward).code
    assert compute_code(forward).code == 20

    passed_forward, _, worst_forward = verify(forward)
    passed_backward, _, worst_backward = verify(backward)
    assert not passed_forward and not passed_backward
    assert worst_forward == worst_backward == 0.90


def test_verify_limits_and_worst():
    assert verify(uniform(1.0)) == (True, "isnk0", 1.0)
    assert verify(dict(zip(OUTPUTS, [0.95, 1.05, 1.0, 1.0])))[0]

    passed, name, value = verify(dict(zip(OUTPUTS, [1.0, 0.97, 1.06, 1.0])))
    assert not passed
    assert (name, value) == ("isrc0", 1.06)


def test_verify_tie_takes_first_pin():
    assert verify(dict(zip(OUTPUTS, [1.0, 0.98, 1.0, 0.98])))[1:] == ("isnk1", 0.98)


def test_verify_needs_all_outputs():
    with pytest.raises(ValueError):
        verify({"isnk0": 1.0, "isnk1": 1.0, "isrc0": 1.0})


# records

def test_parse_example_record():
    code, currents = parse_record((CASES / "record_code16.txt").read_text())

    assert code == 16
    assert currents == {"isnk0": 0.921, "isnk1": 0.918, "isrc0": 0.923, "isrc1": 0.920}


def test_parse_ignores_comments_and_blank_lines():
    text = "# lot 7 wafer 3\n\ncode 16\n\nisnk0 0.9\nisnk1 0.9\n# x\nisrc0 0.9\nisrc1 0.9\n"

    assert parse_record(text) == (16, uniform(0.9))


GOOD = {"isnk0": "0.921", "isnk1": "0.918", "isrc0": "0.923", "isrc1": "0.920"}


def garbled(**changes):
    currents = {name: changes.get(name, value) for name, value in GOOD.items()}
    return record({name: value for name, value in currents.items() if value is not None})


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(garbled(isrc1=None), id="missing output"),
        pytest.param(garbled(isnk1="0.9x"), id="non-number"),
        pytest.param(garbled(isnk1="-0.918"), id="negative"),
        pytest.param(garbled(isnk1="0"), id="zero"),
        pytest.param(garbled(isnk1="nan"), id="nan"),
        pytest.param(garbled(isnk1="inf"), id="inf"),
        pytest.param(garbled(isnk1="1_0"), id="underscore"),
        pytest.param(garbled() + "isnk0 0.921\n", id="duplicate pin"),
        pytest.param(garbled() + "code 16\n", id="duplicate code"),
        pytest.param(garbled() + "isnk2 0.921\n", id="unknown pin"),
        pytest.param(garbled().replace("code 16\n", ""), id="missing code"),
        pytest.param(garbled().replace("code 16", "code 32"), id="code above range"),
        pytest.param(garbled().replace("code 16", "code -1"), id="code below range"),
        pytest.param(garbled().replace("code 16", "code 16.0"), id="code not integer"),
        pytest.param(garbled().replace("isnk0 0.921", "isnk0 0.921 uA"), id="three fields"),
        pytest.param(garbled().replace("isnk0 0.921", "isnk0"), id="one field"),
        pytest.param("", id="empty"),
        pytest.param("\n# nothing\n\n", id="only comments"),
    ],
)
def test_garbled_record_is_refused(text):
    with pytest.raises(RecordError):
        trim(text, lambda code: pytest.fail("measured a garbled record"))


def test_record_at_another_code_is_refused():
    text = record(GOOD, code=15)
    assert parse_record(text)[0] == 15

    with pytest.raises(RecordError, match="code 15"):
        trim(text, lambda code: pytest.fail("measured a record at code 15"))


def test_record_error_is_a_value_error():
    assert issubclass(RecordError, ValueError)


# whole flow

def test_trim_accepted_part_is_measured_and_verified():
    calls = []
    currents = dict(zip(OUTPUTS, [0.921, 0.918, 0.923, 0.920]))

    result = trim(record(currents), law_measure(currents, calls))

    assert calls == [21]
    assert result["accepted"] and result["verified"]
    assert result["code"] == 21
    assert result["computed"] == pytest.approx(81 - 65 * 0.9205)
    assert result["worst"] == ("isnk1", pytest.approx(law(0.918, 21)))


def test_trim_part_failing_verify():
    calls = []
    currents = dict(zip(OUTPUTS, [0.87, 0.92, 0.92, 0.97]))

    result = trim(record(currents), law_measure(currents, calls))

    assert calls == [21]
    assert result["accepted"] and not result["verified"]
    assert result["worst"][0] == "isnk0"


def test_trim_rejected_part_is_not_measured():
    result = trim(
        record(uniform(mean_for(-5))),
        lambda code: pytest.fail("measured a rejected part"),
    )

    assert not result["accepted"] and not result["verified"]
    assert result["code"] is None
    assert result["computed"] == pytest.approx(-5)


# centre code

def law_table(current_at_16):
    return {code: law(current_at_16, code) for code in range(32)}


def test_centre_code_of_exact_law():
    assert centre_code(law_table(0.92)) == pytest.approx(81 - 65 * 0.92, abs=0.05)
    assert centre_code(law_table(1.0)) == pytest.approx(16, abs=0.05)


def test_centre_code_on_a_table_point():
    table = {code: 0.9 + 0.01 * code for code in range(32)}

    assert centre_code(table) == pytest.approx(10)


def test_centre_code_extrapolates_below_0():
    table = law_table(mean_for(-2))
    assert table[0] > 1.0

    assert centre_code(table) < 0
    assert centre_code(table) == pytest.approx(-2, abs=0.2)


def test_centre_code_extrapolates_above_31():
    table = law_table(mean_for(33))
    assert table[31] < 1.0

    assert centre_code(table) > 31
    assert centre_code(table) == pytest.approx(33, abs=0.2)


def test_centre_code_refuses_non_monotonic_table():
    table = law_table(0.92)
    table[12], table[13] = table[13], table[12]

    with pytest.raises(ValueError):
        centre_code(table)


def test_centre_code_refuses_flat_step():
    table = law_table(0.92)
    table[5] = table[4]

    with pytest.raises(ValueError):
        centre_code(table)


def test_centre_code_refuses_incomplete_table():
    table = law_table(0.92)
    del table[31]

    with pytest.raises(ValueError):
        centre_code(table)


# command line

def run_cli(path):
    return subprocess.run(
        [sys.executable, "-m", "dartrim.trim", str(path)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_cli_on_example_record():
    path = CASES / "record_code16.txt"
    values = [float(line.split()[1]) for line in path.read_text().splitlines()[1:]]
    expected = math.floor(81 - 65 * sum(values) / len(values) + 0.5)
    assert expected == 21

    result = run_cli(path)

    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["code", str(expected)]


def test_cli_rejected_part(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(record(uniform(mean_for(-5))))

    result = run_cli(path)

    assert result.returncode == 1
    assert result.stdout.startswith("rejected")


def test_cli_garbled_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(garbled(isnk1="nan"))

    result = run_cli(path)

    assert result.returncode == 2
    assert "not finite" in result.stderr


def test_cli_record_at_another_code(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(record(GOOD, code=15))

    assert run_cli(path).returncode == 2


def test_cli_missing_file(tmp_path):
    assert run_cli(tmp_path / "absent.txt").returncode == 2


# ctat code of the zero-TC sink

SHARE = 2.85 / 8


def ctat_law(isnkz_at_8, ptat, tz):
    # rc is 60 - tz units, so the ctat part scales by 52 / (60 - tz) from tz 8
    return SHARE * ptat + (isnkz_at_8 - SHARE * ptat) * 52 / (60 - tz)


def isnkz_for(computed, ptat=1.0):
    # isnkz at tz 8 for which the law computes the given tz
    return SHARE * ptat + (60 - computed) * (1 - SHARE * ptat) / 52


def z_record(currents, isnkz, code=16):
    return record(currents, code) + f"isnkz {isnkz}\n"


def both_measure(currents_at_16, isnkz_at_8, calls):
    def measure(code, tz):
        calls.append((code, tz))
        currents = {name: law(value, code) for name, value in currents_at_16.items()}
        ptat = sum(currents.values()) / len(currents)
        currents["isnkz"] = ctat_law(isnkz_at_8, ptat, tz)
        return currents

    return measure


def test_mean_of_0_911_and_isnkz_of_1_060_give_codes_22_and_3():
    # code 22 puts the outputs at 0.911 x 65 / 59 = 1.0036 uA, and its ptat part at 0.3575 uA
    ptat = 0.911 * 65 / 59
    ctat = 1.060 - SHARE * ptat
    expected = 60 - 52 * ctat / (1 - SHARE * ptat)
    assert expected == pytest.approx(3.144, abs=1e-3)

    calls = []
    result = trim(z_record(uniform(0.911), 1.060), both_measure(uniform(0.911), 1.060, calls))

    assert result["code"] == 22
    assert result["tz_computed"] == pytest.approx(expected, abs=1e-9)
    assert result["tz"] == 3
    assert result["tz"] not in (6, 13)
    assert calls == [(22, 3)]
    assert result["accepted"] and result["verified"]
    assert ctat_law(1.060, ptat, 3) == pytest.approx(1.0, abs=0.01)


def test_ctat_code_rounds_halves_up():
    assert compute_ctat_code(isnkz_for(6.5), 1.0).code == 7
    assert compute_ctat_code(isnkz_for(6.49), 1.0).code == 6


def test_ctat_codes_inside_the_range_are_kept():
    for tz in range(16):
        result = compute_ctat_code(isnkz_for(tz), 1.0)
        assert result.accepted
        assert result.code == tz
        assert result.computed == pytest.approx(tz)


def test_higher_isnkz_gives_a_lower_ctat_code():
    assert compute_ctat_code(1.02, 1.0).code < compute_ctat_code(1.00, 1.0).code
    assert compute_ctat_code(1.00, 1.0).code < compute_ctat_code(0.98, 1.0).code


# ctat end codes, 4 % at tz 0 lies at a computed -3.73, at tz 15 at 17.80

@pytest.mark.parametrize("computed", [-0.4, -1.0, -3.0, -3.7])
def test_ctat_code_below_0_within_tolerance_is_set_to_0(computed):
    isnkz = isnkz_for(computed)
    assert abs(ctat_law(isnkz, 1.0, 0) - 1.0) <= 0.04

    result = compute_ctat_code(isnkz, 1.0)

    assert result.computed == pytest.approx(computed)
    assert result.accepted
    assert result.code == 0


@pytest.mark.parametrize("computed", [-3.8, -6.0])
def test_ctat_code_beyond_0_is_rejected(computed):
    isnkz = isnkz_for(computed)
    assert abs(ctat_law(isnkz, 1.0, 0) - 1.0) > 0.04

    result = compute_ctat_code(isnkz, 1.0)

    assert result.computed == pytest.approx(computed)
    assert not result.accepted
    assert result.code is None
    assert "tz 0" in result.reason


@pytest.mark.parametrize("computed", [15.4, 16.0, 17.0, 17.7])
def test_ctat_code_above_15_within_tolerance_is_set_to_15(computed):
    isnkz = isnkz_for(computed)
    assert abs(ctat_law(isnkz, 1.0, 15) - 1.0) <= 0.04

    result = compute_ctat_code(isnkz, 1.0)

    assert result.accepted
    assert result.code == 15


@pytest.mark.parametrize("computed", [17.9, 20.0])
def test_ctat_code_beyond_15_is_rejected(computed):
    isnkz = isnkz_for(computed)
    assert abs(ctat_law(isnkz, 1.0, 15) - 1.0) > 0.04

    result = compute_ctat_code(isnkz, 1.0)

    assert not result.accepted
    assert result.code is None
    assert "tz 15" in result.reason


def test_isnkz_without_a_ctat_part_is_rejected():
    # 0.3 uA lies below the ptat part of 0.356 uA, so no tz reaches the target
    result = compute_ctat_code(0.3, 1.0)

    assert not result.accepted
    assert result.code is None
    assert result.computed == math.inf
    assert "ctat" in result.reason


def test_trim_rejected_ctat_code_is_not_measured():
    result = trim(
        z_record(uniform(1.0), isnkz_for(20.0)),
        lambda *codes: pytest.fail("measured a rejected part"),
    )

    assert result["code"] == 16
    assert result["tz"] is None
    assert result["tz_computed"] == pytest.approx(20.0)
    assert not result["accepted"] and not result["verified"]
    assert "tz 15" in result["reason"]


def test_trim_rejected_ptat_code_gets_no_ctat_code():
    result = trim(
        z_record(uniform(mean_for(-5)), 1.0),
        lambda *codes: pytest.fail("measured a rejected part"),
    )

    assert result["code"] is None and result["tz"] is None
    assert result["tz_computed"] is None
    assert not result["accepted"]


def test_trim_verifies_isnkz_too():
    currents = uniform(0.911)

    def measure(code, tz):
        return {**{name: law(0.911, code) for name in OUTPUTS}, "isnkz": 1.07}

    result = trim(z_record(currents, 1.060), measure)

    assert result["accepted"] and not result["verified"]
    assert result["worst"] == ("isnkz", 1.07)


def test_trim_needs_isnkz_in_the_measurement():
    def measure(code, tz):
        return {name: law(0.911, code) for name in OUTPUTS}

    with pytest.raises(ValueError, match="isnkz"):
        trim(z_record(uniform(0.911), 1.060), measure)


def test_trim_without_isnkz_ignores_a_measured_isnkz():
    calls = []

    def measure(code):
        calls.append(code)
        return {**{name: law(0.911, code) for name in OUTPUTS}, "isnkz": 2.0}

    result = trim(record(uniform(0.911)), measure)

    assert calls == [22]
    assert result["verified"]
    assert result["tz"] is None


def test_verify_worst_of_five_in_both_orders():
    values = [1.0, 1.0, 1.0, 1.0]
    low_first = {**dict(zip(OUTPUTS, [0.96, 1.0, 1.0, 1.0])), "isnkz": 1.03}
    low_last = {**dict(zip(OUTPUTS, values)), "isnkz": 0.96}

    assert verify(low_first) == (True, "isnk0", 0.96)
    assert verify(low_last) == (True, "isnkz", 0.96)
    assert verify({**dict(zip(OUTPUTS, values)), "isnkz": 0.94})[0] is False


def test_parse_record_with_isnkz():
    code, currents = parse_record(z_record(GOOD, "1.013"))

    assert code == 16
    assert currents == {"isnk0": 0.921, "isnk1": 0.918, "isrc0": 0.923, "isrc1": 0.920, "isnkz": 1.013}


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(z_record(GOOD, "1.0x"), id="isnkz non-number"),
        pytest.param(z_record(GOOD, "-1.013"), id="isnkz negative"),
        pytest.param(z_record(GOOD, "0"), id="isnkz zero"),
        pytest.param(z_record(GOOD, "inf"), id="isnkz inf"),
        pytest.param(z_record(GOOD, "-inf"), id="isnkz minus inf"),
        pytest.param(z_record(GOOD, "nan"), id="isnkz nan"),
        pytest.param(z_record(GOOD, "1.013") + "isnkz 1.013\n", id="isnkz duplicate"),
        pytest.param(record(GOOD) + "isnkz\n", id="isnkz value missing"),
        pytest.param(record(GOOD) + "isnkz 1.013 uA\n", id="isnkz three fields"),
        pytest.param(garbled(isnk1=None, isrc1=None) + "isnkz 1.013\n", id="two outputs missing"),
        pytest.param(z_record(GOOD, "1.013").replace("code 16\n", ""), id="isnkz without code"),
    ],
)
def test_garbled_isnkz_record_is_refused(text):
    with pytest.raises(RecordError):
        trim(text, lambda *codes: pytest.fail("measured a garbled record"))


def test_cli_on_record_with_isnkz():
    path = CASES / "record_code16_isnkz.txt"
    values = dict(line.split() for line in path.read_text().splitlines() if not line.startswith("#"))
    mean = sum(float(values[name]) for name in OUTPUTS) / len(OUTPUTS)
    code = math.floor(81 - 65 * mean + 0.5)
    ptat = mean * 65 / (81 - code)
    isnkz = float(values["isnkz"])
    tz = math.floor(60 - 52 * (isnkz - SHARE * ptat) / (1 - SHARE * ptat) + 0.5)
    assert (code, tz) == (21, 6)

    result = run_cli(path)

    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["code", "21", "tz", "6"]


def test_cli_rejected_ctat_code(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(z_record(uniform(1.0), isnkz_for(-6.0)))

    result = run_cli(path)

    assert result.returncode == 1
    assert result.stdout.startswith("rejected")
    assert "tz 0" in result.stdout


def test_cli_garbled_isnkz(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(z_record(GOOD, "inf"))

    result = run_cli(path)

    assert result.returncode == 2
    assert "not finite" in result.stderr
