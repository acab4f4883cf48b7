"""The 3-bit switched cmim bank of one baseband pair, cmim_array's units beside a column of switch rows."""

from dataclasses import dataclass

import klayout.db as db

from dryphase.draw import DrawError
from dryphase.primitives import cmim_array, guard_ring, switches

# C_d = (9 + k) x 560.08 fF with 19.27 um units. Each switch has two 2.7 um fingers per unit, so every
# group has the same R x C.
SIGNED_OFF = {"fixed": 9, "unit_size": 19.27, "columns": 6, "fingers": (2, 4, 8), "finger_width": 2.7, "length": 0.13}

# Units behind the switch of each bit
BIT_UNITS = (1, 2, 4)

PORTS = ["bb_p", "bb_n", "delay0", "delay1", "delay2", "vss"]

# Layout constants in um
RING_GAP = 1.0
LINE_SPACE = 2.5
FEED_WIDTH = 6.0
SPINE_WIDTH = 5.0
PIN_SIZE = 2.0


@dataclass
class Row:
    """One switch row turned a quarter clockwise, its bb_p bus on the left and its plate bus on the right."""

    cell: db.Cell
    ring: db.DBox
    inside: db.DBox
    source_bus: db.DBox
    drain_bus: db.DBox
    gate_bar: db.DBox

    def moved(self, trans):
        return Row(self.cell, *(trans * box for box in (self.ring, self.inside, self.source_bus, self.drain_bus, self.gate_bar)))


def plate_net(bit):
    return f"bit{bit}_plate"


def check_parameters(kit, fixed, unit_size, columns, fingers, finger_width, length):
    if not isinstance(fixed, int) or isinstance(fixed, bool) or fixed < 1:
        raise DrawError(f"the fixed group must be a positive unit count, not {fixed!r}")
    if not isinstance(fingers, tuple) or len(fingers) != len(BIT_UNITS):
        raise DrawError(f"fingers must give one switch per bit, {len(BIT_UNITS)} in all, not {fingers!r}")
    cmim_array.check_parameters(kit, (fixed,) + BIT_UNITS, unit_size, columns)
    for count in fingers:
        switches.check_size(kit, finger_width, length, count)


def draw(canvas, build_folder, fixed=SIGNED_OFF["fixed"], unit_size=SIGNED_OFF["unit_size"], columns=SIGNED_OFF["columns"],
         fingers=SIGNED_OFF["fingers"], finger_width=SIGNED_OFF["finger_width"], length=SIGNED_OFF["length"],
         name="delay_bank"):
    """The bank with the fixed group on bb_p and bit k's units behind a switch from bb_p, gate delayk."""
    fingers = tuple(fingers) if isinstance(fingers, (list, tuple)) else (fingers,)
    check_parameters(canvas.kit, fixed, unit_size, columns, fingers, finger_width, length)

    # the array, group 0 fixed and group k + 1 behind bit k
    array = cmim_array.draw(canvas, build_folder, groups=(fixed,) + BIT_UNITS, unit_size=unit_size, columns=columns,
                            name=f"{name}_array")
    array_ring = _ring(canvas, array)
    plates = [_plate(canvas, array, f"top{group}") for group in range(1 + len(BIT_UNITS))]
    bottom_pin = _pin_box(canvas, array, "Metal5", "bottom")
    vss_pin = _pin_box(canvas, array, "Metal1", "vss")

    # one switch row per bit
    rows = []
    for bit, count in enumerate(fingers):
        switch = switches.Switch(f"bit{bit}", "bb_p", plate_net(bit), f"delay{bit}", count)
        cell = switches.draw(canvas, f"{name}_bit{bit}", [switch], finger_width, length, build_folder)
        ring = _ring(canvas, cell)
        rows.append(Row(cell, ring[0], ring[1], _pin_box(canvas, cell, "Metal3", "bb_p", whole=True),
                        _pin_box(canvas, cell, "Metal3", plate_net(bit), whole=True),
                        _pin_box(canvas, cell, "Metal1", f"delay{bit}", whole=True)))

    # Each drain line runs straight from its row to its group's first unit, so the rows sit at the
    # height of those units, turned so that the plate bus faces the array.
    turn = db.DTrans(db.DTrans.R270, 0.0, 0.0)
    heights = [(turn * row.inside).height() for row in rows]
    bands = _bands(plates, heights)

    # placement
    top = canvas.layout.create_cell(name)
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    placed = []
    for row, band in zip(rows, bands[1:]):
        turned = row.moved(turn)
        shift_x = canvas.grid(array_ring[0].left - RING_GAP - turned.ring.right)
        shift_y = canvas.grid(band[0] - turned.inside.bottom)
        trans = db.DTrans(db.DTrans.R270, shift_x, shift_y)
        top.insert(db.DCellInstArray(row.cell.cell_index(), trans))
        placed.append(row.moved(trans))

    # The pins of the parts name inner nets, so they are cleared and the top cell gets its own.
    _clear_pins(canvas, [array] + [row.cell for row in rows])

    # rings joined on Metal1
    overlap = guard_ring.DEFAULT_WIDTH["p"]
    for row in placed:
        canvas.box(top, "Metal1", row.ring.right - overlap, row.ring.bottom, array_ring[0].left + overlap, row.ring.top)

    # drain stacks and lines
    # The stacks end short of the array's TopMetal1 and Metal5, whose edge is the dummy strips' ties.
    limit = min(_left_edge(canvas, array, "TopMetal1") - canvas.kit.rule("TM1_b"),
                _left_edge(canvas, array, "Metal5") - canvas.kit.rule("Mn_f"))
    for bit, row in enumerate(placed):
        bottom, top_edge = row.inside.bottom, row.inside.top
        if limit <= row.drain_bus.right:
            raise DrawError(f"no room for bit {bit}'s drain stack between its row and the array")
        _stack(canvas, top, db.DBox(row.drain_bus.left, bottom, limit, top_edge), row.drain_bus)
        plate = plates[1 + bit]
        canvas.box(top, "TopMetal2", row.drain_bus.left, bottom, plate.right, top_edge)
        canvas.cuts(top, "TopVia2", plate.left, bottom, plate.right, top_edge)

    # bb_p spine and feed
    spine_right = min(row.source_bus.right for row in placed)
    spine_left = spine_right - SPINE_WIDTH
    for row in placed:
        _stack(canvas, top, db.DBox(spine_left, row.inside.bottom, spine_right, row.inside.top), row.source_bus)
    feed = bands[0]
    canvas.box(top, "TopMetal2", spine_left, min([feed[0]] + [row.inside.bottom for row in placed]), spine_right,
               max([feed[1]] + [row.inside.top for row in placed]))
    canvas.box(top, "TopMetal2", spine_left, feed[0], plates[0].right, feed[1])
    canvas.cuts(top, "TopVia2", plates[0].left, feed[0], plates[0].right, feed[1])

    # ports
    middle = (feed[0] + feed[1]) / 2
    canvas.pin(top, "TopMetal2", "bb_p", spine_left, middle - PIN_SIZE / 2, spine_left + PIN_SIZE, middle + PIN_SIZE / 2)
    canvas.pin(top, "Metal5", "bb_n", *_edges(bottom_pin))
    for bit, row in enumerate(placed):
        canvas.pin(top, "Metal1", f"delay{bit}", *_edges(row.gate_bar))
    canvas.pin(top, "Metal1", "vss", *_edges(vss_pin))
    return top


def _bands(plates, heights):
    """(bottom, top) of the feed and of each drain line, stacked inside the plate rows that they land on.

    Lines that land on plates of one row share it, the feed first, then the bits in order.
    """
    wanted = [FEED_WIDTH] + list(heights)
    rows = {}
    for index, plate in enumerate(plates):
        rows.setdefault((plate.bottom, plate.top), []).append(index)
    bands = [None] * len(plates)
    for (bottom, top), members in rows.items():
        total = sum(wanted[index] for index in members) + LINE_SPACE * (len(members) - 1)
        if total > top - bottom:
            raise DrawError(f"{len(members)} lines of {total:.2f} um in all do not fit on a plate {top - bottom:.2f} um high")
        level = (bottom + top) / 2 - total / 2
        for index in members:
            bands[index] = (level, level + wanted[index])
            level += wanted[index] + LINE_SPACE

    # space between lines on neighbouring plate rows
    ordered = sorted(bands)
    for low, high in zip(ordered, ordered[1:]):
        if high[0] - low[1] < LINE_SPACE - 1e-9:
            raise DrawError(f"lines at {low[1]:.2f} and {high[0]:.2f} um are closer than {LINE_SPACE} um")
    return bands


def _stack(canvas, cell, box, bus):
    """Vias from a Metal3 bus up to TopMetal2 over box, which holds the bus."""
    edges = _edges(box)
    for metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        canvas.box(cell, metal, *edges)
    canvas.cuts(cell, "Via3", *_edges(box & bus))
    for cut in ("Via4", "TopVia1", "TopVia2"):
        canvas.cuts(cell, cut, *edges)


def _ring(canvas, cell):
    """(outer, inner) box of the guard ring drawn in the cell itself."""
    outer = db.Region(cell.shapes(canvas.layer("Activ"))).bbox().to_dtype(canvas.layout.dbu)
    width = guard_ring.DEFAULT_WIDTH["p"]
    return outer, outer.enlarged(-width, -width)


def _pin_box(canvas, cell, metal, net, whole=False):
    """The pin shape of a net, or with whole the drawn metal under its label."""
    texts = [shape.dtext for shape in cell.shapes(canvas.layer(f"{metal}.text")).each(db.Shapes.STexts)
             if shape.text_string == net]
    if len(texts) != 1:
        raise DrawError(f"{cell.name} has {len(texts)} labels {net} on {metal}")
    point = db.DPoint(texts[0].x, texts[0].y)
    layer = metal if whole else f"{metal}.pin"
    boxes = [shape.dbbox() for shape in cell.shapes(canvas.layer(layer)).each() if shape.dbbox().contains(point)]
    if len(boxes) != 1:
        raise DrawError(f"{cell.name} has {len(boxes)} {layer} shapes under its label {net}")
    return boxes[0]


def _plate(canvas, array, net):
    """TopMetal1 plate of the unit under a group's pin."""
    point = _pin_box(canvas, array, "TopMetal1", net).center()
    layer = canvas.layer("TopMetal1")
    for instance in array.each_inst():
        plate = instance.dbbox_per_layer(layer)
        if plate.contains(point):
            return plate
    raise DrawError(f"{array.name} has no unit under its pin {net}")


def _left_edge(canvas, cell, layer):
    return db.Region(cell.begin_shapes_rec(canvas.layer(layer))).bbox().to_dtype(canvas.layout.dbu).left


def _clear_pins(canvas, cells):
    marks = {number for key, number in canvas.kit.layers.items() if key.endswith((".pin", ".text"))}
    for index in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(index)
        if (info.layer, info.datatype) in marks:
            for cell in cells:
                cell.clear(index)


def _edges(box):
    return box.left, box.bottom, box.right, box.top
