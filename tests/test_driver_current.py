import re
import shutil

import pytest

from dryphase.measure import CARRIER
from simulation import SimulationError, read_figure, simulate
from test_switch_bench import netlist_for_simulation

CELL = "phase_driver_up"
PERIOD = 1 / CARRIER
SUPPLY = 1.2

# Start pulse, the window between its 50% points
EDGE = 25e-12
WINDOW = 0.3 * PERIOD

# Load on out, as in benches/clock_path.sp
SWITCHES = 4
WIRING = 50e-15

# Transient
STEP = 0.5e-12
SETTLE_PERIODS = 8
MEASURE_PERIODS = 8

# Allowed gap between simulated and hand figure
TOLERANCE = 0.15

# A drain hangs cdd + cjd + cgdol on its node and a gate cgg + cgsol + cgdol, as in
# studies/clock_path/drivers.py: the kit's PSP103 leaves the overlaps out of cgg and cdd.
FIGURES = ("cgg", "cgsol", "cgdol", "cdd", "cjd")

# Nets of the cell's ports in the deck
PORTS = {"start": "start", "stop": "vdd", "out": "out", "vss": "0", "vdd": "vdd", "vdd_drive": "vdd_drive"}


def cell_of(netlist):
    """Port names and devices of the cell, each device as (name, drain, gate, source, model)."""
    found = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+(.*?)$(.*?)^\.ends", netlist)
    if found is None:
        raise SimulationError(f"no .subckt {CELL} in the netlist")
    lines = [line.split() for line in found[2].splitlines() if line[:1] in ("X", "x")]
    devices = [(words[0].lower(), words[1], words[2], words[3], words[5]) for words in lines]
    return found[1].split(), devices


def deck(ports, start, control):
    """The cell with stop at vdd, its load on out and start from the given source value."""
    differing = set(ports) ^ set(PORTS)
    if differing:
        raise SimulationError(f"{CELL} ports differ from the deck's at {sorted(differing)}")
    lines = [
        f"{CELL} into {SWITCHES} up-conversion switch gates",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        f".include {CELL}.spice",
        "",
        "* supplies, the inverters' current alone through vdrive",
        f"vgate vdd 0 {SUPPLY}",
        f"vdrive vdd_drive 0 {SUPPLY}",
        f"vstart start 0 {start}",
        f"xdut {' '.join(PORTS[port] for port in ports)} {CELL}",
        "",
        "* switch gates, channels to 0 V through 50 ohm",
    ]
    for switch in range(1, SWITCHES + 1):
        lines += [
            f"xswitch{switch} drain{switch} out source{switch} 0 sg13_lv_nmos w=27u l=0.13u ng=5",
            f"rdrain{switch} drain{switch} 0 50",
            f"rsource{switch} source{switch} 0 50",
        ]
    lines += [f"cwiring out 0 {WIRING}", "", ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(ports):
    pulse = f"pulse(0 {SUPPLY} {PERIOD / 4} {EDGE} {EDGE} {WINDOW - EDGE} {PERIOD})"
    begin = SETTLE_PERIODS * PERIOD
    end = (SETTLE_PERIODS + MEASURE_PERIODS) * PERIOD
    return deck(ports, pulse, [
        f"tran {STEP} {end} 0 {STEP}",
        f"meas tran drive avg i(vdrive) from={begin} to={end}",
        "let drive_amp = -drive",
        "print drive_amp",
    ])


def operating_point(ports, devices, level):
    probes = [f"print @n.xdut.{name}.n{model}[{figure}]" for name, *_, model in devices for figure in FIGURES]
    probes += [f"print @n.xswitch{switch}.nsg13_lv_nmos[{figure}]" for switch in range(1, SWITCHES + 1)
               for figure in FIGURES]
    return deck(ports, level, ["op", *probes])


def farads(output, device, model, terminal, overlap=1):
    """Capacitance on one terminal's node, with the gate-drain overlap counted overlap times."""
    figures = {figure: read_figure(output, f"@n.{device}.n{model}[{figure}]") for figure in FIGURES}
    if terminal == "drain":
        return figures["cdd"] + figures["cjd"] + overlap * figures["cgdol"]
    return figures["cgg"] + figures["cgsol"] + overlap * figures["cgdol"]


def hand_currents(devices, outputs):
    """C V f of each node that a vdd_drive PMOS pulls up, C the mean over the operating points.

    window_b, the inverter's input, is the NAND's output on vdd. Its charge comes from vgate,
    so it stays out of the vdd_drive figure. An inverter's gate and drain swing in opposite
    directions, so each edge moves twice its gate-drain overlap charge, and we count that overlap
    twice. The switches' drains sit on 50 ohm, so their overlap counts once.
    """
    nodes = [drain for _, drain, _, source, _ in devices if source == "vdd_drive"]
    if not nodes:
        raise SimulationError(f"{CELL} has no device with its source on vdd_drive")
    currents = {}
    for node in nodes:
        total = 0.0
        for output in outputs:
            for name, drain, gate, _, model in devices:
                if drain == node:
                    total += farads(output, f"xdut.{name}", model, "drain", overlap=2)
                if gate == node:
                    total += farads(output, f"xdut.{name}", model, "gate", overlap=2)
            if node == "out":
                total += WIRING + sum(farads(output, f"xswitch{switch}", "sg13_lv_nmos", "gate")
                                      for switch in range(1, SWITCHES + 1))
        currents[node] = total / len(outputs) * SUPPLY * CARRIER
    return currents


def agrees(value, reference):
    return abs(value / reference - 1) <= TOLERANCE


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("driver")
    if not kit.spiceinit.is_file():
        raise SimulationError(f"the kit's {kit.spiceinit} is missing")
    shutil.copy(kit.spiceinit, folder)
    netlist_for_simulation(folder, kit, CELL)
    ports, devices = cell_of((folder / f"{CELL}.spice").read_text())

    # Transient
    (folder / "transient.sp").write_text(transient(ports))
    simulated = read_figure(simulate(folder, "transient.sp", kit), "drive_amp")

    # Start low and high
    outputs = []
    for name, level in (("low", 0), ("high", SUPPLY)):
        (folder / f"start_{name}.sp").write_text(operating_point(ports, devices, level))
        outputs.append(simulate(folder, f"start_{name}.sp", kit))
    return simulated, hand_currents(devices, outputs)


def report(simulated, nodes):
    parts = ", ".join(f"{node} {current * 1e3:.3f}" for node, current in nodes.items())
    return f"simulated {simulated * 1e3:.3f} mA, hand {sum(nodes.values()) * 1e3:.3f} mA ({parts})"


def test_supply_current_is_c_v_f(runs):
    simulated, nodes = runs
    assert agrees(simulated, sum(nodes.values())), report(simulated, nodes)


def test_hand_figure_tells_a_factor_of_two(runs):
    simulated, nodes = runs
    hand = sum(nodes.values())
    assert sorted(nodes) == ["out"], report(simulated, nodes)
    assert not agrees(hand, simulated / 2), report(simulated, nodes)
    assert not agrees(hand, 2 * simulated), report(simulated, nodes)


# Short cases

DEVICES = [("xmdrive2_n", "out", "inverse", "vss", "sg13_lv_nmos")]


def printout(value="1.5e-15"):
    return "".join(f"@n.xdut.xmdrive2_n.nsg13_lv_nmos[{figure}] = {value}\n" for figure in FIGURES)


def test_farads_add_up():
    assert farads(printout(), "xdut.xmdrive2_n", "sg13_lv_nmos", "drain") == pytest.approx(4.5e-15)


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match=r"no line '@n\.xdut\.xmdrive2_n\.nsg13_lv_nmos\[cjd\]"):
        farads(printout().replace("[cjd]", "[cjs]"), "xdut.xmdrive2_n", "sg13_lv_nmos", "drain")


def test_garbled_figure_fails():
    with pytest.raises(SimulationError, match="not a number"):
        farads(printout("1.5e-15fF"), "xdut.xmdrive2_n", "sg13_lv_nmos", "gate")


def test_missing_cell_fails():
    with pytest.raises(SimulationError, match=f"no .subckt {CELL}"):
        cell_of(".subckt phase_driver_down start stop out vss vdd vdd_drive\n.ends\n")


def test_cell_without_drive_supply_fails():
    with pytest.raises(SimulationError, match="no device with its source on vdd_drive"):
        hand_currents(DEVICES, [printout()])


def test_port_not_in_deck_fails():
    with pytest.raises(SimulationError, match=r"at \['enable'\]"):
        deck([*PORTS, "enable"], 0, [])


def test_agreement_ends_at_tolerance():
    assert agrees(3.0 * (1 + 0.99 * TOLERANCE), 3.0)
    assert agrees(3.0 * (1 - 0.99 * TOLERANCE), 3.0)
    assert not agrees(3.0 * (1 + 1.01 * TOLERANCE), 3.0)
    assert not agrees(3.0 * (1 - 1.01 * TOLERANCE), 3.0)
