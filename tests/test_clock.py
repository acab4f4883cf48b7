import dataclasses
import importlib.util
import re

import numpy
import pytest

from dryphase.clock import (
    DOWN_PHASES, PERIOD, PHASES, UP_PHASES, down_gap, duty, duty_error, gate_swing, means, quadrature_skew, read_phases,
    read_pulses, up_window_error, up_window_range,
)
from simulation import ROOT, run_post, write_wrdata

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


# Window range and gate swing

@pytest.mark.parametrize("windows", [
    {"up0": 104 * PS, "up270": 113 * PS},
    {"up0": 113 * PS, "up270": 104 * PS},
    {"up90": 104 * PS, "up180": 113 * PS},
    {"up90": 113 * PS, "up180": 104 * PS},
])
def test_window_range_either_order(windows):
    found = up_window_range(phases_of(windows=windows))
    assert found == (pytest.approx(104 * PS, abs=TOLERANCE), pytest.approx(113 * PS, abs=TOLERANCE))


def test_window_range_leaves_out_down_phases():
    # The planted down windows are near 84 ps, shorter than any up window
    assert up_window_range(phases_of()) == (pytest.approx(UP_WINDOW, abs=TOLERANCE), pytest.approx(UP_WINDOW, abs=TOLERANCE))


def test_window_range_of_one_pulse():
    times = UNIFORM
    waveforms = planted(times)
    second = (times > PERIOD) & (times < 2 * PERIOD)
    waveforms["up180"] = numpy.where(second, gate(times, PERIOD / 2, UP_WINDOW + 4 * PS), waveforms["up180"])
    found = up_window_range(read_phases(times, waveforms, SUPPLY))
    assert found == (pytest.approx(UP_WINDOW, abs=TOLERANCE), pytest.approx(UP_WINDOW + 4 * PS, abs=TOLERANCE))


def test_window_range_without_a_phase_fails():
    phases = phases_of()
    del phases["up90"]
    with pytest.raises(ValueError, match="phase up90 is missing"):
        up_window_range(phases)


def capped_phases(caps):
    waveforms = planted()
    for phase, cap in caps.items():
        capped(waveforms, phase, cap)
    return read_phases(UNIFORM, waveforms, SUPPLY)


def test_full_swing():
    assert gate_swing(phases_of(), SUPPLY)[0] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("caps, phase", [
    ({"up90": 1.0, "down270": 1.1}, "up90"),
    ({"up90": 1.1, "down270": 1.0}, "down270"),
    ({"up0": 1.1, "down0": 1.0}, "down0"),
    ({"up0": 1.0, "down0": 1.1}, "up0"),
])
def test_lowest_top_either_order(caps, phase):
    assert gate_swing(capped_phases(caps), SUPPLY) == (pytest.approx(1.0 / SUPPLY, abs=1e-12), phase)


# The top is the highest sample of a pulse, so a capped pulse reads its cap exactly
@pytest.mark.parametrize("fraction", [0.899, 0.901], ids=["below", "above"])
def test_top_either_side_of_ninety_percent(fraction):
    found = gate_swing(capped_phases({"down90": fraction * SUPPLY}), SUPPLY)
    assert found == (pytest.approx(fraction, abs=1e-12), "down90")


@pytest.mark.parametrize("supply", [0.0, -1.2, numpy.nan, numpy.inf])
def test_swing_of_a_bad_supply_fails(supply):
    with pytest.raises(ValueError, match="is not a positive number"):
        gate_swing(phases_of(), supply)


def test_swing_of_a_pulse_without_top_fails():
    phases = phases_of()
    phases["up270"] = tuple(dataclasses.replace(pulse, peak=None) for pulse in phases["up270"])
    with pytest.raises(ValueError, match="up270 pulse has no top"):
        gate_swing(phases, SUPPLY)


# Duty

def square(times, share, angle=0.0, period=PERIOD):
    """A converter output rising through half the supply at angle degrees and high for share of the period."""
    window = share * period
    return gate(times, angle / 360 * period + window / 2, window, period=period)


# The converter's rows allow 49 to 51%, so 48.9 and 51.1% lie just past them
@pytest.mark.parametrize("share", [0.489, 0.49, 0.5, 0.51, 0.511])
@pytest.mark.parametrize("times", [UNIFORM, UNEVEN], ids=["uniform", "uneven"])
def test_planted_duty(times, share):
    # The record starts inside a high part, which is left out
    assert duty(times, square(times, share, angle=-30), SUPPLY, "i") == pytest.approx(share, abs=1e-6)


def corners(times, points, period):
    """A wave through (time, fraction of supply) corners, repeating every period."""
    instants, levels = zip(*points)
    return SUPPLY * numpy.interp(times % period, instants, levels)


def test_duty_by_hand():
    times = numpy.arange(0.0, 1200 * PS, 0.7 * PS) + 0.3 * PS

    # Edges of 30 ps both ways cross 0.6 V halfway, at 15 and 215 ps, so the wave is high for 200 of 400 ps
    even = corners(times, [(0, 0), (30 * PS, 1), (200 * PS, 1), (230 * PS, 0), (400 * PS, 0)], 400 * PS)
    assert duty(times, even, SUPPLY, "i") == pytest.approx(0.5, abs=1e-12)

    # A 20 ps rise crosses 0.6 V at 10 ps and a 60 ps fall from 150 ps crosses it at 180 ps. The wave is
    # above half the supply for 170 of every 400 ps, a duty of 0.425.
    uneven = corners(times, [(0, 0), (20 * PS, 1), (150 * PS, 1), (210 * PS, 0), (400 * PS, 0)], 400 * PS)
    assert duty(times, uneven, SUPPLY, "i") == pytest.approx(0.425, abs=1e-12)


@pytest.mark.parametrize("values, rises", [
    (numpy.full(len(UNIFORM), SUPPLY), 0),
    (numpy.zeros(len(UNIFORM)), 0),
    (gate(UNIFORM, PERIOD, PERIOD / 2, period=10 * PERIOD), 1),
    (SUPPLY * numpy.clip((UNIFORM - PERIOD) / RISE + 0.5, 0.0, 1.0), 1),
], ids=["high", "low", "one pulse", "one step"])
def test_duty_without_a_whole_period_fails(values, rises):
    with pytest.raises(ValueError, match=f"q rises through 0.6 V {rises} times, where a period needs two"):
        duty(UNIFORM, values, SUPPLY, "q")


def duty_inputs(times=UNIFORM, values=None, supply=SUPPLY):
    return times, square(UNIFORM, 0.5) if values is None else values, supply


def with_nan(numbers, index):
    numbers = numbers.copy()
    numbers[index] = numpy.nan
    return numbers


def with_repeat(numbers, index):
    numbers = numbers.copy()
    numbers[index] = numbers[index - 1]
    return numbers


@pytest.mark.parametrize("inputs, message", [
    (duty_inputs(values=with_nan(square(UNIFORM, 0.5), 100)), "ib sample 100 is nan"),
    (duty_inputs(times=with_nan(UNIFORM, 100)), "ib time 100 is nan"),
    (duty_inputs(times=with_repeat(UNIFORM, 50)), "times of ib are not strictly rising at sample 50"),
    (duty_inputs(values=square(UNIFORM, 0.5)[:-1]), f"ib has {len(UNIFORM) - 1} samples for {len(UNIFORM)} times"),
    (duty_inputs(supply=numpy.nan), "supply of nan V for ib"),
    (duty_inputs(supply=0.5), "supply of 0.5 V for ib"),
], ids=["nan sample", "nan time", "repeated time", "short", "nan supply", "low supply"])
def test_duty_of_garbled_input_fails(inputs, message):
    with pytest.raises(ValueError, match=message):
        duty(*inputs, "ib")


@pytest.mark.parametrize("shares, name", [
    ({"i": 0.49, "q": 0.5, "ib": 0.5, "qb": 0.512}, "qb"),
    ({"i": 0.512, "q": 0.5, "ib": 0.5, "qb": 0.49}, "i"),
    ({"i": 0.5, "q": 0.488, "ib": 0.51, "qb": 0.5}, "q"),
    ({"i": 0.5, "q": 0.51, "ib": 0.488, "qb": 0.5}, "ib"),
])
def test_worst_duty_either_order(shares, name):
    waves = {output: square(UNIFORM, share, 90 * quarter) for quarter, (output, share) in enumerate(shares.items())}
    assert duty_error(UNIFORM, waves, SUPPLY) == (pytest.approx(0.012, abs=1e-9), name)


def test_worst_duty_of_nothing_fails():
    with pytest.raises(ValueError, match="no converter output to read a duty from"):
        duty_error(UNIFORM, {}, SUPPLY)


def test_worst_duty_with_a_still_output_fails():
    waves = {"i": square(UNIFORM, 0.5), "q": numpy.zeros(len(UNIFORM))}
    with pytest.raises(ValueError, match="q rises through 0.6 V 0 times"):
        duty_error(UNIFORM, waves, SUPPLY)


# Post script

# Currents drawn from each supply, in mA, and the divider's I and Q
CURRENTS = {"gates": 4.25, "drivers": 8.5, "divider": 1.5, "bias": 0.05}
DIVIDER_SKEW = 1.3 * PS

# buffered converter outputs, a quarter period apart
CONVERTED = ("i", "q", "ib", "qb")


def write_table(folder, columns=None, garble=None, period=PERIOD, change=None, windows=None, shares=None):
    """A planted phases.txt. shares maps a converter output to its duty, or to None where it never switches."""
    times = numpy.arange(0.0, 5 * PERIOD, 1 * PS)
    waveforms = planted(times, shifts={"down90": -4.9 * PS, "up180": 2 * PS}, windows=windows, period=period)
    if change:
        waveforms = change(waveforms)
    table = {"time": times, "v(vdd)": numpy.full(len(times), SUPPLY)}
    table.update({f"v({phase})": waveforms[phase] for phase in PHASES})

    # CML outputs 0.2 V either side of 1 V, Q a quarter period and DIVIDER_SKEW behind I
    for name, delay in (("i", 0.0), ("q", period / 4 + DIVIDER_SKEW)):
        swing = 0.2 * numpy.sin(2 * numpy.pi * (times - delay) / period)
        table[f"v(xdut.{name}_p)"] = 1.0 + swing
        table[f"v(xdut.{name}_n)"] = 1.0 - swing

    # Converter outputs
    shares = {**dict.fromkeys(CONVERTED, 0.5), **(shares or {})}
    for quarter, name in enumerate(CONVERTED):
        still = shares[name] is None
        table[f"v(xdut.xphases.{name})"] = numpy.zeros(len(times)) if still else square(times, shares[name], 90 * quarter, period)

    # Supply currents, square-wave in the divider so that only an average gives its figure
    for supply, milliamperes in CURRENTS.items():
        table[f"i(v{supply})"] = numpy.full(len(times), -milliamperes * 1e-3)
    table["i(vdivider)"] = table["i(vdivider)"] * (1 + 0.5 * numpy.sign(numpy.sin(2 * numpy.pi * times / (PERIOD / 2))))

    write_wrdata(folder / "phases.txt", table, columns or list(table), garble)


def post(folder, window_ps=110.0):
    return run_post("clock_path.py", folder, "--up-window-ps", str(window_ps))


def printed(done):
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines())


PHASE_FIGURES = ["up_window_error_ps", "down_gap_ps", "up_skew_ps", "down_skew_ps", "up_edge_ps", "down_edge_ps",
                 "up_window_min_ps", "up_window_max_ps", "gate_swing_pct"]
PHASE_FIGURES += [f"{phase}_{figure}_ps" for phase in PHASES for figure in ("window", "rise", "fall")]
DUTY_FIGURES = [f"duty_{name}_pct" for name in CONVERTED] + ["duty_error_pct"]
DIVIDER_FIGURES = ["divider_skew_ps", "lo0_period_ps", "half_rate", "phases_ma", "total_ma"] + [f"{supply}_ma" for supply in CURRENTS]


def test_post_script_prints_figures(tmp_path):
    write_table(tmp_path)
    found = printed(post(tmp_path, window_ps=108.5))

    slowest = 0.6 * max(RISE, FALL) / PS
    expected = {"up_window_error_ps": 1.5, "down_gap_ps": 0.1, "up_skew_ps": 2.0, "down_skew_ps": 4.9,
                "up_edge_ps": slowest, "down_edge_ps": slowest, "lo0_period_ps": PERIOD / PS,
                "divider_skew_ps": DIVIDER_SKEW / PS, "half_rate": 1}
    for phase in PHASES:
        window = UP_WINDOW if phase in UP_PHASES else DOWN_WINDOW
        expected.update({f"{phase}_window_ps": window / PS, f"{phase}_rise_ps": 0.6 * RISE / PS, f"{phase}_fall_ps": 0.6 * FALL / PS})
    expected.update({"up_window_min_ps": UP_WINDOW / PS, "up_window_max_ps": UP_WINDOW / PS, "gate_swing_pct": 100.0})
    expected.update({figure: 50.0 for figure in DUTY_FIGURES[:-1]})
    expected["duty_error_pct"] = 0.0

    # Hand sums of the planted currents
    expected.update({f"{supply}_ma": milliamperes for supply, milliamperes in CURRENTS.items()})
    expected["phases_ma"] = 4.25 + 8.5 + 0.05
    expected["total_ma"] = 4.25 + 8.5 + 1.5 + 0.05
    assert set(found) == set(PHASE_FIGURES + DUTY_FIGURES + DIVIDER_FIGURES) == set(expected)
    assert {name: float(value) for name, value in found.items()} == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("windows, low", [
    ({"up0": 106.5 * PS, "up270": 113.25 * PS}, "up90"),
    ({"up0": 113.25 * PS, "up270": 106.5 * PS}, "down180"),
])
def test_post_script_prints_window_range_and_lowest_top(tmp_path, windows, low):
    write_table(tmp_path, windows=windows, change=lambda waveforms: capped(waveforms, low, 1.05))
    found = printed(post(tmp_path))
    assert float(found["up_window_min_ps"]) == pytest.approx(106.5, abs=2e-3)
    assert float(found["up_window_max_ps"]) == pytest.approx(113.25, abs=2e-3)
    assert float(found["gate_swing_pct"]) == pytest.approx(87.5, abs=2e-3)


@pytest.mark.parametrize("shares", [
    {"ib": 0.515, "q": 0.49},
    {"ib": 0.49, "q": 0.515},
    {"i": 0.488, "qb": 0.515},
    {"i": 0.515, "qb": 0.488},
])
def test_post_script_prints_duty(tmp_path, shares):
    write_table(tmp_path, shares=shares)
    found = printed(post(tmp_path))
    expected = {f"duty_{name}_pct": 100 * shares.get(name, 0.5) for name in CONVERTED}
    expected["duty_error_pct"] = 1.5
    assert {name: float(found[name]) for name in DUTY_FIGURES} == pytest.approx(expected, abs=2e-3)


# The bench records five LO periods, so one cycle more in the record is a period of 5 / 6
@pytest.mark.parametrize("period, rate", [(1 / 2.21e9, "free-running"), (PERIOD * 5 / 6, "one cycle off")])
def test_post_script_prints_no_current_off_half_rate(tmp_path, period, rate):
    write_table(tmp_path, period=period)
    done = post(tmp_path)
    found = printed(done)
    assert found["half_rate"] == "0"
    assert not [name for name in found if name.endswith("_ma")]
    assert "so no supply current is printed" in done.stderr


def test_post_script_without_phase_figures(tmp_path):
    write_table(tmp_path, change=lambda waveforms: capped(waveforms, "down180", 0.9))
    done = post(tmp_path)
    assert sorted(printed(done)) == sorted(DUTY_FIGURES + DIVIDER_FIGURES)
    assert "no phase figures, down180 pulse rising at" in done.stderr


@pytest.mark.parametrize("name", ["q", "qb"])
def test_post_script_without_duty_figures(tmp_path, name):
    write_table(tmp_path, shares={name: None})
    done = post(tmp_path)
    assert sorted(printed(done)) == sorted(PHASE_FIGURES + DIVIDER_FIGURES)
    assert f"no duty figures, {name} rises through 0.6 V 0 times" in done.stderr


def test_post_script_without_phase_or_duty_figures(tmp_path):
    write_table(tmp_path, change=lambda waveforms: capped(waveforms, "down180", 0.9), shares={"i": None})
    done = post(tmp_path)
    assert sorted(printed(done)) == sorted(DIVIDER_FIGURES)


def test_post_script_with_still_lo0(tmp_path):
    write_table(tmp_path, change=lambda waveforms: dict(waveforms, down0=numpy.zeros(len(waveforms["down0"]))))
    done = post(tmp_path)
    found = printed(done)
    assert found["half_rate"] == "0"
    assert not [name for name in found if name.endswith("_ma")]
    assert "LO0 does not run, so no supply current is printed" in done.stderr


@pytest.mark.parametrize("write, message", [
    (lambda folder: None, "phases.txt is missing"),
    (lambda folder: write_table(folder, columns=["time", "v(vdd)"] + [f"v({phase})" for phase in PHASES[:-1]]),
     r"no column v\(down270\)"),
    (lambda folder: write_table(folder, columns=["time", "v(vdd)"] + [f"v({phase})" for phase in PHASES]),
     r"no column v\(xdut.i_p\)"),
    (lambda folder: write_table(folder, columns=["time", "v(vdd)"] + [f"v({phase})" for phase in PHASES]
                                + [f"v(xdut.{output})" for output in ("i_p", "i_n", "q_p", "q_n")]),
     r"no column v\(xdut.xphases.i\)"),
    (lambda folder: write_table(folder, garble=40), "line 41 does not parse"),
])
def test_post_script_fails_on_bad_table(tmp_path, write, message):
    write(tmp_path)
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(message, done.stderr), done.stderr


def test_deck_records_every_column_of_the_post_script():
    # linearize drops what it does not name, so a column must be in both lines
    spec = importlib.util.spec_from_file_location("clock_path_post", ROOT / "benches" / "clock_path.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    deck = (ROOT / "benches" / "clock_path.sp").read_text()
    for command in ("linearize", "wrdata phases.txt"):
        recorded = re.search(rf"(?m)^{command} (.*)$", deck).group(1).split()
        assert [column for column in script.COLUMNS[1:] if column not in recorded] == [], command
