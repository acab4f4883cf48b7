"""Post script of the clock path bench, printing the figures of the gate waveforms, divider outputs and supplies in phases.txt."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dryphase import clock, divider  # noqa: E402
from dryphase.table import read_table  # noqa: E402

TABLE = "phases.txt"
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
CONVERTED = ("i", "q", "ib", "qb")
SUPPLIES = ("gates", "drivers", "divider", "bias")
COLUMNS = (("time", "v(vdd)") + tuple(f"v({phase})" for phase in clock.PHASES)
           + tuple(f"v(xdut.{output})" for output in OUTPUTS) + tuple(f"v(xdut.xphases.{name})" for name in CONVERTED)
           + tuple(f"i(v{supply})" for supply in SUPPLIES))

# the clock at clk_p and clk_n
CLOCK_PERIOD = clock.PERIOD / 2

# Currents are averaged over this many whole periods at the end of the record
CURRENT_PERIODS = 4


def figures(table, up_window):
    """(name, seconds) of every figure of the bench."""
    supply = float(numpy.mean(table["v(vdd)"]))
    phases = clock.read_phases(table["time"], {phase: table[f"v({phase})"] for phase in clock.PHASES}, supply)

    found = []
    slowest = {"up": 0.0, "down": 0.0}
    for phase in clock.PHASES:
        window, rise, fall = clock.means(phases[phase])
        found += [(f"{phase}_window", window), (f"{phase}_rise", rise), (f"{phase}_fall", fall)]
        kind = "up" if phase in clock.UP_PHASES else "down"
        slowest[kind] = max(slowest[kind], rise, fall)
    found += [("up_edge", slowest["up"]), ("down_edge", slowest["down"])]
    found.append(("up_window_error", clock.up_window_error(phases, up_window)[0]))
    found.append(("down_gap", clock.down_gap(phases)[0]))
    found.append(("up_skew", clock.quadrature_skew(phases, clock.UP_PHASES)[0]))
    found.append(("down_skew", clock.quadrature_skew(phases, clock.DOWN_PHASES)[0]))
    shortest, longest = clock.up_window_range(phases)
    found += [("up_window_min", shortest), ("up_window_max", longest)]
    return found


def swing(table):
    """Lowest pulse top at the switch gates, in percent of the supply."""
    supply = float(numpy.mean(table["v(vdd)"]))
    phases = clock.read_phases(table["time"], {phase: table[f"v({phase})"] for phase in clock.PHASES}, supply)
    return 100 * clock.gate_swing(phases, supply)[0]


def duties(table):
    """(name, percent) of each converter output's duty, and the largest distance from 50%."""
    supply = float(numpy.mean(table["v(vdd)"]))
    waveforms = {name: table[f"v(xdut.xphases.{name})"] for name in CONVERTED}
    found = [(f"duty_{name}_pct", 100 * clock.duty(table["time"], values, supply, name)) for name, values in waveforms.items()]
    found.append(("duty_error_pct", 100 * clock.duty_error(table["time"], waveforms, supply)[0]))
    return found


def divider_figures(table):
    """(lock, skew) of the divider: LO0 against the clock, and I and Q from quadrature in seconds.

    lock is None where LO0 rises fewer than twice in the record, which is no half-rate clock either.
    """
    supply = float(numpy.mean(table["v(vdd)"]))
    outputs = [table[f"v(xdut.{output})"] for output in OUTPUTS]
    skew, _ = divider.quadrature_skew(table["time"], *outputs, clock.PERIOD)
    try:
        lock = divider.half_rate(table["time"], table["v(down0)"], supply, CLOCK_PERIOD)
    except ValueError as error:
        print(f"clock_path: {error}", file=sys.stderr)
        lock = None
    return lock, abs(skew)


def currents(table):
    """(name, milliamperes) drawn from each supply over the last whole periods, and their total."""
    times = table["time"]
    start = times[-1] - CURRENT_PERIODS * clock.PERIOD
    if start < times[0]:
        raise ValueError(f"the record of {(times[-1] - times[0]) * 1e12:.1f} ps is shorter than the "
                         f"{CURRENT_PERIODS} periods over which currents are averaged")
    inside = times >= start
    found = []
    for supply in SUPPLIES:
        # A source delivering current reads negative in ngspice
        drawn = -table[f"i(v{supply})"][inside]
        span = times[inside]
        average = float(numpy.sum((drawn[1:] + drawn[:-1]) / 2 * numpy.diff(span)) / (span[-1] - span[0]))
        found.append((f"{supply}_ma", average * 1e3))
    found.append(("phases_ma", sum(value for name, value in found if name != "divider_ma")))
    found.append(("total_ma", sum(value for name, value in found[:len(SUPPLIES)])))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--up-window-ps", type=float, required=True, help="chosen up-conversion window between 50%% points")
    arguments = parser.parse_args()

    # A table that is missing or does not parse, or divider outputs that never cross, print nothing
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        table = read_table(Path(folder) / TABLE, COLUMNS)
        lock, skew = divider_figures(table)
        supplies = currents(table)
    except (OSError, ValueError) as error:
        sys.exit(f"clock_path: {error}")

    # Gates that lose a pulse leave their rows without a figure, which fails them, and the divider's and
    # supplies' figures still print
    try:
        found = figures(table, arguments.up_window_ps * 1e-12)
        percentages = [("gate_swing_pct", swing(table))]
    except ValueError as error:
        print(f"clock_path: no phase figures, {error}", file=sys.stderr)
        found = []
        percentages = []

    # A converter that never switches leaves the duty rows without a figure
    try:
        percentages += duties(table)
    except ValueError as error:
        print(f"clock_path: no duty figures, {error}", file=sys.stderr)

    found.append(("divider_skew", skew))
    if lock:
        found.append(("lo0_period", lock.mean_period))
    for name, seconds in found:
        print(f"{name}_ps = {seconds * 1e12:.4f}")
    for name, value in percentages:
        print(f"{name} = {value:.4f}")
    print(f"half_rate = {int(bool(lock and lock.locked))}")

    # A divider that runs at another rate draws another current, so none is printed
    if lock and lock.locked:
        print("\n".join(f"{name} = {value:.4f}" for name, value in supplies))
    elif lock:
        print(f"clock_path: LO0 runs at {lock.mean_period * 1e12:.1f} ps, not at twice the clock's "
              f"{CLOCK_PERIOD * 1e12:.1f} ps, so no supply current is printed", file=sys.stderr)
    else:
        print("clock_path: LO0 does not run, so no supply current is printed", file=sys.stderr)


if __name__ == "__main__":
    main()
