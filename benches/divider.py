"""Post script of the divider bench, printing its output rate, quadrature, swing and current from divider.txt."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dryphase import clock, divider  # noqa: E402
from dryphase.table import read_table  # noqa: E402

TABLE = "divider.txt"
COLUMNS = ("time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(xdut.master_hold)", "i(vdivider)")
CLOCK_PERIOD = clock.PERIOD / 2


def figures(table):
    """(name, value) of every figure, times in picoseconds."""
    times = table["time"]
    in_phase = table["v(i_p)"] - table["v(i_n)"]

    # half_rate reads rises through half its supply, so I is lifted by 1 V against a 2 V supply
    lock = divider.half_rate(times, in_phase + 1.0, 2.0, CLOCK_PERIOD)
    skew, _ = divider.quadrature_skew(times, table["v(i_p)"], table["v(i_n)"], table["v(q_p)"], table["v(q_n)"], lock.mean_period)

    # current over whole output periods
    drawn = -table["i(vdivider)"]
    span = times[-1] - times[0]
    current = float(numpy.sum((drawn[1:] + drawn[:-1]) / 2 * numpy.diff(times)) / span)
    return [
        ("output_period_ps", lock.mean_period * 1e12),
        ("output_ghz", 1e-9 / lock.mean_period),
        ("half_rate", int(lock.locked)),
        ("divider_skew_ps", abs(skew) * 1e12),
        ("swing_v", float(numpy.max(in_phase) - numpy.min(in_phase)) / 2),
        ("emitter_low_v", float(numpy.min(table["v(xdut.master_hold)"]))),
        ("divider_ma", current * 1e3),
    ]


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        found = figures(read_table(Path(folder) / TABLE, COLUMNS))
    except (OSError, ValueError) as error:
        sys.exit(f"divider: {error}")
    print("\n".join(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}" for name, value in found))


if __name__ == "__main__":
    main()
