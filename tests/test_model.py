import math

import numpy
import pytest

from dryphase import measure
from dryphase.model import (I_COS, I_SIN, Q_COS, Q_SIN, ModelError, SignalPath, SwitchedNetwork, equation5,
                            equation5_group_delay, equation5_lag_deg, looking_in_resistance)

TAU = 2.5e-9
PERIOD = 1 / measure.CARRIER

# ideal switches, no gap, no bleed and no edges, as in the design review's decks
IDEAL = SignalPath(down_ohm=50.0, up_ohm=13.0, sign_even_ohm=6.0, sign_odd_ohm=60.0, unit_farad=1e-12,
                   fixed_units=15, bank_code=0, down_gap=0.0, bleed_ohm=None)


def lag_degrees(transfer):
    return -numpy.degrees(numpy.angle(transfer))


# Equation (5)

@pytest.mark.parametrize("offset", [0.0, 10e6])
def test_equation5_delay_is_that_of_the_low_pass(offset):
    step = 1e3
    transfer = equation5(0, TAU, [offset - step / 2, offset + step / 2])
    delay = numpy.radians(lag_degrees(transfer[1]) - lag_degrees(transfer[0])) / (2 * math.pi * step)

    # first-order low-pass by hand, 2.4% lower 10 MHz off
    by_hand = TAU / (1 + (2 * math.pi * offset * TAU) ** 2)
    assert delay == pytest.approx(by_hand, rel=1e-6)
    assert equation5_group_delay(TAU, offset) == pytest.approx(by_hand, rel=1e-12)


@pytest.mark.parametrize("code", range(8))
def test_equation5_code_lags_by_its_steps(code):
    assert equation5_lag_deg(code) == pytest.approx(45.0 * code, abs=1e-9)
    assert lag_degrees(equation5(code, TAU, [0.0]))[0] % 360 == pytest.approx(45.0 * code, abs=1e-9)


def test_equation5_refuses_bad_input():
    with pytest.raises(ModelError, match="time constant"):
        equation5(0, -1e-9, [0.0])
    with pytest.raises(ModelError, match="phase code 8"):
        equation5(8, TAU, [0.0])


# Switched network against hand figures

def single_mixer(capacitance):
    """One double-balanced 25% quad down to one baseband pair and the same quad back up.

    Nodes are RF, baseband and output, and LO0 and LO180 each hold a quarter period centred on
    0 and T / 2.
    """
    starts = numpy.array([0.0, 1, 3, 5, 7]) * PERIOD / 8
    lengths = numpy.diff(numpy.append(starts, PERIOD))
    matrices = []
    for start, length in zip(starts, lengths):
        middle = (start + length / 2) / PERIOD
        polarity = 1 if middle < 1 / 8 or middle > 7 / 8 else -1 if 3 / 8 < middle < 5 / 8 else 0
        matrix = numpy.diag([1 / 2000.0, 0.0, 1 / 50.0])
        for node in (0, 2):
            if polarity:
                conductance = 1 / (2 * 13.0)
                matrix[node, node] += conductance
                matrix[1, 1] += conductance
                matrix[node, 1] -= polarity * conductance
                matrix[1, node] -= polarity * conductance
        matrices.append(matrix)
    return SwitchedNetwork([0.0, capacitance, 0.0], starts, lengths, matrices, 0, 2, measure.CARRIER)


def test_single_mixer_image_and_third_harmonic_by_hand():
    h = single_mixer(1e-6).harmonics([0.0], (0, -2, 2, -4))[0]
    w1, m1, w3, m3 = h[0], numpy.conj(h[1]), h[2], numpy.conj(h[3])

    # one real channel cannot tell the input from its conjugate
    assert abs(m1) == pytest.approx(abs(w1), rel=1e-9)
    assert abs(m3) == pytest.approx(abs(w3), rel=1e-9)

    # a bipolar 25% pulse train has sin(3 pi / 4) / 3 against sin(pi / 4)
    assert abs(w3) / abs(w1) == pytest.approx(1 / 3, rel=1e-6)


def test_four_phase_path_reads_the_staircase_limit():
    terms = IDEAL.replace(unit_farad=1e-6).carrier_terms(0)
    assert abs(terms["W3"]) < 1e-9 * abs(terms["W1"])
    rejection = measure.third_harmonic_rejection_db(terms["W1"], terms["W3"], terms["M3"])
    assert rejection == pytest.approx(20 * math.log10(3), abs=1e-4)


def test_review_deck_figures():
    # -12.60 dB at even codes and 9.54 dB at code 0, as the review's ideal-switch study printed
    figures = IDEAL.figures(0)
    assert figures["gain_db"] == pytest.approx(-12.604, abs=2e-3)
    assert figures["h3_rejection_db"] == pytest.approx(9.544, abs=2e-3)
    assert IDEAL.figures(1)["gain_db"] == pytest.approx(-18.082, abs=2e-3)


def test_even_code_delay_against_r_times_c():
    # Large C puts the pole far below the carrier, where the switched resistance acts as its mean
    slow = IDEAL.replace(unit_farad=10e-12)
    by_hand = looking_in_resistance(slow, 0) * slow.baseband_farad
    assert slow.group_delay(0, [0.0])[0] == pytest.approx(by_hand, rel=0.01)


def test_codes_step_by_45_degrees_of_lag():
    lags = {code: IDEAL.figures(code)["lag_deg"] for code in range(8)}
    error, _, _ = measure.phase_error(lags)
    assert error < 1.0
    assert measure.model_disagreements(lags, {code: equation5_lag_deg(code) for code in range(8)}) == 0


def test_balanced_path_has_no_image():
    terms = IDEAL.carrier_terms(3)
    assert abs(terms["M1"]) < 1e-9 * abs(terms["W1"])


def test_edge_steps_converge():
    ramped = IDEAL.replace(up_edge=80e-12, threshold=0.4)
    coarse = ramped.replace(edge_steps=16).figures(0)["gain_db"]
    fine = ramped.replace(edge_steps=128).figures(0)["gain_db"]
    assert coarse == pytest.approx(fine, abs=0.02)


# Refusals

@pytest.mark.parametrize("field, value, message", [
    ("up_ohm", -13.0, "up_ohm is -13.0"),
    ("down_ohm", 0.0, "down_ohm is 0.0"),
    ("unit_farad", -1e-12, "unit_farad"),
    ("output_farad", -1e-13, "output_farad"),
    ("down_gap", PERIOD / 4 + 1e-12, "leaves no down-conversion phase"),
    ("up_duty", 0.5, "up_duty"),
    ("bank_code", 8, "bank_code is 8"),
    ("threshold", 1.0, "threshold"),
    ("up_edge", 0.3 * PERIOD, "up_edge"),
])
def test_refuses_bad_parameters(field, value, message):
    with pytest.raises(ModelError, match=message):
        IDEAL.replace(**{field: value})


@pytest.mark.parametrize("code", [-1, 8, 1.0, "1", None])
def test_refuses_unknown_code(code):
    with pytest.raises(ModelError, match="phase code"):
        IDEAL.figures(code)


def test_refuses_non_finite_offset():
    with pytest.raises(ModelError, match="offset"):
        IDEAL.group_delay(0, [math.nan])


def test_live_segment_capacitance_on_live_paths_only():
    path = IDEAL.replace(path_node_farad=100e-15, even_live_farad=40e-15, odd_live_farad=60e-15)

    # code 0 drives I to cos and Q to sin, code 1 every path
    even = path.capacitances(0)
    assert even[[I_COS, Q_SIN]] == pytest.approx([70e-15, 70e-15])
    assert even[[Q_COS, I_SIN]] == pytest.approx([50e-15, 50e-15])
    assert path.capacitances(1)[[I_COS, Q_COS, I_SIN, Q_SIN]] == pytest.approx([80e-15] * 4)


# Bank switches

def switched_bank_hand_delay(path, offset):
    """Group delay of the looking-in resistance across C_fixed and a series R-C branch, by hand."""
    resistance = looking_in_resistance(path, 0)
    fixed = path.fixed_units * path.unit_farad
    switched = path.bank_code * path.unit_farad
    series = path.bank_switch_ohm / path.bank_code

    def phase(omega):
        admittance = 1 / resistance + 1j * omega * fixed + 1j * omega * switched / (1 + 1j * omega * series * switched)
        return numpy.angle(1 / admittance)

    omega, step = 2 * numpy.pi * offset, 2 * numpy.pi * 1e3
    return -(phase(omega + step) - phase(omega - step)) / (2 * step)


def test_bank_switch_against_a_series_branch_by_hand():
    # A 400 ohm branch behind 10 pF has its corner near 40 MHz, so 15 MHz off the carrier it
    # takes a third off the delay. The pole sits far below the carrier, as in the R times C test.
    slow = IDEAL.replace(unit_farad=2e-12, fixed_units=5, bank_code=5, bank_switch_ohm=2000.0)
    model = slow.group_delay(0, [15e6])[0]
    assert model == pytest.approx(switched_bank_hand_delay(slow, 15e6), rel=0.015)
    assert model < 0.8 * slow.replace(bank_switch_ohm=0.0).group_delay(0, [15e6])[0]


@pytest.mark.parametrize("ohm, code, like", [(1e-3, 5, 5), (1e9, 5, 0), (100.0, 0, 0)])
def test_bank_switch_limits(ohm, code, like):
    # A closed switch is the lumped bank, an open one leaves the fixed units, and code 0 has no branch
    switched = IDEAL.replace(bank_code=code, bank_switch_ohm=ohm)
    lumped = IDEAL.replace(bank_code=like)
    assert switched.group_delay(0, [5e6])[0] == pytest.approx(lumped.group_delay(0, [5e6])[0], rel=1e-4)


def test_bank_switch_refuses_negative_resistance():
    with pytest.raises(ModelError, match="bank_switch_ohm"):
        IDEAL.replace(bank_switch_ohm=-1.0)
