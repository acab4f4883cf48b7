import re

import numpy
import pytest

from dryphase.clock import (
    DOWN_PHASES, PERIOD, PHASES, UP_PHASES, down_gap, means, quadrature_skew, read_phases, read_pulses, up_window_error,
)
from simulation import run_post, write_wrdata

SUPPLY = 1.2
PS = 1e-12

# Planted edges are 0 to 100% ramps, so the 20 to 80% times are 0.6 of them
RISE = 24 * PS
FALL = 30 * PS
UP_WINDOW = 110 * PS

# The 0.3 V crossings lie a quarter of a ramp outside the 50% points, so this leaves 5 ps of gap
DOWN_WINDOW = PERIOD / 4 - (RISE + FALL) / 4 - 5 * PS

TOLERANCE = 1e-16

UNIFORM = numpy.arange(0.0, 3 * PERIOD, 0.1 * PS)
UNEVEN = numpy.cumsum(numpy.random.default_rng(7).uniform(0.02 * PS, 0.3 * PS, 12000))


def gate(times, centre, window, rise=RISE, fall=FALL, period=PERIOD):
    """Trapezoids with 50% points at each centre +- window / 2, repeating every period."""
    offset = (times - centre + period / 2) % period - period / 2
    return SUPPLY * numpy.clip(numpy.minimum((offset + window / 2) / rise, (window / 2 - offset) / fall) + 0.5, 0.0, 1.0)


def planted(times=UNIFORM, shifts=None, windows=None, period=PERIOD):
    """The eight gate waveforms, with centres moved and windows changed per phase."""
    shifts = shifts or {}
    windows = windows or {}
    waveforms = {}
    for names, window in ((UP_PHASES, UP_WINDOW), (DOWN_PHASES, DOWN_WINDOW)):
        for quarter, phase in enumerate(names):
            centre = quarter * period / 4 + shifts.get(phase, 0.0)
            waveforms[phase] = gate(times, centre, windows.get(phase, window), period=period)
    return waveforms


def phases_of(times=UNIFORM, **changes):
    return read_phases(times, planted(times, **changes), SUPPLY)


# Windows and edges

@pytest.mark.parametrize("times", [UNIFORM, UNEVEN], ids=["uniform", "uneven"])
def test_planted_windows_and_edges(times):
    phases = phases_of(times)
    for phase in PHASES:
        window = UP_WINDOW if phase in UP_PHASES else DOWN_WINDOW
        assert means(phases[phase]) == pytest.approx((window, 0.6 * RISE, 0.6 * FALL), abs=TOLERANCE)


def test_record_starting_inside_a_pulse():
    # up0 is centred at 0, so its first edge in the record is a fall and its last a rise
    values = gate(UNIFORM, 0.0, UP_WINDOW)
    assert values[0] == SUPPLY
    pulses = read_pulses(UNIFORM, values, SUPPLY, "up0")
    assert [pulse.centre for pulse in pulses] == [pytest.approx(PERIOD, abs=TOLERANCE), pytest.approx(2 * PERIOD, abs=TOLERANCE)]
    assert means(pulses) == pytest.approx((UP_WINDOW, 0.6 * RISE, 0.6 * FALL), abs=TOLERANCE)


def test_record_starting_inside_a_rising_edge():
    # The first rise through half the supply has no 20% crossing before it, so only its edge is left out
    times = UNIFORM + PERIOD / 4 - UP_WINDOW / 2 - 0.1 * RISE
    pulses = read_pulses(times, gate(times, PERIOD / 4, UP_WINDOW), SUPPLY, "up90")
    assert len(pulses) == 3
    assert pulses[0].rise_time is None
    assert pulses[0].window == pytest.approx(UP_WINDOW, abs=TOLERANCE)
    assert means(pulses) == pytest.approx((UP_WINDOW, 0.6 * RISE, 0.6 * FALL), abs=TOLERANCE)


# Worst figures

@pytest.mark.parametrize("windows, phase", [
    ({"up90": 107 * PS, "up270": 112 * PS}, "up90"),
    ({"up90": 112 * PS, "up270": 107 * PS}, "up270"),
])
def test_worst_window_either_order(windows, phase):
    assert up_window_error(phases_of(windows=windows), UP_WINDOW) == (pytest.approx(3 * PS, abs=TOLERANCE), phase)


def test_worst_window_of_one_pulse():
    times = UNIFORM
    waveforms = planted(times)
    second = (times > PERIOD) & (times < 2 * PERIOD)
    waveforms["up180"] = numpy.where(second, gate(times, PERIOD / 2, UP_WINDOW + 4 * PS), waveforms["up180"])
    phases = read_phases(times, waveforms, SUPPLY)
    assert up_window_error(phases, UP_WINDOW) == (pytest.approx(4 * PS, abs=TOLERANCE), "up180")


@pytest.mark.parametrize("gap", [0.1 * PS, -0.1 * PS], ids=["gap", "overlap"])
def test_gap_either_side_of_zero(gap):
    found = down_gap(phases_of(shifts={"down90": gap - 5 * PS}))
    assert found == (pytest.approx(gap, abs=TOLERANCE), ("down0", "down90"))


@pytest.mark.parametrize("shifts, gap, pair", [
    ({"down90": -4 * PS, "down270": 3 * PS}, 1 * PS, ("down0", "down90")),
    ({"down90": -3 * PS, "down270": 4 * PS}, 1 * PS, ("down270", "down0")),
])
def test_smallest_gap_either_order(shifts, gap, pair):
    assert down_gap(phases_of(shifts=shifts)) == (pytest.approx(gap, abs=TOLERANCE), pair)


@pytest.mark.parametrize("shifts, skew, pair", [
    ({"up90": -5 * PS, "up180": -2 * PS}, 5 * PS, ("up0", "up90")),
    ({"up90": 2 * PS, "up180": 5 * PS}, 5 * PS, ("up180", "up270")),
    ({"up0": -4 * PS, "up90": -1 * PS}, 4 * PS, ("up270", "up0")),
])
def test_worst_skew_either_order(shifts, skew, pair):
    assert quadrature_skew(phases_of(shifts=shifts), UP_PHASES) == (pytest.approx(skew, abs=TOLERANCE), pair)


def test_down_skew():
    phases = phases_of(shifts={"down180": 3 * PS})
    assert quadrature_skew(phases, DOWN_PHASES) == (pytest.approx(3 * PS, abs=TOLERANCE), ("down90", "down180"))
    assert quadrature_skew(phases, UP_PHASES)[0] == pytest.approx(0.0, abs=TOLERANCE)


# Bad input

def floored(waveforms, phase, floor):
    waveforms[phase] = numpy.maximum(waveforms[phase], floor)
    return waveforms


def capped(waveforms, phase, cap):
    waveforms[phase] = numpy.minimum(waveforms[phase], cap)
    return waveforms


def removed(waveforms, phase):
    del waveforms[phase]
    return waveforms


def spoiled(waveforms, phase, index):
    waveforms[phase] = waveforms[phase].copy()
    waveforms[phase][index] = numpy.nan
    return waveforms


@pytest.mark.parametrize("change, message", [
    (lambda waveforms: floored(waveforms, "down90", 0.35), "down90 stays above 0.3 V between its fall at"),
    (lambda waveforms: capped(waveforms, "up270", 0.95), r"up270 pulse rising at .* never reaches 0.96 V, 80% of the supply"),
    (lambda waveforms: removed(waveforms, "up180"), "phase up180 is missing"),
    (lambda waveforms: spoiled(waveforms, "down0", 100), "down0 sample 100 is nan"),
    (lambda waveforms: dict(waveforms, down180=waveforms["down180"][:-1]), f"down180 has {len(UNIFORM) - 1} samples for {len(UNIFORM)} times"),
    (lambda waveforms: dict(waveforms, up45=waveforms["up0"]), "waveform 'up45' is not one of"),
])
def test_bad_waveform_fails(change, message):
    with pytest.raises(ValueError, match=message):
        read_phases(UNIFORM, change(planted()), SUPPLY)


def test_bad_times_fail():
    times = UNIFORM.copy()
    times[50] = times[49]
    with pytest.raises(ValueError, match="times of up0 are not strictly rising at sample 50"):
        read_phases(times, planted(), SUPPLY)
    times[50] = numpy.inf
    with pytest.raises(ValueError, match="up0 time 50 is inf"):
        read_phases(times, planted(), SUPPLY)


def test_supply_either_side_of_twice_the_gap_level():
    read_phases(UNIFORM, planted(), 0.61)
    with pytest.raises(ValueError, match="supply of 0.59 V for up0 does not put half the supply above the gap level of 0.3 V"):
        read_phases(UNIFORM, planted(), 0.59)


def test_too_short_a_record_fails():
    # Half a period holds whole pulses of up90 only, and up0 comes first
    times = UNIFORM[UNIFORM < PERIOD / 2]
    with pytest.raises(ValueError, match="up0 has no whole pulse"):
        read_phases(times, planted(times), SUPPLY)


def test_unfollowed_pair_fails():
    # From 0.16 T to 1.46 T, down90's only whole pulse is its last, at 1.25 T
    times = UNIFORM[UNIFORM < 1.3 * PERIOD] + 0.16 * PERIOD
    phases = phases_of(times)
    assert all(len(phases[phase]) == 1 for phase in PHASES)
    with pytest.raises(ValueError, match="no down180 pulse follows a down90 pulse"):
        down_gap(phases)


# Post script

# Currents drawn from each supply, in mA, and the divider's I and Q
CURRENTS = {"gates": 4.25, "drivers": 8.5, "divider": 1.5, "bias": 0.05}
DIVIDER_SKEW = 1.3 * PS


def write_table(folder, columns=None, garble=None, period=PERIOD, change=None):
    times = numpy.arange(0.0, 5 * PERIOD, 1 * PS)
    waveforms = planted(times, shifts={"down90": -4.9 * PS, "up180": 2 * PS}, period=period)
    if change:
        waveforms = change(waveforms)
    table = {"time": times, "v(vdd)": numpy.full(len(times), SUPPLY)}
    table.update({f"v({phase})": waveforms[phase] for phase in PHASES})

    # CML outputs 0.2 V either side of 1 V, Q a quarter period and DIVIDER_SKEW behind I
    for name, delay in (("i", 0.0), ("q", period / 4 + DIVIDER_SKEW)):
        swing = 0.2 * numpy.sin(2 * numpy.pi * (times - delay) / period)
        table[f"v(xdut.{name}_p)"] = 1.0 + swing
        table[f"v(xdut.{name}_n)"] = 1.0 - swing

    # Supply currents, square-wave in the divider so that only an average gives its figure
    for supply, milliamperes in CURRENTS.items():
        table[f"i(v{supply})"] = numpy.full(len(times), -milliamperes * 1e-3)
    table["i(vdivider)"] = table["i(vdivider)"] * (1 + 0.5 * numpy.sign(numpy.sin(2 * numpy.pi * times / (PERIOD / 2))))

    write_wrdata(folder / "phases.txt", table, columns or list(table), garble)


def post(folder, window_ps=110.0):
    return run_post("clock_path.py", folder, "--up-window-ps", str(window_ps))


def test_post_script_prints_figures(tmp_path):
    write_table(tmp_path)
    done = post(tmp_path, window_ps=108.5)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())

    slowest = 0.6 * max(RISE, FALL) / PS
    expected = {"up_window_error_ps": 1.5, "down_gap_ps": 0.1, "up_skew_ps": 2.0, "down_skew_ps": 4.9,
                "up_edge_ps": slowest, "down_edge_ps": slowest, "lo0_period_ps": PERIOD / PS,
                "divider_skew_ps": DIVIDER_SKEW / PS, "half_rate": 1}
    for phase in PHASES:
        window = UP_WINDOW if phase in UP_PHASES else DOWN_WINDOW
        expected.update({f"{phase}_window_ps": window / PS, f"{phase}_rise_ps": 0.6 * RISE / PS, f"{phase}_fall_ps": 0.6 * FALL / PS})

    # Hand sums of the planted currents
    expected.update({f"{supply}_ma": milliamperes for supply, milliamperes in CURRENTS.items()})
    expected["phases_ma"] = 4.25 + 8.5 + 0.05
    expected["total_ma"] = 4.25 + 8.5 + 1.5 + 0.05
    assert set(printed) == set(expected)
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(expected, abs=2e-3)


# The bench records five LO periods, so one cycle more in the record is a period of 5 / 6
@pytest.mark.parametrize("period, rate", [(1 / 2.21e9, "free-running"), (PERIOD * 5 / 6, "one cycle off")])
def test_post_script_prints_no_current_off_half_rate(tmp_path, period, rate):
    write_table(tmp_path, period=period)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert printed["half_rate"] == "0"
    assert not [name for name in printed if name.endswith("_ma")]
    assert "so no supply current is printed" in done.stderr


def test_post_script_without_phase_figures(tmp_path):
    write_table(tmp_path, change=lambda waveforms: capped(waveforms, "down180", 0.9))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert sorted(printed) == sorted(["divider_skew_ps", "lo0_period_ps", "half_rate"] + [f"{supply}_ma" for supply in CURRENTS]
                                     + ["phases_ma", "total_ma"])
    assert "no phase figures, down180 pulse rising at" in done.stderr


def test_post_script_with_still_lo0(tmp_path):
    write_table(tmp_path, change=lambda waveforms: dict(waveforms, down0=numpy.zeros(len(waveforms["down0"]))))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert printed["half_rate"] == "0"
    assert not [name for name in printed if name.endswith("_ma")]
    assert "LO0 does not run, so no supply current is printed" in done.stderr


@pytest.mark.parametrize("write, message", [
    (lambda folder: None, "phases.txt is missing"),
    (lambda folder: write_table(folder, columns=["time", "v(vdd)"] + [f"v({phase})" for phase in PHASES[:-1]]),
     r"no column v\(down270\)"),
    (lambda folder: write_table(folder, columns=["time", "v(vdd)"] + [f"v({phase})" for phase in PHASES]),
     r"no column v\(xdut.i_p\)"),
    (lambda folder: write_table(folder, garble=40), "line 41 does not parse"),
])
def test_post_script_fails_on_bad_table(tmp_path, write, message):
    write(tmp_path)
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(message, done.stderr), done.stderr
