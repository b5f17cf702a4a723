import pytest

from benches.session import BenchError, Session
from benches.trim import figures
from dartrim.trim import OUTPUTS

OFFSETS = {"isnk0": 1.002, "isnk1": 0.997, "isrc0": 1.001, "isrc1": 0.999}
SHARE = 2.85 / 8


def isnkz(ptat, ctat_at_8, tz):
    # the sink's law: rc is 60 - tz units
    return SHARE * ptat + ctat_at_8 * 52 / (60 - tz)


class Counted:
    # the four outputs of a table at each code, and isnkz beside them from its ctat part at tz 8

    def __init__(self, table, ctat_at_8=0.66):
        self.table = table
        self.ctat_at_8 = ctat_at_8
        self.codes = []
        self.pairs = []

    def __call__(self, code, tz=8):
        self.codes.append(code)
        self.pairs.append((code, tz))
        currents = dict(self.table[code])
        ptat = sum(currents.values()) / len(currents)
        currents["isnkz"] = isnkz(ptat, self.ctat_at_8, tz)
        return currents


class Swept:
    # isnkz against temperature, its 27 C value from the measure and a slope in parts a kelvin

    def __init__(self, measure, slope=1e-5):
        self.measure = measure
        self.slope = slope
        self.calls = []

    def __call__(self, code, tz):
        self.calls.append((code, tz))
        middle = self.measure(code, tz)["isnkz"]
        return [(temp, middle * (1 + self.slope * (temp - 27))) for temp in range(125, -41, -1)]


def run_figures(table, **options):
    measure = Counted(table, **options)
    lines, notes, record = figures(measure, Swept(measure))
    return lines, notes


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
    lines, notes, _ = figures(measure, Swept(measure))

    assert notes == []
    assert sorted(set(measure.codes)) == [16, 21, 22]
    assert values(lines, "trim_code") == [21]
    assert values(lines, "centre_code") == [pytest.approx(21.212, abs=1e-3)]
    assert values(lines, "iout_ua") == [
        pytest.approx(0.92 * 65 / 60 * OFFSETS[name], rel=1e-5) for name in OUTPUTS
    ]


def test_figures_with_bits_3_and_4_swapped():
    # 73 units at code 16 give 0.819 uA, so the law picks code 28, where 53 units give 1.128 uA
    lines, notes = run_figures(table_of((1, 2, 4, 16, 8)))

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
    lines, notes = run_figures(table)

    assert values(lines, "trim_code") == []
    assert values(lines, "iout_ua") == [pytest.approx(0.6 * 65 / 50)] * len(OUTPUTS)
    assert any(note.startswith("rejected") and "code 31" in note for note in notes)



def linear(slope):
    return {code: {name: 0.9 + slope * (code - 16) for name in OUTPUTS} for code in range(32)}


def test_figures_walk_up_past_the_end():
    # far weaker steps than the law's: 0.9 uA at code 16 computes code 22.5, and the walk goes
    # up to code 31 and extends the last segment
    measure = Counted(linear(0.002))
    lines, notes, _ = figures(measure, Swept(measure))

    assert values(lines, "trim_code") == [23]
    assert values(lines, "centre_code") == [pytest.approx(66.0, abs=1e-4)]
    assert max(measure.codes) == 31
    assert any(note.startswith("verify failed at code 23") for note in notes)


def test_figures_walk_down_to_the_centre():
    # far stronger steps than the law's: code 23 lands at 1.11 uA and the walk goes down
    measure = Counted(linear(0.03))
    lines, notes, _ = figures(measure, Swept(measure))

    assert values(lines, "centre_code") == [pytest.approx(16 + 0.1 / 0.03, abs=1e-4)]
    assert sorted(set(measure.codes)) == [16, 19, 20, 21, 22, 23]


def test_figures_of_a_current_falling_at_the_end():
    table = linear(0.002)
    table[31] = table[29]
    lines, notes = run_figures(table)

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


# zero-TC sink

def test_isnkz_figures_after_both_trims():
    # code 21 puts the outputs at 0.9965 uA; a ctat part of 0.66 uA at tz 8 gives 1.015 uA there,
    # and 60 - 52 x 0.66 / (1 - 0.3550) computes tz 6.79
    measure = Counted(table_of((1, 2, 4, 8, 16)))
    sweep = Swept(measure)
    lines, notes, record = figures(measure, sweep)

    ptat = 0.92 * 65 / 60 * sum(OFFSETS.values()) / 4
    assert 60 - 52 * 0.66 / (1 - SHARE * ptat) == pytest.approx(6.79, abs=0.01)
    trimmed = isnkz(ptat, 0.66, 7)

    assert notes == []
    assert values(lines, "tz_code") == [7]
    assert (21, 8) in measure.pairs and (21, 7) in measure.pairs
    assert sweep.calls == [(21, 7)]
    assert values(lines, "isnkz_ua") == [pytest.approx(trimmed, rel=1e-5)]
    assert values(lines, "isnkz_cold_ua") == [pytest.approx(trimmed * (1 - 67e-5), rel=1e-5)]
    assert values(lines, "isnkz_hot_ua") == [pytest.approx(trimmed * (1 + 98e-5), rel=1e-5)]
    assert values(lines, "isnkz_drift_pct") == [pytest.approx(0.165, abs=1e-3)]
    assert f"isnkz {isnkz(ptat, 0.66, 8):.6g}" in record.splitlines()


def test_isnkz_drift_of_a_curve_bent_the_other_way():
    measure = Counted(table_of((1, 2, 4, 8, 16)))

    def bent(code, tz):
        middle = measure(code, tz)["isnkz"]
        return [(temp, middle * (1 - 2e-7 * (temp - 27) ** 2)) for temp in range(-40, 126)]

    lines, notes, _ = figures(measure, bent)

    # the lowest point is at 125 C, 98 K from 27 C, and the highest at 27 C
    assert values(lines, "isnkz_drift_pct") == [pytest.approx(100 * 2e-7 * 98**2, abs=1e-4)]
    assert values(lines, "isnkz_hot_ua") < values(lines, "isnkz_cold_ua")


def test_ctat_code_beyond_the_top_end_is_shown_at_15():
    # a ctat part of 0.5 uA at tz 8 computes tz 19.7, and tz 15 gives 0.933 uA
    measure = Counted(table_of((1, 2, 4, 8, 16)), ctat_at_8=0.5)
    lines, notes, _ = figures(measure, Swept(measure))

    ptat = 0.92 * 65 / 60 * sum(OFFSETS.values()) / 4
    assert 60 - 52 * 0.5 / (1 - SHARE * ptat) == pytest.approx(19.69, abs=0.01)
    assert values(lines, "trim_code") == [21]
    assert values(lines, "tz_code") == [20]
    assert values(lines, "isnkz_ua") == [pytest.approx(isnkz(ptat, 0.5, 15), rel=1e-5)]
    assert len(values(lines, "isnkz_drift_pct")) == 1
    assert any(note.startswith("rejected") and "shown at tz 15" in note for note in notes)


def test_ctat_code_beyond_the_bottom_end_is_shown_at_0():
    # a ctat part of 0.8 uA at tz 8 computes tz -4.5, and tz 0 gives 1.048 uA, 4.8 % high
    measure = Counted(table_of((1, 2, 4, 8, 16)), ctat_at_8=0.8)
    lines, notes, _ = figures(measure, Swept(measure))

    assert values(lines, "tz_code") == [-4]
    assert values(lines, "isnkz_ua") == [pytest.approx(1.0483, abs=1e-4)]
    assert any("shown at tz 0" in note for note in notes)


def test_rejected_part_shows_isnkz_at_both_end_codes():
    table = {
        code: {name: 0.6 * 65 / (81 - code) for name in OUTPUTS} for code in range(32)
    }
    measure = Counted(table, ctat_at_8=0.4)
    sweep = Swept(measure)
    lines, notes, record = figures(measure, sweep)

    # code 31 gives 0.78 uA and its ptat part 0.278 uA, so a ctat part of 0.4 uA at tz 8 computes
    # tz 31.2, shown at 15
    assert 60 - 52 * 0.4 / (1 - SHARE * 0.78) == pytest.approx(31.19, abs=0.01)
    assert sweep.calls == [(31, 15)]
    assert values(lines, "trim_code") == []
    assert values(lines, "tz_code") == [31]
    assert len(values(lines, "isnkz_ua")) == 1
    assert "isnkz" in record
    assert any("shown at code 31 and tz 15" in note for note in notes)


def test_dead_sink_gives_failing_figures():
    measure = Counted(table_of((1, 2, 4, 8, 16)), ctat_at_8=-0.4)
    lines, notes, record = figures(measure, Swept(measure))

    assert "isnkz" not in record
    assert values(lines, "trim_code") == [21]
    assert values(lines, "tz_code") == []
    assert values(lines, "isnkz_ua")[0] < 0.95
    assert any(note.startswith("isnkz") and "no ctat trim" in note for note in notes)
    assert "no tz code, isnkz has no ctat part" in notes


def test_isnkz_not_positive_at_27_c_has_no_drift():
    measure = Counted(table_of((1, 2, 4, 8, 16)))

    def dead(code, tz):
        return [(temp, 0.0) for temp in range(-40, 126)]

    lines, notes, _ = figures(measure, dead)

    assert values(lines, "isnkz_drift_pct") == []
    assert values(lines, "isnkz_cold_ua") == values(lines, "isnkz_hot_ua") == [0.0]
    assert any(note.startswith("no isnkz drift") for note in notes)
