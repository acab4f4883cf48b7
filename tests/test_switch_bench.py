import os
import shutil
import subprocess
from pathlib import Path

import pytest

from dryphase.primitives import sign_cell
from simulation import SimulationError, read_figure, simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Volts across the switch, from the specification row
ACROSS = 10e-3

# Allowed gap between bench and hand figure
TOLERANCE = 0.02

# Straight switch of each sign cell segment: its bench figure and its operating point's prefix
SIGN_SEGMENTS = {0: "odd", 1: "even"}


def hand_resistance(conductance, overdrive, across=ACROSS):
    """Resistance over across volts from the conductance and overdrive at 0 V across."""
    if conductance <= 0 or overdrive <= across:
        raise SimulationError(f"the switch is not on: gds {conductance} S, Vgs - Vth {overdrive} V")
    # In triode I = gds0 (V - V^2 / (2 Vgt)), so the current falls
    # short of gds0 V by V / (2 Vgt), about 0.7% at tt.
    return 1 / (conductance * (1 - across / (2 * overdrive)))


def series_resistance(conductance, overdrive, rppd):
    """A switch and its rppd in series over ACROSS volts, the switch's share taken at its conductance."""
    share = ACROSS / (1 + rppd * conductance)
    return hand_resistance(conductance, overdrive, share) + rppd


def agrees(bench, hand):
    return abs(bench / hand - 1) <= TOLERANCE


def project_copy(folder, kit, with_netlist=True):
    """The bench in a copy of the project's layout, where its include finds the case netlist."""
    if not kit.spiceinit.is_file():
        raise SimulationError(f"the kit's {kit.spiceinit} is missing")
    benches = folder / "benches"
    benches.mkdir()
    shutil.copy(kit.spiceinit, benches)
    shutil.copy(ROOT / "benches" / "switch.sp", benches)
    shutil.copy(ROOT / "benches" / "sign.sp", benches)
    shutil.copy(CASES / "switch_operating_point.sp", benches)
    shutil.copy(CASES / "sign_operating_point.sp", benches)
    if with_netlist:
        for cell in ("switch_quad", "sign_cell"):
            netlist_for_simulation(folder / "build" / "netlist", kit, cell)
    return benches


def netlist_for_simulation(folder, kit, cell):
    """The schematic netlisted with the kit's simulation format (XM lines), unlike the LVS netlist."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise SimulationError("xschem is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit.root.parent), PDK=kit.name)
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc), "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(folder), "-N", f"{cell}.spice", str(ROOT / "xschem" / f"{cell}.sch")]
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    netlist = folder / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file() or "IS MISSING" in netlist.read_text():
        raise SimulationError(f"xschem could not netlist {cell}:\n{done.stdout[-1000:]}{done.stderr[-1000:]}")


@pytest.fixture(scope="module")
def benches(tmp_path_factory, kit):
    return project_copy(tmp_path_factory.mktemp("switch"), kit)


def test_bench_agrees_with_hand_figure(benches, kit):
    bench = read_figure(simulate(benches, "switch.sp", kit), "ron_ohm")

    point = simulate(benches, "switch_operating_point.sp", kit)
    hand = hand_resistance(read_figure(point, "gds_siemens"), read_figure(point, "vgt_volt"))

    assert agrees(bench, hand), f"bench {bench:.4g} ohm, hand {hand:.4g} ohm"


@pytest.fixture(scope="module")
def sign_figures(benches, kit):
    """Bench figure, hand figure and rppd of each segment's straight switch on the schematic at tt."""
    bench = simulate(benches, "sign.sp", kit)
    point = simulate(benches, "sign_operating_point.sp", kit)
    figures = {}
    for segment, parity in SIGN_SEGMENTS.items():
        rppd = sign_cell.SEGMENT_UNITS[segment] * sign_cell.unit_resistance()
        conductance = read_figure(point, f"{parity}_gds_siemens")
        overdrive = read_figure(point, f"{parity}_vgt_volt")
        figures[parity] = (read_figure(bench, f"{parity}_ohm"), series_resistance(conductance, overdrive, rppd), rppd)
    return figures


@pytest.mark.parametrize("parity", SIGN_SEGMENTS.values())
def test_sign_bench_agrees_with_hand_sum(sign_figures, parity):
    bench, hand, _ = sign_figures[parity]
    assert agrees(bench, hand), f"{parity} code: bench {bench:.4g} ohm, hand {hand:.4g} ohm"


@pytest.mark.parametrize("parity", SIGN_SEGMENTS.values())
def test_hand_sum_off_by_the_rppd_disagrees(sign_figures, parity):
    # a lost resistor, or one counted twice
    bench, hand, rppd = sign_figures[parity]
    assert not agrees(bench, hand - rppd)
    assert not agrees(bench, hand + rppd)


def test_agreement_ends_at_tolerance():
    assert agrees(11.5 * (1 + 0.99 * TOLERANCE), 11.5)
    assert not agrees(11.5 * (1 + 1.01 * TOLERANCE), 11.5)
    assert not agrees(11.5 * (1 - 1.01 * TOLERANCE), 11.5)
    assert not agrees(11.5 / 2, 11.5)


def test_figure_is_read():
    assert read_figure("Doing analysis at TEMP = 27.000000\nron_ohm = 1.153296e+01\n", "ron_ohm") == 11.53296


@pytest.mark.parametrize("text", [
    "",
    "Doing analysis at TEMP = 27.000000\n",
    "ron_ohm_max = 1.3e+01\n",
])
def test_missing_figure_fails(text):
    with pytest.raises(SimulationError, match="no line"):
        read_figure(text, "ron_ohm")


@pytest.mark.parametrize("value", ["", "nan", "1.15.3", "1.153296e+01Warning", "1e999", "failed"])
def test_garbled_figure_fails(value):
    with pytest.raises(SimulationError, match="not a number"):
        read_figure(f"ron_ohm = {value}\n", "ron_ohm")


def test_repeated_figure_fails():
    with pytest.raises(SimulationError, match="where one was expected"):
        read_figure("ron_ohm = 11.5\nron_ohm = 11.6\n", "ron_ohm")


def test_switch_that_is_off_fails():
    with pytest.raises(SimulationError, match="not on"):
        hand_resistance(0.087, 0.004)


def test_series_sum_takes_the_switch_share_of_the_volts():
    # 20 Ohm and 180 Ohm in series over 10 mV leave 1 mV across the switch
    assert series_resistance(0.05, 0.5, 180.0) == pytest.approx(180.0 + 1 / (0.05 * (1 - 0.001 / (2 * 0.5))), rel=1e-9)


def test_series_sum_of_a_switch_that_is_off_fails():
    with pytest.raises(SimulationError, match="not on"):
        series_resistance(0.05, 0.0005, 180.0)


def test_missing_ngspice_fails(monkeypatch, tmp_path, kit):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        simulate(tmp_path, "switch.sp", kit)


def test_missing_netlist_fails(tmp_path, kit):
    benches = project_copy(tmp_path, kit, with_netlist=False)
    with pytest.raises(SimulationError, match="ngspice failed"):
        simulate(benches, "switch.sp", kit)
