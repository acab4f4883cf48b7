"""The design point in the switch-level model with the clock that the phase generator delivers.

Run from the project's root as `python3 studies/clock_path/point.py`. The windows and 20 to 80%
edges are those that `signoff sim signoff/clock_path.toml clock --samples 0` printed for the
schematic of clock_phases, the mean of rise and fall.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "signal_path"))

from dryphase import measure  # noqa: E402
from dryphase.model import ModelError  # noqa: E402
from evaluate import NOMINAL_UNIT, balance, figures, signal_path  # noqa: E402
from design_point import FIRST_POINT  # noqa: E402

PERIOD = 1 / 2.45e9

# The model's edges are linear ramps from 0 to 100%, so a 20 to 80% time is 0.6 of one
RAMP_SHARE = 0.6

UP_WIDTH = 27.0

# corner: up window, up edge, down window, down edge, all in ps
MEASURED = {
    "tt": (134.49, 28.30, 70.90, 24.71),
    "slow_hot": (112.10, 38.80, 87.88, 37.93),
    "fast_cold": (126.97, 21.67, 83.70, 18.23),
}


# Candidates: up-conversion width, and the 20 to 80% edges of its driver at tt, slow_hot and
# fast_cold in ps, from `python3 studies/clock_path/drivers.py` (three stages, last NMOS 40 um for
# 27 um switches and 60 um for 54 um, the smallest chains whose pulse survives slow_hot)
CANDIDATES = {27.0: (21.7, 38.2, 15.7), 54.0: (20.7, 31.8, 14.9)}
CANDIDATE_DOWN_EDGE = 20e-12
CANDIDATE_GAP = 16e-12
WINDOWS = (0.27, 0.28, 0.29, 0.30, 0.31)

# the chosen candidate
CHOSEN_WIDTH = 27.0
CHOSEN_WINDOW = 0.30


def candidate(width, edges, duty):
    rows = tuple((corner, edge * 1e-12 / RAMP_SHARE, CANDIDATE_DOWN_EDGE / RAMP_SHARE)
                 for corner, edge in zip(("tt", "slow_hot", "fast_cold"), edges))
    return FIRST_POINT.replace(up_width=width, up_duty=duty, up_edge=rows[0][1], down_gap=CANDIDATE_GAP,
                          down_edge=CANDIDATE_DOWN_EDGE / RAMP_SHARE, corner_edges=rows)


def design(corner):
    up_window, up_edge, down_window, down_edge = (value * 1e-12 for value in MEASURED[corner])
    return FIRST_POINT.replace(up_width=UP_WIDTH, up_duty=up_window / PERIOD, up_edge=up_edge / RAMP_SHARE,
                          down_gap=PERIOD / 4 - down_window, down_edge=down_edge / RAMP_SHARE)


def main():
    # candidates, gain and worst third harmonic of eight codes at bank code 3
    print(f"{'width um':>8} {'window':>6} " + " ".join(f"{corner + ' gain / h3 dB':>24}" for corner in ("tt", "slow_hot", "fast_cold")))
    for width, edges in CANDIDATES.items():
        for duty in WINDOWS:
            cells = []
            for corner in ("tt", "slow_hot", "fast_cold"):
                path = signal_path(candidate(width, edges, duty), corner)
                terms = {code: path.carrier_terms(code) for code in range(8)}
                gain = measure.transducer_gain_db(terms[0]["W1"])
                _, harmonic = measure.worst_third_harmonic(
                    {code: (term["W1"], term["W3"], term["M3"]) for code, term in terms.items()})
                cells.append(f"{gain:11.2f} / {harmonic:5.2f}")
            print(f"{width:8.0f} {duty:6.0%} " + " ".join(f"{cell:>24}" for cell in cells))
    print()

    # the chosen candidate, calibrated
    print(f"chosen: {CHOSEN_WIDTH:g} um switches, windows of {CHOSEN_WINDOW:.0%}, {CHOSEN_WINDOW * PERIOD * 1e12:.1f} ps")
    print(f"{'corner':9} {'gain0 dB':>8} {'h3 dB':>6} {'code':>4} {'bank even/odd':>13} {'delay 0 / 1 ns':>15} "
          f"{'flatness 0 / 1 %':>16}")
    chosen = candidate(CHOSEN_WIDTH, CANDIDATES[CHOSEN_WIDTH], CHOSEN_WINDOW)
    for corner in ("tt", "slow_hot", "fast_cold"):
        report(corner, figures(chosen, corner))
    print()

    # The odd segment's rppd and the unit centred again for this clock, as levers.py does
    balanced = balance(chosen)
    print(f"balanced again: odd-segment rppd {balanced.odd_poly_ohm:.1f} ohm, C_unit {balanced.unit_scale * NOMINAL_UNIT * 1e12:.4f} pF")
    print(f"{'corner':9} {'gain0 dB':>8} {'h3 dB':>6} {'code':>4} {'bank even/odd':>13} {'delay 0 / 1 ns':>15} "
          f"{'flatness 0 / 1 %':>16}")
    for corner in ("tt", "slow_hot", "fast_cold"):
        report(corner, figures(balanced, corner))
    print()

    # the measured clock
    print(f"{'corner':9} {'gain0 dB':>8} {'h3 dB':>6} {'code':>4} {'bank even/odd':>13} {'delay 0 / 1 ns':>15} "
          f"{'flatness 0 / 1 %':>16}")
    for corner in MEASURED:
        try:
            report(corner, figures(design(corner), corner))
        except ModelError as error:
            print(f"{corner:9} the model cannot take this clock: {error}")


def report(corner, result):
    banks = f"{result[0]['bank']} / {result[1]['bank']}"
    delays = f"{result[0]['delay'] * 1e9:.3f} / {result[1]['delay'] * 1e9:.3f}"
    flatness = f"{result[0]['flatness'] * 100:.2f} / {result[1]['flatness'] * 100:.2f}"
    print(f"{corner:9} {result['gain0']:8.2f} {result['h3']:6.2f} {result['h3_code']:4d} {banks:>13} {delays:>15} "
          f"{flatness:>16}")


if __name__ == "__main__":
    main()
