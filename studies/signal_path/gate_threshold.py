"""Conductance of the up-conversion switch against its gate voltage, fitted to the model's triode line.

The switch-level model lets a switch conduct above a fraction `threshold` of the supply, with its
conductance growing linearly from there to its on value at full gate. We sweep the gate of one
54 um sg13_lv_nmos with its channel at 0 V and fit that line from 0.6 V to the corner's supply.
"""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "review"))
from switch_resistance import kit_folder, simulate  # noqa: E402
from transistor_level import CORNERS  # noqa: E402

ACROSS = 0.01
FIT_FROM = 0.6
STEP = 0.01


def deck(section, temperature, supply):
    return "\n".join([
        f"switch conductance against gate, {section} at {temperature} C",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temperature}",
        "vg g 0 0",
        f"vd d 0 {ACROSS / 2}",
        f"vs s 0 {-ACROSS / 2}",
        "x1 d g s 0 sg13_lv_nmos w=54u l=0.13u ng=10",
        ".control",
        "set num_threads=1",
        f"dc vg 0 {supply} {STEP}",
        f"let conductance = -i(vd) / {ACROSS}",
        "print conductance",
        ".endc",
        ".end",
    ]) + "\n"


def sweep(folder, corner):
    output = simulate(folder, corner.name, deck(corner.mos, corner.temperature, corner.vdd))
    rows = [line.split() for line in output.splitlines()]
    rows = [(float(row[1]), float(row[2])) for row in rows if len(row) == 3 and row[0].isdigit()]
    expected = round(corner.vdd / STEP) + 1
    if len(rows) != expected:
        sys.exit(f"{corner.name}: read {len(rows)} points of the sweep, expected {expected}")
    return np.array(rows)


def main():
    print(f"{'corner':10} {'supply V':>8} {'g at supply mS':>14} {'line from V':>11} {'threshold':>9} "
          f"{'g(0.6 V) / on':>14}")
    with tempfile.TemporaryDirectory(prefix="gate_threshold_") as name:
        folder = Path(name)
        kit_folder(folder)
        for corner in CORNERS:
            points = sweep(folder, corner)
            supply = corner.vdd
            fitted = points[points[:, 0] >= FIT_FROM - 1e-9]
            slope, intercept = np.polyfit(fitted[:, 0], fitted[:, 1], 1)
            start = -intercept / slope
            on = points[-1, 1]
            middle = points[np.argmin(abs(points[:, 0] - FIT_FROM)), 1]
            print(f"{corner.name:10} {supply:8.2f} {on * 1e3:14.2f} {start:11.3f} {start / supply:9.3f} "
                  f"{middle / on:14.2f}")


if __name__ == "__main__":
    main()
