"""One cmim unit in a shared array, units grouped onto top-plate pins, ringed by narrow dummy strips."""

import math
from pathlib import Path

import klayout.db as db

from dryphase import magic
from dryphase.draw import DrawError
from dryphase.primitives import guard_ring

DEVICE = "cap_cmim"

# The bank of the delay element. With the kit's cmim model (1.5 fF/um2 and 0.04 fF/um of edge) a
# 24.45 um square unit is 896.7 + 3.9 = 900.6 fF, so C_d = (13 + k) x 0.9006 pF.
SIGNED_OFF = {"groups": (13, 1, 2, 4), "unit_size": 24.45, "columns": 5}

# Magic's cmim generator accepts 2 to 30 um a side
UNIT_LIMITS = (2.0, 30.0)

# Layout constants in um
STRIP_WIDTH = 2.0
STRAP_WIDTH = 4.0
TIE_SPACE = 0.6
PIN_SIZE = 2.0
RING_CLEARANCE = 1.0


def ports(groups):
    return [f"top{index}" for index in range(len(groups))] + ["bottom", "vss"]


def check_parameters(kit, groups, unit_size, columns):
    if not groups or any(not isinstance(count, int) or count < 1 for count in groups):
        raise DrawError(f"groups must be positive unit counts, not {groups!r}")
    if not isinstance(columns, int) or columns < 1:
        raise DrawError(f"columns must be a positive count, not {columns!r}")
    if not UNIT_LIMITS[0] <= unit_size <= UNIT_LIMITS[1]:
        raise DrawError(f"unit size {unit_size} um is outside {UNIT_LIMITS[0]} to {UNIT_LIMITS[1]} um")
    if unit_size * unit_size > kit.rule("Mim_g"):
        raise DrawError(f"unit of {unit_size} um a side is over the kit's {kit.rule('Mim_g')} um2 for one MIM")
    grid = kit.rule("grid")
    if abs(unit_size / grid - round(unit_size / grid)) > 1e-6:
        raise DrawError(f"unit size {unit_size} um is off the kit's {grid} um grid")


class Unit:
    """The generated cmim cell with the plate and via figures that the dummy strips copy."""

    def __init__(self, canvas, build_folder, size):
        name = f"cmim_{size:g}".replace(".", "p")
        gds_path, log_path = magic.generate(canvas.kit, DEVICE, {"w": size, "l": size}, Path(build_folder) / name)
        self.cell = magic.read_device(canvas.layout, gds_path, name, log_path)
        dbu = canvas.layout.dbu

        def boxes(layer):
            region = db.Region(self.cell.begin_shapes_rec(canvas.layer(layer))).merged()
            return sorted((polygon.bbox().to_dtype(dbu) for polygon in region.each()), key=lambda box: (box.bottom, box.left))

        mim, plate, vias = boxes("MIM"), boxes("TopMetal1"), boxes("Vmim")
        if len(mim) != 1 or len(plate) != 1 or len(vias) < 2:
            raise DrawError(f"generated {DEVICE} has {len(mim)} MIM, {len(plate)} TopMetal1 and {len(vias)} Vmim shapes (log: {log_path})")
        self.mim = mim[0]
        self.plate_inset = plate[0].left - self.mim.left
        self.via_size = vias[0].width()
        self.via_pitch = vias[1].left - vias[0].left
        self.via_enclosure = vias[0].left - self.mim.left
        if self.via_pitch <= self.via_size:
            raise DrawError(f"generated {DEVICE} has Vmim at a pitch of {self.via_pitch} um (log: {log_path})")


def unit_gap(canvas, unit):
    """Space between MIM edges, units and strips alike.

    The plates share one Metal5, so MIM.c holds only at the array's edge. TopMetal1 sits inside
    each MIM by the generator's inset, so TM1.b sets the gap unless MIM.b is larger.
    """
    kit = canvas.kit
    needed = max(kit.rule("Mim_b"), kit.rule("TM1_b") - 2 * unit.plate_inset)
    grid = kit.rule("grid")
    return round(math.ceil(needed / grid - 1e-6) * grid, 6)


def placement(groups, columns):
    """(row, column, group) of each unit, filled in snake order so that each group is a chain of neighbours."""
    slots = []
    count = sum(groups)
    for index in range(count):
        row, step = divmod(index, columns)
        column = step if row % 2 == 0 else columns - 1 - step
        slots.append((row, column))
    owners = [group for group, size in enumerate(groups) for _ in range(size)]
    return [(row, column, group) for (row, column), group in zip(slots, owners)]


def draw(canvas, build_folder, groups=SIGNED_OFF["groups"], unit_size=SIGNED_OFF["unit_size"],
         columns=SIGNED_OFF["columns"], name="cmim_array"):
    """The array with each group of units on its own top-plate pin and one shared bottom plate."""
    groups = tuple(groups) if isinstance(groups, (list, tuple)) else (groups,)
    check_parameters(canvas.kit, groups, unit_size, columns)
    top = canvas.layout.create_cell(name)
    unit = Unit(canvas, build_folder, unit_size)
    gap = unit_gap(canvas, unit)
    pitch = unit_size + gap
    units = placement(groups, columns)

    # units, origin at the lower left MIM corner
    centres = {}
    for row, column, group in units:
        x = column * pitch - unit.mim.left
        y = row * pitch - unit.mim.bottom
        top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(canvas.grid(x), canvas.grid(y))))
        centres[(row, column)] = (column * pitch + unit_size / 2, row * pitch + unit_size / 2)

    # top-plate straps between neighbours of a group
    half = STRAP_WIDTH / 2
    for (row, column, group), (next_row, next_column, next_group) in zip(units, units[1:]):
        if group != next_group:
            continue
        (x1, y1), (x2, y2) = centres[(row, column)], centres[(next_row, next_column)]
        if y1 == y2:
            canvas.box(top, "TopMetal1", min(x1, x2), y1 - half, max(x1, x2), y1 + half)
        else:
            canvas.box(top, "TopMetal1", x1 - half, min(y1, y2), x1 + half, max(y1, y2))

    # group pins on the plate of each group's first unit
    for group in range(len(groups)):
        row, column, _ = next(item for item in units if item[2] == group)
        x, y = centres[(row, column)]
        canvas.pin(top, "TopMetal1", f"top{group}", x - PIN_SIZE / 2, y - PIN_SIZE / 2, x + PIN_SIZE / 2, y + PIN_SIZE / 2)

    # dummy strips
    rows = max(row for row, _, _ in units) + 1
    used_columns = min(columns, len(units))
    width = used_columns * pitch - gap
    height = rows * pitch - gap
    outer = gap + STRIP_WIDTH
    strips = {
        "bottom": (-outer, -outer, width + outer, -gap),
        "top": (-outer, height + gap, width + outer, height + outer),
        "left": (-outer, 0.0, -gap, height),
        "right": (width + gap, 0.0, width + outer, height),
    }
    margin = TIE_SPACE + 3 * canvas.kit.rule("TV1_a")
    for side, box in strips.items():
        _dummy_strip(canvas, top, unit, side, box, margin)

    # shared bottom plate
    plate = (-outer - margin, -outer - margin, width + outer + margin, height + outer + margin)
    canvas.box(top, "Metal5", *plate)
    middle = width / 2
    canvas.pin(top, "Metal5", "bottom", middle - PIN_SIZE / 2, plate[1], middle + PIN_SIZE / 2, plate[1] + PIN_SIZE)

    guard_ring.draw(
        canvas,
        top,
        (plate[0] - RING_CLEARANCE, plate[1] - RING_CLEARANCE, plate[2] + RING_CLEARANCE, plate[3] + RING_CLEARANCE),
        kind="p",
        net="vss",
    )
    return top


def _dummy_strip(canvas, cell, unit, side, box, margin):
    """A MIM strip whose top plate is tied to the bottom plate, so that it is a shorted dummy."""
    left, bottom, right, top = box
    canvas.box(cell, "MIM", *box)
    inset = unit.plate_inset

    # Vmim down the middle, at the unit's pitch and enclosure
    along_x = side in ("bottom", "top")
    start, stop = (left, right) if along_x else (bottom, top)
    across = (bottom + top) / 2 if along_x else (left + right) / 2
    count = 1 + int((stop - start - 2 * unit.via_enclosure - unit.via_size) / unit.via_pitch + 1e-9)
    first = (start + stop) / 2 - ((count - 1) * unit.via_pitch + unit.via_size) / 2
    for index in range(count):
        low = first + index * unit.via_pitch
        if along_x:
            canvas.box(cell, "Vmim", low, across - unit.via_size / 2, low + unit.via_size, across + unit.via_size / 2)
        else:
            canvas.box(cell, "Vmim", across - unit.via_size / 2, low, across + unit.via_size / 2, low + unit.via_size)

    # TopMetal1 from the strip out past its outer edge, where TopVia1 lands on Metal5
    tie = {
        "bottom": (left + inset, bottom - margin, right - inset, top - inset),
        "top": (left + inset, bottom + inset, right - inset, top + margin),
        "left": (left - margin, bottom + inset, right - inset, top - inset),
        "right": (left + inset, bottom + inset, right + margin, top - inset),
    }[side]
    canvas.box(cell, "TopMetal1", *tie)
    row = {
        "bottom": (tie[0], bottom - margin, tie[2], bottom - TIE_SPACE),
        "top": (tie[0], top + TIE_SPACE, tie[2], top + margin),
        "left": (left - margin, tie[1], left - TIE_SPACE, tie[3]),
        "right": (right + TIE_SPACE, tie[1], right + margin, tie[3]),
    }[side]
    canvas.cuts(cell, "TopVia1", *row)
