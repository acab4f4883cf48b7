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

# Widths in um, sized on throwaway decks and then on the clock bench (design note "Delay element",
# section "Second phase generator")
SIZES = {
    "phase": (15, 30),
    "inverse": (22, 36),
    "up_start": (19.2, 4.8),
    "up_stop": (19.2, 14),
    "up_drive": (20, 46),
    "down_previous": (26, 2),
    "down_start": (26, 2),
    "down_stop": (26, 52),
    "down_drive": (12, 36),
}

# The divider's 50 uA, fed from a PMOS diode that sinks the nmos_mirror's 1:4 output
BIAS_PMOS = (5, 1)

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


def driver(cell, gate, drive, inputs, outputs, notes):
    """A window gate on vdd into window_b, then the inverter on vdd_drive into the switch gates."""
    devices = gate + inverter("drive", "window_b", "out", "vdd_drive", drive)
    ports = [(name, "in") for name in inputs] + [(name, "out") for name in outputs]
    ports += [("vdd", "inout"), ("vdd_drive", "inout"), ("vss", "inout")]
    write_schematic(FOLDER, cell, notes, ports, devices, generator=GENERATOR)
    write_symbol(FOLDER, cell, inputs, outputs, [("vdd", True), ("vdd_drive", True), ("vss", False)])


def up_driver():
    start, stop = SIZES["up_start"], SIZES["up_stop"]
    gate = [device("Mstart_n", "nmos", "window_b", "start", "stack", start[0]),
            device("Mstop_n", "nmos", "stack", "stop", "vss", stop[0]),
            device("Mstart_p", "pmos", "window_b", "start", "vdd", start[1]),
            device("Mstop_p", "pmos", "window_b", "stop", "vdd", stop[1])]
    driver("phase_driver_up", gate, SIZES["up_drive"], ["start", "stop"], ["out"], [
        "an up-conversion window from start rising to stop falling, into four switch gates of 27 um",
        "start's NMOS sits at the output and its PMOS is small, so the window's two ends set the stretch beyond a quarter period.",
        "The gate runs on vdd and the inverter on vdd_drive, so that the bench reads their currents apart."])


def down_driver():
    previous, start, stop = SIZES["down_previous"], SIZES["down_start"], SIZES["down_stop"]
    gate = [device("Mprevious_n", "nmos", "window_b", "previous", "stack_top", previous[0]),
            device("Mstart_n", "nmos", "stack_top", "start", "stack_bottom", start[0]),
            device("Mstop_n", "nmos", "stack_bottom", "stop", "vss", stop[0]),
            device("Mprevious_p", "pmos", "window_b", "previous", "vdd", previous[1]),
            device("Mstart_p", "pmos", "window_b", "start", "vdd", start[1]),
            device("Mstop_p", "pmos", "window_b", "stop", "vdd", stop[1])]
    driver("phase_driver_down", gate, SIZES["down_drive"], ["previous", "start", "stop"], ["out", "window_b"], [
        "a down-conversion window that opens only once the previous phase's driver has turned it off",
        "previous is the previous down driver's window_b, which rises as that phase starts to fall. start qualifies the window",
        "to its own quarter and stop ends it, so adjacent down windows are always a NAND's fall apart. The gate runs on vdd and the",
        "inverter on vdd_drive."])


def buffer():
    devices = inverter("phase", "in", "phase", "vdd", SIZES["phase"])
    devices += inverter("inverse", "phase", "inverse", "vdd", SIZES["inverse"])
    notes = ["one phase signal from a converter output, and the same signal inverted",
             "in is the converter's opposite output, so phase rises where the converter's own output would, with the drive that the gates need."]
    ports = [("in", "in"), ("phase", "out"), ("inverse", "out"), ("vdd", "inout"), ("vss", "inout")]
    write_schematic(FOLDER, "phase_buffer", notes, ports, devices, generator=GENERATOR)
    write_symbol(FOLDER, "phase_buffer", ["in"], ["phase", "inverse"], [("vdd", True), ("vss", False)])


def phases():
    width, length = BIAS_PMOS
    devices = [Mos(f"Mdiode{unit}", "pmos", "divider_feed", "divider_feed", "vdd", "vdd", width, 1, length) for unit in range(4)]
    devices.append(Mos("Mfeed", "pmos", "divider_bias", "divider_feed", "vdd", "vdd", width, 1, length))
    instances = [Instance("xbias", "nmos_mirror", {"ref": "ibias", "out": "divider_feed", "vss": "vss"})]
    for converter, (positive, negative) in (("i", ("i_p", "i_n")), ("q", ("q_p", "q_n"))):
        instances.append(Instance(f"xconvert_{converter}", "clock_converter",
                                  {"in_p": positive, "in_n": negative, "nbias": "ibias", "out_p": f"{converter}_converter",
                                   "out_n": f"{converter}b_converter", "vdd": "vdd", "vss": "vss"}))
    opposite_output = {"i": "ib_converter", "q": "qb_converter", "ib": "i_converter", "qb": "q_converter"}
    for signal in SIGNALS:
        instances.append(Instance(f"xbuffer_{signal}", "phase_buffer",
                                  {"in": opposite_output[signal], "phase": signal, "inverse": f"{signal}_inverse",
                                   "vdd": "vdd", "vss": "vss"}))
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
             "Each up-conversion window starts one stage after the opposite phase signal falls, which is where its own signal rises,",
             "and ends one stage after the next signal rises. Each down-conversion window ends on the same edge as its up window",
             "and starts only once the previous down driver's input has risen. ibias is the nmos_mirror's reference, which also biases",
             "the converters' pairs, and divider_bias carries 50 uA into the divider's replica."]
    ports = [("i_p", "in"), ("i_n", "in"), ("q_p", "in"), ("q_n", "in"), ("ibias", "in"), ("divider_bias", "out")]
    ports += [(f"up{angle}", "out") for angle in ANGLES] + [(f"down{angle}", "out") for angle in ANGLES]
    ports += [("vdd", "inout"), ("vdd_drive", "inout"), ("vss", "inout")]
    write_schematic(FOLDER, "clock_phases", notes, ports, devices, instances, generator=GENERATOR)
    write_symbol(FOLDER, "clock_phases", ["i_p", "i_n", "q_p", "q_n", "ibias"],
                 ["divider_bias"] + [f"up{angle}" for angle in ANGLES] + [f"down{angle}" for angle in ANGLES],
                 [("vdd", True), ("vdd_drive", True), ("vss", False)])


def path():
    outputs = [f"up{angle}" for angle in ANGLES] + [f"down{angle}" for angle in ANGLES]
    instances = [
        Instance("xdivider", "divider", {"clk_p": "clk_p", "clk_n": "clk_n", "divider_bias": "divider_bias", "i_p": "i_p",
                                         "i_n": "i_n", "q_p": "q_p", "q_n": "q_n", "vdd": "vdd_divider", "vss": "vss"}),
        Instance("xphases", "clock_phases", {"i_p": "i_p", "i_n": "i_n", "q_p": "q_p", "q_n": "q_n", "ibias": "ibias",
                                             "divider_bias": "divider_bias", **{name: name for name in outputs},
                                             "vdd": "vdd", "vdd_drive": "vdd_drive", "vss": "vss"}),
    ]
    notes = ["the delay element's clock path, from the 4.9 GHz clock to the eight mixer phases",
             "vdd_divider feeds the divider, vdd the bias, converters and phase gates, and vdd_drive the switch drivers.",
             "The delay element ties the three together. They are apart here so that the clock bench can read each part's current.",
             "Benches start the divider with a current kick into i_p, the net labelled here."]
    ports = [("clk_p", "in"), ("clk_n", "in"), ("ibias", "in")] + [(name, "out") for name in outputs]
    ports += [("vdd", "inout"), ("vdd_drive", "inout"), ("vdd_divider", "inout"), ("vss", "inout")]
    write_schematic(FOLDER, "clock_path", notes, ports, instances=instances, generator=GENERATOR)


def main():
    buffer()
    up_driver()
    down_driver()
    phases()
    path()


if __name__ == "__main__":
    main()
