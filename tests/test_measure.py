import math

import numpy
import pytest

from dryphase.measure import zero_crossing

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
