"""The delay element's signal path with the kit's switches and cmim units, to check the switch-level model.

Run from the project's root as `python3 studies/signal_path/transistor_level.py`. Another script
can import this module, replace POINT and call main().
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

# the library from this clone, which need not be installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dryphase import measure  # noqa: E402
from dryphase.model import SignalPath, weights  # noqa: E402
from evaluate import CMIM_AREA, CMIM_EDGE, CORNERS as MODEL_CORNERS, NOMINAL_UNIT, Design, node_farads  # noqa: E402

KIT = "ihp-sg13g2"
CARRIER = measure.CARRIER
PERIOD = 1 / CARRIER
LENGTH = 0.13e-6
SOURCE_OHM = measure.SOURCE_OHM
LOAD_OHM = measure.LOAD_OHM
BLEED_OHM = 5e3
CODES = (0, 1)

# the delay rows are judged on codes 0 and 1, so other codes run their phase runs alone
DELAY_CODES = (0, 1)

# inputs, peak amperes
PHASE_AMPERE = 100e-6
TONE_AMPERE = 50e-6

# The differential baseband settles with its RC of about 2.5 ns, but the common mode of the signal
# nodes is slower. The operating point at t = 0 has no clock edges, so it starts tens of mV away
# from the level the edges pump it to (about -40 mV on the baseband at tt), and it then settles
# through the 5 kOhm bleed resistors with a time constant of about 10 ns. It moves the switch
# resistance, and at 25 ns it still held gain 0.05 dB off at fast_cold. We wait 200 periods
# (81.6 ns), and the phase runs read windows at half and three quarters of that to show the tail.
SETTLE_PERIODS = 200
SETTLING_LIMIT = 1e-3
PHASE_PERIODS = 20
DELAY_WINDOW = 200e-9

# Steps: the solver's largest step and the uniform resampling step, 2 ps and T / 256
TIME_STEP = 2e-12
SAMPLES_PER_PERIOD = 256

# ngspice processes at once, one thread each
PROCESSES = 4

# On-resistance deck
ACROSS = 0.01
GATE_PROBE_HZ = 100e6


@dataclasses.dataclass(frozen=True)
class Point:
    """Sizes and clock timing of one design point, widths in metres and times in seconds.

    Each sign-cell switch of a segment has its own series resistor of segment0_ohm or
    segment1_ohm at tt. With exclusive_segments at 1, an even code enables segment 1 alone, as at
    the design point, and at 0 both segments, as in the plan's first cut. banks holds (corner,
    even code, odd code) rows that take the place of the two bank codes at those corners, and
    edges holds (corner, up edge, down edge) rows that take the place of the two edges there.
    """

    down_width: float = 14e-6
    down_fingers: int = 2
    up_width: float = 54e-6
    up_fingers: int = 10
    segment0_width: float = 10.8e-6
    segment0_fingers: int = 2
    segment1_width: float = 97.2e-6
    segment1_fingers: int = 18
    segment0_ohm: float = 0.0
    segment1_ohm: float = 0.0
    exclusive_segments: int = 0
    unit_side: float = 24.45e-6
    fixed_units: int = 13
    even_bank_code: int = 3
    odd_bank_code: int = 3
    down_gap: float = 10e-12
    down_edge: float = 20e-12
    up_duty: float = 0.25
    up_edge: float = 20e-12
    output_farad: float = 0.0
    banks: tuple = ()
    edges: tuple = ()

    def __post_init__(self):
        for name in ("down_width", "up_width", "segment0_width", "segment1_width", "unit_side", "down_edge", "up_edge"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} is {getattr(self, name)!r}, it must be positive")
        for name in ("down_fingers", "up_fingers", "segment0_fingers", "segment1_fingers", "fixed_units"):
            if not isinstance(getattr(self, name), int) or getattr(self, name) < 1:
                raise ValueError(f"{name} is {getattr(self, name)!r}, it must be a whole number from 1")
        for name in ("even_bank_code", "odd_bank_code"):
            if getattr(self, name) not in range(8):
                raise ValueError(f"{name} is {getattr(self, name)!r}, it must be 0 to 7")
        if self.down_gap < 0 or self.output_farad < 0 or self.segment0_ohm < 0 or self.segment1_ohm < 0:
            raise ValueError("down_gap, output_farad and the segment resistors must not be negative")
        if self.exclusive_segments not in (0, 1):
            raise ValueError(f"exclusive_segments is {self.exclusive_segments!r}, it must be 0 or 1")
        for row in self.banks:
            if len(row) != 3 or row[0] not in [corner.name for corner in CORNERS] or not set(row[1:]) <= set(range(8)):
                raise ValueError(f"bank row {row!r} is not (corner, even code, odd code)")
        for row in self.edges:
            if len(row) != 3 or row[0] not in [corner.name for corner in CORNERS] or not min(row[1:]) > 0:
                raise ValueError(f"edge row {row!r} is not (corner, up edge, down edge) with both edges positive")
        if not 0 < self.up_duty < 0.5:
            raise ValueError(f"up_duty {self.up_duty!r} must lie between 0 and 0.5")

        # each ramp ends before the next begins
        for name, edge, window in (("down_edge", self.down_edge, PERIOD / 4 - self.down_gap),
                                   ("up_edge", self.up_edge, self.up_duty * PERIOD)):
            if not edge < min(window, PERIOD - window):
                raise ValueError(f"{name} of {edge * 1e12:g} ps does not fit its window of {window * 1e12:g} ps "
                                 f"in a period of {PERIOD * 1e12:g} ps")

    def bank(self, code, corner):
        for name, even, odd in self.banks:
            if name == corner.name:
                return odd if code % 2 else even
        return self.odd_bank_code if code % 2 else self.even_bank_code

    def units(self, code, corner):
        return self.fixed_units + self.bank(code, corner)

    def corner_edges(self, corner):
        """(up edge, down edge) at a corner."""
        for name, up, down in self.edges:
            if name == corner.name:
                return up, down
        return self.up_edge, self.down_edge


@dataclasses.dataclass(frozen=True)
class Corner:
    """A corner of the specification, as the kit's model sections, temperature and supply."""

    name: str
    mos: str
    cap: str
    temperature: float
    vdd: float

    @property
    def rppd(self):
        """Series resistors scale with the kit's rppd sheet resistance, as the study's corner data has it."""
        return MODEL_CORNERS[self.name].rppd


CORNERS = (
    Corner("tt", "mos_tt", "cap_typ", 27, 1.2),
    Corner("slow_hot", "mos_ss", "cap_wcs", 85, 1.14),
    Corner("fast_cold", "mos_ff", "cap_bcs", -40, 1.26),
)

# plan's first cut, run first, and the design point of design_point.py
FIRST_CUT = Point()
POINT = Point(
    down_width=14e-6, down_fingers=2, up_width=54e-6, up_fingers=10,
    segment0_width=32.4e-6, segment0_fingers=6, segment1_width=32.4e-6, segment1_fingers=6,
    segment0_ohm=213.9, segment1_ohm=50.0, exclusive_segments=1, unit_side=15.25e-6, fixed_units=17,
    banks=(("tt", 3, 3), ("slow_hot", 0, 0), ("fast_cold", 7, 7)),
    down_gap=16e-12, down_edge=15e-12, up_duty=0.27, up_edge=20e-12,
)


def number(value):
    return f"{value:.15g}"


def switch(name, drain, gate, source, width, fingers):
    return f"x{name} {drain} {gate} {source} 0 sg13_lv_nmos w={number(width)} l={number(LENGTH)} ng={fingers}"


# Clock phases

def gate_wave(centre, window, edge, vdd):
    """One period of a gate as PWL points from 0 to T, for a PWL that repeats from 0.

    The window is between the 50% points and each edge ramps linearly from 0 to vdd over its
    edge time, centred on the 50% point.
    """
    knees = [(centre - window / 2 - edge / 2, 0.0), (centre - window / 2 + edge / 2, vdd),
               (centre + window / 2 - edge / 2, vdd), (centre + window / 2 + edge / 2, 0.0)]
    distance = abs((centre + PERIOD / 2) % PERIOD - PERIOD / 2)
    start = vdd * min(max((window / 2 + edge / 2 - distance) / edge, 0.0), 1.0)
    points = [(0.0, start)] + [(moment % PERIOD, level) for moment, level in knees] + [(PERIOD, start)]

    # a knee on 0 or T, or on another knee, would repeat a time
    points.sort()
    wave = [points[0]]
    for moment, level in points[1:]:
        if moment - wave[-1][0] > 1e-18:
            wave.append((moment, level))
    return wave


def clock_lines(point, corner):
    lines = []
    up_edge, down_edge = point.corner_edges(corner)
    vdd = corner.vdd
    for kind, window, edge in (("down", PERIOD / 4 - point.down_gap, down_edge),
                               ("up", point.up_duty * PERIOD, up_edge)):
        for n in range(4):
            points = " ".join(f"{number(moment)} {number(level)}" for moment, level in
                              gate_wave(n * PERIOD / 4, window, edge, vdd))
            lines.append(f"v{kind}{90 * n} {kind}{90 * n} 0 pwl({points}) r=0")
    return lines


# Decks

def signal_path(point, corner, code):
    """Netlist of the signal path from rf_p, rf_n to out_p, out_n, without its input."""
    lines = [
        f".lib cornerMOSlv.lib {corner.mos}",
        f".lib cornerCAP.lib {corner.cap}",
        f".temp {corner.temperature}",
        "",
        "* source resistance, floating",
        f"rsource rf_p rf_n {number(SOURCE_OHM)}",
        "",
        "* down-conversion",
    ]
    for phase, (p_side, n_side) in ((0, ("i_p", "i_n")), (180, ("i_n", "i_p")),
                                    (90, ("q_p", "q_n")), (270, ("q_n", "q_p"))):
        lines.append(switch(f"down{phase}_p", "rf_p", f"down{phase}", p_side, point.down_width, point.down_fingers))
        lines.append(switch(f"down{phase}_n", "rf_n", f"down{phase}", n_side, point.down_width, point.down_fingers))

    lines += ["", f"* baseband, {point.units(code, corner)} cmim units across each pair"]
    side = number(point.unit_side)
    for pair in ("i", "q"):
        for unit in range(point.units(code, corner)):
            lines.append(f"xcap_{pair}{unit} {pair}_p {pair}_n cap_cmim w={side} l={side}")

    lines += ["", f"* sign cells, code {code}"]
    for (pair, path), weight in weights(code).items():
        cell = f"{pair}{path}"
        live = {1: "a", -1: "b", 0: None}[weight]
        for control in ("a0", "a1", "b0", "b1"):
            if point.exclusive_segments:
                enabled = control[1] == ("0" if code % 2 else "1")
            else:
                enabled = control[1] == "0" or code % 2 == 0
            on = control[0] == live and enabled
            lines.append(f"v{cell}_{control} {cell}_{control} 0 {number(corner.vdd if on else 0.0)}")
        for segment, width, fingers, ohm in ((0, point.segment0_width, point.segment0_fingers, point.segment0_ohm),
                                             (1, point.segment1_width, point.segment1_fingers, point.segment1_ohm)):
            for name, source, gate, drain in (("straight_p", "p", "a", "p"), ("straight_n", "n", "a", "n"),
                                              ("crossed_p", "p", "b", "n"), ("crossed_n", "n", "b", "p")):
                # series resistor from the baseband pin to its own switch
                start = f"{pair}_{source}"
                if ohm:
                    start = f"{cell}_{name}{segment}_r"
                    lines.append(f"r{cell}_{name}{segment} {pair}_{source} {start} {number(ohm * corner.rppd)}")
                lines.append(switch(f"{cell}_{name}{segment}", start, f"{cell}_{gate}{segment}", f"{cell}_{drain}",
                                    width, fingers))

    lines += ["", "* up-conversion, one quad a path"]
    for pair in ("i", "q"):
        for path, straight, crossed in (("cos", 0, 180), ("sin", 90, 270)):
            cell = f"{pair}{path}"
            lines += [
                switch(f"{cell}_up_straight_p", f"{cell}_p", f"up{straight}", "out_p", point.up_width, point.up_fingers),
                switch(f"{cell}_up_straight_n", f"{cell}_n", f"up{straight}", "out_n", point.up_width, point.up_fingers),
                switch(f"{cell}_up_crossed_p", f"{cell}_p", f"up{crossed}", "out_n", point.up_width, point.up_fingers),
                switch(f"{cell}_up_crossed_n", f"{cell}_n", f"up{crossed}", "out_p", point.up_width, point.up_fingers),
            ]

    lines += [
        "",
        "* load and bleed resistors",
        f"rload out_p out_n {number(LOAD_OHM)}",
        f"rbleed_p out_p 0 {number(BLEED_OHM)}",
        f"rbleed_n out_n 0 {number(BLEED_OHM)}",
    ]
    if point.output_farad > 0:
        lines.append(f"cout out_p out_n {number(point.output_farad)}")

    lines += ["", "* clock phases"] + clock_lines(point, corner)
    return lines


def current_source(name, ampere, frequency, phase_deg):
    """i(t) = ampere cos(2 pi f t + phase) into rf_p and out of rf_n.

    ngspice's SIN takes a sine and its phase in degrees, so the cosine is the sine turned by 90.
    """
    return f"i{name} rf_n rf_p sin(0 {number(ampere)} {number(frequency)} 0 0 {number(phase_deg + 90)})"


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    kind: str
    corner: Corner
    code: int
    deck: str
    start: float
    stop: float
    step: float


def transient(name, kind, point, corner, code, sources, start, window, time_step, samples_per_period):
    """A transient deck that writes out_p and out_n on a uniform grid from start.

    The grid runs two steps past the window, because linearize may drop its last point to rounding.
    """
    step = PERIOD / samples_per_period
    stop = start + window + 2 * step
    lines = [f"signal path at transistor level, {corner.name}, code {code}, {name}"]
    lines += signal_path(point, corner, code)
    lines += ["", "* input"] + sources
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {number(step)} {number(stop)} {number(start)} {number(time_step)}",
        "linearize v(out_p) v(out_n)",
        "set wr_singlescale",
        "set numdgt=15",
        "wrdata output.txt v(out_p) v(out_n)",
        ".endc",
        ".end",
    ]
    return Run(name, kind, corner, code, "\n".join(lines) + "\n", start, stop, step)


def phase_runs(point, corner, code, time_step=TIME_STEP, samples_per_period=SAMPLES_PER_PERIOD, tag=""):
    start = SETTLE_PERIODS // 2 * PERIOD
    window = (SETTLE_PERIODS - SETTLE_PERIODS // 2 + PHASE_PERIODS) * PERIOD
    return [transient(f"{corner.name}_code{code}_phase{phase}{tag}", "phase", point, corner, code,
                      [current_source("in", PHASE_AMPERE, CARRIER, phase)], start, window, time_step,
                      samples_per_period)
            for phase in measure.INPUT_PHASES]


def delay_runs(point, corner, code, time_step=TIME_STEP, samples_per_period=SAMPLES_PER_PERIOD, tag=""):
    runs = []
    for turn in (0, 90):
        sources = [current_source(f"tone{index}", TONE_AMPERE, CARRIER + offset, turn)
                   for index, offset in enumerate(measure.TONES)]
        runs.append(transient(f"{corner.name}_code{code}_delay{turn}{tag}", "delay", point, corner, code, sources,
                              SETTLE_PERIODS * PERIOD, DELAY_WINDOW, time_step, samples_per_period))
    return runs


def resistance_deck(point, corner):
    """On-resistance of each switch kind with 10 mV across a channel at 0 V, and the gate capacitance
    of an up-conversion switch on and off with its channel and body at 0 V."""
    kinds = {
        "down": [(point.down_width, point.down_fingers)],
        "up": [(point.up_width, point.up_fingers)],
        "segment0": [(point.segment0_width, point.segment0_fingers)],
        "segment1": [(point.segment1_width, point.segment1_fingers)],
    }
    lines = [
        f"switch resistance, {corner.name}",
        f".lib cornerMOSlv.lib {corner.mos}",
        f".temp {corner.temperature}",
        f"vgate gate 0 {number(corner.vdd)}",
    ]
    for kind, devices in kinds.items():
        lines += [f"vd_{kind} d_{kind} 0 {number(ACROSS / 2)}", f"vs_{kind} s_{kind} 0 {number(-ACROSS / 2)}"]
        lines += [switch(f"{kind}{index}", f"d_{kind}", "gate", f"s_{kind}", width, fingers)
                  for index, (width, fingers) in enumerate(devices)]
    for state, level in (("on", corner.vdd), ("off", 0.0)):
        lines.append(f"vgate_{state} gate_{state} 0 dc {number(level)} ac 1")
        lines.append(switch(f"gate_{state}", "0", f"gate_{state}", "0", point.up_width, point.up_fingers))
    lines += [".control", "set num_threads=1", "op"]
    for kind in kinds:
        lines += [f"let {kind}_ohm = (v(d_{kind}) - v(s_{kind})) / i(vs_{kind})", f"print {kind}_ohm"]
    lines += [f"ac lin 1 {number(GATE_PROBE_HZ)} {number(GATE_PROBE_HZ)}"]
    for state in ("on", "off"):
        lines += [f"let up_gate_{state}_farad = -imag(i(vgate_{state})) / (2 * pi * {number(GATE_PROBE_HZ)})",
                  f"print up_gate_{state}_farad"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", list(kinds) + ["up_gate_on", "up_gate_off"]


# Running ngspice

def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def simulate(folder, name, deck):
    """Run one deck in its own folder with the kit's .spiceinit, and return (stdout, wall seconds)."""
    spiceinit = Path(pdk_root()) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RuntimeError(f"the kit's {spiceinit} is missing")
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=pdk_root(), PDK=KIT, OMP_NUM_THREADS="1")
    begin = time.monotonic()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    wall = time.monotonic() - begin
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small", text):
        raise RuntimeError(f"ngspice failed on {name}:\n{text[-3000:]}")
    return done.stdout, wall


def read_output(folder, run):
    """Times and differential output of a transient run, on the grid from run.start."""
    path = folder / "output.txt"
    if not path.is_file():
        raise RuntimeError(f"{run.name} wrote no output.txt")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 3:
        raise RuntimeError(f"{run.name}: output.txt has shape {table.shape}, expected three columns")
    times, difference = table[:, 0], table[:, 1] - table[:, 2]
    grid = run.start + run.step * np.arange(len(times))
    if abs(times[0] - run.start) > 1e-3 * run.step or np.max(np.abs(times - grid)) > 1e-3 * run.step:
        raise RuntimeError(f"{run.name}: the written times are not the uniform grid from {run.start:g} s")
    return grid, difference


def window(times, values, run, begin, periods):
    """The samples from begin over whole carrier periods, the last sample closing the window."""
    first = round((begin - run.start) / run.step)
    count = round(periods * PERIOD / run.step)
    if first < 0 or first + count >= len(times):
        raise RuntimeError(f"{run.name}: {len(times)} samples do not hold {periods:g} periods from {begin:g} s")
    return times[first:first + count + 1], values[first:first + count + 1]


def execute(runs, top):
    """Run every deck, at most PROCESSES at once, and return {name: (times, output, wall seconds)}."""
    def one(run):
        folder = top / run.name
        _, wall = simulate(folder, run.name, run.deck)
        times, values = read_output(folder, run)
        (folder / "output.txt").unlink()
        return run.name, (times, values, wall)

    # the long delay runs go first so the pool ends evenly
    ordered = sorted(runs, key=lambda run: run.stop, reverse=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        return dict(pool.map(one, ordered))


# Figures

def phase_figures(runs, results, begin):
    """Gain, third-harmonic rejection, image rejection and lag of W1 from the three phase runs."""
    components = {1: {}, 3: {}}
    for run in runs:
        times, values, _ = results[run.name]
        times, values = window(times, values, run, begin, PHASE_PERIODS)
        phase = int(re.search(r"phase(\d+)", run.name).group(1))
        for harmonic in components:
            components[harmonic][phase] = measure.fourier(times, values, harmonic * CARRIER) / PHASE_AMPERE
    w1, m1, _ = measure.separate(components[1])
    w3, m3, _ = measure.separate(components[3])
    code = runs[0].code
    return {
        "wanted": w1,
        "image": m1,
        "gain_db": measure.transducer_gain_db(w1),
        "h3_db": measure.third_harmonic_rejection_db(w1, w3, m3),
        "image_db": measure.image_rejection_db(w1, m1),
        "lag_deg": measure.phase_lags({code: w1})[code],
    }


def delay_figures(runs, results):
    """Envelope delay and flatness from the run with tones at 0 and the run turned by 90 degrees."""
    components = []
    for run in runs:
        times, values, _ = results[run.name]
        times, values = window(times, values, run, run.start, DELAY_WINDOW / PERIOD)
        components.append({offset: measure.fourier(times, values, CARRIER + offset) / TONE_AMPERE
                           for offset in measure.TONES})
    first, second = components
    wanted = {offset: measure.wanted_from_rotation(first[offset], second[offset]) for offset in measure.TONES}
    envelope, flatness = measure.envelope_delay(wanted)
    return {"envelope_s": envelope, "flatness": flatness}


def switch_resistances(point, top):
    """{corner: {kind: value}} from the DC and AC deck of each corner."""
    table = {}
    for corner in CORNERS:
        deck, names = resistance_deck(point, corner)
        output, _ = simulate(top / f"switches_{corner.name}", f"switches_{corner.name}", deck)
        found = dict(re.findall(r"(?m)^(\w+)_(?:ohm|farad) = (\S+)\s*$", output))
        if sorted(found) != sorted(names):
            raise RuntimeError(f"switches at {corner.name}: expected {names}, read {sorted(found)}")
        table[corner.name] = {name: float(found[name]) for name in names}
        if min(table[corner.name].values()) <= 0:
            raise RuntimeError(f"switches at {corner.name}: a value is not positive, {table[corner.name]}")
    return table


# Switch-level model at the same point

# agreement that the model must reach, in dB, dB and parts of the delay
AGREEMENT = {"gain_db": 1.0, "h3_db": 1.0, "envelope_s": 0.05}


def model_path(point, corner, switches, code):
    """SignalPath at a point and corner, fed with this deck's switch resistances.

    Threshold and switch capacitance per um come from the study's corner data, and the unit
    capacitance from the kit's cmim figures scaled as the bank bench scales them at the corner.
    """
    row = switches[corner.name]
    model_corner = MODEL_CORNERS[corner.name]
    odd = row["segment0"] + point.segment0_ohm * corner.rppd
    even = row["segment1"] + point.segment1_ohm * corner.rppd
    if not point.exclusive_segments:
        even = 1 / (1 / even + 1 / odd)
    design = Design(up_width=point.up_width * 1e6, down_width=point.down_width * 1e6,
                    even_width=point.segment1_width * 1e6, odd_width=point.segment0_width * 1e6,
                    even_poly_ohm=point.segment1_ohm, odd_poly_ohm=point.segment0_ohm,
                    up_duty=point.up_duty, up_edge=point.up_edge, down_gap=point.down_gap, down_edge=point.down_edge)
    nodes = node_farads(design, model_corner)
    up_edge, down_edge = point.corner_edges(corner)
    side = point.unit_side * 1e6
    unit = (CMIM_AREA * side ** 2 + 4 * CMIM_EDGE * side) * model_corner.unit_farad / NOMINAL_UNIT
    return SignalPath(
        down_ohm=row["down"], up_ohm=row["up"], sign_even_ohm=even, sign_odd_ohm=odd,
        unit_farad=unit, fixed_units=point.fixed_units, bank_code=point.bank(code, corner),
        output_farad=point.output_farad, rf_node_farad=nodes["rf"], baseband_node_farad=nodes["baseband"],
        path_node_farad=nodes["path"], output_node_farad=nodes["output"], even_live_farad=nodes["even_live"],
        odd_live_farad=nodes["odd_live"],
        down_gap=point.down_gap, down_edge=down_edge, up_duty=point.up_duty, up_edge=up_edge,
        threshold=model_corner.threshold,
    )


def print_agreement(point, figures, switches):
    """The model's figures beside the deck's, and whether they agree. Returns the misses."""
    print(f"{'corner':10} {'code':>4} {'model gain':>10} {'apart dB':>8} {'model h3':>8} {'apart dB':>8} "
          f"{'model lag':>9} {'model ns':>8} {'apart %':>7} {'model flat %':>12}")
    misses = []
    for corner in CORNERS:
        for code in sorted(code for name, code in figures if name == corner.name):
            row = figures[(corner.name, code)]
            model = model_path(point, corner, switches, code).figures(code)
            model["h3_db"] = model["h3_rejection_db"]
            apart = {"gain_db": row["gain_db"] - model["gain_db"], "h3_db": row["h3_db"] - model["h3_db"],
                     "envelope_s": row["envelope_s"] / model["envelope_s"] - 1}
            misses += [(corner.name, code, name) for name, limit in AGREEMENT.items() if abs(apart[name]) > limit]
            print(f"{corner.name:10} {code:4d} {model['gain_db']:10.3f} {apart['gain_db']:+8.3f} {model['h3_db']:8.3f} "
                  f"{apart['h3_db']:+8.3f} {model['lag_deg']:9.2f} {model['envelope_s'] * 1e9:8.4f} "
                  f"{100 * apart['envelope_s']:+7.2f} {100 * model['flatness']:12.3f}")
    print()
    return misses


# Report

def parse_codes(text):
    """Phase codes from a list such as 0,1 or a range such as 0-7."""
    try:
        if "-" in text:
            first, last = (int(word) for word in text.split("-"))
            codes = tuple(range(first, last + 1))
        else:
            codes = tuple(int(word) for word in text.split(","))
    except ValueError:
        raise SystemExit(f"--codes {text}: expected a list such as 0,1 or a range such as 0-7") from None
    if not codes or not set(codes) <= set(range(8)) or len(set(codes)) != len(codes):
        raise SystemExit(f"--codes {text}: each code must be one of 0 to 7, once")
    return codes


def parse_point(settings, point):
    """Apply NAME=VALUE settings to a point, in the field's own type."""
    fields = {field.name: field.type for field in dataclasses.fields(Point) if field.name not in ("banks", "edges")}
    changes = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        if name not in fields or not value:
            raise SystemExit(f"--set {setting}: expected NAME=VALUE with NAME one of {', '.join(fields)}")
        kind = int if fields[name] in (int, "int") else float
        try:
            changes[name] = kind(value)
        except ValueError:
            raise SystemExit(f"--set {setting}: {value!r} is not a {'whole ' if kind is int else ''}number") from None
    try:
        return dataclasses.replace(point, **changes)
    except ValueError as error:
        raise SystemExit(f"--set: {error}") from None


def print_point(point):
    print("design point")
    for field in dataclasses.fields(point):
        value = getattr(point, field.name)
        print(f"  {field.name:18} {value if isinstance(value, tuple) else format(value, 'g')}")
    print(f"  settle {SETTLE_PERIODS} periods ({SETTLE_PERIODS * PERIOD * 1e9:.2f} ns), phase window {PHASE_PERIODS} "
          f"periods, delay window {DELAY_WINDOW * 1e9:g} ns")
    print(f"  solver step at most {TIME_STEP * 1e12:g} ps, resampled at T / {SAMPLES_PER_PERIOD} "
          f"({PERIOD / SAMPLES_PER_PERIOD * 1e12:.3f} ps)")
    print()


def print_table(figures):
    print(f"{'corner':10} {'code':>4} {'gain dB':>8} {'h3 rej dB':>9} {'image dB':>9} {'lag deg':>8} "
          f"{'envelope ns':>11} {'flatness %':>10}")
    for corner in CORNERS:
        for code in sorted(code for name, code in figures if name == corner.name):
            row = figures[(corner.name, code)]
            print(f"{corner.name:10} {code:4d} {row['gain_db']:8.3f} {row['h3_db']:9.3f} {row['image_db']:9.2f} "
                  f"{row['lag_deg']:8.2f} {row['envelope_s'] * 1e9:11.4f} {100 * row['flatness']:10.3f}")
    print()


def print_switches(table):
    print(f"{'corner':10} {'vdd V':>6} {'down ohm':>9} {'up ohm':>8} {'segment 0 ohm':>13} {'segment 1 ohm':>13} "
          f"{'up gate on fF':>13} {'up gate off fF':>14}")
    for corner in CORNERS:
        row = table[corner.name]
        print(f"{corner.name:10} {corner.vdd:6.2f} {row['down']:9.3f} {row['up']:8.3f} {row['segment0']:13.3f} "
              f"{row['segment1']:13.3f} {row['up_gate_on'] * 1e15:13.2f} {row['up_gate_off'] * 1e15:14.2f}")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor-level runs of the delay element's signal path.")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change one field of the design point, in metres, seconds or units")
    parser.add_argument("--keep", type=Path, help="run in this new folder and leave the decks there")
    parser.add_argument("--first-cut", action="store_true", help="start from the plan's first cut, not the design point")
    parser.add_argument("--codes", default=",".join(map(str, CODES)),
                        help="phase codes to run, such as 0,1 or 0-7; the delay runs take codes 0 and 1 of them")
    arguments = parser.parse_args(argv)
    codes = parse_codes(arguments.codes)
    point = parse_point(arguments.set, FIRST_CUT if arguments.first_cut else POINT)
    begin = time.monotonic()
    print_point(point)

    # decks, with tt code 0 again at half the step
    phase, delay = {}, {}
    for corner in CORNERS:
        for code in codes:
            phase[(corner.name, code)] = phase_runs(point, corner, code)
            if code in DELAY_CODES:
                delay[(corner.name, code)] = delay_runs(point, corner, code)
    halved_phase = phase_runs(point, CORNERS[0], 0, TIME_STEP / 2, 2 * SAMPLES_PER_PERIOD, "_halved")
    halved_delay = delay_runs(point, CORNERS[0], 0, TIME_STEP / 2, 2 * SAMPLES_PER_PERIOD, "_halved")
    groups = list(phase.values()) + list(delay.values()) + [halved_phase, halved_delay]
    runs = [run for group in groups for run in group]

    with tempfile.TemporaryDirectory(prefix="transistor_level_") as scratch:
        top = arguments.keep if arguments.keep else Path(scratch)
        if arguments.keep:
            top.mkdir(parents=True)
        try:
            switches = switch_resistances(point, top)
            results = execute(runs, top)
        except RuntimeError as error:
            sys.exit(str(error))

    # figures at the settle time, and at half and three quarters of it
    marks = [SETTLE_PERIODS // 2 * PERIOD, 3 * SETTLE_PERIODS // 4 * PERIOD, SETTLE_PERIODS * PERIOD]
    figures, earlier = {}, {}
    for key, group in phase.items():
        figures[key] = phase_figures(group, results, marks[-1]) | (
            delay_figures(delay[key], results) if key in delay else {"envelope_s": math.nan, "flatness": math.nan})
        earlier[key] = [phase_figures(group, results, mark) for mark in marks[:-1]]
    finer = phase_figures(halved_phase, results, marks[-1]) | delay_figures(halved_delay, results)

    print_table(figures)
    print("on-resistance with 10 mV across a channel at 0 V and the gate at vdd, and the gate capacitance "
          f"of an up switch at {GATE_PROBE_HZ / 1e6:g} MHz")
    print_switches(switches)
    print("the switch-level model at the same point, and the deck's figures less the model's")
    misses = print_agreement(point, figures, switches)

    # settling
    # Two changes of W1 a quarter of the settle time apart give the ratio of a geometric tail, and
    # the sum of that tail is what is left at the settle time. Changes near rounding need no tail.
    first, last, tail = 0.0, 0.0, 0.0
    for key in phase:
        wanted = [row["wanted"] for row in earlier[key]] + [figures[key]["wanted"]]
        changes = [abs(later - sooner) / abs(wanted[-1]) for sooner, later in zip(wanted, wanted[1:])]
        ratio = (wanted[2] - wanted[1]) / (wanted[1] - wanted[0]) if changes[0] > 0 else 0.0
        left = changes[1] * abs(ratio) / (1 - abs(ratio)) if abs(ratio) < 1 else math.inf
        first, last = max(first, changes[0]), max(last, changes[1])
        tail = max(tail, left if changes[1] > 1e-6 else 0.0)
    settled = tail < SETTLING_LIMIT
    worst = {name: max(abs(earlier[key][1][name] - figures[key][name]) for key in phase)
             for name in ("gain_db", "h3_db", "image_db", "lag_deg")}
    times = [f"{mark * 1e9:.1f}" for mark in marks]
    print(f"settling, worst of corners and codes: W1 changes by {first:.1e} of itself from {times[0]} to {times[1]} ns "
          f"and by {last:.1e} from {times[1]} to {times[2]} ns,")
    print(f"  which leaves a tail of {tail:.1e} at {times[2]} ns, {'below' if settled else 'above'} {SETTLING_LIMIT:g}. "
          f"The last change moves gain by {worst['gain_db']:.4f} dB,")
    print(f"  h3 rejection {worst['h3_db']:.4f} dB, image rejection {worst['image_db']:.2f} dB and "
          f"lag {worst['lag_deg']:.4f} deg")

    # half step
    reference = figures[("tt", 0)]
    moves = {name: finer[name] - reference[name] for name in ("gain_db", "h3_db", "image_db", "lag_deg", "flatness")}
    lag_share = abs(moves["lag_deg"]) / 360 * PERIOD / reference["envelope_s"]
    envelope_share = abs(finer["envelope_s"] / reference["envelope_s"] - 1)
    floor = 20 * math.log10(abs(finer["image"] - reference["image"]) / abs(reference["wanted"]))
    within = (max(abs(moves["gain_db"]), abs(moves["h3_db"])) < 0.05
              and max(lag_share, envelope_share, abs(moves["flatness"])) < 0.005)
    print(f"half step at tt, code 0: gain {moves['gain_db']:+.4f} dB, h3 rejection {moves['h3_db']:+.4f} dB, "
          f"lag {moves['lag_deg']:+.4f} deg ({100 * lag_share:.4f}% of the envelope delay),")
    print(f"  envelope delay {100 * envelope_share:.4f}%, flatness {100 * moves['flatness']:+.4f} points, "
          f"{'within' if within else 'outside'} 0.05 dB and 0.5% of the delay")
    print(f"  image rejection {moves['image_db']:+.2f} dB, with M1 changing by {floor:.1f} dB of W1 between the "
          "steps, so image rejection beyond about that is not resolved")
    print()

    # timing
    for kind in ("phase", "delay"):
        for label, chosen in (("", [run for run in runs if run.kind == kind and not run.name.endswith("_halved")]),
                              ("half-step ", [run for run in runs if run.kind == kind and run.name.endswith("_halved")])):
            seconds = sum(results[run.name][2] for run in chosen)
            simulated = sum(run.stop for run in chosen) * 1e9
            print(f"{label}{kind} runs: {len(chosen)} runs of {chosen[0].stop * 1e9:.1f} ns, {seconds:.0f} s of ngspice, "
                  f"{seconds / simulated:.3f} s per simulated ns")
    print(f"wall time {time.monotonic() - begin:.0f} s with at most {PROCESSES} ngspice processes at once")
    if misses:
        print("the model misses its agreement at " + ", ".join(f"{corner} code {code} {name}"
                                                             for corner, code, name in misses))
    if not settled:
        sys.exit(f"the runs have not settled, their tail is {tail:.1e} of W1")
    if not within:
        sys.exit("the half-step check moved a figure by more than its tolerance")


if __name__ == "__main__":
    main()
