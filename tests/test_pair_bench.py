import re
import shutil

import numpy
import pytest

from dryphase.measure import zero_crossing
from simulation import SimulationError, read_figure, run_log, signoff_sim, simulate


# Allowed gap between the loop's balance point and the sweep's, in mV
TOLERANCE_MV = 0.1

# Smallest offset that shows mismatch is on, ten times the tolerance
SMALLEST_OFFSET_MV = 1.0

# Mismatch samples to choose from
SAMPLES = 4

# Open loop sweep of the differential input in 0.1 mV steps, about ten sigma each way
SWEEP = """.control
set num_threads=1
save @rload_p[i] @rload_n[i]
dc vloop -20m 20m 0.1m
let difference = @rload_p[i] - @rload_n[i]
set wr_singlescale
set wr_vecnames
wrdata sweep.txt difference
.endc"""


def open_loop(deck):
    """The bench with its nulling loop replaced by a source that the sweep drives."""
    deck, loops = re.subn(r"(?m)^bloop\s.*$", "vloop input 0 0", deck)
    deck, controls = re.subn(r"(?s)\.control.*?\.endc", lambda _: SWEEP, deck)
    if loops != 1 or controls != 1:
        raise SimulationError(f"the deck has {loops} loops and {controls} control blocks, where one of each was expected")
    return deck


def test_offset_agrees_with_open_loop_sweep(tmp_path, kit):
    # We take the largest offset of a few fixed samples, so that one small draw doesn't fail the test
    output = signoff_sim(tmp_path, "pair", "--corner", "tt", "--samples", str(SAMPLES))
    runs = [tmp_path / "spec" / "pair" / f"tt_sample_{sample}" for sample in range(1, SAMPLES + 1)]
    offsets = [read_figure(run_log(run, output), "offset_mv") for run in runs]
    bench, run = max(zip(offsets, runs), key=lambda found: abs(found[0]))
    assert abs(bench) >= SMALLEST_OFFSET_MV, f"offsets {offsets} mV, so mismatch seems to be off"

    # Same deck and seed, so the same sample
    (run / "sweep.sp").write_text(open_loop((run / "run.sp").read_text()))
    shutil.copy(kit.spiceinit, run)
    simulate(run, "sweep.sp", kit)
    sweep = numpy.loadtxt(run / "sweep.txt", skiprows=1, ndmin=2)
    if sweep.shape != (401, 2):
        raise SimulationError(f"the sweep wrote {sweep.shape[0]} rows of {sweep.shape[1]} columns, where 401 of 2 were expected")

    # The loop's sign holds only if raising base_p moves current to collector_p
    assert sweep[-1, 1] > sweep[0, 1], "the collector current difference falls as the input rises"

    balance = 1000 * zero_crossing(sweep[:, 0], sweep[:, 1])
    assert abs(bench - balance) <= TOLERANCE_MV, f"loop {bench:.4f} mV, sweep {balance:.4f} mV"


def test_deck_without_loop_fails():
    with pytest.raises(SimulationError, match="0 loops"):
        open_loop("Pair\neloop input 0 collector_p collector_n 1e4\n.control\nop\n.endc\n.end\n")
