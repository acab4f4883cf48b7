"""Duty, rising skew, edges and current of the clock converter on the real divider, at each corner and crossing.

Run from the project's root as `python3 studies/clock_path/converter.py`, after `make netlists`. It runs
`signoff sim signoff/converter.toml converter` once over the corners and once on the mismatch samples at tt,
and reads the figures that the bench prints into each run's post.log.
"""

import re
import subprocess
import sys
import time
from pathlib import Path

CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold", "sf", "fs", "tt_slow_passives", "tt_fast_passives")
AMPLITUDES = (0.3, 0.6)
SAMPLES = 8

# ngspice processes at once, one thread each
JOBS = 4

OUTPUTS = ("i", "ib", "q", "qb")
FOLDER = re.compile(r"^(?P<corner>\w+?)_clock_vpk_(?P<amplitude>[0-9.]+)(?:_vdd_(?P<vdd>[0-9.]+))?(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(out, *options):
    command = ["signoff", "sim", "signoff/converter.toml", "converter", "--schematic", "-j", str(JOBS), "--out", out, *options]
    done = subprocess.run(command, capture_output=True, text=True)
    if "Not a sign-off" not in done.stdout:
        sys.exit(f"{' '.join(command)} did not finish:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return " ".join(command)


def read(out):
    """(corner, amplitude, vdd or None, sample or None) to a mapping of figure name to value."""
    found = {}
    for folder in sorted(Path(out, "spec", "converter").iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        figures = {}
        log = folder / "post.log"
        for line in log.read_text().splitlines() if log.is_file() else []:
            figure = FIGURE.match(line.strip())
            if figure:
                figures[figure.group(1)] = float(figure.group(2))
        if "converters_ma" not in figures:
            sys.exit(f"{folder} gave no figures")
        vdd, sample = match.group("vdd"), match.group("sample")
        found[match.group("corner"), float(match.group("amplitude")), vdd and float(vdd), sample and int(sample)] = figures
    return found


def row(label, figures):
    duties = " / ".join(f"{figures[f'{output}_duty_pct']:.2f}" for output in OUTPUTS)
    skew = max(figures["i_rise_skew_pct"], figures["q_rise_skew_pct"])
    edge = max(figures[f"{output}_edge_ps"] for output in OUTPUTS)
    return (f"| {label} | {duties} | {skew:.2f} | {figures['i_delay_ps']:.1f} / {figures['q_delay_ps']:.1f} "
            f"| {figures['delay_difference_ps']:.2f} | {edge:.1f} | {figures['converters_ma']:.3f} | {figures['input_swing_v']:.3f} |")


def main():
    begin = time.monotonic()

    # corners, each at its own supply and at 1.2 V for the current
    corners_out = "build/studies/converter/corners"
    corners_command = run(corners_out, "--corner", ",".join(CORNERS), "--samples", "0")
    corners = read(corners_out)

    # mismatch samples at tt
    samples_out = "build/studies/converter/samples"
    samples_command = run(samples_out, "--corner", "tt", "--samples", str(SAMPLES),
                          "--at", "clock_vpk=" + ",".join(f"{amplitude:g}" for amplitude in AMPLITUDES))
    samples = read(samples_out)

    header = ("| {} | duty of i / ib / q / qb, % | rising skew, % of the period | delay of i / q, ps | I-Q rising delay difference, ps "
              "| slowest 20-80% edge, ps | current of both, mA | divider swing, V |")
    rule = "|---|---|---|---|---|---|---|---|"
    print(f"{corners_command}\n")
    print(header.format("corner, clock") + "\n" + rule)
    for corner in CORNERS:
        for amplitude in AMPLITUDES:
            print(row(f"{corner}, {amplitude:g} V", corners[corner, amplitude, None, None]))
    print("\nCurrent at 1.2 V with 0.6 V of clock, each corner's own process and temperature\n")
    print("| corner | current of both, mA |\n|---|---|")
    for corner in CORNERS:
        print(f"| {corner} | {corners[corner, 0.6, 1.2, None]['converters_ma']:.3f} |")
    print(f"\n{samples_command}\n")
    print(header.format("sample, clock") + "\n" + rule)
    for amplitude in AMPLITUDES:
        for sample in range(1, SAMPLES + 1):
            print(row(f"{sample}, {amplitude:g} V", samples[("tt", amplitude, None, sample)]))
    print(f"\nwall time {time.monotonic() - begin:.0f} s with {JOBS} ngspice processes")


if __name__ == "__main__":
    main()
