import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TOP = "dartrim"

MOS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
BIPOLAR = {"npn13g2": "npn"}

# gates on these block ports make a device a switch, which runs in triode by design
SWITCH_GATES = re.compile(r"^(en|enb|trim[0-4])$")

SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text):
    match = re.fullmatch(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[kmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\$(?:\s|$)|;", raw, maxsplit=1)[0].strip().lower()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def parse_subcircuits(text):
    subcircuits = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            subcircuits[name] = {"ports": words[2:], "instances": []}
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            subcircuits[name]["instances"].append(
                {"name": words[0], "nets": nets[:-1], "model": nets[-1], "params": params}
            )
    return subcircuits


def read_subcircuits(folder=CELLS):
    subcircuits = {}
    for path in sorted(folder.glob("*.spice")):
        subcircuits.update(parse_subcircuits(path.read_text()))
    return subcircuits


def extracted_blocks(paths):
    """The subcircuit of each block in Magic's extracted netlists."""
    blocks = {}
    for path in paths:
        block = Path(path).name.split(".")[0]
        blocks[block] = parse_subcircuits(Path(path).read_text())[block]
    return blocks


class MappingError(Exception):
    pass


def signature(instance, labelled):
    """Model, length and nets of a kit device, with unlabelled nets left blank."""
    nets = [net if net in labelled else "?" for net in instance["nets"]]
    model = instance["model"]
    if model in MOS:
        drain, gate, source, bulk = nets
        length = round(spice_value(instance["params"]["l"]) * 1e9)
        return (model, length, gate, bulk, tuple(sorted((drain, source))))
    return (model, *nets)


def width(instance):
    return spice_value(instance["params"]["w"]) if instance["model"] in MOS else 1.0


def match_block(block, schematic, extracted):
    """The extracted devices that stand for each kit device of a block's schematic.

    Devices are paired by model, length, width and every net that the layout labels. The
    fingers of a schematic device may come out as one device or several, whose widths must add
    up to the schematic's. Unmatched extracted devices, such as shorted dummies, are left out.
    """
    labelled = {net for instance in extracted["instances"] for net in instance["nets"]}
    labelled &= {net for instance in schematic["instances"] for net in instance["nets"]}
    pools = {}
    for instance in extracted["instances"]:
        if instance["model"] in MOS or instance["model"] in BIPOLAR:
            pools.setdefault(signature(instance, labelled), []).append(instance)

    groups = {}
    for instance in schematic["instances"]:
        if instance["model"] in MOS or instance["model"] in BIPOLAR:
            groups.setdefault(signature(instance, labelled), []).append(instance)

    mapping = {}
    problems = []
    for key, members in groups.items():
        if len({tuple(member["nets"]) for member in members}) > 1:
            names = ", ".join(member["name"] for member in members)
            problems.append(f"{names} differ only in unlabelled nets and cannot be told apart")
            continue
        pool = list(pools.get(key, []))
        for member in members:
            wanted = width(member)
            parts = []
            while pool and sum(width(part) for part in parts) < wanted * (1 - 1e-6):
                parts.append(pool.pop(0))
            drawn = sum(width(part) for part in parts)
            if abs(drawn - wanted) > wanted * 1e-6:
                problems.append(f"{member['name']} has no extracted device of its model, length, width and nets")
            else:
                mapping[member["name"]] = [part["name"] for part in parts]
        if pool and all(member["name"] in mapping for member in members):
            extra = ", ".join(part["name"] for part in pool)
            problems.append(f"{extra} are extracted beside {', '.join(member['name'] for member in members)}")
    if problems:
        raise MappingError(f"{block}: " + "; ".join(problems))
    return mapping


def element(path, model):
    prefix = "q" if model in BIPOLAR else "n"
    return f"{prefix}." + ".".join(path) + f".{prefix}{model}"


def devices(top_instance="xdut", folder=CELLS, extracted=None):
    """Every kit transistor below the top cell, in netlist order.

    A block in extracted is simulated from its extraction, so each of its devices is probed
    through the extracted devices that match it, listed in parts.
    """
    subcircuits = read_subcircuits(folder)
    extracted = extracted or {}
    mappings = {}
    problems = []
    for block, subcircuit in extracted.items():
        try:
            mappings[block] = match_block(block, subcircuits[block], subcircuit)
        except MappingError as error:
            problems.append(str(error))
    if problems:
        raise MappingError("; ".join(problems))
    found = []

    def walk(cell, path):
        for instance in subcircuits[cell]["instances"]:
            model = instance["model"]
            here = path + [instance["name"]]
            if model in subcircuits:
                walk(model, here)
                continue
            if model not in MOS and model not in BIPOLAR:
                continue
            if cell in mappings:
                parts = [element(path + [part], model) for part in mappings[cell][instance["name"]]]
            else:
                parts = [element(here, model)]
            device = {"path": here, "block": cell, "name": instance["name"], "parts": parts}
            if model in MOS:
                drain, gate, source, bulk = instance["nets"]
                device.update(
                    {
                        "kind": MOS[model],
                        "switch": bool(SWITCH_GATES.match(gate)),
                        "w": spice_value(instance["params"]["w"]),
                        "l": spice_value(instance["params"]["l"]),
                        "ng": int(instance["params"].get("ng", "1")),
                    }
                )
            else:
                device.update({"kind": BIPOLAR[model], "group": re.sub(r"_[0-9]+$", "", instance["name"])})
            found.append(device)

    walk(TOP, [top_instance])
    return found
