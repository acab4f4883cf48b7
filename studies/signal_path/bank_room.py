"""The bank's unit and fixed group, chosen for room at every corner and crossing with the measured clock.

Run from the project's root as `python3 studies/signal_path/bank_room.py`. It prints the cases, the
candidates' worst margin to the specification's +-10% and, for the chosen candidate and the point
that the clock path left and the best candidates, the calibrated code, delay and codes left at each
end of every case.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dryphase import measure  # noqa: E402
from evaluate import CORNERS, Corner, increments, measured_clock, signal_path  # noqa: E402
from design_point import FIRST_POINT  # noqa: E402

TARGET = 2.5e-9
PERIOD = 1 / measure.CARRIER
LIMIT = 0.10
CODES = 8

# The clock path's own tolerance on the up-conversion window, 122.4 +- 4 ps
WINDOW = 122.4e-12
WINDOW_TOLERANCE = 4e-12

# Crossings of the architecture. Switch figures are switch_quad's extracted on-resistance times
# 54 um from `signoff sim signoff/crossings.toml switch --samples 0`, units from the bank bench of
# the same file, thresholds from the sweep of gate_threshold.py at each corner, and rppd follows
# the kit's sheet resistance. The switches' node capacitances per um are taken at tt.
TT = CORNERS["tt"]
CROSSINGS = {
    "slow_cold": Corner("slow_cold", 14.282 * 54, 0.99296e-12, 0.509, 286 / 260, TT.off_farad, TT.on_farad),
    "ff_hot_low": Corner("ff_hot_low", 16.068 * 54, 0.81402e-12, 0.317, 234 / 260, TT.off_farad, TT.on_farad),
    "sf": Corner("sf", 14.132 * 54, 0.90352e-12, 0.431, 1.0, TT.off_farad, TT.on_farad),
    "fs": Corner("fs", 13.896 * 54, 0.90352e-12, 0.373, 1.0, TT.off_farad, TT.on_farad),
    "tt_slow_passives": Corner("tt_slow_passives", TT.switch, 0.9934e-12, TT.threshold, 286 / 260, TT.off_farad,
                               TT.on_farad),
    "tt_fast_passives": Corner("tt_fast_passives", TT.switch, 0.8137e-12, TT.threshold, 234 / 260, TT.off_farad,
                               TT.on_farad),
}
ALL_CORNERS = {**CORNERS, **CROSSINGS}

@dataclasses.dataclass(frozen=True)
class Bank:
    """C_unit at tt in F, and the fixed units on even and on odd codes."""

    unit: float
    fixed_even: int
    fixed_odd: int

    @property
    def label(self):
        fixed = (f"{self.fixed_even}" if self.fixed_even == self.fixed_odd
                 else f"{self.fixed_even} even / {self.fixed_odd} odd")
        return f"C_unit {self.unit * 1e12:.4f} pF, N_fixed {fixed}"

    def fixed(self, parity):
        return self.fixed_odd if parity else self.fixed_even


# The point that the clock path left (design note "Delay element", section "Design point for the
# clock"), with the odd segment's 226.7 ohm made 4.5 units of the even segment's 50 ohm (design review D8)
POINT = FIRST_POINT.replace(up_width=27.0, odd_poly_ohm=225.0)
LEFT = Bank(0.3183e-12, 17, 17)
CHOSEN = Bank(0.56e-12, 9, 9)
RUNNER_UP = Bank(0.5175e-12, 10, 10)


def clock_design(corner, up_window=None):
    up_duty, up_edge, down_gap, down_edge = measured_clock(corner, up_window)
    return POINT.replace(up_duty=up_duty, up_edge=up_edge, down_gap=down_gap, down_edge=down_edge, corner_edges=())


def model(corner, design, extracted, baseband_farad, rf_scale=1.0):
    """The switch-level model at a corner with C_d given whole, lumped across each pair."""
    path = signal_path(design, ALL_CORNERS[corner], bank_code=0)
    if extracted:
        extra = increments(design)
        path = path.replace(rf_node_farad=path.rf_node_farad + 2 * extra["rf"] * rf_scale,
                            baseband_node_farad=path.baseband_node_farad + 2 * extra["baseband"],
                            path_node_farad=path.path_node_farad + 2 * extra["path"],
                            output_node_farad=path.output_node_farad + 2 * extra["output"])
    return path.replace(unit_farad=baseband_farad, fixed_units=1, bank_code=0)


# Up-conversion windows of each case: measured, the ends of the clock path's tolerance, and the
# measured window 4 ps either way, since some corners already lie outside the tolerance
WINDOWS = ("measured", "short", "long", "measured short", "measured long")


@dataclasses.dataclass(frozen=True)
class Case:
    corner: str
    window: str
    extracted: bool
    rf_scale: float = 1.0

    @property
    def label(self):
        return f"{self.corner}, {self.window}" + ("" if self.extracted else ", schematic")

    def design(self):
        measured = measured_clock(self.corner)[0] * PERIOD
        up = {"measured": None, "short": WINDOW - WINDOW_TOLERANCE, "long": WINDOW + WINDOW_TOLERANCE,
              "measured short": measured - WINDOW_TOLERANCE, "measured long": measured + WINDOW_TOLERANCE}[self.window]
        return clock_design(self.corner, up)


def cases(rf_scale=1.0):
    return [Case(corner, window, True, rf_scale) for corner in ALL_CORNERS for window in WINDOWS]


def delay_curves(case_list, grid):
    """Envelope delay of codes 0 and 1 against C_d for every case, [case][parity] -> delays on the grid."""
    curves = {}
    for case in case_list:
        design = case.design()
        curves[case] = {}
        for parity in (0, 1):
            delays, flatness = [], []
            for farad in grid:
                path = model(case.corner, design, case.extracted, farad, case.rf_scale)
                tones = dict(zip(measure.TONES, path.wanted(parity, measure.TONES)))
                delay, flat = measure.envelope_delay(tones)
                delays.append(delay)
                flatness.append(flat)
            curves[case][parity] = np.array(delays)
            curves[case][parity + 2] = np.array(flatness)
    return curves


def delay_at(curve, grid, farad):
    """Delay at any C_d, interpolated in log-log between grid points."""
    return np.exp(np.interp(np.log(farad), np.log(grid), np.log(curve)))


def calibrate(bank, case, parity, curve, grid):
    """(code, delay) nearest the target, and every code's delay, for one case and parity."""
    scale = ALL_CORNERS[case.corner].unit_farad / TT.unit_farad
    farads = (bank.fixed(parity) + np.arange(CODES)) * bank.unit * scale
    delays = delay_at(curve, grid, farads)
    code = int(np.argmin(abs(delays - TARGET)))
    return code, float(delays[code]), delays


def margin(bank, curves, grid):
    """Worst margin to +-10% over cases and parities, and where it falls."""
    worst = None
    for case, pair in curves.items():
        for parity in (0, 1):
            code, delay, _ = calibrate(bank, case, parity, pair[parity], grid)
            left = LIMIT - abs(delay / TARGET - 1)
            if worst is None or left < worst[0]:
                worst = (left, case, parity, code, delay)
    return worst


UNITS = np.arange(0.200, 0.600, 0.0025) * 1e-12
FIXED = range(6, 31)


def worst_errors(curves, grid):
    """Worst distance from the target over the cases, [parity][fixed units] -> array over UNITS."""
    worst = {parity: {fixed: np.zeros(len(UNITS)) for fixed in FIXED} for parity in (0, 1)}
    for case, pair in curves.items():
        scale = ALL_CORNERS[case.corner].unit_farad / TT.unit_farad
        for parity in (0, 1):
            for fixed in FIXED:
                farads = (fixed + np.arange(CODES))[None, :] * UNITS[:, None] * scale
                delays = delay_at(pair[parity], grid, farads)
                error = np.min(abs(delays / TARGET - 1), axis=1)
                worst[parity][fixed] = np.maximum(worst[parity][fixed], error)
    return worst


def search(curves, grid, parity_group):
    """Banks over the grid of units and fixed groups with their worst margin, best first.

    With a parity group the two parities' fixed units are chosen apart, and since each parity's
    error depends on its own fixed units only, each is the best for its parity at that unit.
    """
    worst = worst_errors(curves, grid)
    results = []
    for index, unit in enumerate(UNITS):
        if parity_group:
            even = min(FIXED, key=lambda fixed: worst[0][fixed][index])
            odd = min(FIXED, key=lambda fixed: worst[1][fixed][index])
            pairs = [(even, odd)]
        else:
            pairs = [(fixed, fixed) for fixed in FIXED]
        for even, odd in pairs:
            bank = Bank(float(unit), even, odd)
            results.append((margin(bank, curves, grid), bank))
    results.sort(key=lambda item: -item[0][0])
    return results


def best_per_fixed(results):
    """The best unit for each fixed group, best first."""
    seen = {}
    for result, bank in results:
        key = (bank.fixed_even, bank.fixed_odd)
        if key not in seen:
            seen[key] = (result, bank)
    return sorted(seen.values(), key=lambda item: -item[0][0])


def flatness_at(bank, case, parity, pair, grid):
    """Flatness at the calibrated code, interpolated in C_d."""
    code, _, _ = calibrate(bank, case, parity, pair[parity], grid)
    scale = ALL_CORNERS[case.corner].unit_farad / TT.unit_farad
    farad = (bank.fixed(parity) + code) * bank.unit * scale
    return float(np.interp(np.log(farad), np.log(grid), pair[parity + 2]))


def table(bank, curves, grid):
    print(f"{bank.label}")
    print(f"{'case':34} {'code 0: bank, delay, off, flatness':>40} {'code 1: bank, delay, off, flatness':>40}")
    for case, pair in curves.items():
        cells = []
        for parity in (0, 1):
            code, delay, _ = calibrate(bank, case, parity, pair[parity], grid)
            flatness = flatness_at(bank, case, parity, pair, grid)
            cells.append(f"{code}, {delay * 1e9:.3f} ns, {100 * (delay / TARGET - 1):+5.1f}%, {100 * flatness:.2f}%")
        print(f"{case.label:34} {cells[0]:>40} {cells[1]:>40}")
    summary(bank, curves, grid)
    print()


def summary(bank, curves, grid):
    left, case, parity, code, delay = margin(bank, curves, grid)
    print(f"worst margin {100 * left:.2f} points, code {parity} at {case.label}, bank code {code}, {delay * 1e9:.3f} ns")
    flat, where = max((flatness_at(bank, case, parity, pair, grid), (case, parity))
                      for case, pair in curves.items() for parity in (0, 1))
    print(f"worst flatness at the calibrated code {100 * flat:.2f}%, code {where[1]} at {where[0].label}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", type=int, default=25, help="C_d grid points from 3 to 12 pF")
    arguments = parser.parse_args()
    grid = np.geomspace(3e-12, 12e-12, arguments.points)

    extra = increments(POINT)
    print("extraction's increment on each side: " + ", ".join(f"{node} {farad * 1e15:.0f} fF" for node, farad in extra.items()))
    print()
    case_list = cases()
    curves = delay_curves(case_list, grid)

    # the point that the clock path left
    table(LEFT, curves, grid)

    # candidates
    for parity_group in (False, True):
        results = search(curves, grid, parity_group)
        print("candidates, fixed group switched by parity" if parity_group else "candidates, one fixed group")
        print(f"{'bank':44} {'worst margin':>12}  where")
        for (left, case, parity, code, delay), bank in best_per_fixed(results)[:8]:
            print(f"{bank.label:44} {100 * left:10.2f} pt  code {parity} at {case.label}, bank {code}")
        print()
        for _, bank in best_per_fixed(results)[:1 if parity_group else 3]:
            table(bank, curves, grid)

    # the two leading banks with the RF node's increment off by half either way
    for rf_scale in (0.5, 1.5):
        moved = delay_curves(cases(rf_scale), grid)
        for bank in (CHOSEN, RUNNER_UP):
            print(f"{bank.label}, RF node increment x {rf_scale:g}")
            summary(bank, moved, grid)
            print()


if __name__ == "__main__":
    main()
