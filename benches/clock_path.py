"""Post script of the clock path bench, printing the figures of the eight gate waveforms in phases.txt."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dryphase import clock  # noqa: E402

TABLE = "phases.txt"
COLUMNS = ("time", "v(vdd)") + tuple(f"v({phase})" for phase in clock.PHASES)


def read_table(path):
    """Column name to numbers, from a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no samples")

    # header
    names = lines[0][1]
    for name in COLUMNS:
        if name not in names:
            raise ValueError(f"{path} has no column {name}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a column name in its header")

    # samples
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} does not parse: {' '.join(fields)}") from None
    return dict(zip(names, numpy.array(rows).T))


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
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--up-window-ps", type=float, required=True, help="chosen up-conversion window between 50%% points")
    arguments = parser.parse_args()

    # Every figure is worked out before the first is printed, so a failed run prints none
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        found = figures(read_table(Path(folder) / TABLE), arguments.up_window_ps * 1e-12)
    except (OSError, ValueError) as error:
        sys.exit(f"clock_path: {error}")
    print("\n".join(f"{name}_ps = {seconds * 1e12:.4f}" for name, seconds in found))


if __name__ == "__main__":
    main()
