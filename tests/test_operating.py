from pathlib import Path

import pytest

from records.netlist import MappingError, match_block, parse_subcircuits

CASES = Path(__file__).resolve().parent / "cases"


def blocks(drop=None):
    schematic = parse_subcircuits((CASES / "mapping_schematic.spice").read_text())["mirror"]
    lines = (CASES / "mapping_extracted.spice").read_text().splitlines()
    text = "\n".join(line for line in lines if not (drop and line.startswith(drop + " ")))
    return schematic, parse_subcircuits(text)["mirror"]


def test_known_mapping():
    assert match_block("mirror", *blocks()) == {
        "xm1": ["x0", "x3"],
        "xm2": ["x1", "x4"],
        "xm2c": ["x5"],
        "xmp": ["x6"],
        "xq0": ["x7"],
        "xq1": ["x8"],
    }


def test_missing_half_fails():
    with pytest.raises(MappingError, match="xm2 has no extracted device"):
        match_block("mirror", *blocks(drop="X4"))


def test_missing_unit_fails():
    with pytest.raises(MappingError, match="xq1 has no extracted device"):
        match_block("mirror", *blocks(drop="X8"))
