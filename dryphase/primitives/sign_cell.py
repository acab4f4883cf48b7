"""Sign cell: straight switches on A, crossed switches on B, each switch in series with its own rppd."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dryphase import magic
from dryphase.draw import DrawError
from dryphase.primitives import switches

# Design point (design note "Delay element", section "Design point"): 32.4 um segments
SIGNED_OFF = {"finger_width": 5.4, "segments": (6, 6), "length": 0.13}

# One rppd shape for every resistor, 50 Ohm at tt, so that the ratio holds over corners (design review D8)
UNIT = {"w": 5.5, "l": 0.79}

# rppd units in series with each switch of segment 0 and of segment 1: 225 and 50 Ohm at tt
SEGMENT_UNITS = (4.5, 1)

# rppd sheet resistance at tt in Ohm per square, the kit's rsh_rppd in res_typ
SHEET_RESISTANCE = 260.0

# Layout constants in um
RESISTOR_CLEARANCE = 1.0
UNIT_GAP = 0.5
ROW_GAP = 0.9


@dataclass(frozen=True)
class Plan:
    """How one switch's units sit in two columns and rows below it, and the metal that joins them.

    Units lie on their side, so each has a head on its left and one on its right. In every row,
    slot 0 is the left head of column 0, slot 1 the heads between the columns and slot 2 the
    right head of column 1. The switch takes slot 0 of row 0 and the bb bus slot 1 of bb_row.
    """

    units: tuple
    bridges: tuple
    risers: tuple
    straps: tuple
    bb_row: int


PLANS = {
    # switch, four units in series down the rows, then two in parallel to bb
    4.5: Plan(
        units=((0, 0), (1, 0), (1, 1), (0, 1), (0, 2), (1, 2)),
        bridges=(0, 1, 2),
        risers=((2, 0), (0, 1)),
        straps=((2, 0, 2),),
        bb_row=2,
    ),
    1: Plan(units=((0, 0),), bridges=(), risers=(), straps=(), bb_row=0),
}


@dataclass
class UnitShape:
    cell: db.Cell
    poly: db.DBox
    heads: list
    implant: db.DBox


def ports(segments):
    gates = [f"{control}{index}" for control in "ab" for index in range(len(segments))]
    return ["bb_p", "bb_n", "path_p", "path_n"] + gates + ["vss"]


def switch_list(segments):
    # A straight pair and a B crossed pair for each segment, pairs side by side under one gate bar
    result = []
    for control, kind, crossing in (("a", "straight", False), ("b", "crossed", True)):
        for index, fingers in enumerate(segments):
            gate = f"{control}{index}"
            result.append(switches.Switch(f"{kind}_p{index}", "bb_p", "path_n" if crossing else "path_p", gate, fingers))
            result.append(switches.Switch(f"{kind}_n{index}", "bb_n", "path_p" if crossing else "path_n", gate, fingers))
    return result


def unit_resistance(rsh=SHEET_RESISTANCE, w=UNIT["w"], l=UNIT["l"]):
    """A unit's resistance in Ohm by the kit's rppd model, unbent."""
    # the body 6 nm wider than drawn, and 35 Ohm.um at each end
    return rsh * l / (w + 0.006) + 2 * 35.0 / w


def rppd_unit(canvas, build_folder):
    """The kit's rppd of the unit size, lying on its side, with the EXTBlock that Magic leaves out."""
    name = f"rppd_w{UNIT['w']:g}_l{UNIT['l']:g}".replace(".", "p")
    parameters = {"w": UNIT["w"], "l": UNIT["l"], "b": 0, "m": 1, "nx": 1, "bar": 0, "guard": 0, "vias": 1}
    gds_path, log_path = magic.generate(canvas.kit, "rppd", parameters, Path(build_folder) / name)
    cell = magic.read_device(canvas.layout, gds_path, name, log_path)

    # Magic draws the heads on GatPoly and the body on PolyRes
    poly = db.Region()
    for layer in ("GatPoly", "PolyRes"):
        poly += db.Region(cell.begin_shapes_rec(canvas.layer(layer)))
    poly = poly.bbox().to_dtype(canvas.layout.dbu)
    if poly.empty():
        raise DrawError(f"generated rppd {name} has no poly (log: {log_path})")

    # each head is its Metal1 strip and the generator's Metal2 strip over it
    strips = {}
    for layer in ("Metal1", "Metal2"):
        strips[layer] = sorted((shape.dbbox() for shape in cell.shapes(canvas.layer(layer)).each()), key=lambda box: box.bottom)
        if len(strips[layer]) != 2:
            raise DrawError(f"generated rppd {name} has {len(strips[layer])} {layer} heads, expected two (log: {log_path})")
    heads = [lower + upper for lower, upper in zip(strips["Metal1"], strips["Metal2"])]

    # The kit's PCell covers the resistor with EXTBlock as far as its implant, and Magic needs it to see the resistor
    enclosure = canvas.kit.rule("Rppd_d")
    implant = poly.enlarged(enclosure, enclosure)
    canvas.box(cell, "EXTBlock", implant.left, implant.bottom, implant.right, implant.top)

    # Magic draws the body upright. A quarter turn puts the heads left and right.
    turn = db.DCplxTrans(1.0, 90.0, False, 0.0, 0.0)
    heads = sorted((turn * box for box in heads), key=lambda box: box.left)
    return UnitShape(cell=cell, poly=turn * poly, heads=heads, implant=turn * implant)


def draw(canvas, build_folder, finger_width=SIGNED_OFF["finger_width"], segments=SIGNED_OFF["segments"],
         length=SIGNED_OFF["length"], name="sign_cell"):
    """The sign cell with one switch per control, polarity and segment, each with its rppd to bb."""
    segments = list(segments)
    if len(segments) != len(SEGMENT_UNITS):
        raise DrawError(f"the sign cell has rppd for {len(SEGMENT_UNITS)} segments, not {len(segments)}")
    unit = rppd_unit(canvas, build_folder)
    top = canvas.layout.create_cell(name)

    # switch row, each pitch wide enough for two columns of units
    column_pitch = unit.poly.width() + UNIT_GAP
    row_switches = switch_list(segments)
    row = switches.draw_row(canvas, top, row_switches, finger_width, length, build_folder,
                            private={"bb_p", "bb_n"}, pitch=2 * column_pitch)
    centres = [offset + shape.activ.center().x for _, shape, offset in row.placed]
    if len(centres) > 1:
        column_pitch = min(right - left for left, right in zip(centres, centres[1:])) / 2
    column_pitch = canvas.grid(column_pitch)

    # rppd units in rows below the switches
    row_pitch = canvas.grid(unit.poly.height() + ROW_GAP)
    first_row = canvas.grid(row.box[1] - RESISTOR_CLEARANCE - unit.poly.top)
    segment_of = {f"{control}{index}": index for control in "ab" for index in range(len(segments))}
    groups = []
    block = db.DBox()
    for switch, centre in zip(row_switches, centres):
        plan = PLANS[SEGMENT_UNITS[segment_of[switch.gate]]]
        origin = (canvas.grid(centre - column_pitch / 2 - unit.poly.center().x), first_row)
        for column, number in plan.units:
            x, y = _place(origin, column, number, column_pitch, row_pitch)
            top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DCplxTrans(1.0, 90.0, False, x, y)))
            block += unit.implant.moved(x, y)
        groups.append((switch, plan, origin))

    # The units' implant and EXTBlock sit closer than their 0.31 um space rules, so one box of each covers the block
    for layer in ("pSD", "EXTBlock"):
        canvas.box(top, layer, block.left, block.bottom, block.right, block.top)

    # buses on Metal3 below the block, bb_p above bb_n
    left = min(row.box[0], block.left)
    right = max(row.box[2], block.right)
    buses = {}
    for index, net in enumerate(("bb_p", "bb_n")):
        upper = block.bottom - switches.BUS_CLEARANCE - index * (switches.BUS_WIDTH + switches.BUS_SPACE)
        buses[net] = (left, upper - switches.BUS_WIDTH, right, upper)
        canvas.box(top, "Metal3", *buses[net])
        middle = (left + right) / 2
        canvas.pin(top, "Metal3", net, middle - switches.BUS_WIDTH / 2, upper - switches.BUS_WIDTH, middle + switches.BUS_WIDTH / 2, upper)

    # private wiring of each switch
    space = max(canvas.kit.rule("M1_e"), canvas.kit.rule("Mn_e"))
    for switch, plan, origin in groups:
        _wire(canvas, top, unit, plan, origin, column_pitch, row_pitch, row.bands[switch.name], buses[switch.a], space)

    switches.ring(canvas, row, (left, buses["bb_n"][1], right, row.box[3]), ring_net="vss")
    return top


def _place(origin, column, number, column_pitch, row_pitch):
    """Origin of the unit in a column and row of a switch's group, rows counted downwards."""
    return origin[0] + column * column_pitch, origin[1] - number * row_pitch


def _wire(canvas, top, unit, plan, origin, column_pitch, row_pitch, band, bus, space):
    """Metal1 and Metal2 from the switch's band through its units to its bb bus."""

    def head(column, number, side):
        return unit.heads[side].moved(*_place(origin, column, number, column_pitch, row_pitch))

    def slot(index, number):
        if index == 0:
            return head(0, number, 0)
        if index == 1:
            return head(0, number, 1) + head(1, number, 0)
        return head(1, number, 1)

    for number in plan.bridges:
        _join(canvas, top, slot(1, number))
    for index, number in plan.risers:
        _join(canvas, top, slot(index, number) + slot(index, number + 1))

    # A strap runs through the gap above its row, clear of the heads on both sides
    for number, first, last in plan.straps:
        gap_top = slot(0, number - 1).bottom - space
        gap_bottom = slot(0, number).top + space
        if gap_top - gap_bottom < canvas.kit.rule("Mn_a"):
            raise DrawError(f"the gap between rppd rows leaves {gap_top - gap_bottom:.3f} um for a strap")
        _join(canvas, top, db.DBox(slot(first, number).left, gap_bottom, slot(last, number).right, gap_top))
        for index in (first, last):
            end = slot(index, number)
            _join(canvas, top, db.DBox(end.left, end.bottom, end.right, gap_top))

    # from the switch's band down to slot 0 of the first row, clear of the row's other heads
    entry = slot(0, 0)
    slab_bottom = max(slot(1, 0).top, slot(2, 0).top) + space
    if slab_bottom + canvas.kit.rule("Mn_a") > band.top:
        raise DrawError("no room for the Metal2 from a switch down to its rppd")
    canvas.box(top, "Metal2", min(band.left, entry.left), slab_bottom, band.right, band.top)
    canvas.box(top, "Metal2", entry.left, entry.bottom, entry.right, band.top)

    # from slot 1 of the last row down to the bus
    outlet = slot(1, plan.bb_row)
    canvas.box(top, "Metal2", outlet.left, bus[1], outlet.right, outlet.top)
    canvas.cuts(top, "Via2", outlet.left, bus[1], outlet.right, bus[3])


def _join(canvas, top, box):
    # Metal1 joins heads without the heads' Via1, which the extraction counts at 9 Ohm a cut
    for layer in ("Metal1", "Metal2"):
        canvas.box(top, layer, box.left, box.bottom, box.right, box.top)
