import numpy
import pytest

from dryphase.divider import half_rate, quadrature_skew

SUPPLY = 1.2
PS = 1e-12
CLOCK_PERIOD = 1 / 4.9e9
PERIOD = 2 * CLOCK_PERIOD
TOLERANCE = 1e-16

# LO0 is a 25% pulse with linear edges. Both samples around a 50% point lie on one ramp, so its crossing is exact
RAMP = 20 * PS
WIDTH = PERIOD / 4

# Nine rises make eight whole periods
RISES = PERIOD / 4 + PERIOD * numpy.arange(9)


def uniform(span):
    return numpy.arange(0.0, span, 0.1 * PS)


def uneven(span):
    times = numpy.cumsum(numpy.random.default_rng(7).uniform(0.02, 0.3, round(span / (0.16 * PS))))
    return times * span / times[-1]


def lo0(times, rises):
    """Gate pulses of WIDTH between 50% points, rising at each of rises."""
    corners = numpy.concatenate([(rise - RAMP / 2, rise + RAMP / 2, rise + WIDTH - RAMP / 2, rise + WIDTH + RAMP / 2)
                                 for rise in rises])
    return numpy.interp(times, corners, numpy.tile([0.0, SUPPLY, SUPPLY, 0.0], len(rises)))


LO0_TIMES = uniform(9 * PERIOD)
SKEW_TIMES = uniform(2.9 * PERIOD)


def rate_of(rises, times=LO0_TIMES):
    return half_rate(times, lo0(times, rises), SUPPLY, CLOCK_PERIOD)


def differential(signal):
    return 0.9 + 0.15 * signal, 0.9 - 0.15 * signal


def quadrature(times, delay=0.0, changes=None):
    """(i_p, i_n, q_p, q_n) of sines, Q lagging by PERIOD / 4 + delay and its crossing k by changes[k] more."""
    # Every half period starts at a peak of Q, so a step in its delay there moves one crossing only
    shifts = numpy.full(len(times), delay)
    for crossing, change in (changes or {}).items():
        shifts[numpy.floor(times / (PERIOD / 2)) == crossing] += change
    i = numpy.sin(2 * numpy.pi * times / PERIOD)
    q = numpy.sin(2 * numpy.pi * (times - PERIOD / 4 - shifts) / PERIOD)
    return differential(i) + differential(q)


# Half rate

@pytest.mark.parametrize("times", [LO0_TIMES, uneven(9 * PERIOD)], ids=["uniform", "uneven"])
def test_half_rate_locks(times):
    found = rate_of(RISES, times)
    assert found.locked
    assert found.periods == 8
    assert found.mean_period == pytest.approx(PERIOD, abs=TOLERANCE)
    assert found.expected_period == 2 * CLOCK_PERIOD


def test_free_running_rate_fails():
    found = rate_of(numpy.arange(PERIOD / 4, 8.5 * PERIOD, 1 / 2.21e9))
    assert not found.locked
    assert found.mean_period == pytest.approx(1 / 2.21e9, abs=TOLERANCE)


def test_one_cycle_off_fails():
    # nine periods where eight belong
    found = rate_of(PERIOD / 4 + 8 * PERIOD / 9 * numpy.arange(10))
    assert not found.locked
    assert found.periods == 9


def test_one_period_fails():
    found = rate_of(RISES[:2])
    assert not found.locked
    assert found.periods == 1


@pytest.mark.parametrize("stretch, locked", [(0.019, True), (0.021, False), (-0.019, True), (-0.021, False)],
                         ids=["1.9% long", "2.1% long", "1.9% short", "2.1% short"])
def test_one_interval_either_side_of_tolerance(stretch, locked):
    rises = RISES.copy()
    rises[5:] += stretch * PERIOD
    assert rate_of(rises).locked is locked


@pytest.mark.parametrize("scale, locked", [(1.0045, True), (1.0055, False), (0.9955, True), (0.9945, False)],
                         ids=["0.45% long", "0.55% long", "0.45% short", "0.55% short"])
def test_mean_period_either_side_of_tolerance(scale, locked):
    found = rate_of(PERIOD / 4 + scale * PERIOD * numpy.arange(9))
    assert found.mean_period == pytest.approx(scale * PERIOD, abs=TOLERANCE)
    assert found.locked is locked


# Quadrature skew

@pytest.mark.parametrize("times", [SKEW_TIMES, uneven(2.9 * PERIOD)], ids=["uniform", "uneven"])
def test_planted_skew(times):
    assert quadrature_skew(times, *quadrature(times, 1.7 * PS), PERIOD) == (pytest.approx(1.7 * PS, abs=TOLERANCE), 5)


@pytest.mark.parametrize("changes, skew", [
    ({1: 4 * PS, 2: -2 * PS}, 4 * PS),
    ({1: -2 * PS, 2: 4 * PS}, 4 * PS),
    ({1: -4 * PS, 2: 2 * PS}, -4 * PS),
    ({1: 2 * PS, 2: -4 * PS}, -4 * PS),
], ids=["larger first", "larger second", "negative first", "negative second"])
def test_worst_skew_either_order(changes, skew):
    # Q crossing 1 falls and crossing 2 rises
    found = quadrature_skew(SKEW_TIMES, *quadrature(SKEW_TIMES, changes=changes), PERIOD)
    assert found == (pytest.approx(skew, abs=TOLERANCE), 5)


# Bad input

def test_too_short_a_record_fails():
    times = uniform(PERIOD)
    with pytest.raises(ValueError, match="LO0 has 1 rise through 0.6 V in the record, where a period needs two"):
        half_rate(times, lo0(times, RISES), SUPPLY, CLOCK_PERIOD)


def test_unfollowed_crossing_fails():
    # I falls through zero at 0.5 T, and Q rises at 0.25 T and falls next at 0.75 T
    times = uniform(0.6 * PERIOD)
    times = times[times > 0.2 * PERIOD]
    with pytest.raises(ValueError, match="no Q crossing follows an I crossing in the same direction in the record"):
        quadrature_skew(times, *quadrature(times), PERIOD)


def spoiled(values, index, number):
    values = values.copy()
    values[index] = number
    return values


@pytest.mark.parametrize("change, message", [
    (lambda times, values: (spoiled(times, 50, times[49]), values), "times are not strictly rising at sample 50"),
    (lambda times, values: (spoiled(times, 50, numpy.inf), values), "time 50 is inf, not a finite number"),
    (lambda times, values: (times, spoiled(values, 100, numpy.nan)), "LO0 sample 100 is nan, not a finite number"),
    (lambda times, values: (times, values[:-1]), f"LO0 has {len(LO0_TIMES) - 1} samples for {len(LO0_TIMES)} times"),
    (lambda times, values: (times, values[:, None]), "samples of LO0 must be a flat sequence"),
    (lambda times, values: (times[:1], values[:1]), "the record has 1 sample, where a crossing needs at least two"),
], ids=["repeated time", "infinite time", "nan sample", "unequal lengths", "not flat", "one sample"])
def test_bad_lo0_fails(change, message):
    times, values = change(LO0_TIMES, lo0(LO0_TIMES, RISES))
    with pytest.raises(ValueError, match=message):
        half_rate(times, values, SUPPLY, CLOCK_PERIOD)


@pytest.mark.parametrize("supply, clock_period, message", [
    (0.0, CLOCK_PERIOD, "supply of 0.0 V is not a finite positive number"),
    (numpy.inf, CLOCK_PERIOD, "supply of inf V is not a finite positive number"),
    (SUPPLY, numpy.nan, "clock period of nan s is not a finite positive number"),
    (SUPPLY, -CLOCK_PERIOD, "clock period of -2.04[0-9]+e-10 s is not a finite positive number"),
    (SUPPLY, None, "clock period of None is not a number"),
], ids=["zero supply", "infinite supply", "nan clock period", "negative clock period", "no clock period"])
def test_bad_supply_or_clock_period_fails(supply, clock_period, message):
    with pytest.raises(ValueError, match=message):
        half_rate(LO0_TIMES, lo0(LO0_TIMES, RISES), supply, clock_period)


@pytest.mark.parametrize("change, period, message", [
    (lambda times, signals: (spoiled(times, 20, times[19]), signals), PERIOD,
     "times are not strictly rising at sample 20"),
    (lambda times, signals: (times, signals[:3] + (spoiled(signals[3], 7, numpy.nan),)), PERIOD, "q_n sample 7 is nan"),
    (lambda times, signals: (times, (signals[0], signals[1][1:]) + signals[2:]), PERIOD,
     f"i_n has {len(SKEW_TIMES) - 1} samples for {len(SKEW_TIMES)} times"),
    (lambda times, signals: (times, signals), -PERIOD, r"period of -4.08\d+e-10 s is not a finite positive number"),
], ids=["repeated time", "nan sample", "unequal lengths", "negative period"])
def test_bad_quadrature_fails(change, period, message):
    times, signals = change(SKEW_TIMES, quadrature(SKEW_TIMES))
    with pytest.raises(ValueError, match=message):
        quadrature_skew(times, *signals, period)
