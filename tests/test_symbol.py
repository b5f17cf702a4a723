import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"

PIN = re.compile(r"^B 5 (?:\S+ ){4}\{(.*)\}\s*$")


def subckt_ports(text, name="dartrim"):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"no .subckt {name}")


def symbol_pins(text):
    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        match = PIN.match(line)
        if not match:
            raise ValueError(f"unreadable pin line {line!r}")
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if "name" not in attributes:
            raise ValueError(f"pin without a name: {line!r}")
        pins.append(attributes["name"])
    if not pins:
        raise ValueError("symbol has no pins")
    return pins


def differences(ports, pins):
    if ports == pins:
        return []
    found = []
    for index in range(max(len(ports), len(pins))):
        port = ports[index] if index < len(ports) else None
        pin = pins[index] if index < len(pins) else None
        if port != pin:
            found.append((index, port, pin))
    return found


def test_symbol_pins_match_the_subcircuit_in_order():
    ports = subckt_ports((CELLS / "dartrim.spice").read_text())
    pins = symbol_pins((CELLS / "dartrim.sym").read_text())

    assert differences(ports, pins) == []


def test_symbol_has_every_port_of_the_macro():
    pins = symbol_pins((CELLS / "dartrim.sym").read_text())

    assert len(pins) == 18
    assert pins[-6:] == ["zen", "tz0", "tz1", "tz2", "tz3", "isnkz"]


def test_zero_tc_pins_face_the_right_way():
    text = (CELLS / "dartrim.sym").read_text()
    directions = dict(re.findall(r"\{name=(\w+) dir=(\w+)\}", text))

    assert [directions[name] for name in ("zen", "tz0", "tz1", "tz2", "tz3")] == ["in"] * 5
    assert directions["isnkz"] == "inout"
    assert re.search(r"^B 5 137\.5 \S+ 142\.5 \S+ \{name=isnkz ", text, re.M)


def test_symbol_netlists_as_a_subcircuit_call():
    text = (CELLS / "dartrim.sym").read_text()

    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text


def test_two_swapped_pins_are_found():
    ports = ["vdd", "vss", "en", "isnk0", "isnk1"]
    pins = ["vdd", "vss", "en", "isnk1", "isnk0"]

    assert differences(ports, pins) == [(3, "isnk0", "isnk1"), (4, "isnk1", "isnk0")]
    assert differences(pins, ports) == [(3, "isnk1", "isnk0"), (4, "isnk0", "isnk1")]


def test_missing_and_extra_pins_are_found():
    ports = ["vdd", "vss", "en"]

    assert differences(ports, ["vdd", "vss"]) == [(2, "en", None)]
    assert differences(ports, ["vdd", "vss", "en", "zen"]) == [(3, None, "zen")]


def test_garbled_symbol_fails():
    with pytest.raises(ValueError):
        symbol_pins("B 5 -142.5 -72.5 -137.5 {name=vdd dir=inout}\n")
    with pytest.raises(ValueError):
        symbol_pins("B 5 0 0 5 5 {dir=in}\n")
    with pytest.raises(ValueError):
        symbol_pins("L 4 0 0 10 0 {}\n")
    with pytest.raises(ValueError):
        subckt_ports(".subckt dartrim_core vdd vss\n")
