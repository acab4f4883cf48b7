"""Figures of the clock phases, read from sampled gate waveforms.

Phase n of a set is a gate pulse from 0 V to the supply, centred near n x T / 4. A pulse runs from a rise
through half the supply to the next fall through it, and its centre is the mean of those two times.
Crossings are interpolated linearly between samples. A pulse or edge that the record cuts at either end
is left out, so a record may start and end anywhere.
"""

import dataclasses
import math
from typing import Optional

import numpy

from dryphase.measure import CARRIER

PERIOD = 1 / CARRIER

# Both gates below this level count as a gap between down-conversion phases
GAP_LEVEL = 0.3

# Rise and fall times run between these fractions of the supply
EDGE_LEVELS = (0.2, 0.8)

UP_PHASES = ("up0", "up90", "up180", "up270")
DOWN_PHASES = ("down0", "down90", "down180", "down270")
PHASES = UP_PHASES + DOWN_PHASES


@dataclasses.dataclass(frozen=True)
class Pulse:
    """Crossing times and edge times of one whole pulse, in seconds.

    rise and fall are the crossings of half the supply, and gap_rise and gap_fall those of GAP_LEVEL.
    A value is None where the record cuts its edge.
    """

    rise: float
    fall: float
    rise_time: Optional[float]
    fall_time: Optional[float]
    gap_rise: Optional[float]
    gap_fall: Optional[float]
    peak: Optional[float] = None

    @property
    def window(self):
        return self.fall - self.rise

    @property
    def centre(self):
        return (self.rise + self.fall) / 2


def _ps(time):
    return f"{time * 1e12:.1f} ps"


def crossings(times, values, level):
    """(rising, falling) times through level. A sample at the level counts as above it."""
    above = values >= level
    steps = numpy.flatnonzero(above[1:] != above[:-1])
    fractions = (level - values[steps]) / (values[steps + 1] - values[steps])
    instants = times[steps] + fractions * (times[steps + 1] - times[steps])
    rising = above[steps + 1]
    return instants[rising], instants[~rising]


def _leading(rising, previous_fall, rise, phase, label):
    """The last rise through a lower level ahead of a pulse's rise."""
    found = rising[(rising > previous_fall) & (rising <= rise)]
    if len(found):
        return float(found[-1])
    if previous_fall == -math.inf:
        return None
    raise ValueError(f"{phase} stays above {label} between its fall at {_ps(previous_fall)} and its rise at {_ps(rise)}")


def _trailing(falling, fall, next_rise, phase, label):
    """The first fall through a lower level after a pulse's fall."""
    found = falling[(falling >= fall) & (falling < next_rise)]
    if len(found):
        return float(found[0])
    if next_rise == math.inf:
        return None
    raise ValueError(f"{phase} stays above {label} between its fall at {_ps(fall)} and its rise at {_ps(next_rise)}")


def _waveform(times, values, supply, phase):
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or values.ndim != 1:
        raise ValueError(f"times and samples of {phase} must be flat sequences")
    if len(times) != len(values):
        raise ValueError(f"{phase} has {len(values)} samples for {len(times)} times")
    if len(times) < 2:
        raise ValueError(f"{phase} has {len(times)} samples, where a crossing needs at least two")
    for name, numbers in (("time", times), ("sample", values)):
        bad = numpy.flatnonzero(~numpy.isfinite(numbers))
        if len(bad):
            raise ValueError(f"{phase} {name} {bad[0]} is {numbers[bad[0]]}, not a finite number")
    falling = numpy.flatnonzero(numpy.diff(times) <= 0)
    if len(falling):
        raise ValueError(f"times of {phase} are not strictly rising at sample {falling[0] + 1}")
    if not math.isfinite(supply) or supply <= 2 * GAP_LEVEL:
        raise ValueError(f"supply of {supply} V for {phase} does not put half the supply above the gap level of {GAP_LEVEL} V")
    return times, values


def read_pulses(times, values, supply, phase):
    """The whole pulses of one phase's gate waveform, as a tuple of Pulse."""
    supply = float(supply)
    times, values = _waveform(times, values, supply, phase)
    low, high = (fraction * supply for fraction in EDGE_LEVELS)
    rises, falls = crossings(times, values, supply / 2)
    gap_rising, gap_falling = crossings(times, values, GAP_LEVEL)
    low_rising, low_falling = crossings(times, values, low)
    high_rising, high_falling = crossings(times, values, high)
    high_label = f"{high:g} V, {EDGE_LEVELS[1]:.0%} of the supply"
    low_label = f"{low:g} V, {EDGE_LEVELS[0]:.0%} of the supply"

    pulses = []
    for rise in rises:
        later_falls = falls[falls > rise]
        if not len(later_falls):
            break
        fall = float(later_falls[0])

        # neighbouring pulses bound the search for the lower levels
        earlier_falls = falls[falls < rise]
        later_rises = rises[rises > fall]
        previous_fall = earlier_falls[-1] if len(earlier_falls) else -math.inf
        next_rise = later_rises[0] if len(later_rises) else math.inf

        # top of the pulse
        top_rising = high_rising[(high_rising >= rise) & (high_rising <= fall)]
        top_falling = high_falling[(high_falling >= rise) & (high_falling <= fall)]
        if not len(top_rising):
            raise ValueError(f"{phase} pulse rising at {_ps(rise)} never reaches {high_label}")

        # The gap level goes first, so a gate that stays above it is named for the gap
        gap_rise = _leading(gap_rising, previous_fall, rise, phase, f"{GAP_LEVEL:g} V")
        gap_fall = _trailing(gap_falling, fall, next_rise, phase, f"{GAP_LEVEL:g} V")
        low_rise = _leading(low_rising, previous_fall, rise, phase, low_label)
        low_fall = _trailing(low_falling, fall, next_rise, phase, low_label)

        rise_time = None if low_rise is None else float(top_rising[0]) - low_rise
        fall_time = None if low_fall is None else low_fall - float(top_falling[-1])
        # the 80% crossing above leaves at least one sample inside the pulse
        peak = float(numpy.max(values[(times >= rise) & (times <= fall)]))
        pulses.append(Pulse(float(rise), fall, rise_time, fall_time, gap_rise, gap_fall, peak))

    if not pulses:
        raise ValueError(f"{phase} has no whole pulse in the record, from a rise through {supply / 2:g} V to the next fall")
    for edge in ("rise_time", "fall_time"):
        if all(getattr(pulse, edge) is None for pulse in pulses):
            raise ValueError(f"{phase} has no {edge.replace('_', ' ')} whole in the record")
    return tuple(pulses)


def read_phases(times, waveforms, supply):
    """The whole pulses of each of the eight phases, from a mapping of phase name to gate waveform."""
    for phase in waveforms:
        if phase not in PHASES:
            raise ValueError(f"waveform {phase!r} is not one of {', '.join(PHASES)}")
    for phase in PHASES:
        if phase not in waveforms:
            raise ValueError(f"phase {phase} is missing")
    return {phase: read_pulses(times, waveforms[phase], supply, phase) for phase in PHASES}


def means(pulses):
    """(window, rise_time, fall_time) in seconds, each the mean over the whole pulses or edges."""
    figures = []
    for edge in ("window", "rise_time", "fall_time"):
        values = [getattr(pulse, edge) for pulse in pulses if getattr(pulse, edge) is not None]
        figures.append(sum(values) / len(values))
    return tuple(figures)


def _pulses_of(phases, phase):
    if phase not in phases:
        raise ValueError(f"phase {phase} is missing")
    return phases[phase]


def _pairs(phases, names):
    """(first, second, pulse, following) over adjacent phases, the last wrapping to the first.

    The following pulse is the first of the second phase centred after the pulse.
    """
    for first, second in zip(names, names[1:] + names[:1]):
        following = _pulses_of(phases, second)
        found = False
        for pulse in _pulses_of(phases, first):
            later = [other for other in following if other.centre > pulse.centre]
            if later:
                found = True
                yield first, second, pulse, later[0]
        if not found:
            raise ValueError(f"no {second} pulse follows a {first} pulse in the record")


def up_window_error(phases, window):
    """(error, phase) of the up-conversion window farthest from window, in seconds, over every pulse."""
    window = float(window)
    if not math.isfinite(window) or window <= 0:
        raise ValueError(f"chosen up-conversion window of {window} s is not a positive number")
    worst = None
    for phase in UP_PHASES:
        for pulse in _pulses_of(phases, phase):
            error = abs(pulse.window - window)
            if worst is None or error > worst[0]:
                worst = (error, phase)
    return worst


def down_gap(phases):
    """(gap, (first, second)) of the smallest gap between adjacent down-conversion phases, in seconds.

    A gap runs from one gate falling through GAP_LEVEL to the next gate rising through it, and an
    overlap gives a negative gap.
    """
    gaps = [(following.gap_rise - pulse.gap_fall, (first, second))
            for first, second, pulse, following in _pairs(phases, DOWN_PHASES)
            if pulse.gap_fall is not None and following.gap_rise is not None]
    if not gaps:
        raise ValueError(f"no adjacent down-conversion pulses have both their {GAP_LEVEL:g} V crossings in the record")
    return min(gaps, key=lambda gap: gap[0])


def quadrature_skew(phases, names):
    """(skew, (first, second)) of the largest departure from PERIOD / 4 between adjacent centres of a set."""
    skews = [(abs(following.centre - pulse.centre - PERIOD / 4), (first, second))
             for first, second, pulse, following in _pairs(phases, tuple(names))]
    return max(skews, key=lambda skew: skew[0])


def up_window_range(phases):
    """(shortest, longest) up-conversion window in seconds, over every pulse of the four phases."""
    windows = [pulse.window for phase in UP_PHASES for pulse in _pulses_of(phases, phase)]
    return min(windows), max(windows)


def gate_swing(phases, supply):
    """(fraction, phase) of the lowest pulse top over every pulse of the eight phases, as a fraction of supply."""
    supply = float(supply)
    if not math.isfinite(supply) or supply <= 0:
        raise ValueError(f"supply of {supply} V is not a positive number")
    lowest = None
    for phase in PHASES:
        for pulse in _pulses_of(phases, phase):
            if pulse.peak is None:
                raise ValueError(f"a {phase} pulse has no top")
            if lowest is None or pulse.peak / supply < lowest[0]:
                lowest = (pulse.peak / supply, phase)
    return lowest


def duty(times, values, supply, name):
    """Share of the period that a square wave spends above half the supply, over its whole periods."""
    supply = float(supply)
    times, values = _waveform(times, values, supply, name)
    rises, falls = crossings(times, values, supply / 2)
    if len(rises) < 2:
        raise ValueError(f"{name} rises through {supply / 2:g} V {len(rises)} times, where a period needs two")
    # Crossings alternate, so a fall follows every rise but the last
    highs = [float(falls[falls > rise][0]) - rise for rise in rises[:-1]]
    return float(numpy.sum(highs) / numpy.sum(numpy.diff(rises)))


def duty_error(times, waveforms, supply):
    """(error, name) of the square wave whose duty is farthest from one half, as a fraction of the period."""
    if not waveforms:
        raise ValueError("no converter output to read a duty from")
    found = [(abs(duty(times, values, supply, name) - 0.5), name) for name, values in waveforms.items()]
    return max(found, key=lambda item: item[0])
