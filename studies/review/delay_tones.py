"""How the delay bench's tone pairs read flatness, on group-delay curves we know exactly."""

import numpy as np

CARRIER = 2.45e9
WINDOW = 200e-9
CHANNEL_EDGE = 10e6
ENVELOPE = 2.5e-9

PLANNED_TONES = (-10e6, -5e6, 5e6, 10e6)
PROPOSED_TONES = (-15e6, -5e6, 5e6, 15e6)


def tilt(offset):
    # 2.425 ns at 2.44 GHz, 2.5 ns at 2.45 GHz, 2.575 ns at 2.46 GHz
    slope = 0.075e-9 / CHANNEL_EDGE
    return 2 * np.pi * (ENVELOPE * offset + slope * offset**2 / 2)


def low_pass(centre=0.0):
    def lag(offset):
        return np.arctan(2 * np.pi * (offset - centre) * ENVELOPE)
    return lag


def parabola(centre):
    # 2.5 ns at the vertex, 5% lower 10 MHz away
    curvature = -0.05 * ENVELOPE / CHANNEL_EDGE**2

    def lag(offset):
        shifted = offset - centre
        return 2 * np.pi * (ENVELOPE * offset + curvature * shifted**3 / 3)
    return lag


CURVES = [
    ("tilt 2.425 / 2.5 / 2.575 ns", tilt),
    ("first-order low-pass, pole on the carrier", low_pass()),
    ("first-order low-pass, pole 5 MHz off", low_pass(5e6)),
    ("parabola, vertex 5 MHz off", parabola(5e6)),
]


def group_delay(lag, offsets, spacing=1e3):
    return (lag(offsets + spacing / 2) - lag(offsets - spacing / 2)) / (2 * np.pi * spacing)


def pair_delays(lag, tones):
    """(centre, delay) of each adjacent pair, from the phase difference over the spacing."""
    return [((low + high) / 2, (lag(high) - lag(low)) / (2 * np.pi * (high - low))) for low, high in zip(tones, tones[1:])]


def spread(delays):
    return (max(delays) - min(delays)) / np.mean(delays)


def parabola_spread(pairs, spacing):
    """Range over mean of the quadratic through three pair delays, read over the whole channel.

    A pair's delay is the curve's mean across the pair, which for a quadratic lies above the
    value at the pair's centre by curvature x spacing^2 / 12, the same for pairs of one spacing.
    """
    centres, delays = zip(*pairs)
    coefficients = np.polyfit(centres, delays, 2)
    values = np.polyval(coefficients, np.linspace(-CHANNEL_EDGE, CHANNEL_EDGE, 2001))
    values -= coefficients[0] * spacing**2 / 12
    return (values.max() - values.min()) / np.mean(values)


def main():
    channel = np.linspace(-CHANNEL_EDGE, CHANNEL_EDGE, 2001)

    # pair delay against the mean of the curve across the pair
    lag = low_pass()
    worst = 0.0
    for low, high in zip(PROPOSED_TONES, PROPOSED_TONES[1:]):
        inside = np.linspace(low, high, 20001)
        mean = np.trapezoid(group_delay(lag, inside), inside) / (high - low)
        worst = max(worst, abs(pair_delays(lag, (low, high))[0][1] - mean))
    print(f"pair delay minus mean group delay across the pair: {worst:.2e} s")

    # flatness as each plan reads it
    print()
    print(f"{'curve':44} {'true %':>7} {'planned %':>10} {'proposed %':>11} {'parabola %':>11}")
    for name, lag in CURVES:
        true = spread(group_delay(lag, channel))
        planned = spread([delay for _, delay in pair_delays(lag, PLANNED_TONES)])
        proposed_pairs = pair_delays(lag, PROPOSED_TONES)
        proposed = spread([delay for _, delay in proposed_pairs])
        print(f"{name:44} {100 * true:7.2f} {100 * planned:10.2f} {100 * proposed:11.2f} "
              f"{100 * parabola_spread(proposed_pairs, PROPOSED_TONES[2] - PROPOSED_TONES[1]):11.2f}")

    # whole cycles in the window, and free bins for the LO and the images
    print()
    for name, tones in (("planned", PLANNED_TONES), ("proposed", PROPOSED_TONES)):
        cycles = [(CARRIER + tone) * WINDOW for tone in tones]
        whole = all(abs(count - round(count)) < 1e-6 for count in cycles)
        print(f"{name}: cycles in {WINDOW * 1e9:.0f} ns " + " ".join(f"{count:.3f}" for count in cycles)
              + f", LO {CARRIER * WINDOW:.3f}, whole cycles {'yes' if whole else 'no'}")


if __name__ == "__main__":
    main()
