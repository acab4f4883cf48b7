import klayout.db as db
import pytest

from dryphase import magic
from dryphase.__main__ import build, main
from dryphase.check import DUMMY_REACH, HBT_REACH, MIM_REACH, RESISTOR_REACH, ROW_GAP, check_file
from dryphase.draw import Canvas
from dryphase.primitives import guard_ring

LENGTH = 0.15
PITCH = 0.5
NPN_PITCH = 7.0

# Activ to Activ between devices, room for two dummies and the poly space between them
DEVICE_SPACE = 0.9
RPPD = {"w": 6, "l": 0.9, "bar": 0, "guard": 0}


@pytest.fixture(scope="module")
def library(kit):
    layout = db.Layout()
    layout.read(str(kit.root / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
    return layout


def new(kit, name="top"):
    canvas = Canvas(kit)
    return canvas, canvas.layout.create_cell(name)


def box(canvas, cell, layer, left, bottom, right, top, turned=False):
    # not snapped to the kit's grid, so that tests can step by one database unit
    if turned:
        left, bottom, right, top = bottom, left, top, right
    cell.shapes(canvas.layer(layer)).insert(db.DBox(left, bottom, right, top))


def cut(canvas, cell, layer, left, bottom, right, top):
    index = canvas.layer(layer)
    region = db.Region(cell.shapes(index)) - db.Region(db.DBox(left, bottom, right, top).to_itype(canvas.layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


@pytest.fixture(scope="module")
def rppd_gds(kit, tmp_path_factory):
    return magic.generate(kit, "rppd", RPPD, tmp_path_factory.mktemp("rppd"))


def mos_row(canvas, cell, x=0.0, count=2, ends=("low", "high"), gap=0.5, turned=False,
            dummy_length=LENGTH, dummy_bottom=-0.2, length=LENGTH):
    """Gates across one Activ from y 0 to 1, dummies gap um past the end gates. Returns the row's box."""
    step = length + PITCH - LENGTH
    gates = [x + 0.3 + index * step for index in range(count)]
    box(canvas, cell, "Activ", x, 0.0, gates[-1] + length + 0.3, 1.0, turned)
    for left in gates:
        box(canvas, cell, "GatPoly", left, -0.2, left + length, 1.2, turned)
    low = gates[0] - gap - dummy_length
    high = gates[-1] + length + gap
    if "low" in ends:
        box(canvas, cell, "GatPoly", low, dummy_bottom, low + dummy_length, 1.2, turned)
    if "high" in ends:
        box(canvas, cell, "GatPoly", high, dummy_bottom, high + dummy_length, 1.2, turned)
    return (-0.2, low, 1.2, high + dummy_length) if turned else (low, -0.2, high + dummy_length, 1.2)


def device_row(canvas, cell, count, missing=(), turned=False):
    """Devices of two gates each, DEVICE_SPACE apart, with a dummy on both sides but the (device, end) pairs in missing.

    Returns the row's box.
    """
    boxes = []
    for index in range(count):
        ends = tuple(end for end in ("low", "high") if (index, end) not in missing)
        x = index * (0.6 + PITCH + LENGTH + DEVICE_SPACE)
        boxes.append(mos_row(canvas, cell, x=x, ends=ends, turned=turned))
    return boxes[0][:2] + boxes[-1][2:]


def rppd(canvas, cell, rppd_gds, trans=db.DTrans()):
    """The generated rppd placed with trans. Returns the boxes of its two GatPoly heads."""
    gds_path, log_path = rppd_gds
    device = magic.read_device(canvas.layout, gds_path, "rppd", log_path)
    cell.insert(db.DCellInstArray(device.cell_index(), trans))
    heads = db.Region(device.begin_shapes_rec(canvas.layer("GatPoly"))).merged()
    boxes = (polygon.bbox().to_dtype(canvas.layout.dbu).transformed(trans) for polygon in heads.each())
    return sorted(boxes, key=lambda head: (head.left, head.bottom))


def ring(canvas, cell, around, kind="p"):
    left, bottom, right, top = around
    return guard_ring.draw(canvas, cell, (left - 1.0, bottom - 1.0, right + 1.0, top + 1.0), kind=kind)


def npn_array(canvas, cell, library, columns, rows, strap=None, moved=None):
    """Units of the kit's npn13G2, all but the middle one strapped into dummies. Returns the array's box.

    moved maps a unit's (column, row) to the (x, y) shift that takes it off the pitch.
    """
    npn = canvas.layout.create_cell("npn13G2")
    npn.copy_tree(library.cell("npn13G2"))
    for column in range(columns):
        for row in range(rows):
            shift_x, shift_y = (moved or {}).get((column, row), (0.0, 0.0))
            x, y = column * NPN_PITCH + shift_x, row * NPN_PITCH + shift_y
            cell.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, y)))
            if (column, row) == (columns // 2, rows // 2) or strap is None:
                continue
            # emitter Metal1 down to the base Metal1 strip
            if strap == "Metal1":
                box(canvas, cell, "Metal1", x - 0.1, y - 1.1, x + 0.1, y - 0.7)
            else:
                box(canvas, cell, "Metal2", x - 0.925, y - 1.26, x - 0.6, y - 0.7)
                box(canvas, cell, "Via1", x - 0.85, y - 1.23, x - 0.66, y - 1.04)
    outline = npn.dbbox()
    return (outline.left, outline.bottom, outline.right + (columns - 1) * NPN_PITCH, outline.top + (rows - 1) * NPN_PITCH)


def mim_array(canvas, cell, sides=("left", "right", "bottom", "top")):
    """Four 5 um units 1 um apart, with 1 um strips 1 um out on the given sides. Returns the array's box."""
    for x in (0.0, 6.0):
        for y in (0.0, 6.0):
            box(canvas, cell, "MIM", x, y, x + 5.0, y + 5.0)
    strips = {"left": (-2, 0, -1, 11), "right": (12, 0, 13, 11), "bottom": (0, -2, 11, -1), "top": (0, 12, 11, 13)}
    for side in sides:
        box(canvas, cell, "MIM", *strips[side])
    return (-2.0, -2.0, 13.0, 13.0)


def check(canvas, cell, tmp_path, name="cell.gds"):
    path = tmp_path / name
    canvas.write(cell, path)
    return check_file(path, canvas.kit)


def messages(findings):
    return [f"{finding.group}: {finding.message}" for finding in findings]


# Guard rings

def test_closed_ring_passes(kit, tmp_path):
    canvas, cell = new(kit)
    ring(canvas, cell, mos_row(canvas, cell))
    assert check(canvas, cell, tmp_path) == []


@pytest.mark.parametrize("layer, bottom, top, message", [
    ("Activ", 0.5, 0.501, "no closed guard ring"),
    ("Metal1", 0.5, 0.501, "guard ring Metal1 is open"),
    ("Cont", -1.2, 2.2, "guard ring has no contact within 1 um at ("),
])
def test_ring_defect_is_reported(kit, tmp_path, layer, bottom, top, message):
    canvas, cell = new(kit)
    row = mos_row(canvas, cell)
    ring(canvas, cell, row)

    # a slice of the right side, or the whole of it for the contacts
    inner_right = row[2] + 1.0
    cut(canvas, cell, layer, inner_right - 0.1, bottom, inner_right + 1.0, top)
    found = messages(check(canvas, cell, tmp_path))
    assert len(found) == 1 and found[0].startswith(f"MOS row 1: {message}")


@pytest.mark.parametrize("kind, layer", [("p", "pSD"), ("n", "NWell")])
def test_one_grid_gap_in_the_tap_implant_is_reported(kit, tmp_path, kind, layer):
    canvas, cell = new(kit)
    row = mos_row(canvas, cell)
    ring(canvas, cell, row, kind=kind)
    cut(canvas, cell, layer, row[2] - 1.0, 0.5, row[2] + 3.0, 0.505)
    found = messages(check(canvas, cell, tmp_path))
    assert "MOS row 1: guard ring is neither ptap nor ntap" in found


def test_pmos_row_in_an_ntap_ring_passes(kit, tmp_path):
    canvas, cell = new(kit)
    row = mos_row(canvas, cell)
    box(canvas, cell, "NWell", row[0] - 0.5, row[1] - 0.5, row[2] + 0.5, row[3] + 0.5)
    ring(canvas, cell, row, kind="n")
    assert check(canvas, cell, tmp_path) == []


def test_ring_that_holds_a_gate_is_no_guard_ring(kit, tmp_path):
    canvas, cell = new(kit)
    row = mos_row(canvas, cell)
    ring(canvas, cell, row)

    # a poly stripe across the bottom side makes a gate in the ring's Activ
    box(canvas, cell, "GatPoly", 0.5, row[1] - 1.8, 0.65, row[1] - 0.7)
    found = messages(check(canvas, cell, tmp_path))
    assert "MOS row 1: no closed guard ring" in found


def test_nmos_row_in_an_ntap_ring_is_reported(kit, tmp_path):
    canvas, cell = new(kit)
    ring(canvas, cell, mos_row(canvas, cell), kind="n")
    assert messages(check(canvas, cell, tmp_path)) == ["MOS row 1: NMOS row needs a ptap ring, found an ntap ring"]


@pytest.mark.parametrize("bare_first", [False, True])
def test_only_the_bare_group_is_reported(kit, tmp_path, bare_first):
    canvas, cell = new(kit)
    if bare_first:
        bare = mos_row(canvas, cell, x=20.0)
        ring(canvas, cell, mos_row(canvas, cell))
    else:
        ring(canvas, cell, mos_row(canvas, cell))
        bare = mos_row(canvas, cell, x=20.0)
    findings = check(canvas, cell, tmp_path)
    assert messages(findings) == ["MOS row 2: no closed guard ring"]
    assert findings[0].box == db.DBox(*bare)


# MOS dummies

@pytest.mark.parametrize("ends, turned, missing", [
    (("high",), False, "left"),
    (("low",), False, "right"),
    (("high",), True, "bottom"),
    (("low",), True, "top"),
])
def test_missing_dummy_is_reported_per_end(kit, tmp_path, ends, turned, missing):
    canvas, cell = new(kit)
    ring(canvas, cell, mos_row(canvas, cell, ends=ends, turned=turned))
    assert messages(check(canvas, cell, tmp_path)) == [f"MOS row 1: no dummy gate at its {missing} end"]


@pytest.mark.parametrize("gap, dummy_length, dummy_bottom, reported", [
    (DUMMY_REACH, LENGTH, -0.2, False),
    (DUMMY_REACH + 0.001, LENGTH, -0.2, True),
    (0.5, LENGTH, 0.001, True),
    (0.5, LENGTH - 0.001, -0.2, False),
    (0.5, LENGTH - 0.002, -0.2, True),
])
def test_dummy_limits(kit, tmp_path, gap, dummy_length, dummy_bottom, reported):
    canvas, cell = new(kit)
    ring(canvas, cell, mos_row(canvas, cell, gap=gap, dummy_length=dummy_length, dummy_bottom=dummy_bottom))
    expected = ["MOS row 1: no dummy gate at its left end", "MOS row 1: no dummy gate at its right end"]
    assert messages(check(canvas, cell, tmp_path)) == (expected if reported else [])


# Dummies between devices

# The neighbour's dummy lies 0.85 um past the end gate, within reach, and must not stand in
@pytest.mark.parametrize("count, missing, turned, expected", [
    (3, (), False, []),
    (2, (0, "high"), False, ["device 1 of 2 at (0.625, 0.500) um has no dummy gate on its right"]),
    (2, (1, "low"), False, ["device 2 of 2 at (2.775, 0.500) um has no dummy gate on its left"]),
    (3, (1, "low"), False, ["device 2 of 3 at (2.775, 0.500) um has no dummy gate on its left"]),
    (3, (1, "high"), False, ["device 2 of 3 at (2.775, 0.500) um has no dummy gate on its right"]),
    (2, (0, "high"), True, ["device 1 of 2 at (0.500, 0.625) um has no dummy gate on its top"]),
])
def test_missing_dummy_between_devices_is_reported(kit, tmp_path, count, missing, turned, expected):
    canvas, cell = new(kit)
    ring(canvas, cell, device_row(canvas, cell, count, missing=[missing] if missing else (), turned=turned))
    assert messages(check(canvas, cell, tmp_path)) == [f"MOS row 1: {message}" for message in expected]


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("past, reported", [(0.0, False), (0.001, True)])
def test_dummy_between_devices_limit(kit, tmp_path, mirrored, past, reported):
    canvas, cell = new(kit)

    def draw(layer, left, bottom, right, top):
        if mirrored:
            left, right = -right, -left
        box(canvas, cell, layer, left, bottom, right, top)

    # The far device's own dummy sits 1.2 um past the near device's end gate, out of reach, so the
    # near device has only the dummy DUMMY_REACH + past beyond it.
    for left in (0.0, 2.5):
        draw("Activ", left, 0.0, left + 1.25, 1.0)
        for gate in (left + 0.3, left + 0.8):
            draw("GatPoly", gate, -0.2, gate + LENGTH, 1.2)
    dummy = 0.95 + DUMMY_REACH + past
    for left in (-0.35, dummy, 2.15, 3.95):
        draw("GatPoly", left, -0.2, left + LENGTH, 1.2)
    ring(canvas, cell, (-4.5, -0.2, 4.5, 1.2))

    device, side = ("2 of 2 at (-0.625", "left") if mirrored else ("1 of 2 at (0.625", "right")
    expected = [f"MOS row 1: device {device}, 0.500) um has no dummy gate on its {side}"]
    assert messages(check(canvas, cell, tmp_path)) == (expected if reported else [])


@pytest.fixture(scope="module", params=["switch_quad", "sign_cell"])
def built_cell(request, kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    return build(request.param, folder / "gds", folder / "magic", kit.name, [])


def interior_dummies(kit, layout, cell):
    """Dummy gates of the top cell between two devices of a row, each with the Activ boxes of that row."""
    activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("Activ")))).merged()
    devices = sorted((polygon.bbox() for polygon in activ.each() if polygon.holes() == 0), key=lambda device: device.left)
    found = []
    for shape in cell.shapes(layout.find_layer(*kit.layer("GatPoly"))).each():
        dummy = shape.bbox()
        row = [device for device in devices if device.bottom < dummy.top and device.top > dummy.bottom]
        if any(device.right <= dummy.left for device in row) and any(device.left >= dummy.right for device in row):
            found.append((shape, row))
    return found


@pytest.mark.parametrize("nearer", ["left", "right"])
def test_missing_dummy_between_devices_of_a_cell_is_reported(kit, tmp_path, built_cell, nearer):
    assert check_file(built_cell, kit) == []

    # the first interior dummy that sits nearer the device on that side
    layout = db.Layout()
    layout.read(str(built_cell))
    cell = layout.top_cell()
    for shape, row in interior_dummies(kit, layout, cell):
        dummy = shape.bbox()
        left = [device for device in row if device.right <= dummy.left][-1]
        right = [device for device in row if device.left >= dummy.right][0]
        if (dummy.left - left.right < right.left - dummy.right) == (nearer == "left"):
            break
    else:
        pytest.fail(f"{cell.name} has no dummy between two devices nearer the {nearer} one")
    shape.shapes().erase(shape)
    path = tmp_path / built_cell.name
    layout.write(str(path))

    # a dummy nearer the left device is that device's right dummy
    owner, side = (left, "right") if nearer == "left" else (right, "left")
    centre = f"({owner.center().x * layout.dbu:.3f}, {owner.center().y * layout.dbu:.3f})"
    expected = f"device {row.index(owner) + 1} of {len(row)} at {centre} um has no dummy gate on its {side}"
    assert [finding.message for finding in check_file(path, kit)] == [expected]


# Resistors

def test_rppd_alone_is_reported(kit, tmp_path, rppd_gds):
    canvas, cell = new(kit)
    rppd(canvas, cell, rppd_gds)
    assert messages(check(canvas, cell, tmp_path)) == ["resistor row 1: no closed guard ring"]


def test_poly_under_res_is_a_resistor(kit, tmp_path):
    canvas, cell = new(kit)
    box(canvas, cell, "GatPoly", 0.0, 0.0, 0.5, 4.0)
    box(canvas, cell, "RES", 0.0, 0.5, 0.5, 3.5)
    assert messages(check(canvas, cell, tmp_path)) == ["resistor row 1: no closed guard ring"]


@pytest.mark.parametrize("well, kind, expected", [
    (False, "p", []),
    (False, "n", ["resistor row 1: resistor row on substrate needs a ptap ring, found an ntap ring"]),
    (True, "n", []),
    (True, "p", ["resistor row 1: resistor row in NWell needs an ntap ring, found a ptap ring"]),
])
def test_rppd_in_a_ring(kit, tmp_path, rppd_gds, well, kind, expected):
    canvas, cell = new(kit)
    rppd(canvas, cell, rppd_gds)
    outline = cell.dbbox()
    if well:
        box(canvas, cell, "NWell", outline.left - 0.3, outline.bottom - 0.3, outline.right + 0.3, outline.top + 0.3)
    ring(canvas, cell, (outline.left, outline.bottom, outline.right, outline.top), kind=kind)
    assert messages(check(canvas, cell, tmp_path)) == expected


def test_rppd_does_not_stand_in_for_a_row_dummy(kit, tmp_path, rppd_gds):
    canvas, cell = new(kit)

    # The rppd turned so that a head runs across the row, 0.5 um left of the end gate. The row's
    # gates take the head's width, so the head would pass for the missing dummy.
    heads = rppd(canvas, cell, rppd_gds, db.DTrans(db.DTrans.R90))
    length = heads[-1].width()
    mos_row(canvas, cell, x=heads[-1].right + 0.2, ends=("high",), length=length, dummy_length=length)
    outline = cell.dbbox()
    assert heads[-1].bottom < -0.2 and heads[-1].top > 1.2
    ring(canvas, cell, (outline.left, outline.bottom, outline.right, outline.top))
    assert messages(check(canvas, cell, tmp_path)) == ["MOS row 1: no dummy gate at its left end"]


def test_stray_poly_is_no_finding(kit, tmp_path):
    canvas, cell = new(kit)
    row = mos_row(canvas, cell)

    # a poly wire that bends round the row, past the dummies' reach
    box(canvas, cell, "GatPoly", row[0] - 2.5, row[1] - 2.0, row[0] - 2.3, row[3])
    box(canvas, cell, "GatPoly", row[0] - 2.5, row[1] - 2.0, row[2], row[1] - 1.8)
    ring(canvas, cell, (row[0] - 2.5, row[1] - 2.0, row[2], row[3]))
    assert check(canvas, cell, tmp_path) == []


# Reaches that join devices into one group

def two_groups(canvas, cell, library, kind, gap):
    if kind == "MOS row":
        mos_row(canvas, cell, count=1, ends=("low",))
        mos_row(canvas, cell, x=0.15 + gap, count=1, ends=("high",))
    elif kind == "HBT array":
        npn = canvas.layout.create_cell("npn13G2")
        npn.copy_tree(library.cell("npn13G2"))
        for x in (0.0, 4.9 + gap):
            cell.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, 0.0)))
    elif kind == "MIM array":
        box(canvas, cell, "MIM", 0.0, 0.0, 5.0, 5.0)
        box(canvas, cell, "MIM", 5.0 + gap, 0.0, 10.0 + gap, 5.0)
    else:
        box(canvas, cell, "PolyRes", 0.0, 0.0, 1.0, 4.0)
        box(canvas, cell, "PolyRes", 1.0 + gap, 0.0, 2.0 + gap, 4.0)


@pytest.mark.parametrize("kind, reach", [
    ("MOS row", ROW_GAP), ("HBT array", HBT_REACH), ("MIM array", MIM_REACH), ("resistor row", RESISTOR_REACH),
])
@pytest.mark.parametrize("past, groups", [(0.0, 1), (0.005, 2)])
def test_reach_joins_a_group(kit, tmp_path, library, kind, reach, past, groups):
    canvas, cell = new(kit)
    two_groups(canvas, cell, library, kind, reach + past)
    assert {finding.group for finding in check(canvas, cell, tmp_path)} == {f"{kind} {n}" for n in range(1, groups + 1)}


# HBT and MIM arrays

@pytest.mark.parametrize("strap", ["Metal1", "Metal2"])
def test_hbt_array_with_its_dummy_ring_passes(kit, tmp_path, library, strap):
    canvas, cell = new(kit)
    ring(canvas, cell, npn_array(canvas, cell, library, 3, 3, strap=strap))
    assert check(canvas, cell, tmp_path) == []


def test_hbt_array_without_dummies_is_reported(kit, tmp_path, library):
    canvas, cell = new(kit)
    ring(canvas, cell, npn_array(canvas, cell, library, 3, 3))
    found = messages(check(canvas, cell, tmp_path))

    # four corners lack two neighbours and four edge units one, the middle unit none
    assert len(found) == 12
    assert "HBT array 1: live HBT at (0.000, 0.225) um has no neighbour on its left" in found
    assert not any("(7.000, 7.225)" in line for line in found)


@pytest.mark.parametrize("past, reported", [(0.0, False), (0.005, True)])
def test_corner_dummy_reach(kit, tmp_path, library, past, reported):
    canvas, cell = new(kit)

    # The lower left dummy moved left until its gap to the live unit is HBT_REACH + past. The
    # units are 4.9 um wide, so the gap on the pitch is 2.1 um.
    shift = -(HBT_REACH + past - (NPN_PITCH - 4.9))
    npn_array(canvas, cell, library, 3, 3, strap="Metal1", moved={(0, 0): (shift, 0.0)})
    outline = cell.dbbox()
    ring(canvas, cell, (outline.left, outline.bottom, outline.right, outline.top))
    expected = ["HBT array 1: live HBT at (7.000, 7.225) um has no neighbour on its lower left"]
    assert messages(check(canvas, cell, tmp_path)) == (expected if reported else [])


@pytest.fixture(scope="module")
def built_pair(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hbt_pair")
    return build("hbt_pair", folder / "gds", folder / "magic", kit.name, [])


def without_unit(kit, pair, centre, tmp_path):
    """A copy of the pair without the unit whose TRANS box is centred at centre, in um."""
    layout = db.Layout()
    layout.read(str(pair))
    cell = layout.top_cell()
    trans = layout.find_layer(*kit.layer("TRANS"))
    point = db.DPoint(*centre)
    found = [instance for instance in cell.each_inst() if instance.dbbox(trans).center().distance(point) < 0.01]
    assert len(found) == 1
    cell.erase(found[0])
    path = tmp_path / pair.name
    layout.write(str(path))
    return path


def test_hbt_pair_passes(kit, built_pair):
    assert check_file(built_pair, kit) == []


@pytest.mark.parametrize("centre, expected", [
    # the corner dummy of the review's fault draw
    ((0.0, 0.225), ["live HBT at (6.700, 7.785) um has no neighbour on its lower left"]),
    ((33.5, 22.455), ["live HBT at (26.800, 14.895) um has no neighbour on its upper right"]),

    # an edge dummy, which is also a corner of the next live unit
    ((6.7, 0.225), ["live HBT at (6.700, 7.785) um has no neighbour on its bottom",
                    "live HBT at (13.400, 7.785) um has no neighbour on its lower left"]),
])
def test_missing_dummy_of_hbt_pair_is_reported(kit, tmp_path, built_pair, centre, expected):
    path = without_unit(kit, built_pair, centre, tmp_path)
    assert [finding.message for finding in check_file(path, kit)] == expected


@pytest.mark.parametrize("fault, reason", [("missing", "no such file"), ("truncated", "cannot read it")])
def test_hbt_pair_that_cannot_be_read_fails(kit, tmp_path, capsys, built_pair, fault, reason):
    path = tmp_path / built_pair.name
    if fault == "truncated":
        path.write_bytes(built_pair.read_bytes()[:2000])
    assert main(["check", str(path), str(built_pair)]) == 2
    output = capsys.readouterr()
    assert str(path) in output.err and reason in output.err
    assert output.out == ""


@pytest.mark.parametrize("short_top", [None, 10.995])
def test_mim_array_with_strips_on_three_sides_is_reported(kit, tmp_path, short_top):
    canvas, cell = new(kit)
    ring(canvas, cell, mim_array(canvas, cell, sides=("left", "right", "bottom")))
    if short_top:
        box(canvas, cell, "MIM", 0.0, 12.0, short_top, 13.0)
    assert messages(check(canvas, cell, tmp_path)) == ["MIM array 1: no dummy strip along its top side"]


def test_mim_array_of_full_units_only_is_reported(kit, tmp_path):
    canvas, cell = new(kit)
    ring(canvas, cell, mim_array(canvas, cell, sides=()))
    found = messages(check(canvas, cell, tmp_path))
    assert found == [f"MIM array 1: no dummy strip along its {side} side" for side in ("left", "right", "bottom", "top")]


# Command line

def bare_file(kit, tmp_path, name="bare"):
    canvas, cell = new(kit, name)
    mos_row(canvas, cell)
    path = tmp_path / f"{name}.gds"
    canvas.write(cell, path)
    return path


def broken_file(kit, tmp_path, fault):
    path = tmp_path / f"{fault}.gds"
    if fault == "missing":
        return path, "no such file"
    canvas, cell = new(kit)
    if fault == "two top cells":
        canvas.layout.create_cell("other")
        canvas.layout.write(str(path))
        return path, "has 2 top cells"
    if fault == "truncated":
        mos_row(canvas, cell)
        canvas.write(cell, path)
        path.write_bytes(path.read_bytes()[:200])
        return path, "cannot read it"
    if fault == "resistor over Activ":
        mos_row(canvas, cell)
        box(canvas, cell, "PolyRes", 0.3, 1.2, 0.45, 2.0)
        canvas.write(cell, path)
        return path, "resistor poly at (0.375, 0.500) um crosses Activ"
    if fault == "RES over no poly":
        box(canvas, cell, "RES", 0.0, 0.0, 1.0, 1.0)
        canvas.write(cell, path)
        return path, "RES at (0.500, 0.500) um marks no poly"
    if fault == "EmWind outside a TRANS":
        box(canvas, cell, "EmWind", 0.0, 0.0, 0.07, 0.9)
        canvas.write(cell, path)
        return path, "EmWind at (0.035, 0.450) um is not inside a TRANS"
    if fault == "TRANS without EmWind":
        box(canvas, cell, "TRANS", 0.0, 0.0, 1.0, 1.0)
        canvas.write(cell, path)
        return path, "TRANS at (0.500, 0.500) um holds no EmWind"
    box(canvas, cell, "Activ", 0.0, 0.0, 1.0, 1.0)
    box(canvas, cell, "GatPoly", 0.4, 0.0, 0.55, 1.0)
    canvas.write(cell, path)
    return path, "no GatPoly end cap"


@pytest.mark.parametrize("fault", [
    "missing", "truncated", "two top cells", "unclassifiable", "resistor over Activ", "RES over no poly",
    "EmWind outside a TRANS", "TRANS without EmWind",
])
def test_file_that_cannot_be_judged_fails(kit, tmp_path, capsys, fault):
    path, reason = broken_file(kit, tmp_path, fault)
    assert main(["check", str(path), str(bare_file(kit, tmp_path))]) == 2
    output = capsys.readouterr()
    assert output.err.count("\n") == 1
    assert str(path) in output.err and reason in output.err

    # the other file is still checked
    assert "bare: MOS row 1 (-0.350, -0.200) to (1.600, 1.200) um: no closed guard ring" in output.out


def test_crash_is_an_error_not_a_finding(kit, tmp_path, capsys, monkeypatch):
    def crash(path, kit):
        raise ValueError("bad polygon")

    monkeypatch.setattr("dryphase.check.check_file", crash)
    assert main(["check", str(bare_file(kit, tmp_path))]) == 2
    assert "the check failed: ValueError: bad polygon" in capsys.readouterr().err


def test_clean_file_prints_nothing(kit, tmp_path, capsys):
    canvas, cell = new(kit, "clean")
    ring(canvas, cell, mos_row(canvas, cell))
    canvas.write(cell, tmp_path / "clean.gds")
    assert main(["check", str(bare_file(kit, tmp_path)), str(tmp_path / "clean.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines and all(line.startswith("bare: ") for line in lines)


def test_unknown_kit_is_an_error(kit, tmp_path, capsys):
    assert main(["check", str(bare_file(kit, tmp_path)), "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
