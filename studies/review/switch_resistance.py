"""On-resistance of one 54 um up-conversion switch against its channel level, gate level and corner."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
WIDTH = "54u"
LENGTH = "0.13u"
FINGERS = 10
ACROSS = 0.01

# name, model section, temperature, (channel level, gate level) points
COMMON_MODE = ("tt", "mos_tt", 27, [(0.0, 1.2), (0.0, 1.14), (0.6, 1.2), (0.6, 1.14)])
CORNERS = [
    ("tt", "mos_tt", 27, [(0.0, 1.2)]),
    ("slow_hot", "mos_ss", 85, [(0.0, 1.14)]),
    ("slow_cold", "mos_ss", -40, [(0.0, 1.14)]),
    ("fast_cold", "mos_ff", -40, [(0.0, 1.26)]),
]


def deck(section, temperature, points):
    lines = [f"review switch resistance, {section} at {temperature} C", f".lib cornerMOSlv.lib {section}", f".temp {temperature}"]
    for index, (channel, gate) in enumerate(points):
        lines += [
            f"vg{index} g{index} 0 {gate}",
            f"vd{index} d{index} 0 {channel + ACROSS / 2}",
            f"vs{index} s{index} 0 {channel - ACROSS / 2}",
            f"x{index} d{index} g{index} s{index} 0 sg13_lv_nmos w={WIDTH} l={LENGTH} ng={FINGERS}",
        ]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print -(v(d{i}) - v(s{i})) / i(vd{i})" for i in range(len(points))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def kit_folder(folder):
    """Copy the kit's .spiceinit into a run folder, which loads the device models."""
    spiceinit = Path(pdk_root()) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        sys.exit(f"the kit's {spiceinit} is missing")
    shutil.copy(spiceinit, folder)


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, PDK_ROOT=pdk_root(), PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        sys.exit(f"ngspice failed on {name}:\n{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def run(folder, table):
    name, section, temperature, points = table
    output = simulate(folder, f"{name}_{len(points)}", deck(section, temperature, points))
    values = [float(value) for value in re.findall(r"(?m)^-\(v\(d\d+\).*=\s*(\S+)\s*$", output)]
    if len(values) != len(points) or min(values) <= 0:
        sys.exit(f"{name}: expected {len(points)} positive resistances, read {values}")
    return [(name, temperature, channel, gate, value) for (channel, gate), value in zip(points, values)]


def main():
    with tempfile.TemporaryDirectory(prefix="review_switch_") as name:
        folder = Path(name)
        kit_folder(folder)

        # common mode of the signal nodes
        rows = run(folder, COMMON_MODE)
        reference = rows[0][4]
        print(f"{'corner':10} {'channel V':>9} {'gate V':>7} {'ron ohm':>8} {'ratio':>6}")
        for corner, _, channel, gate, value in rows:
            print(f"{corner:10} {channel:9.2f} {gate:7.2f} {value:8.2f} {value / reference:6.2f}")

        # signal-path switch over the corners
        print()
        print(f"{'corner':10} {'temp C':>7} {'gate V':>7} {'ron ohm':>8}")
        for table in CORNERS:
            for corner, temperature, _, gate, value in run(folder, table):
                print(f"{corner:10} {temperature:7d} {gate:7.2f} {value:8.2f}")


if __name__ == "__main__":
    main()
