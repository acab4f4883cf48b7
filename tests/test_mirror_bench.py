import re
import shutil

import pytest

from simulation import SimulationError, read_figure, run_log, signoff_sim, simulate


# Output units per reference unit
RATIO = 4

# Allowed gap between bench and hand figure, in percentage points
TOLERANCE_PCT = 0.01

# Bench figure, instance in the bench and PSP device inside the kit's subcircuit, per mirror
MIRRORS = {
    "nmos_mirror": ("nmos_ratio_error_pct", "xnmos", "nsg13_lv_nmos"),
    "pmos_mirror": ("pmos_ratio_error_pct", "xpmos", "nsg13_lv_pmos"),
}


def units(cells, cell):
    """Reference and output devices of a mirror, by their drains on the cell's first two ports."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", cells)
    if found is None:
        raise SimulationError(f"no .subckt {cell} in the bench's cells")
    reference, output = found[1].split()[:2]
    lines = [line.split() for line in found[2].splitlines() if line[:1] in ("X", "x")]
    references = [words[0] for words in lines if words[1] == reference]
    outputs = [words[0] for words in lines if words[1] == output]
    if len(references) != 1 or len(outputs) != RATIO:
        raise SimulationError(f"{cell} has {len(references)} reference and {len(outputs)} output devices")
    return references[0], outputs


def test_ratio_figures_agree_with_drain_currents(tmp_path, kit):
    output = signoff_sim(tmp_path, "mirror", "--corner", "tt", "--samples", "0")
    run = tmp_path / "spec" / "mirror" / "tt"
    bench = run_log(run, output)
    cells = (run / "cells.spice").read_text()

    # Drain currents from the same operating point
    probes = []
    for cell, (_, instance, device) in MIRRORS.items():
        reference, outputs = units(cells, cell)
        for role, name in [("reference", reference)] + [(f"output{index}", name) for index, name in enumerate(outputs)]:
            probes.append(f"let {cell}_{role} = @n.{instance}.{name}.{device}[ids]".lower())
            probes.append(f"print {cell}_{role}".lower())
    deck = (run / "run.sp").read_text()
    deck = deck.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc")
    (run / "currents.sp").write_text(deck)
    shutil.copy(kit.spiceinit, run)
    currents = simulate(run, "currents.sp", kit)

    # Hand figure from the drain currents
    for cell, (figure, _, _) in MIRRORS.items():
        reference = read_figure(currents, f"{cell}_reference")
        outputs = [read_figure(currents, f"{cell}_output{index}") for index in range(RATIO)]
        hand = 100 * (sum(outputs) / (RATIO * reference) - 1)
        printed = read_figure(bench, figure)
        assert printed == pytest.approx(hand, abs=TOLERANCE_PCT), f"{figure}: bench {printed:.4f}, hand {hand:.4f}"


def test_units_are_found_by_their_drains():
    cells = """.subckt nmos_mirror ref out vss
XMMref ref ref vss vss sg13_lv_nmos w=12u l=4u ng=2 m=1
XMMout0 out ref vss vss sg13_lv_nmos w=12u l=4u ng=2 m=1
XMMout1 out ref vss vss sg13_lv_nmos w=12u l=4u ng=2 m=1
XMMout2 out ref vss vss sg13_lv_nmos w=12u l=4u ng=2 m=1
XMMout3 out ref vss vss sg13_lv_nmos w=12u l=4u ng=2 m=1
XMdummy vss vss vss vss sg13_lv_nmos w=12u l=4u ng=2 m=1
.ends nmos_mirror
"""
    assert units(cells, "nmos_mirror") == ("XMMref", ["XMMout0", "XMMout1", "XMMout2", "XMMout3"])


def test_missing_output_unit_fails():
    cells = ".subckt pmos_mirror ref out vdd\nXMMref ref ref vdd vdd sg13_lv_pmos\nXMout out ref vdd vdd sg13_lv_pmos\n.ends\n"
    with pytest.raises(SimulationError, match="1 reference and 1 output"):
        units(cells, "pmos_mirror")
