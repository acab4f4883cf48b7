"""The divider's free-running rate and its lowest dividing amplitude at each corner and crossing.

Run from the project's root as `python3 studies/clock_path/divider.py`, after `make netlists`. It runs
`signoff sim signoff/divider.toml divider` over the amplitudes below and reads the figures that the
bench prints. An amplitude counts as dividing only when it and every larger one give LO at exactly half
the clock.
"""

import re
import subprocess
import sys
import time

CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold", "sf", "fs", "tt_slow_passives", "tt_fast_passives")

# peak differential clock in V, 0 for no clock at all
AMPLITUDES = (0.0, 0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6)

# ngspice processes at once
JOBS = 6

LINE = re.compile(r"^divider (\S+) clock_vpk=([0-9.]+): (.*)$")


def run():
    command = ["signoff", "sim", "signoff/divider.toml", "divider", "--corner", ",".join(CORNERS),
               "--at", "clock_vpk=" + ",".join(f"{amplitude:g}" for amplitude in AMPLITUDES), "-j", str(JOBS)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"{' '.join(command)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def parse(printed):
    """(corner, amplitude) to a mapping of figure name to value."""
    found = {}
    for line in printed.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        corner, amplitude, figures = match.groups()
        if "=" not in figures or "error" in figures.lower():
            sys.exit(f"run at {corner}, {amplitude} V gave no figures: {figures}")
        found[corner, float(amplitude)] = {name: float(value) for name, value in
                                           (pair.split("=") for pair in figures.split(", "))}
    missing = [(corner, amplitude) for corner in CORNERS for amplitude in AMPLITUDES if (corner, amplitude) not in found]
    if missing:
        sys.exit(f"no figures for {missing}")
    return found


def lowest(found, corner):
    """The smallest amplitude from which every larger one divides, or None."""
    best = None
    for amplitude in sorted(AMPLITUDES, reverse=True):
        if amplitude == 0 or not found[corner, amplitude]["half_rate"]:
            break
        best = amplitude
    return best


def main():
    begin = time.monotonic()
    found = parse(run())
    print("| corner | free-running output, GHz | lowest dividing clock, V pk diff | current at 0.3 / 0.6 V, mA | swing at 0.3 / 0.6 V, V pk diff | lowest emitter node, V | I/Q skew at 0.3 / 0.6 V, ps |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        free = found[corner, 0.0]
        low = lowest(found, corner)
        at = {amplitude: found[corner, amplitude] for amplitude in (0.3, 0.6)}
        emitter = min(found[corner, amplitude]["emitter_low_v"] for amplitude in AMPLITUDES)
        print(f"| {corner} | {free['output_ghz']:.3f} | {'none' if low is None else f'{low:g}'} "
              f"| {at[0.3]['divider_ma']:.2f} / {at[0.6]['divider_ma']:.2f} "
              f"| {at[0.3]['swing_v']:.3f} / {at[0.6]['swing_v']:.3f} | {emitter:.3f} "
              f"| {at[0.3]['divider_skew_ps']:.2f} / {at[0.6]['divider_skew_ps']:.2f} |")
    print(f"\n{len(CORNERS) * len(AMPLITUDES)} runs, wall time {time.monotonic() - begin:.0f} s with {JOBS} ngspice processes")


if __name__ == "__main__":
    main()
