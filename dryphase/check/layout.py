"""Guard rings and dummies around the device groups of one flattened layout."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# Reaches in um
ROW_GAP = 2.0
DUMMY_REACH = 1.0
HBT_REACH = 5.0
MIM_REACH = 5.0
RESISTOR_REACH = 2.0
CONTACT_REACH = 1.0

# Metal stack from Metal1 up, each cut between the two layers it joins
STACK = (
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
    "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
)
# Every layer is looked up in the kit before a file is read. Vmim is never read, since a path
# through a MIM plate is no short.
LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "NWell", "TRANS", "EmWind", "MIM", "Vmim", "PolyRes", "RES") + STACK

# Poly resistor markers, which the kit's LVS deck takes out of every gate
RESISTOR_MARKERS = ("PolyRes", "RES")

SIDES = ("left", "right", "bottom", "top")

# Corners of a unit and the two sides beside each
CORNERS = {
    "lower left": ("left", "bottom"),
    "lower right": ("right", "bottom"),
    "upper left": ("left", "top"),
    "upper right": ("right", "top"),
}

# Tap kind each group's polarity needs, and the finding when the ring is the other kind
TAP_NEEDED = {
    "NMOS": ("ptap", "NMOS row needs a ptap ring, found an ntap ring"),
    "PMOS": ("ntap", "PMOS row needs an ntap ring, found a ptap ring"),
    "substrate": ("ptap", "resistor row on substrate needs a ptap ring, found an ntap ring"),
    "NWell": ("ntap", "resistor row in NWell needs an ntap ring, found a ptap ring"),
}


class CheckError(Exception):
    pass


@dataclass
class Finding:
    cell: str
    group: str
    box: db.DBox
    message: str

    def __str__(self):
        return f"{self.cell}: {self.group} {_box_text(self.box)} um: {self.message}"


@dataclass
class Group:
    kind: str
    box: db.Box
    polarity: str = ""
    problems: list = field(default_factory=list)
    name: str = ""


@dataclass
class Gate:
    box: db.Box
    along_x: bool
    polarity: str


@dataclass
class Device:
    activ: db.Box
    gates: list


@dataclass
class Unit:
    box: db.Box
    emitter: db.Region
    live: bool = True


class _Shapes:
    """Merged, flattened regions of the top cell by kit layer name, read on first use."""

    def __init__(self, kit, layout, cell):
        self.layout = layout
        self.cell = cell
        self.numbers = {name: kit.layer(name) for name in LAYERS}
        self.regions = {}
        self._gates = None
        self._resistors = None
        self._poly = None

    def __getitem__(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*self.numbers[name])
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    @property
    def resistors(self):
        """Poly of every resistor, its GatPoly heads merged with its body under a marker."""
        if self._resistors is None:
            markers = db.Region()
            for name in RESISTOR_MARKERS:
                markers += self[name]
            self._resistors = self.all_poly.interacting(markers)
        return self._resistors

    @property
    def all_poly(self):
        """GatPoly and PolyRes, since the kit's generators draw a resistor's body on PolyRes alone."""
        return (self["GatPoly"] + self["PolyRes"]).merged()

    @property
    def poly(self):
        """GatPoly that is no part of a resistor."""
        if self._poly is None:
            self._poly = self["GatPoly"] - self.resistors
        return self._poly

    @property
    def gates(self):
        if self._gates is None:
            self._gates = (self.poly & self["Activ"]).merged()
        return self._gates


def check_file(path, kit):
    """Findings of one GDS file. Raises CheckError when the file can't be judged."""
    layout, cell = _read(path)
    try:
        shapes = _Shapes(kit, layout, cell)
        dbu = layout.dbu

        # resistors first, since a resistor that is also a gate would confuse the rows
        resistor_rows = _resistor_rows(shapes, dbu)
        groups = []
        for kind, found in (("MOS row", _mos_rows(shapes, dbu)), ("HBT array", _hbt_arrays(shapes, dbu)),
                            ("MIM array", _mim_arrays(shapes, dbu)), ("resistor row", resistor_rows)):
            for number, group in enumerate(sorted(found, key=lambda group: (group.box.left, group.box.bottom)), 1):
                group.name = f"{kind} {number}"
                groups.append(group)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None

    rings = _guard_rings(shapes)
    findings = []
    for group in groups:
        problem = _ring_problem(group, rings, shapes, dbu)
        messages = ([problem] if problem else []) + group.problems
        findings += [Finding(cell.name, group.name, group.box.to_dtype(dbu), message) for message in messages]
    return findings


def _read(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        # klayout appends the file name, which the line already starts with
        reason = str(error).split(", in file:")[0]
        raise CheckError(f"{path}: cannot read it: {reason}") from None
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: has {len(tops)} top cells ({names}); the check needs one")
    return layout, tops[0]


# MOS rows

def _mos_rows(shapes, dbu):
    gates = _find_gates(shapes, dbu)
    gap = round(ROW_GAP / dbu)
    dummies = [polygon.bbox() for polygon in shapes.poly.not_interacting(shapes["Activ"]).each()]
    reach = round(DUMMY_REACH / dbu)
    activ = list(shapes["Activ"].each())
    groups = []
    for along_x in (True, False):
        family = [gate for gate in gates if gate.along_x == along_x]
        for members in _clusters(family, lambda a, b: _in_one_row(a.box, b.box, along_x, gap)):
            box = _bounding_box(gate.box for gate in members)
            polarities = {gate.polarity for gate in members}
            if len(polarities) > 1:
                raise CheckError(f"MOS row at {_box_text(box, dbu)} um mixes NMOS and PMOS gates")
            group = Group("MOS row", box, polarities.pop())
            sides = ("left", "right") if along_x else ("bottom", "top")

            # one dummy beyond each end gate
            outer = {}
            for side in sides:
                outer[side] = max(_outward_edge(gate.box, side) for gate in members)
                ends = [gate.box for gate in members if _outward_edge(gate.box, side) == outer[side]]
                found = [_dummy_beyond(end, side, dummies, reach) for end in ends]
                if any(dummy is None for dummy in found):
                    group.problems.append(f"no dummy gate at its {side} end")
                for dummy in found:
                    if dummy is not None:
                        group.box = group.box + dummy

            # Every other device side needs a dummy of its own. A neighbour's dummy is often in reach
            # too, so the sides share the dummies out as a matching, the nearest side first.
            devices = _devices(members, activ, along_x)
            inner = []
            for number, device in enumerate(devices, 1):
                for side in sides:
                    edge = max(_outward_edge(gate.box, side) for gate in device.gates)
                    if edge == outer[side]:
                        continue
                    outermost = [gate.box for gate in device.gates if _outward_edge(gate.box, side) == edge]
                    candidates = sorted(
                        (_squared_distance(dummy, device.activ), index) for index, dummy in enumerate(dummies)
                        if all(_serves(dummy, gate, side, reach) for gate in outermost)
                    )
                    inner.append((number, device, side, candidates))
            for index in sorted(_unmatched([candidates for *_, candidates in inner])):
                number, device, side, _ = inner[index]
                where = _centre_text(device.activ, dbu)
                group.problems.append(f"device {number} of {len(devices)} at {where} um has no dummy gate on its {side}")
            groups.append(group)
    return groups


def _devices(gates, activ, along_x):
    """Gates grouped by the Activ polygon that holds them, in order along the row."""
    held = {}
    for gate in gates:
        index = next(
            index for index, polygon in enumerate(activ)
            if gate.box.inside(polygon.bbox()) and (db.Region(gate.box) - db.Region(polygon)).is_empty()
        )
        held.setdefault(index, []).append(gate)
    devices = [Device(activ[index].bbox(), members) for index, members in held.items()]
    return sorted(devices, key=lambda device: (device.activ.left, device.activ.bottom) if along_x
                  else (device.activ.bottom, device.activ.left))


def _unmatched(wants):
    """Indexes of the wants left without a candidate when each candidate serves one want at most.

    Each want lists (distance, candidate) pairs, nearest first. Wants take their turn by their
    nearest candidate, and a later want may take a candidate from an earlier one that has another,
    so the matching is as large as it can be.
    """
    holder = {}

    def take(want, seen):
        for _, candidate in wants[want]:
            if candidate in seen:
                continue
            seen.add(candidate)
            if candidate not in holder or take(holder[candidate], seen):
                holder[candidate] = want
                return True
        return False

    order = sorted(range(len(wants)), key=lambda want: (wants[want][:1], want))
    return [want for want in order if not take(want, set())]


def _find_gates(shapes, dbu):
    poly = list(shapes.poly.each())
    gates = []
    for polygon in shapes.gates.each():
        box = polygon.bbox()
        where = _centre_text(box, dbu)
        if not polygon.is_box():
            raise CheckError(f"gate at {where} um is not a rectangle")
        holder = next(p for p in poly if box.inside(p.bbox()) and (db.Region(box) - db.Region(p)).is_empty())
        caps = _end_caps(holder, box)
        vertical = max(caps["bottom"], caps["top"])
        horizontal = max(caps["left"], caps["right"])
        if vertical == horizontal == 0:
            raise CheckError(f"gate at {where} um has no GatPoly end cap, so no orientation")
        if vertical == horizontal:
            raise CheckError(f"gate at {where} um has end caps of equal length both ways, so no orientation")
        gates.append(Gate(box, vertical > horizontal, _polarity(shapes, box, where)))
    return gates


def _end_caps(holder, gate):
    """How far the GatPoly holding a gate reaches past each of its sides, in database units."""
    rest = db.Region(holder) - db.Region(gate)
    outer = holder.bbox()
    bands = {
        "left": db.Box(outer.left, gate.bottom, gate.left, gate.top),
        "right": db.Box(gate.right, gate.bottom, outer.right, gate.top),
        "bottom": db.Box(gate.left, outer.bottom, gate.right, gate.bottom),
        "top": db.Box(gate.left, gate.top, gate.right, outer.top),
    }
    caps = {}
    for side, band in bands.items():
        caps[side] = 0
        if band.width() == 0 or band.height() == 0:
            continue
        for piece in (rest & db.Region(band)).each():
            # only poly that starts at the gate's edge is its cap
            gap, _ = _beyond(gate, piece.bbox(), side)
            if gap == 0:
                caps[side] = max(caps[side], _outward_edge(piece.bbox(), side) - _outward_edge(gate, side))
    return caps


def _polarity(shapes, box, where):
    gate = db.Region(box)
    if (gate - shapes["NWell"]).is_empty():
        return "PMOS"
    if (gate & shapes["NWell"]).is_empty():
        return "NMOS"
    raise CheckError(f"gate at {where} um lies partly in NWell")


def _in_one_row(a, b, along_x, gap):
    across = _overlap(a.bottom, a.top, b.bottom, b.top) if along_x else _overlap(a.left, a.right, b.left, b.right)
    along = max(b.left - a.right, a.left - b.right) if along_x else max(b.bottom - a.top, a.bottom - b.top)
    return across > 0 and along <= gap


def _dummy_beyond(gate, side, dummies, reach):
    """A dummy of the gate's length that covers it across the row within reach beyond its side."""
    return next((dummy for dummy in dummies if _serves(dummy, gate, side, reach)), None)


def _serves(dummy, gate, side, reach):
    length = gate.width() if side in ("left", "right") else gate.height()
    low, high = _side_span(gate, side)
    gap, (dummy_low, dummy_high) = _beyond(gate, dummy, side)
    dummy_length = dummy.width() if side in ("left", "right") else dummy.height()
    return 0 <= gap <= reach and abs(dummy_length - length) <= 1 and dummy_low <= low and dummy_high >= high


# HBT arrays

def _hbt_arrays(shapes, dbu):
    trans, emitters = shapes["TRANS"], shapes["EmWind"]
    stray = emitters - trans
    if not stray.is_empty():
        raise CheckError(f"EmWind at {_centre_text(_first_box(stray), dbu)} um is not inside a TRANS")
    empty = trans.not_interacting(emitters)
    if not empty.is_empty():
        raise CheckError(f"TRANS at {_centre_text(_first_box(empty), dbu)} um holds no EmWind")
    units = [Unit(polygon.bbox(), emitters & db.Region(polygon)) for polygon in trans.each()]
    if not units:
        return []
    _mark_dummies(shapes, units, dbu)

    # Every live unit needs a unit on its four sides and its four corners, so the dummy ring is
    # whole. A missing side already names the unit, so we leave out the corners beside it.
    reach = round(HBT_REACH / dbu)
    groups = []
    for members in _clusters(units, lambda a, b: _near(a.box, b.box, reach)):
        group = Group("HBT array", _bounding_box(unit.box for unit in members))
        for unit in sorted(members, key=lambda unit: (unit.box.left, unit.box.bottom)):
            if not unit.live:
                continue
            others = [other.box for other in members if other is not unit]
            missing = [side for side in SIDES if not any(_neighbour(unit.box, other, side, reach) for other in others)]
            missing += [
                corner for corner, sides in CORNERS.items()
                if not set(sides) & set(missing) and not any(_corner_neighbour(unit.box, other, sides, reach) for other in others)
            ]
            where = _centre_text(unit.box, dbu)
            group.problems += [f"live HBT at {where} um has no neighbour on its {place}" for place in missing]
        groups.append(group)
    return groups


def _mark_dummies(shapes, units, dbu):
    """A unit is a dummy when its emitter Metal1 reaches, through the metal stack, one of its own contacts.

    A Metal1 strap merges the emitter and base metal into one polygon, so we find the other
    terminals by the Cont under their Metal1 rather than as separate Metal1 polygons.
    """
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("nets")
    indexes = []
    for name in STACK:
        index = layout.insert_layer(db.LayerInfo(name))
        cell.shapes(index).insert(shapes[name])
        indexes.append(index)

    # connect along the stack only, never through Cont, Activ or GatPoly
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = [extractor.make_layer(index, name) for index, name in zip(indexes, STACK)]
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(layers[-1])
    extractor.extract_netlist()

    emitter_nets = []
    for net in extractor.netlist().circuit_by_name("nets").each_net():
        metal = extractor.shapes_of_net(net, layers[0], True)
        if not metal.interacting(shapes["EmWind"]).is_empty():
            emitter_nets.append(metal)
    for unit in units:
        contacts = shapes["Cont"] & db.Region(unit.box)
        unit.live = not any(
            not metal.interacting(unit.emitter).is_empty() and not metal.interacting(contacts).is_empty()
            for metal in emitter_nets
        )


def _neighbour(box, other, side, reach):
    gap, (low, high) = _beyond(box, other, side)
    return 0 <= gap <= reach and _overlap(low, high, *_side_span(box, side)) > 0


def _corner_neighbour(box, other, sides, reach):
    """True when other lies wholly past both sides of box, within reach of each."""
    return all(0 <= _beyond(box, other, side)[0] <= reach for side in sides)


# MIM arrays

def _mim_arrays(shapes, dbu):
    rectangles = []
    for polygon in shapes["MIM"].each():
        if not polygon.is_box():
            raise CheckError(f"MIM at {_centre_text(polygon.bbox(), dbu)} um is not a rectangle")
        rectangles.append(polygon.bbox())

    reach = round(MIM_REACH / dbu)
    groups = []
    for members in _clusters(rectangles, lambda a, b: _near(a, b, reach)):
        unit_side = max(min(box.width(), box.height()) for box in members)
        units = [box for box in members if min(box.width(), box.height()) >= unit_side - 1]
        strips = [box for box in members if min(box.width(), box.height()) < unit_side - 1]
        core = _bounding_box(units)
        group = Group("MIM array", _bounding_box(members))
        for side in SIDES:
            if not _strips_cover(core, strips, side, reach):
                group.problems.append(f"no dummy strip along its {side} side")
        groups.append(group)
    return groups


def _strips_cover(core, strips, side, reach):
    spans = []
    for strip in strips:
        gap, span = _beyond(core, strip, side)
        if 0 <= gap <= reach:
            spans.append(span)
    covered, end = _side_span(core, side)
    for low, high in sorted(spans):
        if low > covered:
            break
        covered = max(covered, high)
    return covered >= end


# Resistor rows

def _resistor_rows(shapes, dbu):
    resistors = shapes.resistors
    over = resistors & shapes["Activ"]
    if not over.is_empty():
        where = _centre_text(_first_box(over), dbu)
        raise CheckError(f"resistor poly at {where} um crosses Activ, so it is also a gate")
    stray = shapes["RES"].not_interacting(shapes.all_poly)
    if not stray.is_empty():
        raise CheckError(f"RES at {_centre_text(_first_box(stray), dbu)} um marks no poly")

    reach = round(RESISTOR_REACH / dbu)
    groups = []
    for members in _clusters(list(resistors.each()), lambda a, b: _near(a.bbox(), b.bbox(), reach)):
        box = _bounding_box(resistor.bbox() for resistor in members)
        wells = {_well(shapes, resistor, dbu) for resistor in members}
        if len(wells) > 1:
            raise CheckError(f"resistor row at {_box_text(box, dbu)} um mixes resistors in NWell and on substrate")
        groups.append(Group("resistor row", box, wells.pop()))
    return groups


def _well(shapes, polygon, dbu):
    resistor = db.Region(polygon)
    if (resistor - shapes["NWell"]).is_empty():
        return "NWell"
    if (resistor & shapes["NWell"]).is_empty():
        return "substrate"
    raise CheckError(f"resistor at {_centre_text(polygon.bbox(), dbu)} um lies partly in NWell")


# Guard rings

def _guard_rings(shapes):
    """Merged Activ polygons with a hole and no gate, each with its holes."""
    rings = []
    for polygon in shapes["Activ"].each():
        if polygon.holes() == 0 or not db.Region(polygon).interacting(shapes.gates).is_empty():
            continue
        holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
        rings.append((polygon, holes))
    return rings


def _ring_problem(group, rings, shapes, dbu):
    """None when some ring around the group passes, else the innermost ring's first failure."""
    around = []
    for polygon, holes in rings:
        for hole in holes:
            if group.box.inside(hole.bbox()) and (db.Region(group.box) - db.Region(hole)).is_empty():
                around.append((hole.area(), polygon))
    if not around:
        return "no closed guard ring"
    around.sort(key=lambda item: item[0])
    problems = [_ring_test(polygon, group, shapes, dbu) for _, polygon in around]
    return None if None in problems else problems[0]


def _ring_test(polygon, group, shapes, dbu):
    ring = db.Region(polygon)
    if not encloses(shapes["Metal1"] & ring, group.box):
        return "guard ring Metal1 is open"

    contacts = shapes["Cont"].interacting(ring)
    bare = ring - contacts.sized(round(CONTACT_REACH / dbu))
    if not bare.is_empty():
        return f"guard ring has no contact within {CONTACT_REACH:g} um at {_centre_text(_first_box(bare), dbu)}"

    ptap = (ring - shapes["pSD"]).is_empty() and ring.interacting(shapes["NWell"]).is_empty()
    ntap = (ring - shapes["NWell"]).is_empty() and ring.interacting(shapes["pSD"]).is_empty()
    if not (ptap or ntap):
        return "guard ring is neither ptap nor ntap"
    if group.polarity:
        needed, message = TAP_NEEDED[group.polarity]
        if needed != ("ptap" if ptap else "ntap"):
            return message
    return None


def encloses(region, box):
    """True when some merged polygon of region has a hole that holds box."""
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            hole_polygon = db.Polygon(list(polygon.each_point_hole(hole)))
            if (db.Region(box) - db.Region(hole_polygon)).is_empty():
                return True
    return False


# Geometry in database units

def _clusters(items, linked):
    """Items joined into groups by a chain of linked pairs, in the order of their first member."""
    parent = list(range(len(items)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(items)):
        for second in range(first + 1, len(items)):
            if linked(items[first], items[second]):
                parent[root(second)] = root(first)
    groups = {}
    for index, item in enumerate(items):
        groups.setdefault(root(index), []).append(item)
    return list(groups.values())


def _near(a, b, reach):
    return _squared_distance(a, b) <= reach * reach


def _squared_distance(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return dx * dx + dy * dy


def _beyond(box, other, side):
    """Gap from a side of box out to other, negative unless other lies wholly past that side, and other's span along it."""
    if side == "left":
        return box.left - other.right, (other.bottom, other.top)
    if side == "right":
        return other.left - box.right, (other.bottom, other.top)
    if side == "bottom":
        return box.bottom - other.top, (other.left, other.right)
    return other.bottom - box.top, (other.left, other.right)


def _side_span(box, side):
    return (box.bottom, box.top) if side in ("left", "right") else (box.left, box.right)


def _outward_edge(box, side):
    """The edge of box on that side, signed so that larger is farther out."""
    return {"left": -box.left, "right": box.right, "bottom": -box.bottom, "top": box.top}[side]


def _overlap(low, high, other_low, other_high):
    return min(high, other_high) - max(low, other_low)


def _bounding_box(boxes):
    total = db.Box()
    for box in boxes:
        total = total + box
    return total


def _first_box(region):
    return min((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))


def _centre_text(box, dbu):
    return f"({(box.left + box.right) / 2 * dbu:.3f}, {(box.bottom + box.top) / 2 * dbu:.3f})"


def _box_text(box, dbu=1.0):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"
