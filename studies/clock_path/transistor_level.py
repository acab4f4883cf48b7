"""The clock's design point at transistor level, codes 0 to 7, with the deck of the signal path study.

Run from the project's root as `python3 studies/clock_path/transistor_level.py`. The point is the one
that `point.py` prints as balanced again: 27 um up-conversion switches, windows of 30% of the period,
each corner's driver edges, and the odd segment's rppd, C_unit and bank codes that balance() chose.
"""

import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "signal_path"))

import transistor_level as deck  # noqa: E402
from design_point import unit_side  # noqa: E402
from point import CANDIDATE_DOWN_EDGE, CANDIDATE_GAP, CANDIDATES, CHOSEN_WIDTH, CHOSEN_WINDOW, RAMP_SHARE  # noqa: E402

# from point.py, balanced again for this clock
ODD_OHM = 226.7
UNIT_FARAD = 0.3183e-12
BANKS = (("tt", 4, 4), ("slow_hot", 0, 0), ("fast_cold", 7, 7))

# the other studies run at the same time
PROCESSES = 5


def main():
    edges = tuple((corner, edge * 1e-12 / RAMP_SHARE, CANDIDATE_DOWN_EDGE / RAMP_SHARE)
                  for corner, edge in zip(("tt", "slow_hot", "fast_cold"), CANDIDATES[CHOSEN_WIDTH]))
    deck.POINT = dataclasses.replace(
        deck.POINT, up_width=CHOSEN_WIDTH * 1e-6, up_fingers=5, up_duty=CHOSEN_WINDOW, up_edge=edges[0][1],
        down_gap=CANDIDATE_GAP, down_edge=CANDIDATE_DOWN_EDGE / RAMP_SHARE, edges=edges, segment0_ohm=ODD_OHM,
        unit_side=round(unit_side(UNIT_FARAD), 2) * 1e-6, banks=BANKS)
    deck.PROCESSES = PROCESSES
    deck.main(["--codes", "0-7"] + sys.argv[1:])


if __name__ == "__main__":
    main()
