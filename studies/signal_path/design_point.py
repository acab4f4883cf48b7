"""Figures of the chosen design point at tt, slow_hot and fast_cold in the switch-level model.

Run from the project's root as `python3 studies/signal_path/design_point.py`, or with --first for
the first point, which the clock path and the baseband cells have since moved.
"""

import argparse
import math
import time

from evaluate import (CMIM_AREA, CMIM_EDGE, CORNERS, NOMINAL_UNIT, Design, figures, gate_current, margins, measured_clock,
                      node_farads, signal_path)
from dryphase.model import SignalPath, equation5_group_delay, looking_in_resistance

# The first point, found by levers.py's balance(): rppd of the odd segment and C_unit are the values it
# returned. The clock path and the bank's room study moved it to CHOSEN below.
FIRST_POINT = Design(
    up_width=54.0,
    down_width=14.0,
    even_width=32.4,
    odd_width=32.4,
    odd_poly_ohm=213.9,
    even_poly_ohm=50.0,
    output_farad=0.0,
    fixed_units=17,
    unit_scale=0.389,
    up_duty=0.27,
    up_edge=20e-12,
    down_gap=16e-12,
    down_edge=15e-12,
)


# The built cells on their extracted layouts at each corner, printed by `signoff sim
# signoff/primitives.toml sign` and `delay_bank --corner tt,slow_hot,fast_cold --samples 0`: the
# path resistance of the even and the odd segment with its rppd, C_unit as the least-squares fit
# of (9 + k) x C_unit to the eight codes, and the 1-unit group's switch.
CELLS = {
    "tt": (76.54, 253.29, 0.56534e-12, 139.57),
    "slow_hot": (85.12, 274.38, 0.62118e-12, 172.23),
    "fast_cold": (70.26, 235.32, 0.50952e-12, 120.45),
}

# Wiring on each side of the RF, baseband, path and output nodes, in F. The sign cells and the bank
# are taken from `signoff extract signoff/primitives.toml sign_cell delay_bank`: 19.2 fF on each bb
# net and 34.9 fF on each path net of a sign cell, and the bank's 96 fF from bb_n and 14 fF from
# bb_p to vss with about 20 fF of switch sources, 65 fF a side. The mixers keep switch_quad's
# 0.25 fF per um of switch, and every node keeps 20 fF of routing between cells.
ROUTING = 20e-15
MIXER_WIRING = 0.25e-15
EXTRACTED_EXTRA = (
    4 * 14.0 * MIXER_WIRING + ROUTING,
    2 * 14.0 * MIXER_WIRING + 2 * 19.2e-15 + 65e-15 + ROUTING,
    34.9e-15 + 2 * 27.0 * MIXER_WIRING + ROUTING,
    8 * 27.0 * MIXER_WIRING + ROUTING,
)

# The point with the clock that the clock bench measures, 27 um up-conversion switches, the odd
# segment's rppd at 4.5 units of the even one's 50 ohm, and the bank of bank_room.py
BUILT = FIRST_POINT.replace(up_width=27.0, odd_poly_ohm=225.0, fixed_units=9, unit_scale=0.56e-12 / NOMINAL_UNIT,
                            up_duty=0.30, up_edge=40e-12, down_gap=16e-12, down_edge=20e-12)
CHOSEN = BUILT.replace(
    clocks=tuple((corner, *measured_clock(corner)) for corner in CORNERS),
    cells=tuple((corner, *CELLS[corner]) for corner in CORNERS),
    node_extra=EXTRACTED_EXTRA,
)


def unit_side(farad):
    """Side in um of the square cmim unit of a capacitance, from the kit's area and edge figures."""
    area, edge = CMIM_AREA, 4 * CMIM_EDGE
    return (-edge + math.sqrt(edge ** 2 + 4 * area * farad)) / (2 * area)


def aimed(design):
    """The design with the 122.4 ps up-conversion windows that the clock path's rows ask for, and the measured edges."""
    return design.replace(clocks=tuple((name, 0.30, *rest) for name, _, *rest in design.clocks))


def levers():
    """Code 0 gain, worst third harmonic, worst flatness and the delays of codes 0 and 1 with one lever moved."""
    base = aimed(CHOSEN)
    down_window = 86e-12
    period = 1 / 2.45e9
    rows = [
        ("as built", base),
        ("down-conversion 18 um", base.replace(down_width=18.0)),
        ("down-conversion 22 um", base.replace(down_width=22.0)),
        ("even rppd 40 ohm", base.replace(even_poly_ohm=40.0, cells=tuple(
            (name, even - 10.0, *rest) for name, even, *rest in base.cells))),
        ("even rppd 60 ohm", base.replace(even_poly_ohm=60.0, cells=tuple(
            (name, even + 10.0, *rest) for name, even, *rest in base.cells))),
        ("up-conversion window 31%", base.replace(clocks=tuple((name, 0.31, *rest) for name, _, *rest in base.clocks))),
        ("up-conversion window 29%", base.replace(clocks=tuple((name, 0.29, *rest) for name, _, *rest in base.clocks))),
        ("up-conversion 36 um", base.replace(up_width=36.0)),
        ("up-conversion 20 um", base.replace(up_width=20.0)),
        ("up-conversion 14 um", base.replace(up_width=14.0)),
        ("down-conversion window 86 ps", base.replace(clocks=tuple(
            (name, duty, up, period / 4 - down_window, min(down, 0.9 * down_window))
            for name, duty, up, _, down in base.clocks))),
        ("no extraction increment", base.replace(node_extra=())),
        ("bank switches closed", base.replace(cells=tuple((*rest, 0.0) for *rest, _ in base.cells))),
    ]
    print(f"{'lever':30} " + " ".join(f"{corner + ': gain / h3 / flatness / delays':>44}" for corner in CORNERS))
    for label, design in rows:
        cells = []
        for corner in CORNERS:
            result = figures(design, corner)
            flatness = max(result[parity]["flatness"] for parity in (0, 1)) * 100
            cells.append(f"{result['gain0']:.2f} / {result['h3']:.2f} / {flatness:.2f} / "
                         f"{result[0]['delay'] * 1e9:.3f}, {result[1]['delay'] * 1e9:.3f}")
        print(f"{label:30} " + " ".join(f"{cell:>44}" for cell in cells), flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", action="store_true", help="the first point, before the clock path and the cells")
    parser.add_argument("--levers", action="store_true", help="the built point with one lever moved at a time")
    arguments = parser.parse_args()
    if arguments.levers:
        levers()
        return
    design = FIRST_POINT if arguments.first else CHOSEN
    period = 1 / 2.45e9

    # sizes and clock
    unit = design.unit_scale * CORNERS["tt"].unit_farad
    print(f"C_unit {unit * 1e12:.4f} pF at tt, a square of {unit_side(unit):.2f} um, N_fixed {design.fixed_units}, "
          f"C_d {design.fixed_units * unit * 1e12:.2f} to {(design.fixed_units + 7) * unit * 1e12:.2f} pF")
    print(f"switches: up-conversion {design.up_width} um, down-conversion {design.down_width} um, sign segment 1 "
          f"{design.even_width} um with {design.even_poly_ohm:.1f} ohm rppd, segment 0 {design.odd_width} um with "
          f"{design.odd_poly_ohm:.1f} ohm rppd, output capacitor {design.output_farad * 1e12:.2f} pF")
    nodes = node_farads(design, CORNERS["tt"])
    print("switch capacitance on each side at tt: " + ", ".join(f"{name} {farad * 1e15:.0f} fF"
                                                                for name, farad in nodes.items()))
    if design.node_extra:
        print("and the extraction's increment: " + ", ".join(
            f"{name} {farad * 1e15:.0f} fF" for name, farad in zip(("rf", "baseband", "path", "output"), design.node_extra)))
    for corner, supply in (("tt", 1.2), ("slow_hot", 1.14), ("fast_cold", 1.26)):
        path = signal_path(design, corner)
        gap = path.down_gap - 2 * (0.5 - 0.3 / supply) * path.down_edge
        print(f"{corner}: up-conversion {path.up_duty * period * 1e12:.1f} ps between 50% points, "
              f"edges {path.up_edge * 1e12:.0f} ps; down-conversion {(period / 4 - path.down_gap) * 1e12:.1f} ps, "
              f"edges {path.down_edge * 1e12:.0f} ps, gap {path.down_gap * 1e12:.0f} ps at 50% and "
              f"{gap * 1e12:.1f} ps below 0.3 V; switch gates {gate_current(design, supply) * 1e3:.2f} mA; "
              f"sign paths {path.sign_even_ohm:.1f} / {path.sign_odd_ohm:.1f} ohm, up {path.up_ohm:.1f} ohm, "
              f"down {path.down_ohm:.1f} ohm, C_unit {path.unit_farad * 1e12:.4f} pF, "
              f"bank switch {path.bank_switch_ohm:.0f} ohm a unit")

    # codes at each corner
    print()
    print(f"{'corner':9} {'code':>4} {'gain dB':>8} {'lag deg':>8} {'h3 dB':>6}")
    results = {}
    for corner in CORNERS:
        results[corner] = figures(design, corner)
        path = signal_path(design, corner)
        for code in range(8):
            terms = path.figures(code)
            print(f"{corner:9} {code:4d} {terms['gain_db']:8.2f} {terms['lag_deg']:8.2f} "
                  f"{terms['h3_rejection_db']:6.2f}")

    # calibrated delay and margins
    print()
    print(f"{'corner':9} {'parity':>6} {'bank':>4} {'delay ns':>8} {'flat %':>6} {'step %':>6} "
          f"{'bank 0 to 7 ns':>14} {'cmim -10% ns':>12} {'cmim +10% ns':>12} {'equation (5) ns':>15}")
    for corner, result in results.items():
        for parity in (0, 1):
            row = result[parity]
            path = signal_path(design, corner, bank_code=row["bank"])
            hand = equation5_group_delay(looking_in_resistance(path, parity) * path.baseband_farad, 0.0)
            print(f"{corner:9} {parity:6d} {row['bank']:4d} {row['delay'] * 1e9:8.3f} {row['flatness'] * 100:6.2f} "
                  f"{row['step'] * 100:6.2f} {row['span'][0] * 1e9:6.3f} {row['span'][1] * 1e9:6.3f} "
                  f"{row['covers'][0] * 1e9:12.3f} {row['covers'][1] * 1e9:12.3f} {hand * 1e9:15.3f}")
    print()
    print(f"{'corner':9} {'gain0 dB':>8} {'h3 dB':>6} {'code':>4} {'spread dB':>9} {'phase error':>11}  margins")
    for corner, result in results.items():
        margin = margins(result)
        print(f"{corner:9} {result['gain0']:8.2f} {result['h3']:6.2f} {result['h3_code']:4d} {result['spread']:9.2f} "
              f"{result['phase_error']:11.2f}  " + ", ".join(f"{name} {value:.2f}" for name, value in margin.items()))

    # the window that the clock path's rows ask for, with the measured edges
    if design.clocks:
        print()
        print("with 122.4 ps up-conversion windows and the measured edges")
        print(f"{'corner':9} {'gain0 dB':>8} {'h3 dB':>6} {'code':>4} {'bank even/odd':>13} {'delay 0 / 1 ns':>15} "
              f"{'flatness 0 / 1 %':>16}")
        for corner in CORNERS:
            result = figures(aimed(design), corner)
            print(f"{corner:9} {result['gain0']:8.2f} {result['h3']:6.2f} {result['h3_code']:4d} "
                  f"{result[0]['bank']:>6} / {result[1]['bank']:<6} {result[0]['delay'] * 1e9:7.3f} / "
                  f"{result[1]['delay'] * 1e9:.3f} {result[0]['flatness'] * 100:8.2f} / {result[1]['flatness'] * 100:.2f}")

    # up-conversion window off its value, banks held at their codes
    print()
    period = 1 / 2.45e9
    for shift in (-8e-12, -4e-12, 0.0, 4e-12):
        moved = design.replace(up_duty=design.up_duty + shift / period,
                               clocks=tuple((name, duty + shift / period, *rest) for name, duty, *rest in design.clocks))
        worst = min(figures(moved, corner)["h3"] for corner in CORNERS)
        delay = signal_path(moved, "slow_hot", bank_code=results["slow_hot"][0]["bank"]).figures(0)["envelope_s"]
        print(f"up-conversion window {shift * 1e12:+.0f} ps: worst third harmonic {worst:.2f} dB, "
              f"slow_hot code 0 at its bank code {delay * 1e9:.3f} ns")

    # equation (5) at the reference's operating point, the review's ideal switches
    print()
    reference = SignalPath(down_ohm=50.0, up_ohm=13.0, sign_even_ohm=6.0, sign_odd_ohm=60.0, unit_farad=1e-12,
                           fixed_units=15, bank_code=0, down_gap=0.0)
    for code in (0, 1):
        hand = looking_in_resistance(reference, code) * reference.baseband_farad
        print(f"reference point, code {code}: equation (5) {hand * 1e9:.3f} ns, switch-level "
              f"{reference.figures(code)['envelope_s'] * 1e9:.3f} ns")

    # model speed, all eight codes at one corner with the network cache empty
    SignalPath.network.cache_clear()
    start = time.perf_counter()
    path = signal_path(design, "tt")
    for code in range(8):
        path.figures(code)
    print()
    print(f"eight codes at tt, carrier terms and the four delay tones: {time.perf_counter() - start:.3f} s")


if __name__ == "__main__":
    main()
