"""The divider's rate, current, swing, skew and headroom at each corner and crossing.

Run from the project's root as `python3 studies/clock_path/divider.py`, after `make netlists`. It runs
`signoff sim signoff/divider.toml divider` and reads the figures that the bench prints. An amplitude
counts as dividing only when it and every larger one give I at exactly half the clock.
"""

import re
import subprocess
import sys
import time

CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold", "ff_hot_low", "sf", "fs", "tt_slow_passives", "tt_fast_passives")

# peak differential clock in V, 0 for no clock at all
AMPLITUDES = (0.0, 0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6)

# the port's weakest and strongest clock
PORT_AMPLITUDES = (0.3, 0.6)

# ngspice processes at once, one thread each
JOBS = 4

# fixed-seed mismatch samples at tt
SAMPLES = 8

LINE = re.compile(r"^divider (\S+) clock_vpk=([0-9.]+)( vdd=1\.2)?( mismatch)?: (.*)$")
SPREAD = re.compile(r"^([0-9.e+-]+)\.\.([0-9.e+-]+)\(sigma [0-9.e+-]+\)$")


def run(folder, *options):
    command = ["signoff", "sim", "signoff/divider.toml", "divider", "--schematic", "-j", str(JOBS),
               "--out", f"build/studies/divider/{folder}", *options]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"{' '.join(command)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def amplitudes(values):
    return "clock_vpk=" + ",".join(f"{value:g}" for value in values)


def value(text):
    """A figure, or the least and greatest of a mismatch spread."""
    spread = SPREAD.match(text)
    return (float(spread.group(1)), float(spread.group(2))) if spread else float(text)


def greatest(figure):
    return figure[1] if isinstance(figure, tuple) else figure


def least(figure):
    return figure[0] if isinstance(figure, tuple) else figure


def parse(printed):
    """(corner, amplitude, at 1.2 V, mismatch) to a mapping of figure name to value."""
    found = {}
    for line in printed.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        corner, amplitude, held, mismatch, figures = match.groups()
        if "=" not in figures or "error" in figures.lower():
            sys.exit(f"run at {corner}, {amplitude} V gave no figures: {figures}")
        found[corner, float(amplitude), bool(held), bool(mismatch)] = {
            name: value(text) for name, text in (pair.split("=") for pair in figures.split(", "))}
    return found


def check(found, keys):
    missing = [key for key in keys if key not in found]
    if missing:
        sys.exit(f"no figures for {missing}")


def lowest(found, corner):
    """The smallest amplitude from which every larger one divides, or None."""
    best = None
    for amplitude in sorted(AMPLITUDES, reverse=True):
        if amplitude == 0 or not found[corner, amplitude, False, False]["half_rate"]:
            break
        best = amplitude
    return best


def pair(figures, name, digits):
    return " / ".join(f"{greatest(figures[amplitude][name]):.{digits}f}" for amplitude in PORT_AMPLITUDES)


def main():
    begin = time.monotonic()

    # every corner at its own supply
    found = parse(run("corners", "--corner", ",".join(CORNERS), "--at", amplitudes(AMPLITUDES)))

    # current with vdd held at 1.2 V
    found.update(parse(run("supply", "--corner", ",".join(CORNERS), "--at", "vdd=1.2", "--at", amplitudes(PORT_AMPLITUDES))))

    # mismatch at tt
    found.update(parse(run("mismatch", "--corner", "tt", "--samples", str(SAMPLES), "--at", amplitudes(PORT_AMPLITUDES))))

    check(found, [(corner, amplitude, False, False) for corner in CORNERS for amplitude in AMPLITUDES]
          + [(corner, amplitude, True, False) for corner in CORNERS for amplitude in PORT_AMPLITUDES]
          + [("tt", amplitude, False, True) for amplitude in PORT_AMPLITUDES])
    runs = len(CORNERS) * (len(AMPLITUDES) + len(PORT_AMPLITUDES)) + SAMPLES * len(PORT_AMPLITUDES)

    print("| corner | free-running output, GHz | lowest dividing clock, V | current at 1.2 V, 0.3 / 0.6 V, mA "
          "| swing, 0.3 / 0.6 V, V | I/Q skew, 0.3 / 0.6 V, ps | lowest emitter node, 0.3 / 0.6 V, V "
          "| lowest emitter node, any clock, V |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        own = {amplitude: found[corner, amplitude, False, False] for amplitude in PORT_AMPLITUDES}
        held = {amplitude: found[corner, amplitude, True, False] for amplitude in PORT_AMPLITUDES}
        low = lowest(found, corner)
        emitter = min(found[corner, amplitude, False, False]["emitter_low_v"] for amplitude in AMPLITUDES)
        print(f"| {corner} | {found[corner, 0.0, False, False]['output_ghz']:.3f} | {'none' if low is None else f'{low:g}'} "
              f"| {pair(held, 'divider_ma', 2)} | {pair(own, 'swing_v', 3)} | {pair(own, 'divider_skew_ps', 2)} "
              f"| {pair(own, 'emitter_low_v', 3)} | {emitter:.3f} |")

    samples = {amplitude: found["tt", amplitude, False, True] for amplitude in PORT_AMPLITUDES}
    if any(least(figures["half_rate"]) != 1 for figures in samples.values()):
        sys.exit("a mismatch sample at tt does not divide at half the clock")
    print(f"\nLargest of {SAMPLES} mismatch samples at tt, 0.3 / 0.6 V: I/Q skew {pair(samples, 'divider_skew_ps', 2)} ps, "
          f"current {pair(samples, 'divider_ma', 2)} mA")
    print(f"\n{runs} runs, wall time {time.monotonic() - begin:.0f} s with {JOBS} ngspice processes")


if __name__ == "__main__":
    main()
