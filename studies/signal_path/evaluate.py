"""Corner data and the figures of one design point in the switch-level model."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dryphase import measure  # noqa: E402
from dryphase.model import SignalPath  # noqa: E402

TARGET_DELAY = 2.5e-9
DELAY_WINDOW = 0.04
STEP_LIMIT = 0.06
FLATNESS_LIMIT = 0.04
GAIN_FLOOR = -15.0
HARMONIC_FLOOR = 11.0
CMIM_SPREAD = (0.9, 1.1)

# kit cmim, per um^2 and per um of edge
CMIM_AREA = 1.5e-15
CMIM_EDGE = 0.04e-15


@dataclasses.dataclass(frozen=True)
class Corner:
    """Signed-off cell figures at one corner, as ohm times um of switch width.

    The switch figure is the README's extracted one for 54 um of switch_quad (signoff sim of the
    switch bench). The sign cell's extracted figures, 10.8 um for segment 0 and 108 um for both
    segments, differ by 18% per um in their wiring, and a segment of another width would have
    wiring of its own, so we take switch_quad's figure for every switch. The unit capacitance is cmim_array's bank bench per 24.45 um unit, the gate
    threshold comes from gate_threshold.py, the switch capacitances per um from
    node_capacitance.py, and rppd follows the kit's sheet resistance.
    """

    name: str
    switch: float
    unit_farad: float
    threshold: float
    rppd: float
    off_farad: float
    on_farad: float


CORNERS = {
    "tt": Corner("tt", 13.92 * 54, 0.9035e-12, 0.406, 1.0, 0.647e-15, 1.087e-15),
    "slow_hot": Corner("slow_hot", 16.95 * 54, 0.9934e-12, 0.447, 286 / 260, 0.657e-15, 1.075e-15),
    "fast_cold": Corner("fast_cold", 12.14 * 54, 0.8137e-12, 0.360, 234 / 260, 0.644e-15, 1.106e-15),
}
NOMINAL_UNIT = CORNERS["tt"].unit_farad


# The model's edges are linear ramps from 0 to 100%, so a 20 to 80% time is 0.6 of one
RAMP_SHARE = 0.6

# Clock at the switch gates with 0.3 V of clock, the phase and delay benches' amplitude: up window,
# up edge, down window and down edge in ps, each the mean over the four phases and both edges, read
# from the post.log of `signoff sim signoff/clock_path.toml clock --schematic --samples 0 --at clock_vpk=0.3`
# and of `signoff/clock_path_crossings.toml` the same way, on the second phase generator.
MEASURED_CLOCK = {
    "tt": (127.47, 32.12, 73.55, 18.00),
    "slow_hot": (124.07, 43.58, 60.30, 26.09),
    "fast_cold": (121.94, 23.86, 80.70, 14.19),
    "slow_cold": (129.83, 38.71, 62.92, 22.51),
    "ff_hot_low": (126.97, 31.21, 74.45, 18.39),
    "sf": (129.90, 30.79, 75.33, 17.96),
    "fs": (125.56, 33.70, 71.76, 18.26),
    "tt_slow_passives": (128.17, 32.13, 73.56, 18.01),
    "tt_fast_passives": (127.00, 32.11, 73.55, 17.99),
}

# At slow_hot the down-conversion pulse is close to a triangle, whose 0 to 100% edge comes out a
# little longer than its window, which the model's trapezoid cannot take. We cut it to this share.
TRIANGLE = 0.98


def measured_clock(corner, up_window=None):
    """(up_duty, up edge, down gap, down edge) of the model from the clock bench at a corner, up_window in s if given."""
    up, up_edge, down, down_edge = (value * 1e-12 for value in MEASURED_CLOCK[corner])
    up = up if up_window is None else up_window
    period = 1 / measure.CARRIER
    return up / period, up_edge / RAMP_SHARE, period / 4 - down, min(down_edge / RAMP_SHARE, TRIANGLE * down)


# Extraction's increment on each side of a node, in F. Wiring is switch_quad's extracted 0.25 fF
# per um of switch on each terminal net, from `signoff extract signoff/primitives.toml switch_quad`.
# Each rppd unit end adds about 1 fF (the kit's model, 90 aF/um2 and 25 aF/um for a 6 um head). The
# bank adds about 34 fF of switch sources and wiring and 25 fF of switch drains on one side and
# 42 fF of Metal5 bottom plate over the substrate on the other, 50 fF a side on average. Each node
# gets 20 fF of routing between cells.
WIRING_PER_UM = 0.25e-15
ROUTING = 20e-15
RPPD_END = 1e-15
BANK_SIDES = 50e-15


def increments(design):
    """Extra capacitance on one side of the RF, baseband, path and output nodes after extraction."""
    sign = 2 * (design.even_width + design.odd_width)
    wiring = {
        "rf": 4 * design.down_width,
        "baseband": 2 * design.down_width + 2 * sign,
        "path": sign + 2 * design.up_width,
        "output": 8 * design.up_width,
    }
    # one unit end per even switch and the two parallel ends per odd switch, on each side of the resistors
    rppd = 2 * 3 * RPPD_END
    result = {node: width * WIRING_PER_UM + ROUTING for node, width in wiring.items()}
    result["baseband"] += rppd + BANK_SIDES
    result["path"] += rppd
    return result


@dataclasses.dataclass(frozen=True)
class Design:
    """Sizes and clock timing of the signal path.

    Widths are in um at 0.13 um length. Segment 0 of the sign cell carries odd codes and segment 1 even codes,
    each in series with an rppd resistor of odd_poly_ohm or even_poly_ohm at tt. unit_scale is C_unit over
    the 24.45 um unit. Timings follow the model: phase windows between the gate's 50% points,
    edges 0 to 100%. corner_edges holds (corner, up edge, down edge) rows that take the place of
    the two edges at those corners, since drivers are slower at slow_hot than at fast_cold.

    Three more kinds of row take the built cells and clock at a corner. clocks holds (corner,
    up_duty, up edge, down gap, down edge) in the model's terms. cells holds (corner, even path
    ohm, odd path ohm, C_unit, bank switch ohm) from the cells' benches on their extracted layouts,
    in place of the figures scaled from widths. node_extra holds (rf, baseband, path, output)
    farads on each side of those nodes at every corner, for the wiring between cells.
    """

    up_width: float = 54.0
    down_width: float = 14.0
    even_width: float = 97.2
    odd_width: float = 10.8
    odd_poly_ohm: float = 0.0
    even_poly_ohm: float = 0.0
    output_farad: float = 0.0
    fixed_units: int = 13
    unit_scale: float = 1.0
    up_duty: float = 0.25
    up_edge: float = 0.0
    down_gap: float = 10e-12
    down_edge: float = 0.0
    corner_edges: tuple = ()
    clocks: tuple = ()
    cells: tuple = ()
    node_extra: tuple = ()

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def node_farads(design, corner):
    """Capacitance to vss on one side of the RF, baseband, path and output nodes, from the switches on them.

    A clocked switch counts as on for its share of the period, and the sign cells count as off.
    A live segment adds its on-state on the path node, and with a series resistor also its other
    terminal, which then sits on the path's side of the resistor. The baseband node keeps every
    sign switch, which is a few percent of C_d.
    """
    def switch(width, share):
        return width * (share * corner.on_farad + (1 - share) * corner.off_farad)

    period = 1 / measure.CARRIER
    down = switch(design.down_width, (period / 4 - design.down_gap) / period)
    up = switch(design.up_width, design.up_duty)
    sign = switch(design.even_width + design.odd_width, 0.0)
    def live(width, ohm):
        return width * (corner.on_farad - corner.off_farad) + (width * corner.on_farad if ohm else 0.0)

    return {"rf": 4 * down, "baseband": 2 * down + 4 * sign, "path": 2 * sign + 2 * up, "output": 8 * up,
            "even_live": live(design.even_width, design.even_poly_ohm),
            "odd_live": live(design.odd_width, design.odd_poly_ohm)}


def signal_path(design, corner, cmim=None, bank_code=3):
    """The model of a design at a corner. cmim scales the nominal unit, by default as the corner does."""
    corner = CORNERS[corner] if isinstance(corner, str) else corner
    unit = corner.unit_farad if cmim is None else NOMINAL_UNIT * cmim
    nodes = node_farads(design, corner)
    up_edge, down_edge = design.up_edge, design.down_edge
    for name, up, down in design.corner_edges:
        if name == corner.name:
            up_edge, down_edge = up, down
    path = _widths_path(design, corner, unit, nodes, up_edge, down_edge, bank_code)

    # the measured clock and the built cells at this corner
    for name, up_duty, up, gap, down in design.clocks:
        if name == corner.name:
            path = path.replace(up_duty=up_duty, up_edge=up, down_gap=gap, down_edge=down)
    typical = {name: cell_unit for name, _, _, cell_unit, _ in design.cells}
    for name, even, odd, cell_unit, switch in design.cells:
        if name == corner.name:
            # cmim scales the typical unit, as it scales NOMINAL_UNIT without cells
            cell_unit = cell_unit if cmim is None else typical["tt"] * cmim
            path = path.replace(sign_even_ohm=even, sign_odd_ohm=odd, unit_farad=cell_unit, bank_switch_ohm=switch)
    if design.node_extra:
        rf, baseband, path_node, output = design.node_extra
        path = path.replace(rf_node_farad=path.rf_node_farad + 2 * rf,
                            baseband_node_farad=path.baseband_node_farad + 2 * baseband,
                            path_node_farad=path.path_node_farad + 2 * path_node,
                            output_node_farad=path.output_node_farad + 2 * output)
    return path


def _widths_path(design, corner, unit, nodes, up_edge, down_edge, bank_code):
    return SignalPath(
        rf_node_farad=nodes["rf"],
        baseband_node_farad=nodes["baseband"],
        path_node_farad=nodes["path"],
        output_node_farad=nodes["output"],
        even_live_farad=nodes["even_live"],
        odd_live_farad=nodes["odd_live"],
        up_ohm=corner.switch / design.up_width,
        down_ohm=corner.switch / design.down_width,
        sign_even_ohm=corner.switch / design.even_width + design.even_poly_ohm * corner.rppd,
        sign_odd_ohm=corner.switch / design.odd_width + design.odd_poly_ohm * corner.rppd,
        unit_farad=unit * design.unit_scale,
        fixed_units=design.fixed_units,
        bank_code=bank_code,
        output_farad=design.output_farad,
        up_duty=design.up_duty,
        up_edge=up_edge,
        down_gap=design.down_gap,
        down_edge=down_edge,
        threshold=corner.threshold,
    )


def envelope(path, code):
    tones = dict(zip(measure.TONES, path.wanted(code, measure.TONES)))
    return measure.envelope_delay(tones)


def calibrate(design, corner, parity, cmim=None):
    """Bank code nearest the target delay for one parity, with its delay, flatness and the bank's largest step."""
    delays = [envelope(signal_path(design, corner, cmim, bank), parity) for bank in range(8)]
    best = min(range(8), key=lambda bank: abs(delays[bank][0] - TARGET_DELAY))
    step = max(abs(later[0] / earlier[0] - 1) for earlier, later in zip(delays, delays[1:]))
    return {"bank": best, "delay": delays[best][0], "flatness": delays[best][1], "step": step,
            "span": (delays[0][0], delays[-1][0])}


def figures(design, corner):
    """Gain, third harmonic and calibrated delay of a design at one corner."""
    path = signal_path(design, corner)
    codes = {code: path.carrier_terms(code) for code in range(8)}
    gains = {code: measure.transducer_gain_db(terms["W1"]) for code, terms in codes.items()}
    worst_code, harmonic = measure.worst_third_harmonic(
        {code: (terms["W1"], terms["W3"], terms["M3"]) for code, terms in codes.items()})
    error, _, _ = measure.phase_error(measure.phase_lags({code: terms["W1"] for code, terms in codes.items()}))
    result = {"gain0": gains[0], "spread": measure.gain_spread_db(gains), "h3": harmonic, "h3_code": worst_code,
              "phase_error": error, "gains": gains}
    for parity in (0, 1):
        result[parity] = calibrate(design, corner, parity)
        result[parity]["covers"] = [calibrate(design, corner, parity, cmim)["delay"] for cmim in CMIM_SPREAD]
    return result


def margins(result):
    """Each target's margin at one corner, positive where the target holds."""
    delays = [result[parity]["delay"] for parity in (0, 1)] + result[0]["covers"] + result[1]["covers"]
    return {
        "gain": result["gain0"] - GAIN_FLOOR,
        "h3": result["h3"] - HARMONIC_FLOOR,
        "delay": 100 * (DELAY_WINDOW - max(abs(delay / TARGET_DELAY - 1) for delay in delays)),
        "flatness": 100 * (FLATNESS_LIMIT - max(result[parity]["flatness"] for parity in (0, 1))),
        "step": 100 * (STEP_LIMIT - max(result[parity]["step"] for parity in (0, 1))),
    }


def bank_delays(design):
    """Envelope delay of both parities at every bank code and corner."""
    return {(corner, parity): [envelope(signal_path(design, corner, bank_code=bank), parity)[0] for bank in range(8)]
            for corner in CORNERS for parity in (0, 1)}


def centred_scale(delays):
    """The unit scale, as a factor on the present one, that leaves the worst calibrated delay nearest the target.

    Delay is close to proportional to C_d, so we scale the delays rather than rerun the model.
    """
    best = None
    for factor in np.geomspace(0.25, 4.0, 4001):
        worst = max(min(abs(delay * factor / TARGET_DELAY - 1) for delay in row) for row in delays.values())
        if best is None or worst < best[1]:
            best = (factor, worst)
    return best


def balance(design):
    """Odd-code rppd that matches code 1's delay to code 0's at tt, then C_unit centred on the corners.

    The unit is centred on the even codes first. Then we bisect on the rppd resistor and search a little
    around it with the unit centred again, because the two parities spread differently over the
    corners.
    """
    def mismatch(ohm):
        path = signal_path(design.replace(odd_poly_ohm=ohm), "tt")
        return np.log(envelope(path, 1)[0] / envelope(path, 0)[0])

    # unit roughly centred on the even codes
    even = {key: row for key, row in bank_delays(design).items() if key[1] == 0}
    scale, _ = centred_scale(even)
    design = design.replace(unit_scale=design.unit_scale * scale)

    # rppd for equal delays at tt, none if the segment alone is already slower
    low, high = 0.0, 400.0
    if mismatch(low) >= 0:
        ohm = 0.0
    elif mismatch(high) <= 0:
        raise ValueError(f"{high:g} ohm of rppd leaves code 1 faster than code 0")
    else:
        for _ in range(16):
            middle = (low + high) / 2
            low, high = (middle, high) if mismatch(middle) < 0 else (low, middle)
        ohm = (low + high) / 2

    # around it, with the unit centred
    best = None
    for factor in (0.94, 0.97, 1.0, 1.03, 1.06) if ohm else (1.0,):
        candidate = design.replace(odd_poly_ohm=ohm * factor)

        # twice, since delay is only close to proportional to C_d
        for _ in range(2):
            scale, worst = centred_scale(bank_delays(candidate))
            candidate = candidate.replace(unit_scale=candidate.unit_scale * scale)
        if best is None or worst < best[1]:
            best = (candidate, worst)
    return best[0]


def gate_current(design, supply=1.2):
    """Current of the switch gates at the carrier, scaled from 71 fF per 54 um of up-conversion switch."""
    charge = 71e-15 / 54 * (16 * design.up_width + 8 * design.down_width) * supply
    return charge * measure.CARRIER
