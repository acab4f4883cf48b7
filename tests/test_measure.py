import math

import numpy
import pytest

from dryphase.measure import (
    AGREEMENT_DEG, CHANNEL, CODES, INPUT_PHASES, TONES, envelope_delay, fourier, gain_spread_db,
    image_rejection_db, model_disagreements, pair_delays, phase_error, phase_lags, separate,
    third_harmonic_rejection_db, transducer_gain_db, wanted_from_rotation, worst_image_rejection,
    worst_third_harmonic, zero_crossing,
)

SWEEP = [0.0, 1.0, 2.0, 3.0]


def test_rising_line():
    assert zero_crossing(SWEEP, [2 * (x - 1.3) for x in SWEEP]) == pytest.approx(1.3)


def test_falling_line():
    assert zero_crossing(SWEEP, [-0.5 * (x - 2.6) for x in SWEEP]) == pytest.approx(2.6)


def test_falling_inputs():
    inputs = list(reversed(SWEEP))
    assert zero_crossing(inputs, [x - 0.4 for x in inputs]) == pytest.approx(0.4)


def test_numpy_arrays():
    inputs = numpy.linspace(-20e-3, 20e-3, 401)
    assert zero_crossing(inputs, numpy.tanh((inputs - 2.04e-3) / 0.05)) == pytest.approx(2.04e-3, abs=1e-9)


# The root lies a third or two thirds into its interval, so swapped weights give the wrong answer
@pytest.mark.parametrize("values, root", [
    ([-10.0, -1.0, 0.5, 1.0], 1 + 2 / 3),
    ([-1.0, -0.5, 1.0, 10.0], 1 + 1 / 3),
    ([10.0, 1.0, -0.5, -1.0], 1 + 2 / 3),
    ([1.0, 0.5, -1.0, -10.0], 1 + 1 / 3),
])
def test_unequal_slopes_either_side(values, root):
    assert zero_crossing(SWEEP, values) == pytest.approx(root)


def test_zero_sample_gives_its_input():
    assert zero_crossing([0.0, 0.1, 0.3], [-1.0, 0.0, 5.0]) == 0.1
    assert zero_crossing([0.0, 0.1, 0.3], [-1.0, -2.0, 0.0]) == 0.3


def test_root_just_inside_last_interval():
    assert zero_crossing(SWEEP, [x - 2.999 for x in SWEEP]) == pytest.approx(2.999)


def test_root_just_past_end_fails():
    with pytest.raises(ValueError, match="outside the sweep"):
        zero_crossing(SWEEP, [x - 3.001 for x in SWEEP])


@pytest.mark.parametrize("inputs, values, message", [
    ([], [], "at least two points"),
    ([1.0], [-1.0], "at least two points"),
    ([0.0, 1.0, 2.0], [-1.0, 1.0], "3 inputs but 2 values"),
    ([0.0, 1.0], [-1.0, 1.0, 2.0], "2 inputs but 3 values"),
    ([0.0, 1.0, 2.0], [-1.0, math.nan, 1.0], "value 1 is nan"),
    ([0.0, 1.0, 2.0], [-1.0, 1.0, math.inf], "value 2 is inf"),
    ([0.0, math.nan, 2.0], [-1.0, 0.5, 1.0], "input 1 is nan"),
    ([0.0, 1.0, 1.0, 2.0], [-1.0, -0.5, 0.5, 1.0], "not strictly monotonic"),
    ([0.0, 2.0, 1.0, 3.0], [-1.0, -0.5, 0.5, 1.0], "not strictly monotonic"),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], "outside the sweep"),
    ([0.0, 1.0, 2.0], [-3.0, -2.0, -1.0], "outside the sweep"),
    ([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0], "2 crossings"),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, 0.0, 0.0, 1.0], "2 crossings"),
])
def test_bad_input_fails(inputs, values, message):
    with pytest.raises(ValueError, match=message):
        zero_crossing(inputs, values)


# Fourier components

def test_two_tones_on_an_offset():
    times = numpy.linspace(1e-6, 2e-6, 1001)
    values = (0.3 + 0.7 * numpy.cos(2 * math.pi * 3e6 * times + 0.4)
              + 0.2 * numpy.cos(2 * math.pi * 7e6 * times - 1.1))
    for frequency, amplitude, phase in ((3e6, 0.7, 0.4), (7e6, 0.2, -1.1)):
        component = fourier(times, values, frequency)
        assert abs(component) == pytest.approx(amplitude, abs=1e-9)
        assert numpy.angle(component) == pytest.approx(phase, abs=1e-9)


UNEVEN = numpy.linspace(0.0, 1e-6, 101)
UNEVEN[40] += 1e-3 * (UNEVEN[1] - UNEVEN[0])


@pytest.mark.parametrize("times, values, frequency, message", [
    (numpy.linspace(0.0, 1e-6, 101), numpy.zeros(101), 3.5e6, "not a whole number"),
    (UNEVEN, numpy.zeros(101), 3e6, "not uniformly spaced"),
    (numpy.linspace(1e-6, 0.0, 101), numpy.zeros(101), 3e6, "do not rise"),
    (numpy.linspace(0.0, 1e-6, 7), numpy.zeros(7), 1e6, "at least 8 samples"),
    (numpy.linspace(0.0, 1e-6, 101), [0.0] * 50 + [math.nan] * 51, 3e6, "value 50 is nan"),
    (numpy.linspace(0.0, 1e-6, 101), numpy.zeros(100), 3e6, "101 times but 100 values"),
    (numpy.linspace(0.0, 1e-6, 9), numpy.zeros(9), 4e6, "half the sample rate"),
    (numpy.linspace(0.0, 1e-6, 101), numpy.zeros(101), 0.0, "not positive"),
])
def test_bad_window_fails(times, values, frequency, message):
    with pytest.raises(ValueError, match=message):
        fourier(times, values, frequency)


# Wanted, image and feedthrough

PLANTED = (0.8 - 0.3j, 0.05 + 0.02j, -0.01 + 0.04j)


def planted_runs(wanted, image, feedthrough):
    inputs = {phase: complex(math.cos(math.radians(phase)), math.sin(math.radians(phase))) for phase in INPUT_PHASES}
    return {phase: wanted * x + image * x.conjugate() + feedthrough for phase, x in inputs.items()}


def test_separate_recovers_planted_parts():
    for found, planted in zip(separate(planted_runs(*PLANTED)), PLANTED):
        assert found == pytest.approx(planted, abs=1e-15)


@pytest.mark.parametrize("runs, message", [
    ({0: 1.0, 90: 1j}, "phase 180 is missing"),
    ({0: 1.0, 90: 1j, 180: -1.0, 270: -1j}, "phase 270 is not one of"),
    ({0: 1.0, 90: complex(math.nan, 0.0), 180: -1.0}, "phase 90 is .*not a finite number"),
])
def test_bad_runs_fail(runs, message):
    with pytest.raises(ValueError, match=message):
        separate(runs)


# Third harmonic, image and gain

def test_balanced_staircase_third_harmonic():
    wanted = 0.6 * numpy.exp(0.3j)
    assert third_harmonic_rejection_db(wanted, 0.0, abs(wanted) / 3 * numpy.exp(1.2j)) == pytest.approx(9.5424, abs=1e-4)


@pytest.mark.parametrize("worst", [0, 2])
def test_worst_third_harmonic_either_end(worst):
    codes = {code: (1.0, 0.0, 0.1) for code in range(3)}
    codes[worst] = (1.0, 0.05, 0.15)
    assert worst_third_harmonic(codes) == (worst, pytest.approx(20 * math.log10(5)))


def test_image_rejection():
    assert image_rejection_db(2j, 0.02) == pytest.approx(40.0)
    assert image_rejection_db(1.0, 0.0) == math.inf
    with pytest.raises(ValueError, match="both the wanted response and the image are zero"):
        image_rejection_db(0.0, 0.0)


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_image_either_end(worst):
    codes = {code: (1.0, 0.001) for code in CODES}
    codes[worst] = (1.0, 0.01)
    assert worst_image_rejection(codes) == (worst, pytest.approx(40.0))


def test_gain_by_hand():
    assert transducer_gain_db(50.0) == pytest.approx(-10.0)
    assert transducer_gain_db(50j * numpy.exp(0.4j)) == pytest.approx(-10.0)


@pytest.mark.parametrize("gains", [{0: -10.0, 1: -11.5, 2: -12.0}, {0: -12.0, 1: -11.5, 2: -10.0}])
def test_gain_spread_either_order(gains):
    assert gain_spread_db(gains) == pytest.approx(2.0)


# Phase steps

def stepping(offset, step=45.0, codes=CODES):
    return {code: (offset + step * code) % 360 for code in codes}


def test_lags_of_steps():
    wanted = {code: numpy.exp(-1j * math.radians(45.0 * code)) for code in CODES}
    assert phase_lags(wanted) == {code: pytest.approx(45.0 * code) for code in CODES}


def test_tiny_lead_wraps_to_zero():
    assert phase_lags({0: complex(1.0, 1e-18)}) == {0: 0.0}


@pytest.mark.parametrize("lags, offset", [
    (stepping(10.0), 10.0),
    ({code: 370.0 + 45.0 * code for code in CODES}, 10.0),
    (stepping(350.0), 350.0),
])
def test_exact_steps_have_no_error(lags, offset):
    error, found, _ = phase_error(lags)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert found == pytest.approx(offset)


def test_planted_error_found():
    lags = stepping(10.0)
    lags[5] += 12.0
    shift = math.degrees(math.atan2(math.sin(math.radians(12.0)), 7 + math.cos(math.radians(12.0))))
    assert phase_error(lags) == (pytest.approx(12.0 - shift), pytest.approx(10.0 + shift), 5)


@pytest.mark.parametrize("larger, smaller", [(1, 6), (6, 1)])
def test_worst_code_either_order(larger, smaller):
    lags = stepping(10.0)
    lags[larger] += 12.0
    lags[smaller] -= 6.0
    assert phase_error(lags)[2] == larger


@pytest.mark.parametrize("lags, message", [
    ({code: 45.0 * code for code in range(7)}, "code 7 is missing"),
    ({code: 45.0 * code for code in range(9)}, "code 8 in the lags is not one of"),
])
def test_bad_lags_fail(lags, message):
    with pytest.raises(ValueError, match=message):
        phase_error(lags)


# Agreement with the model

def planted_pair(error):
    measured = stepping(35.0)
    measured[2] += error
    measured[6] -= error
    return measured


@pytest.mark.parametrize("error, count", [(AGREEMENT_DEG - 0.1, 0), (AGREEMENT_DEG + 0.1, 2)])
def test_codes_either_side_of_agreement(error, count):
    assert model_disagreements(planted_pair(error), stepping(5.0)) == count


# A lone code's own deviation moves its set's offset by an eighth of it, which the definition keeps
@pytest.mark.xfail(strict=True, reason="the circular mean takes up about 1/8 of a lone code's deviation, "
                                       "so 22.6 degrees reads 19.8 and a lone code needs about 25.7 to count")
def test_lone_code_past_agreement():
    measured = stepping(35.0)
    measured[3] += AGREEMENT_DEG + 0.1
    assert model_disagreements(measured, stepping(5.0)) == 1


def test_step_of_other_sign_counts_every_code():
    measured = stepping(100.0, -5.0, range(3))
    assert model_disagreements(measured, stepping(40.0, 5.0, range(3))) == 4
    assert model_disagreements(measured, stepping(40.0, -5.0, range(3))) == 0


def test_eight_codes_stepping_back():
    assert model_disagreements(stepping(0.0, -45.0), stepping(0.0)) == 9


def test_bad_comparisons_fail():
    with pytest.raises(ValueError, match=r"differ in codes \[3\]"):
        model_disagreements(stepping(0.0, codes=range(4)), stepping(0.0, codes=range(3)))
    with pytest.raises(ValueError, match="at least two codes"):
        model_disagreements({0: 0.0}, {0: 0.0})
    with pytest.raises(ValueError, match="no two adjacent codes"):
        model_disagreements({0: 0.0, 2: 90.0}, {0: 0.0, 2: 90.0})


# Delay

def wanted_of(lag):
    return {offset: numpy.exp(-1j * lag(offset)) for offset in TONES}


def test_linear_phase():
    delay = 2.5e-9
    wanted = wanted_of(lambda offset: 2 * math.pi * delay * (2.45e9 + offset))
    assert pair_delays(wanted) == [(centre, pytest.approx(delay, rel=1e-9)) for centre in (-10e6, 0.0, 10e6)]
    envelope, flatness = envelope_delay(wanted)
    assert envelope == pytest.approx(delay, rel=1e-9)
    assert flatness == pytest.approx(0.0, abs=1e-9)


def test_parabola_off_the_carrier():
    floor, vertex = 2.5e-9, 5e6
    curvature = 0.1e-9 / (CHANNEL[0] - vertex) ** 2

    # lag is 2 pi times the integral of floor + curvature (f - vertex)^2
    wanted = wanted_of(lambda offset: 2 * math.pi * (floor * offset + curvature * (offset - vertex) ** 3 / 3))
    low, high = CHANNEL
    mean = floor + curvature * ((high - vertex) ** 3 - (low - vertex) ** 3) / (3 * (high - low))
    flatness = curvature * max((low - vertex) ** 2, (high - vertex) ** 2) / mean
    assert envelope_delay(wanted) == (pytest.approx(mean, rel=1e-9), pytest.approx(flatness, rel=1e-9))


def test_rotation_recovers_wanted():
    wanted = {offset: (1.0 + offset / 1e8) * numpy.exp(-0.3j * offset / 5e6) for offset in TONES}
    image = {offset: 0.1j * numpy.exp(0.2j * offset / 5e6) for offset in TONES}
    for offset in TONES:
        first = wanted[offset] + image[offset]
        second = 1j * wanted[offset] - 1j * image[offset]
        assert wanted_from_rotation(first, second) == pytest.approx(wanted[offset], abs=1e-15)


# A third-order product of the tones lands on the grid and turns with the wanted, for example 2 (+5) - (-5) = +15 MHz
@pytest.mark.xfail(strict=True, reason="the rotation cancels the image but not third-order products of the tones, "
                                       "which land on the 10 MHz grid and turn by +90 like the wanted")
def test_rotation_rejects_intermodulation():
    wanted, product = 1.0 + 0.0j, 0.01 + 0.0j
    first = wanted + product
    second = 1j * wanted + 1j ** 2 * (1j).conjugate() * product
    assert wanted_from_rotation(first, second) == pytest.approx(wanted, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda wanted: wanted.pop(5e6), "5e[+]06 Hz is missing"),
    (lambda wanted: wanted.update({25e6: 1.0}), "not one of"),
    (lambda wanted: wanted.update({-5e6: complex(math.inf, 0.0)}), "-5e[+]06 Hz is .*not a finite number"),
])
def test_bad_tones_fail(change, message):
    wanted = wanted_of(lambda offset: 2 * math.pi * 2.5e-9 * offset)
    change(wanted)
    with pytest.raises(ValueError, match=message):
        envelope_delay(wanted)


def test_lead_is_not_a_delay():
    with pytest.raises(ValueError, match="not positive"):
        envelope_delay(wanted_of(lambda offset: -2 * math.pi * 2.5e-9 * offset))
