import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from dartrim.model import MIDDLE_Z_CODE, OUTPUTS, ctat_law_code, sink_current, thermal_voltage
from dartrim.spread import rc_unit_sigma, sink_sources, sources
from parameter_sets import ideal

RECORDS = Path(__file__).resolve().parent.parent / "records"
sys.path.insert(0, str(RECORDS))
_spec = importlib.util.spec_from_file_location("trim_yield", RECORDS / "yield.py")
trim_yield = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_yield)

VT = thermal_voltage(27.0)


def parameters(corner="tt", at_16=0.92):
    # exact weights, no switches and no offset, so that the current follows the trim's law
    return ideal(corner=corner, unit_ohm=VT * math.log(8) / (at_16 * 1e-6) / 65)


def model_run(root, corner, folder=None, text=None):
    path = root / "spec" / "model" / (folder or f"{corner}_temp_27")
    path.mkdir(parents=True)
    if text is None:
        parameters(corner).save(path / "model.json")
    else:
        (path / "model.json").write_text(text)
    return path


def trim_run(root, corner, sample, record=None, log=None):
    tail = "" if sample is None else f"_sample_{sample}"
    path = root / "spec" / "trim" / f"{corner}_temp_27{tail}"
    path.mkdir(parents=True)
    if record is None:
        record = "code 16\nisnk0 0.90\nisnk1 0.92\nisrc0 0.94\nisrc1 0.96\n"
    if log is None:
        log = "iout_ua = 1.0\ncentre_code = 20.5000\ntrim_code = 20\n"
    (path / "record.txt").write_text(record)
    (path / "command.log").write_text(log)
    return path


def normals(**values):
    names = sources()
    row = np.zeros((1, len(names)))
    for name, value in values.items():
        row[0, names.index(name)] = value
    return row


# known answers

def test_one_sigma_of_q1_area_lowers_every_output_by_2_4_percent():
    nominal = trim_yield.sample_currents(parameters(), 3.3, normals())
    moved = trim_yield.sample_currents(parameters(), 3.3, normals(q1=1.0))

    ratio = moved[16, 0] / nominal[16, 0]
    # 10 % over 4 units is 0.05 VT against VT ln 8
    assert ratio == pytest.approx(np.full(4, 1 - 0.05 / math.log(8)))
    assert nominal[16, 0] == pytest.approx(np.full(4, 0.92))


def test_an_output_mirror_moves_its_own_output_only():
    nominal = trim_yield.sample_currents(parameters(), 3.3, normals())
    moved = trim_yield.sample_currents(parameters(), 3.3, normals(mp1=1.0))
    changed = moved[16, 0] / nominal[16, 0] - 1

    assert changed[OUTPUTS.index("isrc1")] > 0.001
    for name in ("isnk0", "isnk1", "isrc0"):
        assert changed[OUTPUTS.index(name)] == pytest.approx(0.0, abs=1e-12)


def test_part_without_mismatch_is_trimmed_by_the_law():
    parts = trim_yield.sweep(parameters(at_16=0.92), 3.3, normals())

    assert parts[0].code == 21
    assert parts[0].computed == pytest.approx(21.2)
    assert parts[0].verified
    assert parts[0].centre == pytest.approx(21.2, abs=0.01)
    assert parts[0].trimmed == pytest.approx((0.92 * 65 / 60,) * 4)


def test_part_beyond_the_end_code_is_rejected_and_counted():
    parts = trim_yield.sweep(parameters(at_16=0.65), 3.3, normals())
    parts += trim_yield.sweep(parameters(at_16=0.92), 3.3, normals())
    result = trim_yield.summary(parts)

    assert parts[0].code is None
    assert result["rejected"] == 1
    assert result["within"] == pytest.approx(0.5)
    assert result["tight"] == pytest.approx(0.5)


def part(trimmed, centre=16.0):
    return trim_yield.Part(16.0, 16, True, trimmed, centre)


def test_worst_trimmed_current_in_both_orders():
    forward = [part((1.01, 1.0, 1.0, 1.0)), part((1.0, 0.97, 1.0, 1.0))]
    backward = [part((1.0, 1.0, 0.97, 1.0)), part((1.0, 1.0, 1.0, 1.01))]

    assert trim_yield.summary(forward)["worst"] == pytest.approx(0.97)
    assert trim_yield.summary(backward)["worst"] == pytest.approx(0.97)
    assert trim_yield.summary(list(reversed(forward)))["worst"] == pytest.approx(0.97)


def test_centring_margins():
    result = trim_yield.summary([part((1.0,) * 4, centre) for centre in (14.0, 16.0, 18.0)])

    # mean 16 and sigma 2: 7 sigma to code 2, 6.5 sigma to code 29
    assert result["centre_sigma"] == pytest.approx(2.0)
    assert result["margin_low"] == pytest.approx(7.0)
    assert result["margin_high"] == pytest.approx(6.5)



# the zero-TC sink after both trims

def sink_normals(**values):
    names = sink_sources()
    row = np.zeros((1, len(names)))
    for name, value in values.items():
        row[0, names.index(name)] = value
    return row


def test_sink_of_a_part_without_mismatch_is_trimmed_by_the_law():
    known = parameters(at_16=0.92)
    part = trim_yield.sweep(known, 3.3, normals(), sink_normals())[0]
    ptat = float(np.mean(part.trimmed))
    measured = 1e6 * sink_current(known, 27, 3.3, part.code, MIDDLE_Z_CODE)

    assert part.sink.computed == pytest.approx(ctat_law_code(measured, ptat))
    assert part.sink.code == round(part.sink.computed)
    assert part.sink.current == pytest.approx(1e6 * sink_current(known, 27, 3.3, part.code, part.sink.code))


def test_sink_trim_takes_out_a_high_rc():
    # rc 3 % high lowers the ctat part, so the law picks a higher tz code, and isnkz comes back
    known = parameters(at_16=0.92)
    draws = {f"rc{unit + 1}": 0.03 / rc_unit_sigma(known) for unit in range(60)}
    plain = trim_yield.sink_part(known, 3.3, 21, 0.997, {})
    high = trim_yield.sink_part(known, 3.3, 21, 0.997, draws)

    assert high.code > plain.code
    assert abs(high.current - plain.current) < 0.015


def test_sink_drift_is_the_span_over_the_reference():
    known = parameters(at_16=0.92)
    part = trim_yield.sink_part(known, 3.3, 21, 0.997, {})
    currents = [1e6 * sink_current(known, temp, 3.3, 21, part.code) for temp in trim_yield.SINK_TEMPS]

    assert part.drift == pytest.approx((max(currents) - min(currents)) / part.current)
    assert -40 in trim_yield.SINK_TEMPS and 125 in trim_yield.SINK_TEMPS and 27 in trim_yield.SINK_TEMPS


def test_sink_code_beyond_15_is_held_and_counted():
    known = parameters(at_16=0.92)
    draws = {f"rc{unit + 1}": 0.3 / rc_unit_sigma(known) for unit in range(60)}
    part = trim_yield.sink_part(known, 3.3, 21, 0.997, draws)
    whole = trim_yield.Part(21.2, 21, True, (1.0,) * 4, 21.2, part)

    assert part.computed > 15.5
    assert part.code == 15
    assert trim_yield.sink_summary([whole])["ends"] == 1


def sink(current, drift=0.005, code=7):
    return trim_yield.Part(16.0, 16, True, (1.0,) * 4, 16.0, trim_yield.SinkPart(7.0, code, current, drift))


def test_worst_sink_current_and_drift_in_both_orders():
    forward = [sink(1.012, 0.004), sink(0.975, 0.021)]

    for parts in (forward, forward[::-1]):
        result = trim_yield.sink_summary(parts)
        assert result["worst"] == pytest.approx(0.975)
        assert result["drift_worst"] == pytest.approx(0.021)
        assert result["drift_within"] == pytest.approx(0.5)
        assert result["tight"] == pytest.approx(0.5)


def test_sink_summary_without_a_trimmed_sink_fails():
    with pytest.raises(trim_yield.RecordError):
        trim_yield.sink_summary([trim_yield.Part(40.0, None, False, None, 40.0)])


def test_run_sample_is_read(tmp_path):
    trim_run(tmp_path, "tt", 3)

    mean, centre = trim_yield.spread_sample(tmp_path, "tt", 3)
    assert mean == pytest.approx(0.93)
    assert centre == pytest.approx(20.5)


def test_nominal_run_is_told_from_the_samples(tmp_path):
    trim_run(tmp_path, "tt", None, record="code 16\nisnk0 1.0\nisnk1 1.0\nisrc0 1.0\nisrc1 1.0\n")
    for sample in range(1, trim_yield.RUN_SAMPLES + 1):
        trim_run(tmp_path, "tt", sample)
    trim_run(tmp_path, "tt_hot", 1)

    nominal, means, centres, failures = trim_yield.run_spread(tmp_path, "tt")
    assert nominal == pytest.approx(1.0)
    assert means == pytest.approx(np.full(trim_yield.RUN_SAMPLES, 0.93))
    assert failures == []


def test_model_parameters_are_read(tmp_path):
    model_run(tmp_path, "slow_cold")

    assert trim_yield.model_parameters(tmp_path, "slow_cold").corner == "slow_cold"


# missing or garbled input

def test_missing_model_file_fails(tmp_path):
    with pytest.raises(trim_yield.RecordError):
        trim_yield.model_parameters(tmp_path, "tt")

    (tmp_path / "spec" / "model" / "tt_temp_27").mkdir(parents=True)
    with pytest.raises(trim_yield.RecordError):
        trim_yield.model_parameters(tmp_path, "tt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "{not json",
        json.dumps({"corner": "tt"}),
        json.dumps([1, 2, 3]),
    ],
)
def test_garbled_model_file_fails(tmp_path, text):
    model_run(tmp_path, "tt", text=text)

    with pytest.raises(trim_yield.RecordError):
        trim_yield.model_parameters(tmp_path, "tt")


def test_model_file_of_another_corner_fails(tmp_path):
    path = model_run(tmp_path, "tt")
    parameters("fast_hot").save(path / "model.json")

    with pytest.raises(trim_yield.RecordError, match="fast_hot"):
        trim_yield.model_parameters(tmp_path, "tt")


def test_two_run_folders_for_one_corner_fail(tmp_path):
    model_run(tmp_path, "tt")
    model_run(tmp_path, "tt", folder="tt")

    with pytest.raises(trim_yield.RecordError, match="2 run folders"):
        trim_yield.model_parameters(tmp_path, "tt")


@pytest.mark.parametrize(
    "record, log",
    [
        ("code 16\nisnk0 0.90\nisnk1 0.92\nisrc0 0.94\n", None),
        ("code 15\nisnk0 0.90\nisnk1 0.92\nisrc0 0.94\nisrc1 0.96\n", None),
        ("code 16\nisnk0 0.90\nisnk1 0.9x\nisrc0 0.94\nisrc1 0.96\n", None),
        (None, "iout_ua = 1.0\n"),
        (None, "centre_code = 20.5\ncentre_code = 20.6\n"),
        (None, "centre_code = nan\n"),
    ],
)
def test_garbled_run_sample_fails(tmp_path, record, log):
    trim_run(tmp_path, "tt", 1, record, log)

    with pytest.raises(trim_yield.RecordError):
        trim_yield.spread_sample(tmp_path, "tt", 1)


def test_missing_run_samples_are_listed(tmp_path):
    trim_run(tmp_path, "tt", 1)
    trim_run(tmp_path, "tt", 2)

    nominal, means, centres, failures = trim_yield.run_spread(tmp_path, "tt")
    assert nominal is None
    assert len(means) == len(centres) == 2
    # the nominal run and samples 3 to 20
    assert len(failures) == 1 + trim_yield.RUN_SAMPLES - 2


def test_nominal_code_is_the_law_s():
    assert trim_yield.nominal_code(parameters(at_16=0.92), 3.3) == 21
    with pytest.raises(trim_yield.RecordError):
        trim_yield.nominal_code(parameters(at_16=0.65), 3.3)


def test_record_mean_leaves_the_zero_tc_sink_out(tmp_path):
    record = "code 16\nisnk0 0.90\nisnk1 0.92\nisrc0 0.94\nisrc1 0.96\nisnkz 1.04\n"
    run = trim_run(tmp_path, "tt", 1, record=record)
    assert trim_yield.record_mean(run) == pytest.approx(0.93)
