"""xschem schematics and symbols written from lists of devices and instances.

Every device pin and instance pin gets a lab_pin of its net, so the drawing reads as a netlist and
xschem's own netlister makes the LVS reference from it.
"""

import dataclasses
import math
import re
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\n"

# pin positions of the kit's MOS symbol, drain listed for the nmos
MOS_PINS = {"drain": (20, -30), "source": (20, 30), "gate": (-20, 0), "body": (20, 0)}


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    fingers: int
    length: float = 0.13

    def __post_init__(self):
        if self.kind not in ("nmos", "pmos"):
            raise ValueError(f"{self.name}: kind {self.kind!r} is neither nmos nor pmos")
        if not math.isfinite(self.width) or self.width <= 0 or self.fingers < 1 or self.width / self.fingers < 0.15:
            raise ValueError(f"{self.name}: {self.width} um in {self.fingers} fingers is not a drawable device")
        if not math.isfinite(self.length) or self.length < 0.13:
            raise ValueError(f"{self.name}: a length of {self.length} um is below the kit's 0.13 um")


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


def _number(value):
    return f"{value:g}"


def _label(x, y, net, name, facing_left):
    return f"C {{devices/lab_pin.sym}} {x} {y} {2 if facing_left else 0} 0 {{name={name} sig_type=std_logic lab={net}}}"


def _device(mos, x, y):
    # The pmos symbol has its drain at the bottom, so drain and source swap ends.
    drain_y, source_y = (-30, 30) if mos.kind == "nmos" else (30, -30)
    tag = mos.name.lower()
    lines = []
    for pin, net, end_y in (("d", mos.drain, drain_y), ("s", mos.source, source_y)):
        far = y + end_y + (40 if end_y > 0 else -40)
        lines.append(f"N {x + 20} {y + end_y} {x + 20} {far} {{lab={net}}}")
        lines.append(_label(x + 20, far, net, f"l_{tag}_{pin}", True))
    lines.append(f"N {x - 20} {y} {x - 60} {y} {{lab={mos.gate}}}")
    lines.append(_label(x - 60, y, mos.gate, f"l_{tag}_g", False))
    lines.append(f"N {x + 20} {y} {x + 120} {y} {{lab={mos.body}}}")
    lines.append(_label(x + 120, y, mos.body, f"l_{tag}_b", True))
    lines.append(f"C {{sg13g2_pr/sg13_lv_{mos.kind}.sym}} {x} {y} 0 0 {{name={mos.name}\nl={_number(mos.length)}u\n"
                 f"w={_number(mos.width)}u\nng={mos.fingers}\nm=1\nmodel=sg13_lv_{mos.kind}\nspiceprefix=X\n}}")
    return lines


def symbol_pins(path):
    """{pin: (x, y)} of a symbol, from its pin boxes."""
    text = Path(path).read_text()
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\S+\}", text, re.M):
        x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
        pins[match.group(5)] = (round((x0 + x1) / 2), round((y0 + y1) / 2))
    if not pins:
        raise ValueError(f"symbol {path} has no pins")
    return pins


def _instance(instance, x, y, folder):
    pins = symbol_pins(Path(folder) / f"{instance.cell}.sym")
    if set(pins) != set(instance.pins):
        raise ValueError(f"{instance.name}: pins {sorted(instance.pins)} do not match {instance.cell}'s {sorted(pins)}")
    lines = [f"C {{{instance.cell}.sym}} {x} {y} 0 0 {{name={instance.name}}}"]
    for pin, (px, py) in pins.items():
        net = instance.pins[pin]
        lines.append(_label(x + px, y + py, net, f"l_{instance.name}_{pin}", px > 0))
    return lines


def write_schematic(folder, cell, notes, ports, devices=(), instances=(), generator=""):
    """Write CELL.sch with ports as (name, direction) and devices and instances in rows."""
    folder = Path(folder)
    lines = [HEADER.rstrip("\n"), "K {}", "V {}", "S {}", "E {}"]
    y = -260
    for size, note in [(0.4, f"{cell}: {notes[0]}")] + [(0.3, note) for note in notes[1:]]:
        lines.append(f"T {{{note}}} -420 {y} 0 0 {size} {size} {{}}")
        y += 40 if size == 0.4 else 30
    if generator:
        lines.append(f"T {{Written by {generator}, which is the source to edit.}} -420 {y} 0 0 0.3 0.3 {{}}")
    symbols = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for number, (name, direction) in enumerate(ports, start=1):
        lines.append(f"C {{devices/{symbols[direction]}.sym}} -400 {-140 + 40 * (number - 1)} 0 0 {{name=p{number} lab={name}}}")
    for index, mos in enumerate(devices):
        lines += _device(mos, (index % 6) * 400, 200 + (index // 6) * 400)
    top = 200 + (len(devices) + 5) // 6 * 400 + 400
    for index, instance in enumerate(instances):
        lines += _instance(instance, (index % 4) * 600, top + (index // 4) * 400, folder)
    (folder / f"{cell}.sch").write_text("\n".join(lines) + "\n")


def write_symbol(folder, cell, inputs, outputs, supplies):
    """Write CELL.sym: inputs on the left, outputs on the right, supplies along the top and bottom."""
    rows = max(len(inputs), len(outputs), 1)
    half = 20 * rows + 20
    width = 120
    lines = [HEADER.rstrip("\n"), 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    lines += [f"L 4 {-width} {-half} {width} {-half} {{}}", f"L 4 {width} {-half} {width} {half} {{}}",
              f"L 4 {width} {half} {-width} {half} {{}}", f"L 4 {-width} {half} {-width} {-half} {{}}"]
    for side, names, direction in ((-1, inputs, "in"), (1, outputs, "out")):
        for row, name in enumerate(names):
            y = -20 * (len(names) - 1) + 40 * row
            x = side * (width + 20)
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
            lines.append(f"L 4 {x} {y} {side * width} {y} {{}}")
            lines.append(f"T {{{name}}} {side * (width - 5)} {y - 6} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}")
    for column, (name, top) in enumerate(supplies):
        x = -width + 40 + 40 * column
        y, inner = (-half - 20, -half) if top else (half + 20, half)
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir=inout}}")
        lines.append(f"L 4 {x} {y} {x} {inner} {{}}")
        lines.append(f"T {{{name}}} {x - 5} {inner + (5 if top else -20)} 0 0 0.2 0.2 {{}}")
    lines += [f"T {{@symname}} {-width + 5} {-half - 25} 0 0 0.3 0.3 {{}}", f"T {{@name}} {width - 5} {half + 5} 0 1 0.2 0.2 {{}}"]
    (Path(folder) / f"{cell}.sym").write_text("\n".join(lines) + "\n")
