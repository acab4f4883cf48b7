import re

import numpy
import pytest

from simulation import printed_figures, run_post, write_wrdata

PS = 1e-12
CLOCK_PERIOD = 1 / 4.9e9
COLUMNS = ("time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(xdut.master_hold)", "i(vdivider)")


def write_table(folder, period=2 * CLOCK_PERIOD, skew=-2.2 * PS, columns=COLUMNS, garble=None):
    times = numpy.arange(0.0, 4e-9, 0.5 * PS)
    table = {"time": times}

    # I 0.25 V either side, Q a quarter period and skew behind
    for name, delay in (("i", 0.0), ("q", period / 4 + skew)):
        swing = 0.125 * numpy.sin(2 * numpy.pi * (times - delay) / period)
        table[f"v({name}_p)"] = 1.0 + swing
        table[f"v({name}_n)"] = 1.0 - swing
    table["v(xdut.master_hold)"] = 0.3 + 0.1 * numpy.sin(2 * numpy.pi * times / CLOCK_PERIOD)
    table["i(vdivider)"] = numpy.full(len(times), -1.6e-3)

    write_wrdata(folder / "divider.txt", table, columns, garble)


def post(folder):
    done = run_post("divider.py", folder)
    return done, printed_figures(done)


def test_divided_clock(tmp_path):
    write_table(tmp_path)
    done, printed = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed == pytest.approx({"output_period_ps": 2 * CLOCK_PERIOD / PS, "output_ghz": 2.45, "half_rate": 1,
                                     "divider_skew_ps": 2.2, "swing_v": 0.25, "emitter_low_v": 0.2, "divider_ma": 1.6},
                                    abs=2e-3)


def test_free_running(tmp_path):
    write_table(tmp_path, period=1 / 1.955e9)
    done, printed = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed["half_rate"] == 0
    assert printed["output_ghz"] == pytest.approx(1.955, abs=1e-3)


@pytest.mark.parametrize("write, message", [
    (lambda folder: None, "divider.txt is missing"),
    (lambda folder: write_table(folder, columns=COLUMNS[:-1]), r"no column i\(vdivider\)"),
    (lambda folder: write_table(folder, garble=12), "line 13 does not parse"),
])
def test_bad_table_fails(tmp_path, write, message):
    write(tmp_path)
    done, printed = post(tmp_path)
    assert done.returncode != 0
    assert printed == {}
    assert re.search(message, done.stderr), done.stderr
