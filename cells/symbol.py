import re
import sys
from pathlib import Path

TOP = Path(__file__).resolve().parent / "dartrim.spice"

# supplies and inputs on the left, outputs on the right
OUTPUT = re.compile(r"is(nk|rc)")
DIRECTION = {"vdd": "inout", "vss": "inout"}
PITCH = 20
WIDTH = 120


def ports(text):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "dartrim"]:
            return words[2:]
    raise ValueError("no .subckt dartrim line")


def symbol(names):
    left = [name for name in names if not OUTPUT.match(name)]
    right = [name for name in names if OUTPUT.match(name)]
    half = PITCH * (max(len(left), len(right)) + 1) // 2 + PITCH // 2
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -{WIDTH} -{half} {WIDTH} -{half} {{}}",
        f"L 4 {WIDTH} -{half} {WIDTH} {half} {{}}",
        f"L 4 {WIDTH} {half} -{WIDTH} {half} {{}}",
        f"L 4 -{WIDTH} {half} -{WIDTH} -{half} {{}}",
    ]
    place = {}
    for side, group in ((-1, left), (1, right)):
        first = -PITCH * (len(group) - 1) // 2
        for index, name in enumerate(group):
            place[name] = (side, first + PITCH * index)

    pins, texts = [], []
    for name in names:
        side, y = place[name]
        inner, outer = side * WIDTH, side * (WIDTH + PITCH)
        direction = DIRECTION.get(name, "inout" if side > 0 else "in")
        lines.append(f"L 4 {outer} {y} {inner} {y} {{}}")
        pins.append(f"B 5 {outer - 2.5} {y - 2.5} {outer + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        texts.append(f"T {{{name}}} {inner - side * 5} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")

    # pins in the subcircuit's port order, which @pinlist follows
    lines += pins + texts
    lines += [f"T {{@symname}} -40 -{half + 30} 0 0 0.3 0.3 {{}}", f"T {{@name}} -40 {half + 5} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(symbol(ports(TOP.read_text())))
