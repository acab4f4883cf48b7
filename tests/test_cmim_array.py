import shutil
import subprocess
from pathlib import Path

import pytest

from dryphase.draw import Canvas, DrawError
from dryphase.primitives import cmim_array
from simulation import SimulationError, read_figure, simulate

ROOT = Path(__file__).resolve().parents[1]

# One 24.45 um unit by hand, from the kit's cmim model: 1.5 fF/um2 of area and 0.04 fF/um of edge
UNIT_FF = 1.5 * 24.45 * 24.45 + 0.04 * 4 * 24.45

# Allowed gap between the extracted and the hand capacitance
TOLERANCE = 0.02

# Figures of the bank bench and the units behind each
GROUPS = {"fixed_pf": 13, "bit0_pf": 1, "bit1_pf": 2, "bit2_pf": 4}


def agrees(measured, hand):
    return abs(measured / hand - 1) <= TOLERANCE


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, kit):
    signoff = shutil.which("signoff")
    if signoff is None:
        raise SimulationError("signoff is not on PATH")
    command = [signoff, "extract", "signoff/primitives.toml", "cmim_array"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    netlist = ROOT / "build" / "extracted" / "cmim_array.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise SimulationError(f"signoff extract failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")

    # the bench in a copy of the project's layout, its include pointed at the extracted netlist
    folder = tmp_path_factory.mktemp("cmim")
    (folder / "build" / "netlist").mkdir(parents=True)
    shutil.copy(netlist, folder / "build" / "netlist")
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "bank.sp", folder / "benches")
    shutil.copy(kit.spiceinit, folder / "benches")
    return folder / "benches"


def test_bank_bench_matches_units_by_hand(extracted, kit):
    assert tuple(GROUPS.values()) == cmim_array.SIGNED_OFF["groups"]
    output = simulate(extracted, "bank.sp", kit)

    for figure, units in GROUPS.items():
        measured = read_figure(output, figure) * 1000
        assert agrees(measured, units * UNIT_FF), f"{figure}: {measured:.1f} fF against {units} x {UNIT_FF:.1f} fF"


def test_agreement_ends_at_tolerance():
    assert agrees(UNIT_FF * (1 + 0.99 * TOLERANCE), UNIT_FF)
    assert not agrees(UNIT_FF * (1 + 1.01 * TOLERANCE), UNIT_FF)
    assert not agrees(UNIT_FF * (1 - 1.01 * TOLERANCE), UNIT_FF)
    assert not agrees(12 * UNIT_FF, 13 * UNIT_FF)


def test_snake_keeps_each_group_a_chain_of_neighbours():
    units = cmim_array.placement((13, 1, 2, 4), 5)
    assert len(units) == 20
    assert len({(row, column) for row, column, _ in units}) == 20
    for (row, column, group), (next_row, next_column, next_group) in zip(units, units[1:]):
        if group == next_group:
            assert abs(row - next_row) + abs(column - next_column) == 1


@pytest.mark.parametrize("options, message", [
    ({"groups": ()}, "groups"),
    ({"groups": (13, 0, 2)}, "groups"),
    ({"groups": (13, 1.5)}, "groups"),
    ({"columns": 0}, "columns"),
    ({"unit_size": 1.995}, "outside"),
    ({"unit_size": 30.005}, "outside"),
    ({"unit_size": 24.452}, "grid"),
])
def test_bad_parameters_are_refused_before_magic(kit, tmp_path, options, message):
    with pytest.raises(DrawError, match=message):
        cmim_array.draw(Canvas(kit), tmp_path, **options)
    assert not any(tmp_path.iterdir())


def test_limits_of_the_unit_are_accepted(kit):
    cmim_array.check_parameters(kit, (1,), 2.0, 1)
    cmim_array.check_parameters(kit, (1,), 30.0, 1)


@pytest.mark.parametrize("inset, gap", [(0.2, 1.24), (0.0, 1.64), (0.1999, 1.245), (0.6, 0.6)])
def test_gap_follows_topmetal_space_or_mim_space(kit, inset, gap):
    class Stub:
        plate_inset = inset

    assert cmim_array.unit_gap(Canvas(kit), Stub()) == gap
