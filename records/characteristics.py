import argparse
import csv
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/dartrim.toml"
DOC = ROOT / "doc" / "characteristics.rst"
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_IN_RUN = "not in this run"
DIGITS = 5


class CharacteristicsError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    samples: int
    corners: list
    conditions: list
    nominal: list = field(default_factory=list)
    mismatch: list = field(default_factory=list)


@dataclass(frozen=True)
class Value:
    corner: str
    conditions: tuple
    sample: int | None
    value: float


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteristicsError(f"{path}: {error}") from None


def configuration(path, root=ROOT):
    """The corners, the rows and the drawn cells of a configuration and its includes."""
    data = read_toml(root / path)
    merged = {"corner": [], "spec": [], "cell": []}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        for key, items in configuration(included, root).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def condition_key(name, value):
    # signoff prints 27 where the configuration may say 27.0
    try:
        return name, f"{float(value):g}"
    except ValueError:
        return name, str(value)


def expected_rows(config):
    corners = [corner["name"] for corner in config["corner"]]
    if TYPICAL not in corners:
        raise CharacteristicsError(f"the configuration has no {TYPICAL} corner")
    rows = {}
    for spec in config["spec"]:
        at = spec.get("at", {})
        choices = [[condition_key(name, value) for value in (values if isinstance(values, list) else [values])]
                   for name, values in at.items()]
        rows[spec["name"]] = Row(
            name=spec["name"],
            bench=spec["figure"].split(".")[0],
            about=spec.get("about", ""),
            unit=spec.get("unit", ""),
            low=spec.get("min"),
            high=spec.get("max"),
            stretch=spec.get("stretch", False),
            samples=spec.get("samples", 0),
            corners=spec.get("corners", corners),
            conditions=[tuple(sorted(choice)) for choice in itertools.product(*choices)],
        )
    return rows, corners


def parse_where(text, corners):
    words = text.split()
    if not words or words[0] not in corners:
        raise ValueError(f"no known corner in {text!r}")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise ValueError(f"sample {words[-1]!r} is not a number")
        sample = int(words[-1])
        words = words[:-2]
    conditions = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"{word!r} in {text!r} is not name=value")
        conditions.append(condition_key(name, value))
    return words[0], tuple(sorted(conditions)), sample


def read_values(path, rows, corners, config_name):
    path = Path(path)
    if not path.is_file():
        raise CharacteristicsError(f"{path}: no such file; signoff run and signoff sim write it")
    netlists = {}
    with path.open(newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != HEADER:
        raise CharacteristicsError(f"{path}: the first line is not {','.join(HEADER)}")
    if len(lines) == 1:
        raise CharacteristicsError(f"{path}: no values")

    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path} line {number}"
        if len(fields) != len(HEADER):
            raise CharacteristicsError(f"{place}: {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in rows:
            raise CharacteristicsError(f"{place}: row {name!r} is not in {config_name}")
        row = rows[name]
        try:
            corner, conditions, sample = parse_where(where, corners)
            value = float(text)
        except ValueError as error:
            raise CharacteristicsError(f"{place}: {error}") from None
        if not math.isfinite(value):
            raise CharacteristicsError(f"{place}: value {text!r} is not finite")
        if unit != row.unit:
            raise CharacteristicsError(f"{place}: unit {unit!r}, but row {name} is in {row.unit!r}")
        if not netlist:
            raise CharacteristicsError(f"{place}: no netlist named")
        if (sample is None) == bool(row.samples):
            kind = "a mismatch sample" if sample is not None else "a nominal run"
            raise CharacteristicsError(f"{place}: {kind} for row {name}, which has none")

        found = Value(corner, conditions, sample, value)
        (row.mismatch if sample is not None else row.nominal).append(found)
        netlists[netlist] = netlists.get(netlist, 0) + 1
    return netlists


def check_coverage(rows, allow_missing):
    """Each row present at each of its corners and conditions, with each of its samples."""
    missing = []
    for row in rows.values():
        values = row.mismatch if row.samples else row.nominal
        if not values:
            if not allow_missing:
                raise CharacteristicsError(f"row {row.name} is not in the values file")
            missing.append(row.name)
            continue
        for corner, conditions in itertools.product(row.corners, row.conditions):
            here = [value for value in values if value.corner == corner and value.conditions == conditions]
            place = " ".join([corner] + [f"{name}={value}" for name, value in conditions])
            if not here:
                raise CharacteristicsError(f"row {row.name} has no value at {place}")
            if row.samples and len({value.sample for value in here}) != row.samples:
                count = len({value.sample for value in here})
                raise CharacteristicsError(f"row {row.name} has {count} samples at {place}, not {row.samples}")
    return missing


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def number(value):
    return f"{value:.{DIGITS}g}"


def condition_text(conditions):
    units = {"temp": " C", "vdd": " V"}
    return [f"{value}{units.get(name, '')}" if name in units else f"{name}={value}" for name, value in conditions]


def place_text(value):
    words = [value.corner] + condition_text(value.conditions)
    if value.sample is not None:
        words.append(f"sample {value.sample}")
    return ", ".join(words)


def limit_text(row):
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}"
    elif row.high is not None:
        text = f"at most {row.high:g}"
    else:
        text = f"at least {row.low:g}"
    return text + (" (stretch)" if row.stretch else "")


def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def summary(row):
    """Min, typical, max and the mismatch range of a row, as table cells."""
    if row.samples:
        low = min(row.mismatch, key=lambda value: value.value)
        high = max(row.mismatch, key=lambda value: value.value)
        spread = (f"{number(low.value)} ({place_text(low)}) to {number(high.value)} ({place_text(high)}), "
                  f"{row.samples} samples at {words(row.corners)}")
        return ["", "", "", spread]
    low = min(row.nominal, key=lambda value: value.value)
    high = max(row.nominal, key=lambda value: value.value)
    typical = [value.value for value in row.nominal if value.corner == TYPICAL]
    return [f"{number(low.value)} ({place_text(low)})", span(typical) if typical else "",
            f"{number(high.value)} ({place_text(high)})", ""]


def netlist_name(drawn, schematic):
    if not drawn:
        return "schematic"
    if not schematic:
        return "extracted blocks"
    return "extracted core" if drawn == ["dartrim_core"] else f"extracted {words(drawn)}"


def source(row, drawn, schematic):
    name = netlist_name(drawn, schematic)
    return f"model, fitted on the {name}" if row.bench == "model" else name


def document(rows, corners, netlists, missing, drawn, schematic, commit, command, invocation):
    run = f"``{command}``" + (f" on commit {commit}" if commit else "")
    lines = [
        f".. generated by {invocation} from the values file of {command}; make characteristics renews it",
        "",
        f"The figures below were made by {run}, at the corners {words(corners)}. "
        "Min and max are taken over the nominal runs of every corner at which a row is judged, and typical "
        f"is the nominal run at {TYPICAL}. Where a row holds several values at one corner (one for each "
        "output or start-up case), typical gives their range. A row judged on a fixed-seed mismatch run "
        "gives the range over its samples instead.",
        "",
    ]
    if drawn:
        if schematic:
            layouts = (f"The configuration gives a layout to {words(drawn)} alone, so every bench simulates "
                       f"the extracted netlist of each with {words(schematic)} as schematics.")
        else:
            layouts = (f"The configuration gives a layout to every block ({words(drawn)}), so every bench "
                       "simulates their extracted netlists and no block as a schematic.")
        lines += [
            layouts + " The values file names the netlist of the values as "
            + ", ".join(f"{name} ({count} values)" for name, count in sorted(netlists.items()))
            + ".",
            "",
        ]
    if missing:
        lines += [
            f"This run holds no value for {'the row' if len(missing) == 1 else 'the rows'} {words(missing)}, "
            f"marked {NOT_IN_RUN} below. The table was written with --allow-missing, which lists such rows "
            "instead of failing on them.",
            "",
        ]

    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 12 6 14 10 14 18 12",
        "",
    ]
    header = ["Row", "Limit", "Unit", "Min", "Typical", "Max", "Mismatch samples", "Source"]
    body = []
    for row in rows.values():
        name = f"``{row.name}``" + (f"\n\n{row.about}" if row.about else "")
        if row.name in missing:
            figures = [NOT_IN_RUN] * 3 + [NOT_IN_RUN if row.samples else ""]
        else:
            figures = summary(row)
        body.append([name, limit_text(row), row.unit] + figures + [source(row, drawn, schematic)])
    for cells in [header] + body:
        for index, text in enumerate(cells):
            paragraphs = text.split("\n")
            lines.append((("   * - " if index == 0 else "     - ") + paragraphs[0]).rstrip())
            lines += [f"       {paragraph}" if paragraph else "" for paragraph in paragraphs[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 records/characteristics.py",
                                     description="electrical characteristics from signoff's values file")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--commit", help="commit the run was made on")
    parser.add_argument("--configuration", default=CONFIGURATION, help=f"default: {CONFIGURATION}")
    parser.add_argument("--command", help="command that made the run (default: signoff run CONFIGURATION)")
    parser.add_argument("--allow-missing", action="store_true",
                        help=f"list a row without values as {NOT_IN_RUN} instead of failing")
    parser.add_argument("--output", type=Path, default=DOC)
    arguments = parser.parse_args(argv)

    command = arguments.command or f"signoff run {arguments.configuration}"
    invocation = "records/characteristics.py"
    if arguments.configuration != CONFIGURATION:
        invocation += f" --configuration {arguments.configuration}"
    if arguments.command:
        invocation += f" --command '{arguments.command}'"
    if arguments.commit:
        invocation += f" --commit {arguments.commit}"
    if arguments.allow_missing:
        invocation += " --allow-missing"

    try:
        config = configuration(arguments.configuration)
        rows, corners = expected_rows(config)
        netlists = read_values(arguments.values, rows, corners, arguments.configuration)
        missing = check_coverage(rows, arguments.allow_missing)
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1

    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    schematic = [name for name in config.get("library", {}).get("cells", []) if name not in drawn]
    text = document(rows, corners, netlists, missing, drawn, schematic, arguments.commit, command, invocation)
    arguments.output.write_text(text)
    for name in missing:
        print(f"characteristics: row {name} {NOT_IN_RUN}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
