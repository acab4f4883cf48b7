import klayout.db as db
import pytest

from dryphase.draw import Canvas, DrawError
from dryphase.primitives import guard_ring

BOX = (0.0, 0.0, 10.0, 6.0)


def ring(kit, gap_layer=None, kind="p"):
    canvas = Canvas(kit)
    cell = canvas.layout.create_cell("ring")
    guard_ring.draw(canvas, cell, BOX, kind=kind)
    if gap_layer:
        # cut one grid step out of the right side
        step = kit.rule("grid")
        index = canvas.layer(gap_layer)
        region = db.Region(cell.shapes(index)) - db.Region(db.DBox(9.0, 3.0, 12.0, 3.0 + step).to_itype(canvas.layout.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    return canvas, cell


def test_closed_ring_passes(kit):
    canvas, cell = ring(kit)
    assert guard_ring.is_closed(kit, canvas.layout, cell, BOX)


@pytest.mark.parametrize("layer", ["Activ", "Metal1", "pSD"])
def test_one_grid_gap_is_open(kit, layer):
    canvas, cell = ring(kit, gap_layer=layer)
    assert not guard_ring.is_closed(kit, canvas.layout, cell, BOX)


@pytest.mark.parametrize("layer", ["Activ", "Metal1", "NWell"])
def test_one_grid_gap_in_an_ntap_ring_is_open(kit, layer):
    canvas, cell = ring(kit, gap_layer=layer, kind="n")
    assert not guard_ring.is_closed(kit, canvas.layout, cell, BOX, kind="n")


def test_closed_ntap_ring_passes(kit):
    canvas, cell = ring(kit, kind="n")
    assert guard_ring.is_closed(kit, canvas.layout, cell, BOX, kind="n")


def test_ring_around_a_larger_box_is_not_enough(kit):
    canvas, cell = ring(kit)
    assert not guard_ring.is_closed(kit, canvas.layout, cell, (-1.0, 0.0, 10.0, 6.0))


def test_unknown_kind_is_refused(kit):
    canvas = Canvas(kit)
    with pytest.raises(DrawError, match="kind"):
        guard_ring.draw(canvas, canvas.layout.create_cell("ring"), BOX, kind="x")


def test_narrow_ring_is_refused(kit):
    canvas = Canvas(kit)
    with pytest.raises(DrawError, match="below one contact"):
        guard_ring.draw(canvas, canvas.layout.create_cell("ring"), BOX, width=0.2)
