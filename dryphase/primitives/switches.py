"""A row of MOS devices with Metal3 buses, the layout behind switch_quad, sign_cell and the mirrors.

Each device has its even source/drain strips on net a and its odd strips on net b. Net a leaves
downwards in Metal2 to a Metal3 bus below the row, net b upwards to a bus above it. Gates are
contacted at the top and joined on Metal1 across neighbours that share the gate net. A private
net a gets no bus, and the caller wires it from the device's lower band.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dryphase import magic
from dryphase.draw import DrawError
from dryphase.primitives import guard_ring

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# Guard ring kind and cell name prefix of each device
DEVICES = {NMOS: ("p", "nmos"), PMOS: ("n", "pmos")}

# Layout constants in um
DEVICE_GAP = 1.0
GATE_BAR = 0.5
BUS_WIDTH = 2.0
BUS_SPACE = 0.6
BUS_CLEARANCE = 0.8
RING_CLEARANCE = 1.0
BAND_SHARE = 0.4
TIE_WIDTH = 0.6


@dataclass(frozen=True)
class Switch:
    name: str
    a: str
    b: str
    gate: str
    fingers: int


@dataclass
class Row:
    cell: db.Cell
    placed: list
    buses: dict
    bands: dict
    box: tuple


@dataclass
class DeviceShape:
    cell: db.Cell
    activ: db.DBox
    strips: list
    pads: list
    gates: list


def check_size(kit, finger_width, length, fingers, kind=NMOS):
    """Refuse a size past the kit's limits before Magic runs."""
    if kind not in DEVICES:
        raise DrawError(f"device {kind!r} is not one of {', '.join(DEVICES)}")
    limits = kit.mos_limits(kind)
    if not limits.min_width <= finger_width <= limits.max_width:
        raise DrawError(
            f"{kind} finger width {finger_width} um is outside the kit's {limits.min_width} to {limits.max_width} um"
        )
    if not limits.min_length <= length <= limits.max_length:
        raise DrawError(
            f"{kind} length {length} um is outside the kit's {limits.min_length} to {limits.max_length} um"
        )
    if not isinstance(fingers, int) or not 1 <= fingers <= limits.max_fingers:
        raise DrawError(f"{kind} finger count {fingers!r} is outside the kit's 1 to {limits.max_fingers}")
    if fingers % 2:
        raise DrawError(f"finger count {fingers} is odd; a switch row needs even counts so both ends are net a")
    for value in (finger_width, length):
        if abs(value / kit.rule("grid") - round(value / kit.rule("grid"))) > 1e-6:
            raise DrawError(f"{value} um is off the kit's {kit.rule('grid')} um grid")


def device(canvas, cache, build_folder, finger_width, length, fingers, kind=NMOS):
    """The generated device cell with its strips and gate pads, from Magic once per size."""
    key = (kind, finger_width, length, fingers)
    if key in cache:
        return cache[key]
    check_size(canvas.kit, finger_width, length, fingers, kind)
    name = f"{DEVICES[kind][1]}_w{finger_width:g}_l{length:g}_nf{fingers}".replace(".", "p")
    parameters = {
        "w": finger_width,
        "l": length,
        "nf": fingers,
        "topc": 1,
        "botc": 0,
        "viasrc": 0,
        "viadrn": 0,
        "viagate": 0,
        "guard": 0,
    }
    gds_path, log_path = magic.generate(canvas.kit, kind, parameters, Path(build_folder) / name)
    cell = magic.read_device(canvas.layout, gds_path, name, log_path)
    cache[key] = _measure(canvas, cell, finger_width, log_path)
    return cache[key]


def _measure(canvas, cell, finger_width, log_path):
    layout = canvas.layout
    activ = db.Region(cell.begin_shapes_rec(canvas.layer("Activ"))).bbox().to_dtype(layout.dbu)
    strips, pads = [], []
    for shape in cell.shapes(canvas.layer("Metal1")).each():
        box = shape.dbbox()
        (strips if box.height() > finger_width / 2 else pads).append(box)
    strips.sort(key=lambda box: box.left)
    pads.sort(key=lambda box: box.left)
    if len(strips) < 2 or not pads:
        raise DrawError(f"generated device {cell.name} has {len(strips)} strips and {len(pads)} gate pads (log: {log_path})")
    poly = db.Region(cell.begin_shapes_rec(canvas.layer("GatPoly")))
    active = db.Region(cell.begin_shapes_rec(canvas.layer("Activ")))
    gates = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in (poly & active).merged().each()), key=lambda box: box.left)
    if not gates:
        raise DrawError(f"generated device {cell.name} has no gate (log: {log_path})")
    return DeviceShape(cell=cell, activ=activ, strips=strips, pads=pads, gates=gates)


def draw(canvas, name, switches, finger_width, length, build_folder, ring_net="vss", kind=NMOS, gate_ties=()):
    """Draw a row of devices and its guard ring in a new top cell. Returns the cell.

    gate_ties holds (gate net, b net) pairs: that gate bar is strapped to that bus beside every
    device whose b net it is, as in a mirror's diode. A bus on ring_net is tied to the ring.
    """
    top = canvas.layout.create_cell(name)
    row = draw_row(canvas, top, switches, finger_width, length, build_folder, kind=kind, gate_ties=gate_ties)
    ring(canvas, row, row.box, ring_net, kind)
    return top


def draw_row(canvas, top, switches, finger_width, length, build_folder, kind=NMOS, gate_ties=(), private=(), pitch=0.0):
    """Draw a row of devices into top, without a guard ring. Returns the Row.

    Nets a in private get no bus and no riser. bands maps each switch's name to its lower Metal2
    band. pitch is the least distance between the centres of neighbouring devices.
    """
    cache = {}
    shapes = [device(canvas, cache, build_folder, finger_width, length, s.fingers, kind) for s in switches]
    _check_gate_groups(switches)

    # Place left to right. Neighbours keep room for both dummy gates and the poly space between them.
    dummy_room = 2 * (canvas.kit.rule("Gat_d") + length) + canvas.kit.rule("Gat_b")
    x = 0.0
    activ_right = None
    placed = []
    for switch, shape in zip(switches, shapes):
        offset = canvas.grid(x - shape.cell.dbbox().left)
        if activ_right is not None:
            offset = max(offset, canvas.grid(activ_right + dummy_room - shape.activ.left))
            if pitch:
                offset = max(offset, canvas.grid(activ_centre + pitch - shape.activ.center().x))
        top.insert(db.DCellInstArray(shape.cell.cell_index(), db.DTrans(offset, 0.0)))
        placed.append((switch, shape, offset))
        x = offset + shape.cell.dbbox().right + DEVICE_GAP
        activ_right = offset + shape.activ.right
        activ_centre = offset + shape.activ.center().x
    # Dummy gates on both sides of every device, so that each switch sees the same poly neighbours
    dummies = [box for _, shape, offset in placed for box in _dummy_gates(canvas, shape, offset)]
    for box in dummies:
        canvas.box(top, "GatPoly", *box)
    row_left = min(placed[0][2] + placed[0][1].cell.dbbox().left, min(box[0] for box in dummies))
    row_right = max(placed[-1][2] + placed[-1][1].cell.dbbox().right, max(box[2] for box in dummies))

    # Strips are shortened on the gate side, so the bands use the span common to all devices
    strip_bottom = max(strip.bottom for _, shape, _ in placed for strip in shape.strips)
    strip_top = min(strip.top for _, shape, _ in placed for strip in shape.strips)
    band = canvas.grid(BAND_SHARE * (strip_top - strip_bottom))
    enclosure = canvas.kit.rule("V1_c1")

    # source and drain bands on Metal2
    bands = {}
    for switch, shape, offset in placed:
        left = offset + shape.strips[0].left
        right = offset + shape.strips[-1].right
        bands[switch.name] = canvas.box(top, "Metal2", left, strip_bottom, right, strip_bottom + band)
        canvas.box(top, "Metal2", left, strip_top - band, right, strip_top)
        for index, strip in enumerate(shape.strips):
            centre = offset + strip.center().x
            if index % 2 == 0:
                canvas.cut_column(top, "Via1", centre, strip_bottom + enclosure, strip_bottom + band - enclosure)
            else:
                canvas.cut_column(top, "Via1", centre, strip_top - band + enclosure, strip_top - enclosure)

    # gate bars on Metal1
    extent_bottom, extent_top = strip_bottom, strip_top
    bars = {}
    for group in _gate_groups(placed):
        left = min(offset + shape.pads[0].left for _, shape, offset in group)
        right = max(offset + shape.pads[-1].right for _, shape, offset in group)
        bottom = min(shape.pads[0].bottom for _, shape, _ in group)
        bar = (left, bottom, right, bottom + GATE_BAR)
        extent_top = max(extent_top, bar[3])
        canvas.box(top, "Metal1", *bar)
        canvas.pin(top, "Metal1", group[0][0].gate, *bar)
        bars[group[0][0].gate] = bar

    # buses on Metal3, net a below and net b above
    a_nets = _in_order(switch.a for switch in switches if switch.a not in private)
    b_nets = _in_order(switch.b for switch in switches)
    buses = {}
    for index, net in enumerate(a_nets):
        upper = extent_bottom - BUS_CLEARANCE - index * (BUS_WIDTH + BUS_SPACE)
        buses[("a", net)] = (row_left, upper - BUS_WIDTH, row_right, upper)
    for index, net in enumerate(b_nets):
        lower = extent_top + BUS_CLEARANCE + index * (BUS_WIDTH + BUS_SPACE)
        buses[("b", net)] = (row_left, lower, row_right, lower + BUS_WIDTH)
    # The pin sits at the middle of its bus so that both switches on a net see alike wiring
    for (_, net), bus in buses.items():
        canvas.box(top, "Metal3", *bus)
        middle = (bus[0] + bus[2]) / 2
        canvas.pin(top, "Metal3", net, middle - BUS_WIDTH / 2, bus[1], middle + BUS_WIDTH / 2, bus[3])

    # Metal2 risers from the bands to the buses
    for switch, shape, offset in placed:
        left = offset + shape.strips[0].left
        right = offset + shape.strips[-1].right
        if switch.a not in private:
            bus = buses[("a", switch.a)]
            canvas.box(top, "Metal2", left, bus[1], right, strip_bottom + band)
            canvas.cuts(top, "Via2", left, bus[1], right, bus[3])
        bus = buses[("b", switch.b)]
        canvas.box(top, "Metal2", left, strip_top - band, right, bus[3])
        canvas.cuts(top, "Via2", left, bus[1], right, bus[3])

    # gate straps to their buses
    for gate, net in gate_ties:
        if gate not in bars or ("b", net) not in buses:
            raise DrawError(f"cannot tie gate {gate} to {net}: the row has no such gate bar or upper bus")
        for index, (switch, shape, offset) in enumerate(placed):
            if switch.b != net or switch.gate != gate:
                continue
            for neighbour in (index - 1, index + 1):
                if 0 <= neighbour < len(placed):
                    _gate_tie(canvas, top, placed[index], placed[neighbour], bars[gate], buses[("b", net)])

    # the row's extent, which the ring goes around
    device_bottom = min(offset + shape.cell.dbbox().bottom for _, shape, offset in placed)
    lowest = min([bus[1] for bus in buses.values()] + [device_bottom] + [box[1] for box in dummies])
    highest = max(bus[3] for bus in buses.values())
    return Row(cell=top, placed=placed, buses=buses, bands=bands, box=(row_left, lowest, row_right, highest))


def ring(canvas, row, box, ring_net="vss", kind=NMOS):
    """The guard ring around box (left, bottom, right, top), and the tie of a bus on ring_net to it. Returns its outer box."""
    top = row.cell
    row_left, lowest, row_right, highest = box
    a_nets = [net for side, net in row.buses if side == "a"]

    # guard ring, substrate or well
    ring_kind = DEVICES[kind][0]
    inner = (row_left - RING_CLEARANCE, lowest - RING_CLEARANCE, row_right + RING_CLEARANCE, highest + RING_CLEARANCE)
    outer = guard_ring.draw(canvas, top, inner, kind=ring_kind, net=ring_net)
    if ring_kind == "n":
        well = guard_ring.NWELL_ENCLOSURE
        canvas.box(top, "NWell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)

    # A bus on the ring's net is joined to the ring's lower side, which it must be next to.
    # The Metal2 slab merges with the bus's own risers, whose Via2 already reach the bus.
    if ("a", ring_net) in row.buses:
        if a_nets[-1] != ring_net:
            raise DrawError(f"bus {ring_net} is tied to the ring, so it must be the lowest bus, not {a_nets}")
        bus = row.buses[("a", ring_net)]
        canvas.box(top, "Metal2", row_left, outer[1], row_right, bus[3])
        canvas.cuts(top, "Via1", row_left, outer[1], row_right, inner[1])
    return outer


def _gate_tie(canvas, top, item, neighbour, bar, bus):
    """A Metal2 strap from the gate bar up to the bus, in the gap between two devices."""
    _, shape, offset = item
    _, other, other_offset = neighbour
    if other_offset > offset:
        gap = (offset + shape.strips[-1].right, other_offset + other.strips[0].left)
    else:
        gap = (other_offset + other.strips[-1].right, offset + shape.strips[0].left)
    space = canvas.kit.rule("Mn_e")
    centre = canvas.grid((gap[0] + gap[1]) / 2)
    left, right = centre - TIE_WIDTH / 2, centre + TIE_WIDTH / 2
    if gap[1] - gap[0] < TIE_WIDTH + 2 * space:
        raise DrawError(f"the gap of {gap[1] - gap[0]:.3f} um between devices is too narrow for a gate strap")
    canvas.box(top, "Metal2", left, bar[1], right, bus[3])
    canvas.cuts(top, "Via1", left, bar[1], right, bar[3])
    canvas.cuts(top, "Via2", left, bus[1], right, bus[3])


def _dummy_gates(canvas, shape, offset):
    """Poly stripes of the gate's length just outside the device's Activ, one each side."""
    space = canvas.kit.rule("Gat_d")
    end_cap = canvas.kit.rule("Gat_c")
    gate = shape.gates[0]
    bottom = gate.bottom - end_cap
    top = gate.top + end_cap
    left_edge = offset + shape.activ.left - space
    right_edge = offset + shape.activ.right + space
    return [
        (left_edge - gate.width(), bottom, left_edge, top),
        (right_edge, bottom, right_edge + gate.width(), top),
    ]


def _in_order(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def _gate_groups(placed):
    groups = []
    for item in placed:
        switch = item[0]
        if groups and groups[-1][-1][0].gate == switch.gate:
            groups[-1].append(item)
        else:
            groups.append([item])
    return groups


def _check_gate_groups(switches):
    seen = set()
    previous = None
    for switch in switches:
        if switch.gate != previous and switch.gate in seen:
            raise DrawError(f"switch {switch.name}: gate {switch.gate} is split across the row; place its switches side by side")
        seen.add(switch.gate)
        previous = switch.gate
