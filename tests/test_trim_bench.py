import pytest

from benches.session import BenchError, Session
from benches.trim import figures
from dartrim.trim import OUTPUTS

OFFSETS = {"isnk0": 1.002, "isnk1": 0.997, "isrc0": 1.001, "isrc1": 0.999}


class Counted:
    def __init__(self, table):
        self.table = table
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.table[code]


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
    measure = Counted(table_of((1, 2, 4, 8, 16)))
    lines, notes = figures(measure)

    assert notes == []
    assert sorted(set(measure.codes)) == [16, 21, 22]
    assert values(lines, "trim_code") == [21]
    assert values(lines, "centre_code") == [pytest.approx(21.212, abs=1e-3)]
    assert values(lines, "iout_ua") == [
        pytest.approx(0.92 * 65 / 60 * OFFSETS[name], rel=1e-5) for name in OUTPUTS
    ]


def test_figures_with_bits_3_and_4_swapped():
    # 73 units at code 16 give 0.819 uA, so the law picks code 28, where 53 units give 1.128 uA
    lines, notes = figures(table_of((1, 2, 4, 16, 8)).__getitem__)

    assert values(lines, "trim_code") == [28]
    assert values(lines, "iout_ua") == [
        pytest.approx(0.92 * 65 / 53 * OFFSETS[name], rel=1e-5) for name in OUTPUTS
    ]
    # walking down from code 28, the mean first drops below 1 uA at code 23 (66 units)
    scale = sum(OFFSETS.values()) / len(OFFSETS)
    low, high = 0.92 * 65 / 66 * scale, 0.92 * 65 / 57 * scale
    assert values(lines, "centre_code") == [pytest.approx(23 + (1 - low) / (high - low), abs=1e-4)]
    assert any(note.startswith("verify failed at code 28") for note in notes)


def test_figures_of_a_rejected_part_show_the_end_code():
    # a mean of 0.6 uA at code 16 computes code 42, past the end
    table = {
        code: {name: 0.6 * 65 / (81 - code) for name in OUTPUTS} for code in range(32)
    }
    lines, notes = figures(table.__getitem__)

    assert values(lines, "trim_code") == []
    assert values(lines, "iout_ua") == [pytest.approx(0.6 * 65 / 50)] * len(OUTPUTS)
    assert any(note.startswith("rejected") and "code 31" in note for note in notes)



def linear(slope):
    return {code: {name: 0.9 + slope * (code - 16) for name in OUTPUTS} for code in range(32)}


def test_figures_walk_up_past_the_end():
    # far weaker steps than the law's: 0.9 uA at code 16 computes code 22.5, and the walk goes
    # up to code 31 and extends the last segment
    measure = Counted(linear(0.002))
    lines, notes = figures(measure)

    assert values(lines, "trim_code") == [23]
    assert values(lines, "centre_code") == [pytest.approx(66.0, abs=1e-4)]
    assert max(measure.codes) == 31
    assert any(note.startswith("verify failed at code 23") for note in notes)


def test_figures_walk_down_to_the_centre():
    # far stronger steps than the law's: code 23 lands at 1.11 uA and the walk goes down
    measure = Counted(linear(0.03))
    lines, notes = figures(measure)

    assert values(lines, "centre_code") == [pytest.approx(16 + 0.1 / 0.03, abs=1e-4)]
    assert sorted(set(measure.codes)) == [16, 19, 20, 21, 22, 23]


def test_figures_of_a_current_falling_at_the_end():
    table = linear(0.002)
    table[31] = table[29]
    lines, notes = figures(table.__getitem__)

    assert values(lines, "centre_code") == []
    assert any("not increasing from code 30 to 31" in note for note in notes)


def test_session_known_answer(tmp_path):
    (tmp_path / "divider.cir").write_text(
        "* divider\nv1 top 0 3\nr1 top mid 2k\nr2 mid 0 1k\n.end\n"
    )
    with Session(tmp_path, "divider") as session:
        session.run(f"source {tmp_path / 'divider.cir'}", "op")
        (middle,) = session.values("middle", "v(mid)")
        session.run("alter r1 = 1k", "op")
        (halved,) = session.values("halved", "v(mid)")

    assert middle == pytest.approx(1.0, rel=1e-9)
    assert halved == pytest.approx(1.5, rel=1e-9)
    assert "divider" in (tmp_path / "divider.log").read_text()


def test_session_error_raises(tmp_path):
    (tmp_path / "divider.cir").write_text("* divider\nv1 top 0 3\nr1 top 0 1k\n.end\n")
    with Session(tmp_path, "divider") as session:
        session.run(f"source {tmp_path / 'divider.cir'}", "op")
        with pytest.raises(BenchError):
            session.values("missing", "v(nowhere)")
