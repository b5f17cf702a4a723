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


def read_subcircuits(folder=CELLS):
    subcircuits = {}
    for path in sorted(folder.glob("*.spice")):
        name = None
        for line in logical_lines(path.read_text()):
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


def devices(top_instance="xdut", folder=CELLS):
    """Every kit transistor below the top cell, in netlist order."""
    subcircuits = read_subcircuits(folder)
    found = []

    def walk(cell, path):
        for instance in subcircuits[cell]["instances"]:
            model = instance["model"]
            here = path + [instance["name"]]
            if model in subcircuits:
                walk(model, here)
            elif model in MOS:
                drain, gate, source, bulk = instance["nets"]
                found.append(
                    {
                        "path": here,
                        "kind": MOS[model],
                        "block": cell,
                        "name": instance["name"],
                        "element": "n." + ".".join(here) + ".n" + model,
                        "switch": bool(SWITCH_GATES.match(gate)),
                        "w": spice_value(instance["params"]["w"]),
                        "l": spice_value(instance["params"]["l"]),
                        "ng": int(instance["params"].get("ng", "1")),
                    }
                )
            elif model in BIPOLAR:
                found.append(
                    {
                        "path": here,
                        "kind": BIPOLAR[model],
                        "block": cell,
                        "name": instance["name"],
                        "element": "q." + ".".join(here) + ".q" + model,
                        "group": re.sub(r"_[0-9]+$", "", instance["name"]),
                    }
                )

    walk(TOP, [top_instance])
    return found
