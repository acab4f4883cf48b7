"""Capacitance that an sg13_lv_nmos switch hangs on its nodes at the carrier, off and on, per um of width.

Off, we drive the drain with the source and gate at 0 V. On, we drive drain and source together
with the gate at the corner's supply, and half of what we read sits on each side. The channel is
at 0 V in both, as in the delay element.
"""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "review"))
from switch_resistance import kit_folder, simulate  # noqa: E402
from transistor_level import CORNERS  # noqa: E402

WIDTH = 54.0
FINGERS = 10
CARRIER = 2.45e9


def deck(section, temperature, supply):
    return "\n".join([
        f"switch capacitance, {section} at {temperature} C",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temperature}",
        "voff doff 0 dc 0 ac 1",
        f"xoff doff 0 0 0 sg13_lv_nmos w={WIDTH}u l=0.13u ng={FINGERS}",
        "von don 0 dc 0 ac 1",
        f"vgate gate 0 {supply}",
        f"xon don gate don 0 sg13_lv_nmos w={WIDTH}u l=0.13u ng={FINGERS}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CARRIER} {CARRIER}",
        f"let off_farad = -imag(i(voff)) / (2 * pi * {CARRIER})",
        f"let on_farad = -imag(i(von)) / (2 * pi * {CARRIER})",
        "print off_farad on_farad",
        ".endc",
        ".end",
    ]) + "\n"


def read(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    sys.exit(f"no line '{name} = ...' in the output")


def main():
    print(f"{'corner':10} {'off fF/um':>9} {'on, each side fF/um':>20}")
    with tempfile.TemporaryDirectory(prefix="node_capacitance_") as name:
        folder = Path(name)
        kit_folder(folder)
        for corner in CORNERS:
            output = simulate(folder, corner.name, deck(corner.mos, corner.temperature, corner.vdd))
            off = read(output, "off_farad") / WIDTH
            on = read(output, "on_farad") / 2 / WIDTH
            print(f"{corner.name:10} {off * 1e15:9.3f} {on * 1e15:20.3f}")


if __name__ == "__main__":
    main()
