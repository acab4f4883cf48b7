"""Writes the second phase generator's schematics and symbols: clock_phases and its cells.

Run from the project's root as `python3 xschem/phases.py` after changing a size here, and commit the
.sch and .sym files that it writes beside it.
"""

import math
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
sys.path.insert(0, str(FOLDER.parent))

from dryphase.schematic import Instance, Mos, write_schematic, write_symbol  # noqa: E402

GENERATOR = "xschem/phases.py"

# Widest finger, in um
FINGER = 4.0

# Widths in um, chosen on the clock bench (design note "Delay element", section "Second phase generator")
SIZES = {
    "inverse": (14, 28),
    "up_start": (24, 6),
    "up_stop": (24, 24),
    "up_drive": (24, 48),
    "down_previous": (28, 3),
    "down_start": (28, 3),
    "down_stop": (28, 24),
    "down_drive": (20, 40),
}

# each up-conversion window runs from the opposite output's fall to the next output's rise
SIGNALS = ("i", "q", "ib", "qb")
ANGLES = ("0", "90", "180", "270")


def fingers(width):
    return max(1, math.ceil(width / FINGER - 1e-9))


def device(name, kind, drain, gate, source, width):
    body = "vss" if kind == "nmos" else source
    return Mos(name, kind, drain, gate, source, body, width, fingers(width))


def inverter(name, input_net, output, supply, sizes):
    nmos, pmos = sizes
    return [device(f"M{name}_n", "nmos", output, input_net, "vss", nmos),
            device(f"M{name}_p", "pmos", output, input_net, supply, pmos)]


def up_driver():
    start, stop = SIZES["up_start"], SIZES["up_stop"]
    devices = [device("Mstart_n", "nmos", "window_b", "start", "stack", start[0]),
               device("Mstop_n", "nmos", "stack", "stop", "vss", stop[0]),
               device("Mstart_p", "pmos", "window_b", "start", "vdd", start[1]),
               device("Mstop_p", "pmos", "window_b", "stop", "vdd", stop[1])]
    devices += inverter("drive", "window_b", "out", "vdd_drive", SIZES["up_drive"])
    notes = ["an up-conversion window from start rising to stop falling, into four switch gates of 27 um",
             "start's NMOS sits at the output and its PMOS is small, so the window's two ends set the stretch beyond a quarter period.",
             "The gate runs on vdd and the inverter on vdd_drive, so that the bench reads their currents apart."]
    ports = [("start", "in"), ("stop", "in"), ("out", "out"), ("vdd", "inout"), ("vdd_drive", "inout"), ("vss", "inout")]
    write_schematic(FOLDER, "phase_driver_up", notes, ports, devices, generator=GENERATOR)
    write_symbol(FOLDER, "phase_driver_up", ["start", "stop"], ["out"], [("vdd", True), ("vdd_drive", True), ("vss", False)])


def down_driver():
    previous, start, stop = SIZES["down_previous"], SIZES["down_start"], SIZES["down_stop"]
    devices = [device("Mprevious_n", "nmos", "window_b", "previous", "stack_top", previous[0]),
               device("Mstart_n", "nmos", "stack_top", "start", "stack_bottom", start[0]),
               device("Mstop_n", "nmos", "stack_bottom", "stop", "vss", stop[0]),
               device("Mprevious_p", "pmos", "window_b", "previous", "vdd", previous[1]),
               device("Mstart_p", "pmos", "window_b", "start", "vdd", start[1]),
               device("Mstop_p", "pmos", "window_b", "stop", "vdd", stop[1])]
    devices += inverter("drive", "window_b", "out", "vdd_drive", SIZES["down_drive"])
    notes = ["a down-conversion window that opens only once the previous phase's driver has turned it off",
             "previous is the previous down driver's window_b, which rises as that phase starts to fall. start qualifies the window",
             "to its own quarter and stop ends it, so adjacent down windows are always a NAND's fall apart. The gate runs on vdd and the",
             "inverter on vdd_drive."]
    ports = [("previous", "in"), ("start", "in"), ("stop", "in"), ("out", "out"), ("window_b", "out"),
             ("vdd", "inout"), ("vdd_drive", "inout"), ("vss", "inout")]
    write_schematic(FOLDER, "phase_driver_down", notes, ports, devices, generator=GENERATOR)
    write_symbol(FOLDER, "phase_driver_down", ["previous", "start", "stop"], ["out", "window_b"],
                 [("vdd", True), ("vdd_drive", True), ("vss", False)])


def buffer():
    devices = inverter("inverse", "in", "inverse", "vdd", SIZES["inverse"])
    notes = ["one converter output inverted, for the window gates"]
    ports = [("in", "in"), ("inverse", "out"), ("vdd", "inout"), ("vss", "inout")]
    write_schematic(FOLDER, "phase_buffer", notes, ports, devices, generator=GENERATOR)
    write_symbol(FOLDER, "phase_buffer", ["in"], ["inverse"], [("vdd", True), ("vss", False)])


def phases():
    instances = [
        Instance("xconvert_i", "clock_converter", {"in_p": "i_p", "in_n": "i_n", "out_p": "i", "out_n": "ib",
                                                   "vdd": "vdd", "vss": "vss"}),
        Instance("xconvert_q", "clock_converter", {"in_p": "q_p", "in_n": "q_n", "out_p": "q", "out_n": "qb",
                                                   "vdd": "vdd", "vss": "vss"}),
    ]
    for signal in SIGNALS:
        instances.append(Instance(f"xbuffer_{signal}", "phase_buffer",
                                  {"in": signal, "inverse": f"{signal}_inverse", "vdd": "vdd", "vss": "vss"}))
    for index, (signal, angle) in enumerate(zip(SIGNALS, ANGLES)):
        following = SIGNALS[(index + 1) % 4]
        opposite = SIGNALS[(index + 2) % 4]
        previous = ANGLES[(index - 1) % 4]
        supplies = {"vdd": "vdd", "vdd_drive": "vdd_drive", "vss": "vss"}
        instances.append(Instance(f"xup{angle}", "phase_driver_up",
                                  {"start": f"{opposite}_inverse", "stop": f"{following}_inverse", "out": f"up{angle}", **supplies}))
        instances.append(Instance(f"xdown{angle}", "phase_driver_down",
                                  {"previous": f"down{previous}_window_b", "start": signal, "stop": f"{following}_inverse",
                                   "out": f"down{angle}", "window_b": f"down{angle}_window_b", **supplies}))
    notes = ["the eight mixer phases from the divider's quadrature outputs",
             "Each up-conversion window starts one stage after the opposite converter output falls, which is where its own output rises,",
             "and ends one stage after the next output rises. Each down-conversion window ends on the same edge as its up window,",
             "less the stretch, and starts only once the previous down driver's input has risen."]
    ports = [("i_p", "in"), ("i_n", "in"), ("q_p", "in"), ("q_n", "in")]
    ports += [(f"up{angle}", "out") for angle in ANGLES] + [(f"down{angle}", "out") for angle in ANGLES]
    ports += [("vdd", "inout"), ("vdd_drive", "inout"), ("vss", "inout")]
    write_schematic(FOLDER, "clock_phases", notes, ports, instances=instances, generator=GENERATOR)
    write_symbol(FOLDER, "clock_phases", ["i_p", "i_n", "q_p", "q_n"],
                 [f"up{angle}" for angle in ANGLES] + [f"down{angle}" for angle in ANGLES],
                 [("vdd", True), ("vdd_drive", True), ("vss", False)])


def main():
    buffer()
    up_driver()
    down_driver()
    phases()


if __name__ == "__main__":
    main()
