"""Operating point of a floating switch path, with and without bleed resistors to vss.

The path is one down-conversion pair, one baseband capacitor and one up-conversion pair
with their gates at 1.2 V, between a floating 2 kOhm source and a floating 50 Ohm load.
"""

import re
import sys
import tempfile
from pathlib import Path

from switch_resistance import kit_folder, simulate

BLEED_OHM = 5e3


def deck(bleed):
    lines = [
        "review common mode of a floating path",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        "vgate gate 0 1.2",
        "rsource rf_p rf_n 2k",
        "xdown_p rf_p gate bb_p 0 sg13_lv_nmos w=14u l=0.13u ng=2",
        "xdown_n rf_n gate bb_n 0 sg13_lv_nmos w=14u l=0.13u ng=2",
        "cbaseband bb_p bb_n 15p",
        "xup_p bb_p gate out_p 0 sg13_lv_nmos w=54u l=0.13u ng=10",
        "xup_n bb_n gate out_n 0 sg13_lv_nmos w=54u l=0.13u ng=10",
        "rload out_p out_n 50",
    ]
    if bleed:
        lines += [f"rbleed_p out_p 0 {BLEED_OHM:g}", f"rbleed_n out_n 0 {BLEED_OHM:g}"]
    lines += [".control", "set num_threads=1", "op", "print (v(bb_p) + v(bb_n)) / 2", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    with tempfile.TemporaryDirectory(prefix="review_common_mode_") as name:
        folder = Path(name)
        kit_folder(folder)
        print(f"{'bleed resistors':16} {'baseband common mode V':>22}")
        for bleed in (False, True):
            output = simulate(folder, f"bleed_{'yes' if bleed else 'no'}", deck(bleed))
            found = re.findall(r"(?m)^\(v\(bb_p\).*=\s*(\S+)\s*$", output)
            if len(found) != 1:
                sys.exit(f"no common-mode figure in the output:\n{output[-2000:]}")
            print(f"{'yes' if bleed else 'no':16} {float(found[0]):22.4f}")


if __name__ == "__main__":
    main()
