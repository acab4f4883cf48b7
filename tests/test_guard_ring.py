import pytest

from dryphase.draw import Canvas, DrawError
from dryphase.primitives import guard_ring

BOX = (0.0, 0.0, 10.0, 6.0)


def test_unknown_kind_is_refused(kit):
    canvas = Canvas(kit)
    with pytest.raises(DrawError, match="kind"):
        guard_ring.draw(canvas, canvas.layout.create_cell("ring"), BOX, kind="x")


def test_narrow_ring_is_refused(kit):
    canvas = Canvas(kit)
    with pytest.raises(DrawError, match="below one contact"):
        guard_ring.draw(canvas, canvas.layout.create_cell("ring"), BOX, width=0.2)
