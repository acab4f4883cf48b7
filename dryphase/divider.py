"""Lock and quadrature of the divide-by-2, read from sampled waveforms of its outputs and of LO0."""

import dataclasses
import math

import numpy

from dryphase.clock import crossings

# Largest departure of any one LO0 period from twice the clock period, as a fraction of it
INTERVAL_TOLERANCE = 0.02

# Largest departure of the mean LO0 period from twice the clock period, as a fraction of it
MEAN_TOLERANCE = 0.005


@dataclasses.dataclass(frozen=True)
class HalfRate:
    """The whole LO0 periods in a record, their mean and the expected period in seconds, and the verdict."""

    periods: int
    mean_period: float
    expected_period: float
    locked: bool


def _positive(value, name, unit):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} of {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} of {value} {unit} is not a finite positive number")
    return value


def _waveforms(times, signals):
    """times and each of a mapping of named signals as float arrays, after checking them."""
    times = numpy.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError("times must be a flat sequence")
    arrays = {name: numpy.asarray(values, dtype=float) for name, values in signals.items()}

    # shape
    for name, values in arrays.items():
        if values.ndim != 1:
            raise ValueError(f"samples of {name} must be a flat sequence")
        if len(values) != len(times):
            raise ValueError(f"{name} has {len(values)} samples for {len(times)} times")
    if len(times) < 2:
        count = len(times)
        raise ValueError(f"the record has {count} sample{'' if count == 1 else 's'}, "
                         "where a crossing needs at least two")

    # numbers
    labelled = [("time", times)] + [(f"{name} sample", values) for name, values in arrays.items()]
    for name, numbers in labelled:
        bad = numpy.flatnonzero(~numpy.isfinite(numbers))
        if len(bad):
            raise ValueError(f"{name} {bad[0]} is {numbers[bad[0]]}, not a finite number")
    falling = numpy.flatnonzero(numpy.diff(times) <= 0)
    if len(falling):
        raise ValueError(f"times are not strictly rising at sample {falling[0] + 1}")
    return times, tuple(arrays.values())


def half_rate(times, values, supply, clock_period):
    """Whether LO0 runs at half the clock, from its rises through half the supply, as a HalfRate."""
    times, (values,) = _waveforms(times, {"LO0": values})
    supply = _positive(supply, "supply", "V")
    clock_period = _positive(clock_period, "clock period", "s")

    # rises
    rises, _ = crossings(times, values, supply / 2)
    if len(rises) < 2:
        count = len(rises)
        raise ValueError(f"LO0 has {count} rise{'' if count == 1 else 's'} through {supply / 2:g} V in the record, "
                         "where a period needs two")

    # periods
    intervals = numpy.diff(rises)
    periods = len(intervals)
    mean_period = float(rises[-1] - rises[0]) / periods
    expected_period = 2 * clock_period

    # verdict
    worst = float(numpy.max(numpy.abs(intervals / expected_period - 1)))
    locked = (periods >= 2 and worst <= INTERVAL_TOLERANCE
              and abs(mean_period / expected_period - 1) <= MEAN_TOLERANCE)
    return HalfRate(periods, mean_period, expected_period, locked)


def quadrature_skew(times, i_p, i_n, q_p, q_n, period):
    """(skew, count) of the signed departure from period / 4 of largest magnitude, in seconds, over count pairs.

    Each zero crossing of I = i_p - i_n pairs with the first crossing of Q = q_p - q_n in the same direction
    after it. An I crossing with no such Q crossing in the record is left out.
    """
    times, (i_p, i_n, q_p, q_n) = _waveforms(times, {"i_p": i_p, "i_n": i_n, "q_p": q_p, "q_n": q_n})
    period = _positive(period, "period", "s")

    # pairs in each direction
    skews = []
    for i_crossings, q_crossings in zip(crossings(times, i_p - i_n, 0.0), crossings(times, q_p - q_n, 0.0)):
        # A Q crossing at the very instant of the I crossing pairs with it, as a delay of zero
        following = numpy.searchsorted(q_crossings, i_crossings, side="left")
        paired = following < len(q_crossings)
        skews.extend(q_crossings[following[paired]] - i_crossings[paired] - period / 4)
    if not skews:
        raise ValueError("no Q crossing follows an I crossing in the same direction in the record")

    # worst
    worst = max(skews, key=abs)
    return float(worst), len(skews)
