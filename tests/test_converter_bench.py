import re

import numpy
import pytest

from simulation import printed_figures, run_post, write_wrdata

PS = 1e-12
PERIOD = 1 / 2.45e9
SUPPLY = 1.2
COLUMNS = ("time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(i)", "v(ib)", "v(q)", "v(qb)", "v(vdd)", "i(vconverters)")

# each output's 50% rise after its input's zero crossing
DELAYS = {"i": 100 * PS, "ib": 102 * PS, "q": 101 * PS, "qb": 103 * PS}
DUTIES = {"i": 0.52, "ib": 0.48, "q": 0.50, "qb": 0.50}

# 0 to 100% ramps, so 20 to 80% is 24 ps
RAMP = 40 * PS


def trapezoid(times, first_rise, duty):
    """Rail-to-rail pulses whose 50% rises are a period apart, starting at first_rise."""
    corners_t, corners_v = [], []
    for start in first_rise - PERIOD + numpy.arange(0, 14) * PERIOD:
        fall = start + duty * PERIOD
        corners_t += [start - RAMP / 2, start + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        corners_v += [0.0, SUPPLY, SUPPLY, 0.0]
    return numpy.interp(times, corners_t, corners_v)


def write_table(folder, columns=COLUMNS, garble=None):
    times = numpy.arange(0.0, 4e-9, 0.5 * PS)
    table = {"time": times}

    # I and Q inputs, Q a quarter period behind
    for name, lag in (("i", 0.0), ("q", PERIOD / 4)):
        swing = 0.15 * numpy.sin(2 * numpy.pi * (times - lag) / PERIOD)
        table[f"v({name}_p)"] = 1.0 + swing
        table[f"v({name}_n)"] = 1.0 - swing
        table[f"v({name})"] = trapezoid(times, lag + DELAYS[name] + PERIOD, DUTIES[name])
        table[f"v({name}b)"] = trapezoid(times, lag + PERIOD / 2 + DELAYS[name + "b"] + PERIOD, DUTIES[name + "b"])
    table["v(vdd)"] = numpy.full(len(times), SUPPLY)
    table["i(vconverters)"] = numpy.full(len(times), -1.0e-3)

    write_wrdata(folder / "converter.txt", table, columns, garble)


def test_planted_converters(tmp_path):
    write_table(tmp_path)
    done = run_post("converter.py", tmp_path)
    assert done.returncode == 0, done.stderr
    printed = printed_figures(done)

    # out_n rises 2 ps late against out_p on both converters
    skew_pct = 2 * PS / PERIOD * 100
    assert printed == pytest.approx({
        "i_duty_pct": 52, "ib_duty_pct": 48, "i_rise_skew_pct": skew_pct, "i_delay_ps": 100, "ib_delay_ps": 102,
        "i_edge_ps": 24, "ib_edge_ps": 24,
        "q_duty_pct": 50, "qb_duty_pct": 50, "q_rise_skew_pct": skew_pct, "q_delay_ps": 101, "qb_delay_ps": 103,
        "q_edge_ps": 24, "qb_edge_ps": 24,
        "input_swing_v": 0.3, "delay_difference_ps": 1, "converters_ma": 1.0}, abs=2e-3)


@pytest.mark.parametrize("write, message", [
    (lambda folder: None, "converter.txt is missing"),
    (lambda folder: write_table(folder, columns=COLUMNS[:-1]), r"no column i\(vconverters\)"),
    (lambda folder: write_table(folder, garble=12), "line 13 does not parse"),
])
def test_bad_table_fails(tmp_path, write, message):
    write(tmp_path)
    done = run_post("converter.py", tmp_path)
    assert done.returncode != 0
    assert re.search(message, done.stderr), done.stderr
