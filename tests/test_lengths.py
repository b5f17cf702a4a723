import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"

MINIMUM_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}

SCALE = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "mil": 25.4e-6,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}

VALUE = re.compile(
    r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*"
)


def spice_value(text):
    match = VALUE.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def strip_comment(line):
    line = line.split(";", 1)[0]
    line = re.split(r"\$(?:\s|$)", line, maxsplit=1)[0]
    return line


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = strip_comment(raw).strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line:
            lines.append((number, line))
    return lines


def hv_devices(text):
    for number, line in logical_lines(text):
        if line.startswith(("*", ".")):
            continue
        line = re.sub(r"\s*=\s*", "=", line.lower())
        fields = line.split()
        models = [field for field in fields if field in MINIMUM_LENGTH]
        if models:
            yield number, fields[0], models[0], fields


def length_problems(text, where="netlist"):
    problems = []
    for number, name, model, fields in hv_devices(text):
        place = f"{where}:{number} {name} ({model})"
        lengths = [field[2:] for field in fields if field.startswith("l=")]
        if len(lengths) != 1:
            problems.append(f"{place}: {len(lengths)} l= values, need one")
            continue
        try:
            length = spice_value(lengths[0])
        except ValueError as error:
            problems.append(f"{place}: {error}")
            continue

        # rounding in the suffix scale must not flag a device at the limit
        limit = MINIMUM_LENGTH[model]
        if length < limit * (1 - 1e-9):
            problems.append(f"{place}: l={lengths[0]} below {limit * 1e6:g} um")
    return problems


def cell_files():
    return sorted(CELLS.glob("*.spice"))


def test_cells_hold_hv_devices():
    assert CELLS.is_dir(), f"no folder {CELLS}"
    count = sum(len(list(hv_devices(path.read_text()))) for path in cell_files())

    assert count > 0, f"no sg13_hv_nmos or sg13_hv_pmos in {CELLS}/*.spice"


def test_hv_lengths_meet_the_minimum():
    problems = []
    for path in cell_files():
        problems += length_problems(path.read_text(), path.name)

    assert not problems, "\n".join(problems)


@pytest.mark.parametrize(
    "text, value",
    [
        ("0.5u", 0.5e-6),
        ("500n", 0.5e-6),
        ("5e-7", 0.5e-6),
        ("0.6e-6", 0.6e-6),
        ("0.5U", 0.5e-6),
        ("0.5um", 0.5e-6),
        ("2", 2.0),
        ("1m", 1e-3),
        ("1meg", 1e6),
        ("3k", 3e3),
        ("4p", 4e-12),
        ("5f", 5e-15),
        (".5u", 0.5e-6),
    ],
)
def test_spice_value(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "l", "{lmin}", "0.5.u", "abc"])
def test_spice_value_refuses(text):
    with pytest.raises(ValueError):
        spice_value(text)


def test_length_problems_on_strings():
    text = "\n".join(
        [
            "* xc1 a b vss sg13_hv_pmos w=1u l=0.1u",
            ".subckt demo a b vss",
            "xp_short a b vss vss sg13_hv_pmos w=1u l=0.45u",
            "xn_short a b vss vss sg13_hv_nmos w=1u l=0.55u",
            "xp_edge a b vss vss sg13_hv_pmos w=1u l=0.5u $ l=0.1u in a comment",
            "xn_edge a b vss vss sg13_hv_nmos w=1u l=600n ; l=0.1u",
            "xn_exp a b vss vss sg13_hv_nmos w=1u l=6e-7",
            "xn_split a b vss vss sg13_hv_nmos",
            "+ w=1u l=0.3u",
            "xn_spaced a b vss vss sg13_hv_nmos w=1u l = 0.4u",
            "xn_none a b vss vss sg13_hv_nmos w=1u",
            "xp_twice a b vss vss sg13_hv_pmos w=1u l=1u l=0.2u",
            "xn_low_voltage a b vss vss sg13_lv_nmos w=1u l=0.13u",
            ".ends demo",
        ]
    )

    flagged = sorted(problem.split()[1] for problem in length_problems(text))

    assert flagged == [
        "xn_none",
        "xn_short",
        "xn_spaced",
        "xn_split",
        "xp_short",
        "xp_twice",
    ]
