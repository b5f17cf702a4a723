from pathlib import Path

import pytest

from benches.trim import BenchError, deck_text, figures, parse_sweep
from dartrim.trim import OUTPUTS

CASES = Path(__file__).resolve().parent / "cases"
OFFSETS = {"isnk0": 1.002, "isnk1": 0.997, "isrc0": 1.001, "isrc1": 0.999}


def law(code):
    return 0.92e-6 * 65 / (81 - code)


@pytest.fixture
def log_text():
    return (CASES / "sweep_log.txt").read_text()


def test_sweep_log_gives_every_code(log_text):
    sweep = parse_sweep(log_text)

    assert sorted(sweep) == list(range(32))
    for code, currents in sweep.items():
        assert list(currents) == list(OUTPUTS)
        for name in OUTPUTS:
            assert currents[name] == pytest.approx(law(code) * OFFSETS[name], rel=1e-5)


def test_missing_code_raises(log_text):
    lines = [line for line in log_text.splitlines() if not line.startswith("sweep 17 ")]

    with pytest.raises(BenchError, match="17"):
        parse_sweep("\n".join(lines))


@pytest.mark.parametrize("value", ["nan", "-inf", "1.2x", "1_000"])
def test_non_number_raises(log_text, value):
    lines = log_text.splitlines()
    index = next(
        position for position, line in enumerate(lines) if line.startswith("sweep 9 ")
    )
    fields = lines[index].split()
    lines[index] = " ".join(fields[:3] + [value] + fields[4:])

    with pytest.raises(BenchError, match="not a number"):
        parse_sweep("\n".join(lines))


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector current_isnk0",
        "doAnalyses: iteration limit reached",
        "Warning: singular matrix:  check node xdut.vbn",
        "Transient op started",
    ],
)
def test_ngspice_failure_raises(log_text, line):
    with pytest.raises(BenchError):
        parse_sweep(log_text + line + "\n")


def test_deck_includes_the_given_files_and_every_code():
    deck = deck_text("/run/header.spice", "/run/cells.spice", "/project")

    assert ".include /run/header.spice" in deck
    assert ".include /run/cells.spice" in deck
    assert ".include /project/cells/dartrim.spice" in deck
    assert "repeat 32" in deck
    assert "alterparam code = $code" in deck
    assert "dc temp 27 27 1" in deck
    assert deck.index("optran 1 1 1 0 0 0") < deck.index("repeat 32")


def table_of(shorted_by_bit):
    # microamps, with each bit shorting the units given for it
    table = {}
    for code in range(32):
        units = 81 - sum(units for bit, units in enumerate(shorted_by_bit) if code >> bit & 1)
        table[code] = {name: 0.92 * 65 / units * OFFSETS[name] for name in OUTPUTS}
    return table


def values(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.startswith(f"{name} =")]


def test_figures_of_a_binary_string():
    lines, notes = figures(table_of((1, 2, 4, 8, 16)))

    assert notes == []
    assert values(lines, "trim_code") == [21]
    assert values(lines, "centre_code") == [pytest.approx(21.212, abs=1e-3)]
    assert values(lines, "iout_ua") == [
        pytest.approx(0.92 * 65 / 60 * OFFSETS[name], rel=1e-5) for name in OUTPUTS
    ]


def test_figures_with_bits_3_and_4_swapped():
    # 73 units at code 16 give 0.819 uA, so the law picks code 28, where 53 units give 1.128 uA
    lines, notes = figures(table_of((1, 2, 4, 16, 8)))

    assert values(lines, "trim_code") == [28]
    assert values(lines, "iout_ua") == [
        pytest.approx(0.92 * 65 / 53 * OFFSETS[name], rel=1e-5) for name in OUTPUTS
    ]
    assert values(lines, "centre_code") == []
    assert any(note.startswith("verify failed at code 28") for note in notes)
    assert any("not monotonic increasing at code 16" in note for note in notes)


def test_figures_of_a_rejected_part_show_the_end_code():
    # a mean of 0.6 uA at code 16 computes code 42, past the end
    table = {
        code: {name: 0.6 * 65 / (81 - code) for name in OUTPUTS} for code in range(32)
    }
    lines, notes = figures(table)

    assert values(lines, "trim_code") == []
    assert values(lines, "iout_ua") == [pytest.approx(0.6 * 65 / 50)] * len(OUTPUTS)
    assert any(note.startswith("rejected") and "code 31" in note for note in notes)

