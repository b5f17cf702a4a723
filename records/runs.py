import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
RUN = re.compile(r"^(\w+) (\S+)(?: temp=(\S+))?: (.*)$")


def tool_versions():
    banner = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    ngspice = next(
        (line.strip("* ").split(" :")[0] for line in banner.splitlines() if "ngspice-" in line),
        "an ngspice of unknown version",
    )
    signoff = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    return ngspice, signoff or "a signoff of unknown version"


def configuration(path):
    """A configuration with its includes, as one list each of benches, corners and rows."""
    merged = {"bench": [], "corner": [], "spec": []}
    data = tomllib.loads((ROOT / path).read_text())
    if "include" in data:
        included = configuration(data["include"])
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def run_folder(bench, corner, temp):
    return Path("spec") / bench / (corner if temp is None else f"{corner}_temp_{temp}")


def signoff_output(path):
    """What signoff sim printed: a line for each run, and its verdict on each row."""
    runs = {}
    rows = []
    for line in Path(path).read_text(errors="replace").splitlines():
        row = ROW.match(line)
        run = RUN.match(line)
        if row:
            rows.append({"row": row.group(1), "status": row.group(2), "detail": row.group(3)})
        elif run:
            bench, corner, temp, said = run.groups()
            runs[(bench, corner, temp)] = said
    return runs, rows


def netlists(path):
    """signoff's own account of which netlist each block was simulated from."""
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("Not a sign-off. "):
            return line[len("Not a sign-off. "):].split("; runs in ")[0]
    return None


def abort_message(said):
    """The ngspice message of a run that stopped, or an empty string."""
    if not said.startswith("ngspice: "):
        return ""
    return said[len("ngspice: "):].split("; see ")[0]


def figures(log, names):
    """Every value printed under one of names, in the order printed."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append(" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines
