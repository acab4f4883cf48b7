"""Common-centroid differential pair of npn13G2 units inside a ring of dummy units."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dryphase import magic
from dryphase.draw import DrawError
from dryphase.primitives import guard_ring

DEVICE = "npn13G2"

# The kit library that holds the device, below the kit's root
LIBRARY = Path("libs.ref") / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

# The pair of a divider latch, 4 + 4 units at the 400 uA tail, so 50 uA a unit
SIGNED_OFF = {"units": 4}

PORTS = ["collector_p", "collector_n", "base_p", "base_n", "emitter", "vss"]

# Layout constants in um
TAB_LENGTH = 0.4
RISER_WIDTH = 0.7
TRACK_START = 0.4
TRACK_WIDTH = 0.5
TRACK_SPACE = 0.3
STRAP_WIDTH = 0.5
STRAP_SPACE = 0.3
TIE_WIDTH = 0.4
TIE_SPACE = 0.35
LEAD_WIDTH = 0.5
PIN_LENGTH = 1.0
RING_CLEARANCE = 1.0

# Metal2 carries 2 mA/um in the kit's technology LEF, so 1 um takes the whole tail five times over
TAP_WIDTH = 1.0
TAP_SPACE = 0.3


@dataclass
class Device:
    cell: db.Cell
    outline: db.DBox
    emitter: db.DBox
    pad: db.DBox
    base: db.DBox
    collector: db.DBox


@dataclass(frozen=True)
class Slot:
    """A unit's place in the array: its origin, and whether it is mirrored top to bottom."""

    x: float
    y: float
    mirrored: bool

    @property
    def trans(self):
        return db.DTrans(db.DTrans.M0 if self.mirrored else db.DTrans.R0, self.x, self.y)

    def box(self, left, bottom, right, top):
        """A box given about the unit's origin, placed as the unit is."""
        if self.mirrored:
            bottom, top = -top, -bottom
        return (self.x + left, self.y + bottom, self.x + right, self.y + top)


def check_units(units):
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise DrawError(f"units per side must be a positive even count for the common-centroid pattern, not {units!r}")


def pattern(units):
    """Side, "A" or "B", of each core unit by (core row, column).

    Row 0 runs A B B A over and over, and row 1 is row 0 with the sides swapped. Every column then
    holds one unit of each side, and each row holds units / 2 of each, so both sides have the
    core's centre as their centroid.
    """
    first = ["A" if column % 4 in (0, 3) else "B" for column in range(units)]
    second = ["B" if side == "A" else "A" for side in first]
    return {(row, column): side for row, sides in enumerate((first, second)) for column, side in enumerate(sides)}


def device(canvas, build_folder):
    """The kit's npn13G2 as Magic wrote it, with the terminal figures that the wiring lands on."""
    library = canvas.kit.root / LIBRARY
    gds_path, log_path = magic.kit_cell(canvas.kit, library, DEVICE, Path(build_folder) / DEVICE)
    cell = magic.read_device(canvas.layout, gds_path, DEVICE, log_path, keep_labels=True)
    dbu = canvas.layout.dbu

    def boxes(layer):
        region = db.Region(cell.begin_shapes_rec(canvas.layer(layer))).merged()
        return sorted((polygon.bbox().to_dtype(dbu) for polygon in region.each()), key=lambda box: box.bottom)

    # Metal1 is the base strip, the emitter and the collector strip from the bottom up
    metal, pads, windows = boxes("Metal1"), boxes("Metal2"), boxes("EmWind")
    if len(metal) != 3 or len(pads) != 1 or len(windows) != 1 or not metal[1].contains(windows[0].center()):
        raise DrawError(
            f"{DEVICE} from {library} has {len(metal)} Metal1, {len(pads)} Metal2 and {len(windows)} EmWind shapes,"
            f" not the base, emitter and collector of the kit's cell (log: {log_path})"
        )
    base, emitter, collector = metal
    return Device(cell=cell, outline=cell.dbbox(), emitter=emitter, pad=pads[0], base=base, collector=collector)


def row_pitch(unit):
    """Row pitch at which the core rows abut, their collector sides facing, with the tracks and tap between."""
    pitch = 2 * unit.outline.top
    needed = 2 * (unit.collector.top + TRACK_START + 2 * TRACK_WIDTH + TRACK_SPACE + TAP_SPACE + TAP_WIDTH / 2)
    if needed > pitch + 1e-9:
        raise DrawError(f"the collector tracks and the emitter tap need {needed:g} um between core rows, the units give {pitch:g} um")
    return pitch


def draw(canvas, build_folder, units=SIGNED_OFF["units"], name="hbt_pair"):
    """The pair with units npn13G2 per side in two core rows, a ring of dummy units and a ptap ring."""
    check_units(units)
    top = canvas.layout.create_cell(name)
    unit = device(canvas, build_folder)
    rows, columns = 4, units + 2
    pitch_x, pitch_y = unit.outline.width(), row_pitch(unit)

    # Rows 2 and 3 are rows 1 and 0 mirrored, so that with the sides swapped between the core rows
    # every A unit has a B unit mirrored across the middle, with its wiring mirrored too
    slots = {(row, column): Slot(canvas.grid(column * pitch_x), canvas.grid(row * pitch_y), row >= rows // 2)
             for row in range(rows) for column in range(columns)}
    for slot in slots.values():
        top.insert(db.DCellInstArray(unit.cell.cell_index(), slot.trans))
    outline = db.DBox(*slots[(0, 0)].box(*_corners(unit.outline))) + db.DBox(*slots[(rows - 1, columns - 1)].box(*_corners(unit.outline)))
    ring = (outline.left - RING_CLEARANCE, outline.bottom - RING_CLEARANCE,
            outline.right + RING_CLEARANCE, outline.top + RING_CLEARANCE)

    # dummies, the outer ring of units
    for (row, column), slot in slots.items():
        if row in (0, rows - 1) or column in (0, columns - 1):
            _tie_dummy(canvas, top, unit, slot, _lead_side(row, column, rows, columns), ring)

    # emitters, a Metal2 bar through the pads of each core row
    bars = []
    for row in (1, 2):
        first = slots[(row, 1)].box(*_corners(unit.pad))
        last = slots[(row, units)].box(*_corners(unit.pad))
        bars.append(canvas.box(top, "Metal2", first[0], first[1], last[2], last[3]))

    # joint between the bars at the core's centre, and the tap out to the left on the middle line
    middle_x = slots[(1, units // 2)].x + pitch_x / 2
    middle_y = (slots[(1, 0)].y + slots[(2, 0)].y) / 2
    canvas.box(top, "Metal2", middle_x - TAP_WIDTH / 2, bars[0].bottom, middle_x + TAP_WIDTH / 2, bars[1].top)
    tap = (outline.left, middle_y - TAP_WIDTH / 2, middle_x + TAP_WIDTH / 2, middle_y + TAP_WIDTH / 2)
    canvas.box(top, "Metal2", *tap)
    canvas.pin(top, "Metal2", "emitter", tap[0], tap[1], tap[0] + PIN_LENGTH, tap[3])

    # base and collector tracks on Metal3 beside each core row
    tracks = {}
    for row, inner, outer in ((1, "p", "n"), (2, "n", "p")):
        slot = slots[(row, 0)]
        for (terminal, place), (low, high) in _track_places(unit).items():
            net = f"{terminal}_{inner if place == 'inner' else outer}"
            tracks[(row, net)] = slot.box(0.0, low, 0.0, high)[1::2]
    straps = _straps(unit, slots[(0, columns - 1)].x)
    track_left = slots[(1, 1)].x - RISER_WIDTH / 2
    track_right = max(right for _, right in straps.values())
    for low, high in tracks.values():
        canvas.box(top, "Metal3", track_left, low, track_right, high)

    # risers from each live unit's strips to its side's tracks
    for (core_row, column), side in pattern(units).items():
        row = core_row + 1
        suffix = "p" if side == "A" else "n"
        for terminal in ("collector", "base"):
            _riser(canvas, top, unit, slots[(row, column + 1)], terminal, tracks[(row, f"{terminal}_{suffix}")])

    # Metal2 straps over the right dummy column join each net's tracks of both rows. The straps of
    # a pair have the same length and cross the same tracks.
    lowest_collector = min(low for (_, net), (low, _) in tracks.items() if net.startswith("collector"))
    for net, (left, right) in straps.items():
        if net.startswith("base"):
            canvas.box(top, "Metal2", left, outline.bottom, right, outline.top)
            canvas.pin(top, "Metal2", net, left, outline.bottom, right, outline.bottom + PIN_LENGTH)
        else:
            canvas.box(top, "Metal2", left, lowest_collector, right, outline.top)
            canvas.pin(top, "Metal2", net, left, outline.top - PIN_LENGTH, right, outline.top)
        for (_, track_net), (low, high) in tracks.items():
            if track_net == net:
                canvas.cuts(top, "Via2", left, low, right, high)

    guard_ring.draw(canvas, top, ring, kind="p", net="vss")
    return top


def _corners(box):
    return (box.left, box.bottom, box.right, box.top)


def _track_places(unit):
    """(bottom, top) of the tracks about an unmirrored unit's origin, collectors above and bases below."""
    inner_collector = unit.collector.top + TRACK_START
    outer_collector = inner_collector + TRACK_WIDTH + TRACK_SPACE
    inner_base = unit.base.bottom - TRACK_START
    outer_base = inner_base - TRACK_WIDTH - TRACK_SPACE
    return {
        ("collector", "inner"): (inner_collector, inner_collector + TRACK_WIDTH),
        ("collector", "outer"): (outer_collector, outer_collector + TRACK_WIDTH),
        ("base", "inner"): (inner_base - TRACK_WIDTH, inner_base),
        ("base", "outer"): (outer_base - TRACK_WIDTH, outer_base),
    }


def _straps(unit, x):
    """(left, right) of each net's strap over the dummy column at x.

    The base straps run left of the dummies' pads, the collector straps right of their tie bars.
    """
    inner = max(unit.base.right, unit.collector.right) + TIE_SPACE + TIE_WIDTH + STRAP_SPACE
    outer = inner + STRAP_WIDTH + STRAP_SPACE
    return {
        "base_p": (x - outer - STRAP_WIDTH, x - outer),
        "base_n": (x - inner - STRAP_WIDTH, x - inner),
        "collector_p": (x + inner, x + inner + STRAP_WIDTH),
        "collector_n": (x + outer, x + outer + STRAP_WIDTH),
    }


def _riser(canvas, cell, unit, slot, terminal, track):
    """Metal1 tab beyond a strip with Via1, and a Metal2 riser out to the track with Via2."""
    half = RISER_WIDTH / 2
    if terminal == "collector":
        tab = slot.box(-half, unit.collector.bottom, half, unit.collector.top + TAB_LENGTH)
        strip = slot.box(-half, unit.collector.bottom, half, unit.collector.top)
    else:
        tab = slot.box(-half, unit.base.bottom - TAB_LENGTH, half, unit.base.top)
        strip = slot.box(-half, unit.base.bottom, half, unit.base.top)
    canvas.box(cell, "Metal1", *tab)
    canvas.cuts(cell, "Via1", *tab)
    canvas.box(cell, "Metal2", tab[0], min(strip[1], track[0]), tab[2], max(strip[3], track[1]))
    canvas.cuts(cell, "Via2", tab[0], track[0], tab[2], track[1])


def _lead_side(row, column, rows, columns):
    if row == 0:
        return "bottom"
    if row == rows - 1:
        return "top"
    return "left" if column == 0 else "right"


def _tie_dummy(canvas, cell, unit, slot, side, ring):
    """Emitter strapped to the base strip, base and collector joined, and a Metal1 lead into the ring."""
    emitter, base, collector = unit.emitter, unit.base, unit.collector
    canvas.box(cell, "Metal1", *slot.box(emitter.left, base.center().y, emitter.right, emitter.center().y))

    # bar beside the strips, on the right
    bar_left = max(base.right, collector.right) + TIE_SPACE
    bar_right = bar_left + TIE_WIDTH
    canvas.box(cell, "Metal1", *slot.box(bar_left, base.bottom, bar_right, collector.top))
    canvas.box(cell, "Metal1", *slot.box(collector.center().x, collector.bottom, bar_right, collector.top))
    canvas.box(cell, "Metal1", *slot.box(base.center().x, base.bottom, bar_right, base.top))

    # lead from the base strip to the middle of the ring's Metal1, whose inner edge is the ring box
    reach = guard_ring.DEFAULT_WIDTH["p"] / 2
    half = LEAD_WIDTH / 2
    strip = slot.box(base.center().x, base.bottom, bar_left, base.top)
    if side == "bottom":
        canvas.box(cell, "Metal1", slot.x - half, ring[1] - reach, slot.x + half, strip[3])
    elif side == "top":
        canvas.box(cell, "Metal1", slot.x - half, strip[1], slot.x + half, ring[3] + reach)
    elif side == "left":
        canvas.box(cell, "Metal1", ring[0] - reach, strip[1], strip[0], strip[3])
    else:
        canvas.box(cell, "Metal1", strip[2], strip[1], ring[2] + reach, strip[3])
