import importlib.util
import os
import re
import shutil
import subprocess

import pytest

from dryphase.schematic import Instance, Mos, symbol_pins, write_schematic, write_symbol
from simulation import ROOT

LABEL = re.compile(r"^C \{devices/lab_pin\.sym\} (\S+) (\S+) [0-3] 0 \{name=(\S+) sig_type=std_logic lab=(\S+)\}$", re.M)
WIRE = re.compile(r"^N (\S+) (\S+) (\S+) (\S+) \{lab=(\S+)\}$", re.M)

# cells that phases.py places but does not write
DRAWN = ("nmos_mirror", "clock_converter", "divider")


def labels(path):
    """{label name: (x, y, net)} of every lab_pin in a schematic."""
    return {name: (float(x), float(y), net) for x, y, name, net in LABEL.findall(path.read_text())}


def placement(path, symbol, name):
    """(x, y) of the instance of symbol named name."""
    found = re.search(rf"^C \{{{re.escape(symbol)}\}} (\S+) (\S+) 0 0 \{{name={re.escape(name)}\b", path.read_text(), re.M)
    assert found, f"no {name} of {symbol} in {path.name}"
    return float(found.group(1)), float(found.group(2))


# Devices

@pytest.mark.parametrize("kind", ["nfet", "NMOS", ""])
def test_bad_kind_fails(kind):
    with pytest.raises(ValueError, match=f"M1: kind '{kind}' is neither nmos nor pmos"):
        Mos("M1", kind, "d", "g", "s", "b", 1.0, 1)


@pytest.mark.parametrize("width, fingers", [(0.0, 1), (-1.0, 1), (0.298, 2), (0.6, 0)],
                         ids=["zero", "negative", "narrow finger", "no finger"])
def test_undrawable_device_fails(width, fingers):
    with pytest.raises(ValueError, match=f"M1: {width} um in {fingers} fingers is not a drawable device"):
        Mos("M1", "nmos", "d", "g", "s", "b", width, fingers)


@pytest.mark.parametrize("width, fingers", [(0.302, 2), (0.15, 1)])
def test_narrowest_fingers_pass(width, fingers):
    assert Mos("M1", "pmos", "d", "g", "s", "b", width, fingers).width == width


@pytest.mark.parametrize("width, length", [(float("nan"), 0.13), (float("inf"), 0.13), (1.0, 0.0)],
                         ids=["nan width", "infinite width", "zero length"])
def test_garbled_size_fails(width, length):
    with pytest.raises(ValueError):
        Mos("M1", "nmos", "d", "g", "s", "b", width, 1, length)


# Symbols

def test_kit_symbols_have_the_pins_we_wire(kit):
    # The kit's pmos has its drain at the bottom, where the nmos has its source
    folder = kit.tech / "xschem" / "sg13g2_pr"
    assert symbol_pins(folder / "sg13_lv_nmos.sym") == {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
    assert symbol_pins(folder / "sg13_lv_pmos.sym") == {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}


def test_phase_buffer_pins(tmp_path, monkeypatch):
    pins = symbol_pins(ROOT / "xschem" / "phase_buffer.sym")
    assert pins["in"] == (-140, 0)
    assert pins["vdd"][1] < 0 < pins["vss"][1]

    # the committed symbol is the one that phases.py writes
    generator(monkeypatch, tmp_path).buffer()
    assert symbol_pins(tmp_path / "phase_buffer.sym") == pins


def test_symbol_without_pins_fails(tmp_path):
    path = tmp_path / "empty.sym"
    path.write_text((ROOT / "xschem" / "phase_buffer.sym").read_text().replace("B 5 ", "L 4 "))
    with pytest.raises(ValueError, match="empty.sym has no pins"):
        symbol_pins(path)


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(OSError):
        symbol_pins(tmp_path / "absent.sym")


# Cells

def write_inverter(folder):
    devices = [Mos("Mn", "nmos", "out", "in", "vss", "vss", 1.0, 1), Mos("Mp", "pmos", "out", "in", "vdd", "vdd", 2.0, 2)]
    ports = [("in", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")]
    write_schematic(folder, "inverter", ["an inverter"], ports, devices)
    write_symbol(folder, "inverter", ["in"], ["out"], [("vdd", True), ("vss", False)])


def write_chain(folder, first=None):
    supplies = {"vdd": "vdd", "vss": "vss"}
    instances = [Instance("x1", "inverter", first or {"in": "a", "out": "middle", **supplies}),
                 Instance("x2", "inverter", {"in": "middle", "out": "b", **supplies})]
    ports = [("a", "in"), ("b", "out"), ("vdd", "inout"), ("vss", "inout")]
    write_schematic(folder, "chain", ["two inverters"], ports, instances=instances)


def test_device_labels(tmp_path, kit):
    write_inverter(tmp_path)
    path = tmp_path / "inverter.sch"
    found = labels(path)
    nets = {"mn": {"D": "out", "G": "in", "S": "vss", "B": "vss"}, "mp": {"D": "out", "G": "in", "S": "vdd", "B": "vdd"}}
    assert {name: net for name, (_, _, net) in found.items()} == {
        f"l_{device}_{pin.lower()}": net for device, pins in nets.items() for pin, net in pins.items()}

    # Each label ends a wire of its net that starts on the kit symbol's pin
    wires = {((float(x0), float(y0)), (float(x1), float(y1)), net) for x0, y0, x1, y1, net in WIRE.findall(path.read_text())}
    for device, kind in (("Mn", "nmos"), ("Mp", "pmos")):
        x, y = placement(path, f"sg13g2_pr/sg13_lv_{kind}.sym", device)
        for pin, (px, py) in symbol_pins(kit.tech / "xschem" / "sg13g2_pr" / f"sg13_lv_{kind}.sym").items():
            lx, ly, net = found[f"l_{device.lower()}_{pin.lower()}"]
            assert ((x + px, y + py), (lx, ly), net) in wires, f"{device} {pin}"


def test_instance_labels(tmp_path):
    write_inverter(tmp_path)
    write_chain(tmp_path)
    path = tmp_path / "chain.sch"
    found = labels(path)
    pins = symbol_pins(tmp_path / "inverter.sym")
    nets = {"x1": {"in": "a", "out": "middle"}, "x2": {"in": "middle", "out": "b"}}
    assert len(found) == 2 * len(pins)
    for instance, signals in nets.items():
        x, y = placement(path, "inverter.sym", instance)
        for pin, (px, py) in pins.items():
            assert found[f"l_{instance}_{pin}"] == (x + px, y + py, signals.get(pin, pin))


def test_xschem_netlists_the_labels(tmp_path, kit):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    write_inverter(tmp_path)
    write_chain(tmp_path)

    # xschem wants a writable HOME with .xschem
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit.root.parent), PDK=kit.name,
                       XSCHEM_USER_LIBRARY_PATH=str(tmp_path))
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc), "--tcl", "set undo_type memory; set lvs_netlist 1",
               "-o", str(tmp_path), "-N", "chain.spice", str(tmp_path / "chain.sch")]
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    netlist = (tmp_path / "chain.spice").read_text()
    assert "IS MISSING" not in netlist

    lines = {" ".join(line.split()[:6]) for line in netlist.splitlines()}
    assert {"x1 a middle vdd vss inverter", "x2 middle b vdd vss inverter",
            "MMn out in vss vss sg13_lv_nmos", "MMp out in vdd vdd sg13_lv_pmos"} <= lines


@pytest.mark.parametrize("pins", [
    {"in": "a", "out": "middle", "vdd": "vdd"},
    {"in": "a", "out": "middle", "vdd": "vdd", "vss": "vss", "body": "vss"},
], ids=["missing", "extra"])
def test_instance_with_other_pins_fails(tmp_path, pins):
    write_inverter(tmp_path)
    with pytest.raises(ValueError, match=r"x1: pins .* do not match inverter's"):
        write_chain(tmp_path, first=pins)
    assert not (tmp_path / "chain.sch").exists()


def test_instance_without_symbol_fails(tmp_path):
    with pytest.raises(OSError):
        write_chain(tmp_path)


# Phase generator

def generator(monkeypatch, folder):
    """xschem/phases.py writing into folder instead of the repository's xschem folder."""
    spec = importlib.util.spec_from_file_location("phases", ROOT / "xschem" / "phases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "FOLDER", folder)
    return module


@pytest.fixture
def generated(tmp_path, monkeypatch):
    """Every cell that phases.py writes, in tmp_path."""
    for cell in DRAWN:
        shutil.copy(ROOT / "xschem" / f"{cell}.sym", tmp_path)
    generator(monkeypatch, tmp_path).main()
    return tmp_path


def test_committed_cells_are_the_generators(generated):
    written = sorted(path.name for path in generated.iterdir() if path.stem not in DRAWN)
    assert "clock_phases.sch" in written
    assert [name for name in written if (generated / name).read_text() != (ROOT / "xschem" / name).read_text()] == []


def test_phase_generator_labels_the_nets_the_bench_reads(generated):
    # benches/clock_path.py reads the buffered converter outputs by these names inside xphases
    nets = {net for _, _, net in labels(generated / "clock_phases.sch").values()}
    assert {"i", "q", "ib", "qb"} <= nets
