"""Post script of the converter bench, printing duty, rising skew, delays, edges and current from converter.txt."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dryphase import clock  # noqa: E402
from dryphase.table import read_table  # noqa: E402

TABLE = "converter.txt"
INPUTS = {"i": ("v(i_p)", "v(i_n)"), "q": ("v(q_p)", "v(q_n)")}
OUTPUTS = {"i": ("v(i)", "v(ib)"), "q": ("v(q)", "v(qb)")}
COLUMNS = ("time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(i)", "v(ib)", "v(q)", "v(qb)", "v(vdd)", "i(vconverters)")


def _cycles(times, values, level):
    """Rises and the falls that follow them, one a whole cycle, and the mean period."""
    rising, falling = clock.crossings(times, values, level)
    if len(rising) < 3 or len(falling) < 2:
        raise ValueError("an output does not switch")
    falls = numpy.array([falling[falling > rise][0] for rise in rising[:-1] if numpy.any(falling > rise)])
    rising = rising[:len(falls) + 1]
    period = float(numpy.mean(numpy.diff(rising)))
    return rising, falls, period


def _delay(input_rises, output_rises):
    """Mean time from each input zero crossing to the output rise after it."""
    delays = [output_rises[output_rises > start][0] - start for start in input_rises if numpy.any(output_rises > start)]
    return float(numpy.mean(delays))


def _edge(times, values, supply):
    """Slowest 20 to 80% rise or fall."""
    low, high = (level * supply for level in clock.EDGE_LEVELS)
    low_rising, low_falling = clock.crossings(times, values, low)
    high_rising, high_falling = clock.crossings(times, values, high)
    rises = [high_rising[high_rising > start][0] - start for start in low_rising if numpy.any(high_rising > start)]
    falls = [low_falling[low_falling > start][0] - start for start in high_falling if numpy.any(low_falling > start)]
    return max(max(rises), max(falls))


def figures(table, supply):
    """(name, value) of every figure, times in picoseconds and duty in percent."""
    times = table["time"]
    found = []
    rising_delays = {}
    for name, (plus, minus) in OUTPUTS.items():
        level = supply / 2
        rises_p, falls_p, period = _cycles(times, table[plus], level)
        rises_n, falls_n, _ = _cycles(times, table[minus], level)

        # duty at half the supply
        duty_p = 100 * clock.duty(times, table[plus], supply, plus)
        duty_n = 100 * clock.duty(times, table[minus], supply, minus)

        # out_n rises half a period after out_p
        apart = numpy.array([rises_n[rises_n > rise][0] - rise for rise in rises_p if numpy.any(rises_n > rise)])
        skew = float(numpy.mean(apart)) - period / 2

        # from the input's zero crossing
        input_p, input_n = (table[column] for column in INPUTS[name])
        zero_p, _ = clock.crossings(times, input_p - input_n, 0.0)
        zero_n, _ = clock.crossings(times, input_n - input_p, 0.0)
        rising_delays[name] = (_delay(zero_p, rises_p), _delay(zero_n, rises_n))

        found += [
            (f"{name}_duty_pct", duty_p),
            (f"{name}b_duty_pct", duty_n),
            (f"{name}_rise_skew_pct", abs(skew) / period * 100),
            (f"{name}_delay_ps", rising_delays[name][0] * 1e12),
            (f"{name}b_delay_ps", rising_delays[name][1] * 1e12),
            (f"{name}_edge_ps", _edge(times, table[plus], supply) * 1e12),
            (f"{name}b_edge_ps", _edge(times, table[minus], supply) * 1e12),
        ]

    # the divider's swing under the converters' load, as the divider bench reads it
    in_phase = table["v(i_p)"] - table["v(i_n)"]
    found.append(("input_swing_v", float(numpy.max(in_phase) - numpy.min(in_phase)) / 2))

    # I against Q, like edges
    found.append(("delay_difference_ps", max(abs(rising_delays["i"][side] - rising_delays["q"][side]) for side in (0, 1)) * 1e12))

    # current over whole output periods
    rises, _, period = _cycles(times, table["v(i)"], supply / 2)
    whole = (times >= rises[0]) & (times <= rises[0] + period * (len(rises) - 1))
    drawn = -table["i(vconverters)"][whole]
    span = times[whole][-1] - times[whole][0]
    current = float(numpy.sum((drawn[1:] + drawn[:-1]) / 2 * numpy.diff(times[whole])) / span)
    found.append(("converters_ma", current * 1e3))
    return found


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        table = read_table(Path(folder) / TABLE, COLUMNS)
        found = figures(table, float(numpy.mean(table["v(vdd)"])))
    except (OSError, ValueError) as error:
        sys.exit(f"converter: {error}")
    print("\n".join(f"{name} = {value:.4f}" for name, value in found))


if __name__ == "__main__":
    main()
