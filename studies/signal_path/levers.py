"""The levers of the third-harmonic table and others, each at tt, slow_hot and fast_cold.

Every row but the chosen point is balanced before it is judged. Where the odd segment alone is
faster, rppd in series with it matches code 1's delay to code 0's at tt, and C_unit is centred
so that the bank codes reach 2.5 ns at all three corners as well as they can. Margins are
against the study's targets, so a negative one is a miss.
"""

import multiprocessing

from evaluate import (CORNERS, TARGET_DELAY, Design, balance, envelope, figures, gate_current, margins,
                      signal_path)
from design_point import FIRST_POINT

# plan's first cut, with the design point's clock timing at 25% phases
PLAN = Design(even_width=108.0, up_edge=20e-12, down_gap=16e-12, down_edge=15e-12)
STEP = PLAN.replace(fixed_units=17)
WIDE_ODD = STEP.replace(odd_width=108.0)

LEVERS = [
    ("plan's first cut, N_fixed 13", PLAN),
    ("N_fixed 17 for a 6% step", STEP),
    ("up-conversion 27%", STEP.replace(up_duty=0.27)),
    ("up-conversion 30%", STEP.replace(up_duty=0.30)),
    ("up-conversion a third", STEP.replace(up_duty=0.333)),
    ("up-conversion edges 60 ps", STEP.replace(up_edge=60e-12)),
    ("output 0.5 pF", STEP.replace(output_farad=0.5e-12)),
    ("output 0.9 pF, 100 ohm paths", STEP.replace(output_farad=0.9e-12, even_poly_ohm=80.0)),
    ("even paths 50 ohm rppd", STEP.replace(even_poly_ohm=50.0)),
    ("27% and 50 ohm rppd", STEP.replace(up_duty=0.27, even_poly_ohm=50.0)),
    ("27%, 50 ohm, odd segment 108 um with rppd", WIDE_ODD.replace(up_duty=0.27, even_poly_ohm=50.0)),
    ("sign segments 32.4 um", STEP.replace(even_width=32.4)),
    ("down-conversion 28 um", STEP.replace(down_width=28.0)),
    ("down-conversion gap 12 ps", STEP.replace(down_gap=12e-12)),
    ("up-conversion 72 um", STEP.replace(up_width=72.0)),
    ("chosen point", FIRST_POINT),
]


def judge(lever):
    name, design = lever
    if design != FIRST_POINT:
        design = balance(design)
    return name, design, {corner: figures(design, corner) for corner in CORNERS}


def corner_ratio(design):
    """Delay at slow_hot over fast_cold for each parity, at bank code 3 and nominal cmim."""
    return [envelope(signal_path(design, "slow_hot", cmim=1.0), parity)[0]
            / envelope(signal_path(design, "fast_cold", cmim=1.0), parity)[0] for parity in (0, 1)]


def summary(name, results):
    """Worst figures over the corners, with the targets missed."""
    delays = [delay for result in results.values() for parity in (0, 1)
              for delay in [result[parity]["delay"]] + result[parity]["covers"]]
    missed = sorted({target for result in results.values() for target, value in margins(result).items() if value < 0})
    return (f"{name:44} {min(r['gain0'] for r in results.values()):8.2f} {min(r['h3'] for r in results.values()):6.2f} "
            f"{100 * max(abs(delay / TARGET_DELAY - 1) for delay in delays):8.2f} "
            f"{100 * max(r[parity]['flatness'] for r in results.values() for parity in (0, 1)):7.2f} "
            f"{100 * max(r[parity]['step'] for r in results.values() for parity in (0, 1)):6.2f}  "
            f"{', '.join(missed) if missed else 'none'}")


def main():
    with multiprocessing.Pool(4) as pool:
        rows = pool.map(judge, LEVERS)

    print(f"{'lever':44} {'corner':9} {'gain0 dB':>8} {'h3 dB':>6} {'code':>4} {'bank 0/1':>8} "
          f"{'delay 0/1 ns':>13} {'flat 0/1 %':>11} {'step %':>6} {'gates mA':>8} {'worst margin':>22}")
    for name, design, results in rows:
        for corner, result in results.items():
            margin = margins(result)
            worst = min(margin, key=margin.get)
            delays = "/".join(f"{result[parity]['delay'] * 1e9:.3f}" for parity in (0, 1))
            flatness = "/".join(f"{result[parity]['flatness'] * 100:.2f}" for parity in (0, 1))
            banks = "/".join(str(result[parity]["bank"]) for parity in (0, 1))
            step = max(result[parity]["step"] for parity in (0, 1)) * 100
            print(f"{name:44} {corner:9} {result['gain0']:8.2f} {result['h3']:6.2f} {result['h3_code']:4d} "
                  f"{banks:>8} {delays:>13} {flatness:>11} {step:6.2f} {gate_current(design) * 1e3:8.2f} "
                  f"{worst + ' ' + format(margin[worst], '.2f'):>22}")
        print(f"{'':44} C_unit {design.unit_scale * CORNERS['tt'].unit_farad * 1e12:.3f} pF at tt, "
              f"odd rppd {design.odd_poly_ohm:.1f} ohm")


    # worst over the corners
    print()
    print(f"{'lever':44} {'gain0 dB':>8} {'h3 dB':>6} {'delay %':>8} {'flat %':>7} {'step %':>6}  targets missed")
    for name, _, results in rows:
        print(summary(name, results))

    # corner spread of the delay, with C_d held
    print()
    for name, design in (("N_fixed 17 for a 6% step", STEP), ("chosen point", FIRST_POINT)):
        even, odd = corner_ratio(design)
        print(f"{name}: delay at slow_hot over fast_cold, cmim nominal and bank code 3, even {even:.3f}, odd {odd:.3f}")


if __name__ == "__main__":
    main()
