"""Figures read from sampled simulation curves and from the Fourier components that benches write.

A component A of a waveform at frequency f means v(t) = Re(A e^{j 2 pi f t}), with A a peak amplitude.
A run at input phase p degrees has the input phasor x = e^{j p}, and the output component at one
frequency is Y = W x + M conj(x) + F, where W is the wanted response, M the image and F the feedthrough.
Phase is a lag. The lag of a wanted response W is -angle(W) in degrees, wrapped to [0, 360), and code k
should lag by k times STEP_DEG. For gain, W is in volts of differential output per ampere of source
current, both peak.
"""

import cmath
import math

import numpy

CARRIER = 2.45e9
SOURCE_OHM = 2000.0
LOAD_OHM = 50.0
TONES = (-15e6, -5e6, 5e6, 15e6)
CHANNEL = (-10e6, 10e6)
STEP_DEG = 45.0
AGREEMENT_DEG = 22.5
INPUT_PHASES = (0, 90, 180)

CODES = tuple(range(round(360 / STEP_DEG)))

# Relative tolerances of a sampled window
SPACING_TOLERANCE = 1e-6
CYCLE_TOLERANCE = 1e-6

# Smallest resultant, per angle, of a circular mean that we accept
SMALLEST_RESULTANT = 1e-9


def zero_crossing(inputs, values):
    """The input where values crosses zero, interpolated linearly between the two samples around it.

    A sample that is exactly zero is a crossing at its own input. Exactly one crossing is accepted.
    """
    inputs = [float(number) for number in inputs]
    values = [float(number) for number in values]

    # shape and numbers
    if len(inputs) != len(values):
        raise ValueError(f"{len(inputs)} inputs but {len(values)} values")
    if len(inputs) < 2:
        raise ValueError(f"a crossing needs at least two points, got {len(inputs)}")
    for name, numbers in (("input", inputs), ("value", values)):
        for index, number in enumerate(numbers):
            if not math.isfinite(number):
                raise ValueError(f"{name} {index} is {number}, not a finite number")

    # strictly rising or strictly falling inputs
    steps = [later - earlier for earlier, later in zip(inputs, inputs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise ValueError("inputs are not strictly monotonic")

    # zero samples and intervals whose ends have opposite signs
    crossings = [inputs[index] for index, value in enumerate(values) if value == 0]
    for index, (first, second) in enumerate(zip(values, values[1:])):
        if first < 0 < second or second < 0 < first:
            start, end = inputs[index], inputs[index + 1]
            crossings.append(start + (end - start) * first / (first - second))

    if not crossings:
        raise ValueError(f"no sign change from input {inputs[0]:g} to {inputs[-1]:g}, "
                         f"values {values[0]:g} to {values[-1]:g}: the zero lies outside the sweep")
    if len(crossings) > 1:
        places = ", ".join(f"{crossing:g}" for crossing in sorted(crossings))
        raise ValueError(f"{len(crossings)} crossings, near inputs {places}, where one was expected")
    return crossings[0]


def _component(value, name):
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is {value!r}, not a complex number") from None
    if not cmath.isfinite(number):
        raise ValueError(f"{name} is {number}, not a finite number")
    return number


def _real(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is {number}, not a finite number")
    return number


def _wrapped(degrees):
    # A tiny negative angle modulo 360 rounds to 360 itself, which we fold back to 0
    degrees = degrees % 360.0
    return 0.0 if degrees >= 360.0 else degrees


def _signed(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def _circular_mean(angles, what):
    resultant = sum(cmath.exp(1j * math.radians(angle)) for angle in angles)
    if abs(resultant) < SMALLEST_RESULTANT * len(angles):
        raise ValueError(f"the {what} cancel on the circle, so their mean is undefined")
    return math.degrees(cmath.phase(resultant))


def _codes(mapping, what):
    if not mapping:
        raise ValueError(f"no codes in the {what}")
    return sorted(mapping)


def fourier(times, values, frequency):
    """The component A of a sampled waveform at frequency, over a window of whole cycles.

    The last sample closes the window and is left out of the sum, so a uniformly sampled periodic
    waveform is summed over exactly its period. Tones with whole cycles in the window are orthogonal.
    """
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    frequency = _real(frequency, "frequency")

    # shape and numbers
    if times.ndim != 1 or values.ndim != 1:
        raise ValueError("times and values must be flat sequences")
    if len(times) != len(values):
        raise ValueError(f"{len(times)} times but {len(values)} values")
    if len(times) < 8:
        raise ValueError(f"a component needs at least 8 samples, got {len(times)}")
    for name, numbers in (("time", times), ("value", values)):
        bad = numpy.flatnonzero(~numpy.isfinite(numbers))
        if len(bad):
            raise ValueError(f"{name} {bad[0]} is {numbers[bad[0]]}, not a finite number")
    if frequency <= 0:
        raise ValueError(f"frequency {frequency:g} Hz is not positive")

    # uniform rising times
    count = len(times) - 1
    window = times[-1] - times[0]
    step = window / count
    if step <= 0:
        raise ValueError("times do not rise")
    gaps = numpy.abs(numpy.diff(times) - step)
    worst = int(numpy.argmax(gaps))
    if gaps[worst] > SPACING_TOLERANCE * step:
        raise ValueError(f"times are not uniformly spaced: step {worst} is {times[worst + 1] - times[worst]:.9g} s "
                         f"where the window gives {step:.9g} s")

    # whole cycles below half the sample rate
    cycles = frequency * window
    if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
        raise ValueError(f"the window of {window:.9g} s holds {cycles:.9g} cycles of {frequency:g} Hz, "
                         f"not a whole number")
    if round(cycles) < 1:
        raise ValueError(f"the window of {window:.9g} s holds no whole cycle of {frequency:g} Hz")
    if 2 * round(cycles) >= count:
        raise ValueError(f"{frequency:g} Hz is not below half the sample rate of {1 / step:g} Hz")

    phasors = numpy.exp(-2j * math.pi * frequency * times[:-1])
    return complex(2 / count * numpy.sum(values[:-1] * phasors))


def separate(runs):
    """(W, M, F) solved exactly from the output components of the runs at INPUT_PHASES.

    Each component is already divided by the input amplitude.
    """
    for phase in runs:
        if phase not in INPUT_PHASES:
            expected = ", ".join(str(known) for known in INPUT_PHASES)
            raise ValueError(f"run at input phase {phase} is not one of {expected}")
    for phase in INPUT_PHASES:
        if phase not in runs:
            raise ValueError(f"run at input phase {phase} is missing")
    outputs = {phase: _component(runs[phase], f"component of the run at input phase {phase}")
               for phase in INPUT_PHASES}

    feedthrough = (outputs[0] + outputs[180]) / 2
    sum_part = (outputs[0] - outputs[180]) / 2
    difference_part = (outputs[90] - feedthrough) / 1j
    return (sum_part + difference_part) / 2, (sum_part - difference_part) / 2, feedthrough


def _ratio_db(wanted, unwanted, what):
    if wanted == 0 and unwanted == 0:
        raise ValueError(f"both the wanted response and the {what} are zero")
    if unwanted == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20 * math.log10(wanted / unwanted)


def third_harmonic_rejection_db(w1, w3, m3):
    """Wanted response over the whole third harmonic, in dB.

    A balanced four-phase path puts its third harmonic in the image M3, and W3 is zero, so we count both.
    """
    w1 = _component(w1, "W1")
    w3 = _component(w3, "W3")
    m3 = _component(m3, "M3")
    return _ratio_db(abs(w1), abs(w3) + abs(m3), "third harmonic")


def _worst(codes, rejection, parts):
    worst = None
    for code in _codes(codes, "rejection table"):
        try:
            responses = tuple(codes[code])
        except TypeError:
            responses = ()
        if len(responses) != len(parts):
            raise ValueError(f"code {code} holds {codes[code]!r}, not ({', '.join(parts)})")
        figure = rejection(*responses)
        if worst is None or figure < worst[1]:
            worst = (code, figure)
    return worst


def worst_third_harmonic(codes):
    """(code, dB) of the smallest third harmonic rejection, from a mapping of code to (W1, W3, M3)."""
    return _worst(codes, third_harmonic_rejection_db, ("W1", "W3", "M3"))


def transducer_gain_db(wanted, load_ohm=LOAD_OHM, source_ohm=SOURCE_OHM):
    """Power in the load over the power available from the Norton source, in dB."""
    wanted = _component(wanted, "wanted response")
    load_ohm = _real(load_ohm, "load")
    source_ohm = _real(source_ohm, "source")
    for name, ohm in (("load", load_ohm), ("source", source_ohm)):
        if ohm <= 0:
            raise ValueError(f"{name} of {ohm:g} ohm is not positive")
    if wanted == 0:
        return -math.inf

    # powers per square ampere of source current
    load_power = abs(wanted) ** 2 / (2 * load_ohm)
    available_power = source_ohm / 8
    return 10 * math.log10(load_power / available_power)


def gain_spread_db(gains):
    """Largest minus smallest gain, in dB, over a mapping of code to gain."""
    figures = [_real(gains[code], f"gain of code {code}") for code in _codes(gains, "gains")]
    return max(figures) - min(figures)


def image_rejection_db(wanted, image):
    """Wanted response over image, in dB, infinite without an image."""
    wanted = _component(wanted, "wanted response")
    image = _component(image, "image")
    return _ratio_db(abs(wanted), abs(image), "image")


def worst_image_rejection(codes):
    """(code, dB) of the smallest image rejection, from a mapping of code to (W, M)."""
    return _worst(codes, image_rejection_db, ("W", "M"))


def phase_lags(wanted):
    """Lag in degrees of each code's wanted response, from a mapping of code to W."""
    lags = {}
    for code in _codes(wanted, "wanted responses"):
        response = _component(wanted[code], f"wanted response of code {code}")
        if response == 0:
            raise ValueError(f"wanted response of code {code} is zero, so its lag is undefined")
        lags[code] = _wrapped(-math.degrees(cmath.phase(response)))
    return lags


def _offset_free(lags, what):
    for code in lags:
        if code not in CODES:
            raise ValueError(f"code {code} in the {what} is not one of {CODES[0]} to {CODES[-1]}")
    deviations = {code: _real(lags[code], f"lag of code {code} in the {what}") - code * STEP_DEG
                  for code in _codes(lags, what)}
    offset = _circular_mean(deviations.values(), f"deviations of the {what} from their steps")
    return {code: _signed(deviation - offset) for code, deviation in deviations.items()}, _wrapped(offset)


def phase_error(lags):
    """(error_deg, offset_deg, worst_code) of the eight codes' lags against steps of STEP_DEG.

    The offset is the circular mean of each code's deviation from its step. The error is the largest
    distance of a deviation from that offset.
    """
    for code in CODES:
        if code not in lags:
            raise ValueError(f"lag of code {code} is missing")
    errors, offset = _offset_free(lags, "lags")

    worst_code = max(errors, key=lambda code: abs(errors[code]))
    return abs(errors[worst_code]), offset, worst_code


def _mean_step(lags, what):
    steps = [_signed(lags[code + 1] - lags[code]) for code in sorted(lags) if code + 1 in lags]
    if not steps:
        raise ValueError(f"the {what} hold no two adjacent codes, so their step is unknown")
    return _signed(_circular_mean(steps, f"steps of the {what}"))


def model_disagreements(measured, model):
    """The number of codes whose lag disagrees with the model's, plus one for a step of the other sign.

    Each set's own offset is removed first, as in phase_error, and a code disagrees when the
    offset-free lags are more than AGREEMENT_DEG apart. A step of the other sign counts every code.
    """
    if set(measured) != set(model):
        only = sorted(set(measured) ^ set(model))
        raise ValueError(f"measured and model lags differ in codes {only}")
    if len(measured) < 2:
        raise ValueError(f"a comparison needs at least two codes, got {len(measured)}")

    # No offset lines up steps of opposite sign, and over eight codes their deviations from the
    # steps cancel on the circle, so every code counts.
    if _mean_step(measured, "measured lags") * _mean_step(model, "model lags") < 0:
        return len(measured) + 1

    # codes apart
    measured_free, _ = _offset_free(measured, "measured lags")
    model_free, _ = _offset_free(model, "model lags")
    return sum(abs(_signed(measured_free[code] - model_free[code])) > AGREEMENT_DEG for code in measured)


def wanted_from_rotation(first, second):
    """W of one tone from its components A and B in the two runs of the delay bench.

    The second run turns every tone by +90 degrees, which turns the wanted output by +90 and the image,
    which comes from the mirrored tone, by -90.
    """
    first = _component(first, "component of the first run")
    second = _component(second, "component of the second run")
    return (first - 1j * second) / 2


def pair_delays(wanted):
    """[(centre_hz, delay_s)] of adjacent tones, from a mapping of each offset in TONES to its W.

    The phase difference of a pair is wrapped to half a turn, so a pair delay beyond half the inverse
    of the tone spacing, 50 ns at 10 MHz, aliases.
    """
    for offset in wanted:
        if offset not in TONES:
            known = ", ".join(f"{tone:g}" for tone in TONES)
            raise ValueError(f"tone at {offset!r} Hz is not one of {known}")
    responses = {}
    for offset in TONES:
        if offset not in wanted:
            raise ValueError(f"tone at {offset:g} Hz is missing")
        responses[offset] = _component(wanted[offset], f"W of the tone at {offset:g} Hz")
        if responses[offset] == 0:
            raise ValueError(f"W of the tone at {offset:g} Hz is zero, so its phase is undefined")

    delays = []
    for low, high in zip(TONES, TONES[1:]):
        turn = cmath.phase(responses[high] / responses[low])
        delays.append(((low + high) / 2, -turn / (2 * math.pi * (high - low))))
    return delays


def envelope_delay(wanted):
    """(envelope_s, flatness) of the parabola of group delay through the three pair delays.

    A pair delay is the mean group delay across its pair, which for tau(f) = a f^2 + b f + c lies
    a (f_high - f_low)^2 / 12 above tau at the pair's centre. We solve for a, b and c with that term in.
    The envelope is the parabola's mean over CHANNEL and the flatness its range there over that mean.
    """
    delays = pair_delays(wanted)
    widths = [high - low for low, high in zip(TONES, TONES[1:])]

    # parabola in MHz for a well conditioned system
    rows = [[(centre / 1e6) ** 2 + (width / 1e6) ** 2 / 12, centre / 1e6, 1.0]
            for (centre, _), width in zip(delays, widths)]
    a, b, c = numpy.linalg.solve(rows, [delay for _, delay in delays])
    low, high = (edge / 1e6 for edge in CHANNEL)

    # mean and range over the channel
    envelope = a * (high ** 3 - low ** 3) / (3 * (high - low)) + b * (high + low) / 2 + c
    if envelope <= 0:
        raise ValueError(f"envelope delay is {envelope:.6g} s, not positive")
    places = [low, high]
    if a != 0 and low < -b / (2 * a) < high:
        places.append(-b / (2 * a))
    curve = [a * place ** 2 + b * place + c for place in places]
    return float(envelope), float((max(curve) - min(curve)) / envelope)
