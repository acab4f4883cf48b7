"""What tapered inverter chains cost in supply current for the edges they give the mixer switch gates.

Run from the project's root as `python3 studies/clock_path/drivers.py`.
"""

import concurrent.futures
import dataclasses
import math
import re
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "signal_path"))
from transistor_level import CORNERS, LENGTH, PERIOD, POINT, number, simulate  # noqa: E402

CARRIER = 1 / PERIOD
PROCESSES = 6

# The specification judges its supply row at 1.2 V at every corner.
SPEC_SUPPLY = 1.2

# input pulse, edges from 0 to 100%
INPUT_EDGE = 25e-12
WINDOW = POINT.up_duty * PERIOD

# chain
TAPER = 3
FINGER = 5e-6
LAST_WIDTHS = (10e-6, 15e-6, 20e-6, 30e-6, 40e-6, 60e-6)
SWITCH_FINGER = POINT.up_width / POINT.up_fingers
CHANNEL_OHM = 1e3

# transient
SETTLE_PERIODS = 10
MEASURE_PERIODS = 10
TIME_STEP = 1e-12
SETTLING_LIMIT = 0.005
HALF_STEP_LIMITS = {"edge_s": 0.2e-12, "current": 0.005}


@dataclasses.dataclass(frozen=True)
class Load:
    """One clock phase's switch gates and its wiring.

    The wiring capacitors are our estimates for the layout, not extracted figures.
    """

    name: str
    count: int
    width: float
    wiring: float

    @property
    def label(self):
        return f"{self.name} {self.count} x {self.width * 1e6:g} um"


LOADS = [Load("up", 4, width, 50e-15) for width in (54e-6, 40e-6, 27e-6, 20e-6)] + [Load("down", 2, 14e-6, 20e-15)]


@dataclasses.dataclass(frozen=True)
class Chain:
    load: Load
    stages: int
    last: float

    @property
    def widths(self):
        """NMOS widths from the first stage to the last, the PMOS being twice each."""
        return [self.last / TAPER ** (self.stages - 1 - stage) for stage in range(self.stages)]

    @property
    def name(self):
        return f"{self.load.name}{self.load.count}x{self.load.width * 1e6:g}_{self.stages}stages_{self.last * 1e6:g}um"


def chains():
    """Three stages for every load and four for the up-conversion loads.

    We skip a last NMOS wider than the switch gates it drives together, since its own input
    then outweighs its load and the stage before it does the work.
    """
    found = []
    for load in LOADS:
        for stages in (3, 4) if load.name == "up" else (3,):
            found += [Chain(load, stages, last) for last in LAST_WIDTHS if last <= load.count * load.width]
    return found


# Decks

def fingers(width, finger):
    return max(1, math.ceil(width / finger - 1e-9))


def netlist(chain, corner, supply, source):
    lines = [
        f".lib cornerMOSlv.lib {corner.mos}",
        f".temp {corner.temperature}",
        "",
        "* supply, the chain's current alone through vmeter",
        f"vsupply vdd 0 {number(supply)}",
        "vmeter vdd chain 0",
        "",
        "* input",
        source,
        "",
        "* inverters",
    ]
    nodes = ["in"] + [f"stage{stage + 1}" for stage in range(chain.stages - 1)] + ["load"]
    for stage, width in enumerate(chain.widths):
        before, after = nodes[stage], nodes[stage + 1]
        lines += [
            f"xn{stage + 1} {after} {before} 0 0 sg13_lv_nmos w={number(width)} l={number(LENGTH)} "
            f"ng={fingers(width, FINGER)}",
            f"xp{stage + 1} {after} {before} chain chain sg13_lv_pmos w={number(2 * width)} l={number(LENGTH)} "
            f"ng={fingers(2 * width, FINGER)}",
        ]

    lines += ["", "* switch gates, channels to the signal path's common mode", "vcommon common 0 0"]
    load = chain.load
    for switch in range(1, load.count + 1):
        lines += [
            f"xswitch{switch} drain{switch} load source{switch} 0 sg13_lv_nmos w={number(load.width)} "
            f"l={number(LENGTH)} ng={fingers(load.width, SWITCH_FINGER)}",
            f"rdrain{switch} drain{switch} common {number(CHANNEL_OHM)}",
            f"rsource{switch} source{switch} common {number(CHANNEL_OHM)}",
        ]
    lines += ["", "* wiring, our estimate for the layout", f"cwiring load 0 {number(load.wiring)}"]
    return lines


def pulse(chain, supply):
    """The input whose inverse or copy at the load is high for WINDOW between 50% points.

    An odd chain inverts, so its input sits at the supply and drops for the window.
    """
    rest, pulsed = (supply, 0.0) if chain.stages % 2 else (0.0, supply)
    flat = WINDOW - INPUT_EDGE
    return (f"vin in 0 pulse({number(rest)} {number(pulsed)} {number(PERIOD / 4)} {number(INPUT_EDGE)} "
            f"{number(INPUT_EDGE)} {number(flat)} {number(PERIOD)})")


def transient_deck(chain, corner, supply, step):
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * PERIOD + PERIOD / 2
    lines = [f"clock driver {chain.name} at {corner.name}, {supply:g} V"]
    lines += netlist(chain, corner, supply, pulse(chain, supply))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(in) v(load) i(vmeter)",
        f"tran {number(step)} {number(stop)} 0 {number(step)}",
        "set wr_singlescale",
        "set numdgt=15",
        "wrdata output.txt v(in) v(load) i(vmeter)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


DEVICE_FIGURES = ("cgg", "cgsol", "cgdol", "cdd", "cjd")


def operating_deck(chain, corner, level):
    """Operating point with the input held at level, printing each device's capacitances."""
    lines = [f"clock driver {chain.name} at {corner.name}, input at {level:g} V"]
    lines += netlist(chain, corner, corner.vdd, f"vin in 0 {number(level)}")
    lines += ["", ".control", "set num_threads=1", "op"]
    for name, device in devices(chain):
        lines += [f"print @n.{name}.n{device}[{figure}]" for figure in DEVICE_FIGURES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def devices(chain):
    found = []
    for stage in range(1, chain.stages + 1):
        found += [(f"xn{stage}", "sg13_lv_nmos"), (f"xp{stage}", "sg13_lv_pmos")]
    return found + [(f"xswitch{switch}", "sg13_lv_nmos") for switch in range(1, chain.load.count + 1)]


# Running

def run(job):
    """(key, (ngspice stdout, output.txt as a table)) for one deck, the table None for a deck without wrdata."""
    key, deck, top = job
    folder = top / key
    output, _ = simulate(folder, key, deck)
    if "wrdata" not in deck:
        return key, (output, None)
    if not (folder / "output.txt").is_file():
        raise RuntimeError(f"{key} wrote no output.txt")
    try:
        table = np.loadtxt(folder / "output.txt", ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{key}: output.txt does not read as numbers, {error}") from None
    if table.shape[1] != 4 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise RuntimeError(f"{key}: output.txt is not rows of four finite numbers, shape {table.shape}")
    return key, (output, table)


# Figures

def crossings(times, values, level, rising):
    """Times at which values cross level upwards or downwards, by linear interpolation."""
    above = values >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def mean_over(times, values, start, stop):
    """Mean of values from start to stop by the trapezoid rule, the ends interpolated."""
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    samples = np.interp(grid, times, values)
    return np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start)


def edge_figures(name, chain, table, supply):
    """Edges, delays and window at the load, each the mean over the measured periods, in seconds.

    A figure whose level the load never reaches in the measured periods is None.
    """
    times, source, load = table[:, 0], table[:, 1], table[:, 2]
    start = SETTLE_PERIODS * PERIOD
    stop = start + MEASURE_PERIODS * PERIOD

    def each_period(level, rising):
        moments = crossings(times, load, level * supply, rising)
        moments = moments[(moments >= start) & (moments < stop)]
        if len(moments) not in (0, MEASURE_PERIODS):
            raise RuntimeError(f"{name}: the load crosses {100 * level:g}% {len(moments)} times in "
                               f"{MEASURE_PERIODS} periods, expected once a period or never")
        return moments if len(moments) else None

    def after(ends, starts, what):
        """ends less the latest of starts before each, every gap within a period."""
        gaps = np.array([end - starts[starts < end].max(initial=-np.inf) for end in ends])
        if not np.all(gaps < PERIOD):
            raise RuntimeError(f"{name}: a {what} has no start within a period before it")
        return float(np.mean(gaps))

    def between(first, second, rising, what):
        """From the load crossing first to it crossing second, as fractions of the supply."""
        ends = each_period(second, rising)
        if ends is None or each_period(first, rising) is None:
            return None
        return after(ends, crossings(times, load, first * supply, rising), what)

    def delay(rising, what):
        """Delay from the input's latest edge, the first output edge showing that it is within a period."""
        ends = each_period(0.5, rising)
        if ends is None:
            return None
        starts = crossings(times, source, supply / 2, rising != (chain.stages % 2 == 1))
        first = crossings(times, load, supply / 2, rising)[0]
        if len(starts) < 2 or not starts[0] < first < starts[1]:
            raise RuntimeError(f"{name}: the first {what} does not come within a period after the first input edge, "
                               "so its delay cannot be told")
        return after(ends, starts, what)

    rises, falls = each_period(0.5, True), each_period(0.5, False)
    window = None
    if rises is not None and falls is not None:
        window = after(falls, crossings(times, load, supply / 2, True), "window")
    return {
        "rise": between(0.2, 0.8, True, "rise"),
        "fall": between(0.8, 0.2, False, "fall"),
        "delay_rise": delay(True, "rising output"),
        "delay_fall": delay(False, "falling output"),
        "window": window,
        "high": float(np.max(load[times >= start])),
    }


def current_figures(table):
    """Mean supply current over the measured periods, and the change from its first half to its second."""
    times, current = table[:, 0], table[:, 3]
    start = SETTLE_PERIODS * PERIOD
    middle = start + MEASURE_PERIODS // 2 * PERIOD
    stop = start + MEASURE_PERIODS * PERIOD
    mean = mean_over(times, current, start, stop)
    if not mean > 0:
        raise RuntimeError(f"the chain's supply current is {mean!r}, it must be positive")
    drift = mean_over(times, current, middle, stop) / mean_over(times, current, start, middle) - 1
    return mean, drift


def read(output, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", output)
    if len(found) != 1:
        raise RuntimeError(f"expected one line '{name} = ...' in the ngspice output, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise RuntimeError(f"{name} reads {found[0]!r} in the ngspice output, not a number") from None


def hand_check(chain, corner, outputs):
    """C V f of every node the chain switches, each C the mean of its values with the input low and high.

    A drain hangs cdd + cjd + cgdol on its node and a gate cgg + cgsol + cgdol. The kit's PSP
    gives cgg and cdd without the overlaps and the drain without its junction, and the gate sum
    matches an AC probe of the gate within rounding. An inverter's gate and drain swing in
    opposite directions, so its gate-drain overlap moves twice its charge and counts twice. The
    switches' drains sit on resistors, so their overlap counts once.
    """
    def farads(output, name, device, kind, overlap=1):
        figures = {figure: read(output, f"@n.{name}.n{device}[{figure}]") for figure in DEVICE_FIGURES}
        if kind == "drain":
            return figures["cdd"] + figures["cjd"] + overlap * figures["cgdol"]
        return figures["cgg"] + figures["cgsol"] + overlap * figures["cgdol"]

    def inverter(output, stage, kind):
        return (farads(output, f"xn{stage}", "sg13_lv_nmos", kind, overlap=2)
                + farads(output, f"xp{stage}", "sg13_lv_pmos", kind, overlap=2))

    nodes = {}
    for output in outputs:
        found = {"input": inverter(output, 1, "gate")}
        for stage in range(1, chain.stages + 1):
            farad = inverter(output, stage, "drain")
            if stage < chain.stages:
                farad += inverter(output, stage + 1, "gate")
            else:
                farad += sum(farads(output, f"xswitch{switch}", "sg13_lv_nmos", "gate")
                             for switch in range(1, chain.load.count + 1)) + chain.load.wiring
            found[f"stage {stage}"] = farad
        for node, farad in found.items():
            nodes.setdefault(node, []).append(farad)
    return {node: (low, high, (low + high) / 2 * corner.vdd * CARRIER) for node, (low, high) in nodes.items()}


def limits_missed(edge_move, current_move, drift):
    """What the half-step run and the settling miss of their limits, as sentences."""
    misses = []
    if not edge_move <= HALF_STEP_LIMITS["edge_s"]:
        misses.append(f"the half step moved an edge, delay or window by {edge_move * 1e12:.3f} ps, "
                      f"more than {HALF_STEP_LIMITS['edge_s'] * 1e12:g} ps")
    if not current_move <= HALF_STEP_LIMITS["current"]:
        misses.append(f"the half step moved the current by {100 * current_move:.3f}%, "
                      f"more than {100 * HALF_STEP_LIMITS['current']:g}%")
    if not drift <= SETTLING_LIMIT:
        misses.append(f"the current drifts by {100 * drift:.3f}% over the measured periods, "
                      f"more than {100 * SETTLING_LIMIT:g}%")
    return misses


# Report

def picoseconds(value, width):
    return f"{'-':>{width}}" if value is None else f"{value * 1e12:{width}.1f}"


def print_corner(corner, chosen, figures):
    extra = corner.vdd != SPEC_SUPPLY
    print(f"{corner.name}: {corner.mos} at {corner.temperature} C, edges and current at {corner.vdd:g} V"
          + (f", and current at {SPEC_SUPPLY:g} V" if extra else ""))
    print(f"{'load':16} {'stages':>6} {'last N/P um':>11} {'rise ps':>7} {'fall ps':>7} {'delay up ps':>11} "
          f"{'delay down ps':>13} {'window ps':>9} {'top V':>5} {'mA':>6}" + (f" {'mA at 1.2 V':>11}" if extra else ""))
    for chain in chosen:
        row = figures[(chain, corner.name, corner.vdd)]
        line = (f"{chain.load.label:16} {chain.stages:6d} {f'{chain.last * 1e6:g}/{2 * chain.last * 1e6:g}':>11} "
                f"{picoseconds(row['rise'], 7)} {picoseconds(row['fall'], 7)} {picoseconds(row['delay_rise'], 11)} "
                f"{picoseconds(row['delay_fall'], 13)} {picoseconds(row['window'], 9)} {row['high']:5.2f} "
                f"{row['current'] * 1e3:6.3f}")
        if extra:
            line += f" {figures[(chain, corner.name, SPEC_SUPPLY)]['current'] * 1e3:11.3f}"
        print(line)
    print()


def main():
    begin = time.monotonic()
    chosen = chains()
    tt = CORNERS[0]
    checked = Chain(LOADS[2], 3, 30e-6)
    if tt.name != "tt" or checked not in chosen:
        sys.exit("the hand check needs tt first among the corners and 4 x 27 um, three stages, 30 um among the chains")

    # decks
    jobs = {}
    for chain in chosen:
        for corner in CORNERS:
            for supply in sorted({corner.vdd, SPEC_SUPPLY}):
                jobs[f"{chain.name}_{corner.name}_{supply:g}V"] = ((chain, corner.name, supply),
                                                                  transient_deck(chain, corner, supply, TIME_STEP))
    halved = f"{checked.name}_tt_half_step"
    jobs[halved] = (None, transient_deck(checked, tt, tt.vdd, TIME_STEP / 2))
    for level in (0.0, tt.vdd):
        jobs[f"{checked.name}_tt_op{level:g}V"] = (None, operating_deck(checked, tt, level))

    # runs
    with tempfile.TemporaryDirectory(prefix="clock_drivers_") as scratch:
        work = [(key, deck, Path(scratch)) for key, (_, deck) in jobs.items()]
        try:
            with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
                results = dict(pool.map(run, work))
        except RuntimeError as error:
            sys.exit(str(error))

    # figures
    figures, drifts = {}, []
    try:
        for key, (label, _) in jobs.items():
            if label is None:
                continue
            chain, _, supply = label
            table = results[key][1]
            current, drift = current_figures(table)
            figures[label] = edge_figures(key, chain, table, supply) | {"current": current}
            drifts.append(abs(drift))
        table = results[halved][1]
        finer = edge_figures(halved, checked, table, tt.vdd) | {"current": current_figures(table)[0]}
        outputs = [results[f"{checked.name}_tt_op{level:g}V"][0] for level in (0.0, tt.vdd)]
        nodes = hand_check(checked, tt, outputs)
    except RuntimeError as error:
        sys.exit(str(error))

    # tables
    print(f"Input: ideal pulse at {CARRIER / 1e9:.2f} GHz, {INPUT_EDGE * 1e12:g} ps edges (0 to 100%), "
          f"load window {WINDOW * 1e12:.1f} ps between 50% points.")
    wiring = ", ".join(sorted({f"{load.wiring * 1e15:g} fF on each {load.name}-conversion phase" for load in LOADS}))
    print(f"Chains taper by {TAPER} from the last stage back, PMOS twice the NMOS, fingers of at most "
          f"{FINGER * 1e6:g} um. Switch fingers of at most {SWITCH_FINGER * 1e6:g} um, wiring of {wiring}, "
          "as our layout estimates.")
    print(f"Edges 20 to 80%, delays 50% in to 50% out, window and current over {MEASURE_PERIODS} periods after "
          f"{SETTLE_PERIODS}. The block has four phases of each kind, so four chains of each.")
    print("A dash is a level that the load never reaches and top V the highest it reaches. The current of such a "
          "row is that of a pulse that dies in the chain.")
    print()
    for corner in CORNERS:
        print_corner(corner, chosen, figures)

    # hand check
    simulated = figures[(checked, "tt", tt.vdd)]["current"]
    print(f"hand check at tt: {checked.load.label}, three stages, last NMOS {checked.last * 1e6:g} um, "
          f"C x {tt.vdd:g} V x {CARRIER / 1e9:.2f} GHz,")
    print("  a drain as cdd + cjd + cgdol and a gate as cgg + cgsol + cgdol from the devices' operating points")
    print(f"{'node':10} {'input low fF':>12} {'input high fF':>13} {'mA':>6}")
    for node, (low, high, current) in nodes.items():
        print(f"{node:10} {low * 1e15:12.2f} {high * 1e15:13.2f} {current * 1e3:6.3f}")
    chain_sum = sum(current for node, (_, _, current) in nodes.items() if node != "input")
    with_input = chain_sum + nodes["input"][2]
    print(f"stage outputs {chain_sum * 1e3:.3f} mA, simulated {simulated * 1e3:.3f} mA, "
          f"simulated / hand {simulated / chain_sum:.3f}")
    print(f"with the first stage's input gates {with_input * 1e3:.3f} mA, simulated / hand "
          f"{simulated / with_input:.3f}. The ideal source charges those gates, outside the simulated current.")
    print()

    # half step and settling
    reference = figures[(checked, "tt", tt.vdd)]
    if None in reference.values() or None in finer.values():
        sys.exit(f"{checked.name} does not swing the load fully at tt, so the half step cannot be compared")
    edge_move = max(abs(finer[name] - reference[name])
                    for name in ("rise", "fall", "delay_rise", "delay_fall", "window"))
    current_move = abs(finer["current"] / reference["current"] - 1)
    print(f"half step at tt on {checked.name}: edges, delays and window move by at most {edge_move * 1e12:.3f} ps, "
          f"the current by {100 * current_move:.3f}%")
    print(f"settling: the current over the second half of the measured periods differs from the first half by at "
          f"most {100 * max(drifts):.3f}%")
    print(f"{len(jobs)} runs, wall time {time.monotonic() - begin:.0f} s with at most {PROCESSES} ngspice "
          "processes at once")
    misses = limits_missed(edge_move, current_move, max(drifts))
    if misses:
        sys.exit("; ".join(misses))


if __name__ == "__main__":
    main()
