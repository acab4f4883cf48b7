"""How far the up-conversion window may move before the gain or third-harmonic row fails, at transistor level.

Run from the project's root as `python3 studies/clock_path/window_range.py`.
"""

import argparse
import dataclasses
import math
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies" / "signal_path"))

from dryphase import measure  # noqa: E402
import transistor_level as deck  # noqa: E402
from design_point import BUILT, CHOSEN, aimed, unit_side  # noqa: E402
from evaluate import GAIN_FLOOR, HARMONIC_FLOOR, NOMINAL_UNIT, RAMP_SHARE, calibrate  # noqa: E402

PERIOD = deck.PERIOD
CORNERS = {corner.name: corner for corner in deck.CORNERS}
CODES = tuple(range(8))

# The clock bench's slowest 20 to 80% edges, on every gate
BENCH_EDGES = {"tt": 30e-12, "slow_hot": 40e-12, "fast_cold": 23e-12}

# the built up-conversion switch, 27 um in 5 fingers
UP_FINGERS = 5

# design window, 30% of the period
DESIGN_WINDOW = BUILT.up_duty * PERIOD

# ngspice processes at once, one thread each
PROCESSES = 4

# One run holds the three input phases as slots. The lead-in is long enough for the common mode
# to settle to about 0.002 dB of gain, and after each phase step the slot waits for the differential
# baseband before its measurement window.
LEAD_PERIODS = 80
SLOT_SETTLE_PERIODS = 40
MEASURE_PERIODS = deck.PHASE_PERIODS

# Each settling check reads every window this much earlier
EARLIER_PERIODS = 10

# search grid and the rounding of an end point, in s
GRID = 2e-12
ROUNDING = 0.1e-12


def limits():
    """Code 0 gain and worst third harmonic floors, the specification's from its limits file and ours."""
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "tde.limits.toml").read_text())["spec"]}
    return {"specification": (rows["gain"]["min"], rows["third_harmonic"]["min"]),
            "targets": (GAIN_FLOOR, HARMONIC_FLOOR)}


def bank_codes():
    """(corner, even code, odd code) rows that the design point calibrates to at its 122.4 ps windows."""
    design = aimed(CHOSEN)
    return tuple((name, *(calibrate(design, name, parity)["bank"] for parity in (0, 1))) for name in CORNERS)


def built_point(window, banks):
    """The point as built in the signal path deck, with an up-conversion window in s between 50% points."""
    edges = tuple((name, edge / RAMP_SHARE, edge / RAMP_SHARE) for name, edge in BENCH_EDGES.items())
    return dataclasses.replace(
        deck.POINT, up_width=BUILT.up_width * 1e-6, up_fingers=UP_FINGERS, down_width=BUILT.down_width * 1e-6,
        segment0_width=BUILT.odd_width * 1e-6, segment1_width=BUILT.even_width * 1e-6,
        segment0_ohm=BUILT.odd_poly_ohm, segment1_ohm=BUILT.even_poly_ohm, exclusive_segments=1,
        fixed_units=BUILT.fixed_units, unit_side=round(unit_side(BUILT.unit_scale * NOMINAL_UNIT), 2) * 1e-6,
        banks=banks, down_gap=BUILT.down_gap, up_duty=window / PERIOD, up_edge=edges[0][1], down_edge=edges[0][2],
        edges=edges)


# Slotted phase runs

def slot_begins(earlier=0):
    """Start of each input phase's measurement window, in s."""
    begins, moment = [], LEAD_PERIODS
    for _ in measure.INPUT_PHASES:
        begins.append((moment - earlier) * PERIOD)
        moment += MEASURE_PERIODS + SLOT_SETTLE_PERIODS
    return begins


def slotted_source():
    """The input current at phases 0, 90 and 180 degrees in turn, each switched on after the last window."""
    first, second = (begin + MEASURE_PERIODS * PERIOD for begin in slot_begins()[:2])
    omega = deck.number(2 * math.pi * deck.CARRIER)
    ampere = deck.number(deck.PHASE_AMPERE)
    return (f"bin rf_n rf_p i = {ampere} * (cos({omega} * time) * u({deck.number(first)} - time)"
            f" - sin({omega} * time) * u(time - {deck.number(first)}) * u({deck.number(second)} - time)"
            f" - cos({omega} * time) * u(time - {deck.number(second)}))")


def key(corner, code, window):
    return corner, code, round(window * 1e12, 2)


def slotted_run(banks, corner, code, window):
    begin = (LEAD_PERIODS - EARLIER_PERIODS) * PERIOD
    stop = slot_begins()[-1] + MEASURE_PERIODS * PERIOD
    name = f"{corner}_code{code}_window{window * 1e12:.2f}ps"
    return deck.transient(name, "phase", built_point(window, banks), CORNERS[corner], code, [slotted_source()], begin,
                          stop - begin, deck.TIME_STEP, deck.SAMPLES_PER_PERIOD)


def slotted_figures(run, result, earlier=0):
    """Gain and third-harmonic rejection of one slotted run, with every window read earlier by some periods if asked."""
    times, values, _ = result
    components = {1: {}, 3: {}}
    for phase, begin in zip(measure.INPUT_PHASES, slot_begins(earlier)):
        cut_times, cut_values = deck.window(times, values, run, begin, MEASURE_PERIODS)
        for harmonic in components:
            components[harmonic][phase] = (measure.fourier(cut_times, cut_values, harmonic * deck.CARRIER)
                                           / deck.PHASE_AMPERE)
    w1, _, _ = measure.separate(components[1])
    w3, m3, _ = measure.separate(components[3])
    return {"gain_db": measure.transducer_gain_db(w1), "h3_db": measure.third_harmonic_rejection_db(w1, w3, m3)}


# Runs

class Bench:
    """Slotted runs of the built point, each (corner, code, window) run once and kept."""

    def __init__(self, banks, top):
        self.banks = banks
        self.top = top
        self.figures = {}
        self.earlier = {}
        self.seconds = 0.0
        self.simulated = 0.0

    def measure(self, points):
        """{(corner, code, window ps): figures} of (corner, code, window) points, running those not yet run."""
        missing = {key(*point): point for point in points if key(*point) not in self.figures}
        runs = {name: slotted_run(self.banks, *point) for name, point in missing.items()}
        if runs:
            results = deck.execute(list(runs.values()), self.top)
            for name, run in runs.items():
                self.figures[name] = slotted_figures(run, results[run.name])
                self.earlier[name] = slotted_figures(run, results[run.name], EARLIER_PERIODS)
                self.seconds += results[run.name][2]
                self.simulated += run.stop
        return {key(*point): self.figures[key(*point)] for point in points}


@dataclasses.dataclass(frozen=True)
class End:
    """One end of a window range: the row that binds it, at which corners and codes, and which way it holds."""

    label: str
    figure: str
    floor: float
    corners: tuple
    codes: tuple
    longer_holds: bool

    def value(self, bench, window):
        return min(self.values(bench, window).values())

    def values(self, bench, window):
        """{(corner, code): figure} at a window."""
        found = bench.measure([(corner, code, window) for corner in self.corners for code in self.codes])
        return {(corner, code): found[key(corner, code, window)][self.figure]
                for corner in self.corners for code in self.codes}


def grid_window(steps):
    return DESIGN_WINDOW + steps * GRID


def first_steps(end, coarse):
    """The estimate of an end from the first round's (window, value) pairs, and the grid steps either side of it.

    Where no pair straddles the floor we extrapolate from the pair nearest it, no further than four
    grid steps past the first round's windows.
    """
    coarse = sorted(coarse)
    pairs = list(zip(coarse, coarse[1:]))
    straddling = [pair for pair in pairs if (pair[0][1] - end.floor) * (pair[1][1] - end.floor) <= 0]
    if not straddling:
        straddling = [min(pairs[0], pairs[-1], key=lambda pair: min(abs(value - end.floor) for _, value in pair))]
    (low, low_value), (high, high_value) = straddling[0]
    estimate = low + (end.floor - low_value) * (high - low) / (high_value - low_value)
    estimate = min(max(estimate, coarse[0][0] - 4 * GRID), coarse[-1][0] + 4 * GRID)
    below = math.floor((estimate - DESIGN_WINDOW) / GRID)
    return estimate, [below, below + 1]


def find_end(bench, end, estimate, steps):
    """The window where an end's figure crosses its floor, between the 2 ps grid windows that straddle it.

    We start from the grid windows either side of the estimate and step outward while both land
    on the same side of the floor.
    """
    # out from the estimate until the floor lies between two neighbouring grid windows
    for _ in range(8):
        values = {step: end.value(bench, grid_window(step)) for step in steps}
        first, last = values[steps[0]], values[steps[-1]]
        if (first - end.floor) * (last - end.floor) <= 0:
            break
        rising = last > first
        step = steps[-1] + 1 if (last < end.floor) == rising else steps[0] - 1
        steps = sorted(steps + [step])
    else:
        raise RuntimeError(f"{end.label}: no grid window straddles {end.floor} dB near {estimate * 1e12:.1f} ps")
    for near, far in zip(steps, steps[1:]):
        if (values[near] - end.floor) * (values[far] - end.floor) <= 0:
            low, high = grid_window(near), grid_window(far)
            crossing = low + (end.floor - values[near]) * (high - low) / (values[far] - values[near])
            break

    # rounded into the range
    rounded = (math.ceil if end.longer_holds else math.floor)(round(crossing / ROUNDING, 6)) * ROUNDING
    return crossing, rounded, {grid_window(step): values[step] for step in steps}


def check(bench, window):
    """Code 0 gain and the worst third harmonic with its codes, at every corner, all eight codes."""
    found = bench.measure([(corner, code, window) for corner in CORNERS for code in CODES])
    table = {}
    for corner in CORNERS:
        rows = {code: found[key(corner, code, window)] for code in CODES}
        worst = min(row["h3_db"] for row in rows.values())
        table[corner] = {"gain_db": rows[0]["gain_db"], "h3_db": worst,
                         "h3_codes": tuple(code for code, row in rows.items() if row["h3_db"] - worst < 0.01)}
    return table


# Report

def print_check(label, window, table, floors):
    gain_floor, harmonic_floor = floors
    print(f"{label}, {window * 1e12:.1f} ps, all eight codes")
    print(f"  {'corner':10} {'code 0 gain dB':>14} {'worst h3 dB':>11} {'codes':>7} {'holds':>6}")
    for corner, row in table.items():
        holds = row["gain_db"] >= gain_floor and row["h3_db"] >= harmonic_floor
        print(f"  {corner:10} {row['gain_db']:14.4f} {row['h3_db']:11.4f} "
              f"{' and '.join(map(str, row['h3_codes'])):>7} {'yes' if holds else 'no':>6}")


def find_ranges(bench, floors, side):
    """{label: {side: end window}} for the specification's floors and ours, each end checked at every code and corner."""
    ends = {}
    first = []

    # The short end is the third harmonic at slow_hot. First all codes, then those that can bind.
    short_windows = (grid_window(-7), grid_window(-3))
    if side in ("short", "both"):
        first += [("slow_hot", code, window) for code in CODES for window in short_windows]

    # The long end is code 0's gain, at whichever corner comes lowest
    long_windows = tuple(grid_window(8 * step) for step in range(3))
    if side in ("long", "both"):
        first += [(corner, 0, window) for corner in CORNERS for window in long_windows]

    # first round
    bench.measure(first)
    print("first round")
    if side in ("short", "both"):
        worst = {}
        for window in short_windows:
            rows = {code: bench.figures[key("slow_hot", code, window)]["h3_db"] for code in CODES}
            worst[window] = min(rows.values())
            print(f"  {window * 1e12:7.2f} ps  slow_hot h3 by code " + " ".join(f"{rows[code]:.2f}" for code in CODES))

        # Codes within 1 dB of the worst at either window can bind the short end
        binding = tuple(code for code in CODES if any(
            bench.figures[key("slow_hot", code, window)]["h3_db"] - worst[window] < 1.0 for window in short_windows))
        print(f"  codes kept for the short end: {', '.join(map(str, binding))}")
        for label, (_, harmonic_floor) in floors.items():
            ends[(label, "short")] = End(f"{label} short end", "h3_db", harmonic_floor, ("slow_hot",), binding, True)
    if side in ("long", "both"):
        for window in long_windows:
            print(f"  {window * 1e12:7.2f} ps  code 0 gain " + ", ".join(
                f"{corner} {bench.figures[key(corner, 0, window)]['gain_db']:.3f}" for corner in CORNERS) + " dB")
        for label, (gain_floor, _) in floors.items():
            ends[(label, "long")] = End(f"{label} long end", "gain_db", gain_floor, tuple(CORNERS), (0,), False)
    print()

    # first grid windows of every end in one batch, so the processes stay busy
    starts = {}
    for name, end in ends.items():
        windows = long_windows if name[1] == "long" else short_windows
        starts[name] = first_steps(end, [(window, end.value(bench, window)) for window in windows])
    bench.measure([(corner, code, grid_window(step)) for name, end in ends.items()
                   for step in starts[name][1] for corner in end.corners for code in end.codes])

    ranges = {label: {} for label in floors}
    for (label, end_side), end in ends.items():
        crossing, rounded, swept = find_end(bench, end, *starts[(label, end_side)])
        nearest = min(swept, key=lambda window: abs(window - crossing))
        lowest = min(end.values(bench, nearest).items(), key=lambda item: item[1])[0]
        print(f"{end.label}: {end.figure[:-3]} crosses {end.floor:g} dB at {crossing * 1e12:.2f} ps, lowest at "
              f"{lowest[0]} code {lowest[1]}, on the grid " + ", ".join(
                  f"{window * 1e12:.2f} ps {value:.3f}" for window, value in swept.items()))
        ranges[label][end_side] = rounded
    print()

    # all eight codes at every corner at the ends, in one batch
    bench.measure([(corner, code, window) for sides in ranges.values() for window in sides.values()
                   for corner in CORNERS for code in CODES])
    for label, sides in ranges.items():
        for end_side, window in sides.items():
            print_check(f"{label}, {end_side} end", window, check(bench, window), floors[label])
        print()
    return ranges


def main():
    parser = argparse.ArgumentParser(description="Up-conversion windows where the gain and third-harmonic rows hold.")
    parser.add_argument("--keep", type=Path, help="run in this new folder and leave the decks there")
    parser.add_argument("--side", choices=("short", "long", "both"), default="both",
                        help="find only the short or the long ends")
    arguments = parser.parse_args()
    begin = time.monotonic()
    deck.PROCESSES = PROCESSES
    floors = limits()
    banks = bank_codes()
    print(f"point as built: {BUILT.up_width:g} um up-conversion switches in {UP_FINGERS} fingers, sign cell "
          f"{BUILT.even_poly_ohm:g} / {BUILT.odd_poly_ohm:g} ohm rppd, {BUILT.fixed_units} fixed units of "
          f"{BUILT.unit_scale * NOMINAL_UNIT * 1e12:.2f} pF")
    print(f"down-conversion windows {(PERIOD / 4 - BUILT.down_gap) * 1e12:.1f} ps, 20 to 80% edges on every gate "
          + ", ".join(f"{name} {edge * 1e12:g} ps" for name, edge in BENCH_EDGES.items()))
    print("bank codes, even / odd: " + ", ".join(f"{name} {even} / {odd}" for name, even, odd in banks))
    print(f"slots: lead-in {LEAD_PERIODS} periods, {SLOT_SETTLE_PERIODS} periods after each phase step, "
          f"{MEASURE_PERIODS} measured")
    print()

    with tempfile.TemporaryDirectory(prefix="window_range_") as scratch:
        top = arguments.keep if arguments.keep else Path(scratch)
        if arguments.keep:
            top.mkdir(parents=True)
        bench = Bench(banks, top)
        try:
            ranges = find_ranges(bench, floors, arguments.side)
        except RuntimeError as error:
            sys.exit(str(error))

    for label, sides in ranges.items():
        print(f"{label}: " + ", ".join(f"{side} end {window * 1e12:.1f} ps" for side, window in sides.items()))
    moves = [max(abs(bench.earlier[name][figure] - row[figure]) for name, row in bench.figures.items())
             for figure in ("gain_db", "h3_db")]
    print(f"settling: reading every window {EARLIER_PERIODS} periods earlier moves gain by at most {moves[0]:.4f} dB "
          f"and third harmonic by {moves[1]:.4f} dB")
    print(f"{len(bench.figures)} runs, {bench.seconds:.0f} s of ngspice, "
          f"{bench.seconds / (bench.simulated * 1e9):.3f} s per simulated ns, wall time {time.monotonic() - begin:.0f} s "
          f"with at most {PROCESSES} ngspice processes at once")


if __name__ == "__main__":
    main()
