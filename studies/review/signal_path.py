"""Ideal-switch study of the delay element's signal path at tt, solved in periodic steady state.

The network is balanced, so we keep differential quantities only. Every switch is a resistor
in its quarter of the carrier period and open otherwise, with no gap and no node capacitance
other than the baseband pairs. Within a quarter the network is linear and time-invariant, so
each quarter is one matrix exponential, and the steady state follows from the period map.
"""

import numpy as np

CARRIER = 2.45e9
SOURCE_OHM = 2000.0
LOAD_OHM = 50.0
DOWN_OHM = 50.0
UP_OHM = 13.0
EVEN_SIGN_OHM = 6.0
ODD_SIGN_OHM = 60.0
BASEBAND_FARAD = 15e-12
BLEED_OHM = 5e3
SAMPLES = 512

# Node order: RF and output are resistive, the baseband pairs hold the capacitors
RF, OUT, I, Q = range(4)
PAIRS = {"i": I, "q": Q}

# Delay bench tone plans, offsets from the carrier in Hz
PLANNED_TONES = (-10e6, -5e6, 5e6, 10e6)
PROPOSED_TONES = (-15e6, -5e6, 5e6, 15e6)
CHANNEL_EDGE = 10e6


def weights(code):
    """Sign-cell weights of the plan's table, keyed by (baseband pair, path)."""
    angle = np.radians(45 * code)
    cos_weight = int(np.sign(np.round(np.cos(angle), 9)))
    sin_weight = int(np.sign(np.round(np.sin(angle), 9)))
    return {("i", "cos"): cos_weight, ("q", "cos"): -sin_weight, ("i", "sin"): sin_weight, ("q", "sin"): cos_weight}


def stamp(matrix, a, b, conductance, sign):
    # A crossed pair reads the far node with its sign flipped
    matrix[a, a] += conductance
    matrix[b, b] += conductance
    matrix[a, b] -= sign * conductance
    matrix[b, a] -= sign * conductance


def conductances(quarter, code, sign_ohm, single_mixer, bleed_ohm):
    matrix = np.zeros((4, 4))
    matrix[RF, RF] += 1 / SOURCE_OHM
    matrix[OUT, OUT] += 1 / LOAD_OHM
    if bleed_ohm:
        # one resistor from each output to vss
        matrix[OUT, OUT] += 1 / (2 * bleed_ohm)
    polarity = 1 if quarter < 2 else -1

    # down-conversion, LO0 to LO270
    pair = "i" if quarter % 2 == 0 else "q"
    if not (single_mixer and pair == "q"):
        stamp(matrix, RF, PAIRS[pair], 1 / (2 * DOWN_OHM), polarity)

    # sign cells and up-conversion quads
    path = "cos" if quarter % 2 == 0 else "sin"
    for name, node in PAIRS.items():
        weight = weights(code)[(name, path)]
        if single_mixer:
            weight = 1 if (name, path) == ("i", "cos") else 0
        if weight:
            stamp(matrix, node, OUT, 1 / (2 * (sign_ohm + UP_OHM)), weight * polarity)
    return matrix


def state_space(matrix):
    """A, b, c, d of the baseband state for a unit current into the RF node."""
    resistive, capacitive = [RF, OUT], [I, Q]
    solve = np.linalg.inv(matrix[np.ix_(resistive, resistive)])
    to_capacitive = matrix[np.ix_(capacitive, resistive)]
    from_capacitive = matrix[np.ix_(resistive, capacitive)]
    injection = np.array([1.0, 0.0])
    a = -(matrix[np.ix_(capacitive, capacitive)] - to_capacitive @ solve @ from_capacitive) / BASEBAND_FARAD
    b = -(to_capacitive @ solve @ injection) / BASEBAND_FARAD
    c = -(solve @ from_capacitive)[1]
    d = (solve @ injection)[1]
    return a, b, c, d


def expm(matrix):
    # scaling and squaring with a Taylor series, enough for these 3 x 3 matrices
    scale = max(0, int(np.ceil(np.log2(max(np.abs(matrix).sum(axis=1).max(), 1e-300)))) + 1)
    scaled = matrix / 2**scale
    result = np.eye(len(matrix), dtype=complex)
    term = np.eye(len(matrix), dtype=complex)
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(scale):
        result = result @ result
    return result


def response(offset, code, sign_ohm=None, single_mixer=False, bleed_ohm=None, harmonics=(0,)):
    """Harmonic transfer H_k from a unit input current e^{j w t} at carrier + offset.

    The output holds sum_k H_k e^{j (w + k w0) t}, with w0 the carrier.
    """
    if sign_ohm is None:
        sign_ohm = ODD_SIGN_OHM if code % 2 else EVEN_SIGN_OHM
    period = 1 / CARRIER
    omega = 2 * np.pi * (CARRIER + offset)
    step = period / 4 / SAMPLES

    # augmented generators, one a quarter, with the input as a third state
    quarters = []
    for quarter in range(4):
        a, b, c, d = state_space(conductances(quarter, code, sign_ohm, single_mixer, bleed_ohm))
        generator = np.zeros((3, 3), dtype=complex)
        generator[:2, :2] = a
        generator[:2, 2] = b
        generator[2, 2] = 1j * omega
        quarters.append((generator, c, d))

    # periodic steady state, LO0 centred on t = 0
    start = -period / 8
    period_map = np.eye(3, dtype=complex)
    for generator, _, _ in quarters:
        period_map = expm(generator * period / 4) @ period_map
    turn = np.exp(1j * omega * period)
    state = np.linalg.solve(turn * np.eye(2) - period_map[:2, :2], period_map[:2, 2] * np.exp(1j * omega * start))
    state = np.append(state, np.exp(1j * omega * start))

    # output at mid-sample times over one period
    times, outputs = [], []
    for index, (generator, c, d) in enumerate(quarters):
        half, whole = expm(generator * step / 2), expm(generator * step)
        point = half @ state
        for sample in range(SAMPLES):
            times.append(start + index * period / 4 + (sample + 0.5) * step)
            outputs.append(c @ point[:2] + d * point[2])
            point = whole @ point
        state = expm(generator * period / 4) @ state
    times, outputs = np.array(times), np.array(outputs)
    return {k: np.mean(outputs * np.exp(-1j * (omega + 2 * np.pi * CARRIER * k) * times)) for k in harmonics}


def carrier_terms(code, **options):
    """W1, M1, W3, M3 for a real input Re(x e^{j w0 t}): output W x + M x* at w0 and 3 w0."""
    h = response(0.0, code, harmonics=(0, -2, 2, -4), **options)
    return h[0], np.conj(h[-2]), h[2], np.conj(h[-4])


def gain_db(wanted):
    load_power = abs(wanted) ** 2 / (2 * LOAD_OHM)
    available_power = SOURCE_OHM / 8
    return 10 * np.log10(load_power / available_power)


def lag_degrees(wanted):
    return np.degrees(-np.angle(wanted))


def pair_delays(code, tones, **options):
    """Delay of each adjacent tone pair from its phase difference, with the pair's centre."""
    wanted = [response(tone, code, **options)[0] for tone in tones]
    result = []
    for low, high, first, second in zip(tones, tones[1:], wanted, wanted[1:]):
        lag = -np.angle(second / first)
        result.append(((low + high) / 2, lag / (2 * np.pi * (high - low))))
    return result


def flatness(delays):
    return (max(delays) - min(delays)) / np.mean(delays)


def group_delay_curve(code, points=21, spacing=0.1e6, **options):
    offsets = np.linspace(-CHANNEL_EDGE, CHANNEL_EDGE, points)
    curve = []
    for offset in offsets:
        below = response(offset - spacing / 2, code, **options)[0]
        above = response(offset + spacing / 2, code, **options)[0]
        curve.append(-np.angle(above / below) / (2 * np.pi * spacing))
    return offsets, np.array(curve)


def main():
    # codes at the carrier
    print("code  gain dB  lag deg  |M1|/|W1|  |W3|/|W1|  |M3|/|W1|  W1/W3 dB  W1/(W3+M3) dB")
    reference_lag = None
    for code in range(8):
        w1, m1, w3, m3 = carrier_terms(code)
        lag = lag_degrees(w1)
        reference_lag = lag if reference_lag is None else reference_lag
        step = (lag - reference_lag) % 360
        naive = 20 * np.log10(abs(w1) / max(abs(w3), 1e-300))
        honest = 20 * np.log10(abs(w1) / (abs(w3) + abs(m3)))
        print(f"{code:4d} {gain_db(w1):8.2f} {step:8.1f} {abs(m1) / abs(w1):10.1e} {abs(w3) / abs(w1):10.1e} "
              f"{abs(m3) / abs(w1):10.3f} {naive:9.1f} {honest:14.2f}")

    # one mixer, the planned harmonic test
    w1, m1, w3, m3 = carrier_terms(0, single_mixer=True)
    print()
    print("single mixer: |W1| = %.4g, |M1| = %.4g, |W3| = %.4g, |M3| = %.4g, W1/W3 = %.2f dB"
          % (abs(w1), abs(m1), abs(w3), abs(m3), 20 * np.log10(abs(w1) / abs(w3))))

    # odd-code gain and delay against the odd-code sign-cell resistance
    print()
    _, delay = pair_delays(0, (-0.05e6, 0.05e6))[0]
    print(f"code 0 at {EVEN_SIGN_OHM:g} Ohm: delay at carrier {delay * 1e9:.3f} ns")
    print("odd sign cell ohm  code 1 gain dB  code 3 gain dB  code 1 delay at carrier ns")
    for sign_ohm in (EVEN_SIGN_OHM, 20.0, ODD_SIGN_OHM, 100.0, 200.0):
        gains = [gain_db(carrier_terms(code, sign_ohm=sign_ohm)[0]) for code in (1, 3)]
        _, delay = pair_delays(1, (-0.05e6, 0.05e6), sign_ohm=sign_ohm)[0]
        print(f"{sign_ohm:17.0f} {gains[0]:15.2f} {gains[1]:15.2f} {delay * 1e9:27.3f}")

    # cost of the common-mode bleed resistors
    print()
    for code in (0, 1):
        change = gain_db(carrier_terms(code, bleed_ohm=BLEED_OHM)[0]) - gain_db(carrier_terms(code)[0])
        print(f"code {code} gain change with {BLEED_OHM / 1e3:g} kOhm from each output to vss: {change:.3f} dB")

    # flatness, true and as the two tone plans read it
    print()
    print("code  true flatness %  planned tones %  proposed tones %  pair delays ns (proposed)")
    for code in (0, 1):
        _, curve = group_delay_curve(code)
        planned = [delay for _, delay in pair_delays(code, PLANNED_TONES)]
        proposed = [delay for _, delay in pair_delays(code, PROPOSED_TONES)]
        print(f"{code:4d} {100 * flatness(curve):16.2f} {100 * flatness(planned):15.2f} {100 * flatness(proposed):17.2f}  "
              + " ".join(f"{delay * 1e9:.4f}" for delay in proposed))


if __name__ == "__main__":
    main()
