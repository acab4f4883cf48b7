import klayout.db as db
import pytest

from dryphase import magic
from dryphase.check import check_file
from dryphase.draw import Canvas, DrawError
from dryphase.primitives import mirror


@pytest.fixture
def no_magic(monkeypatch):
    def refuse(*arguments, **keywords):
        raise AssertionError("Magic ran for a size that should have been refused")

    monkeypatch.setattr(magic, "generate", refuse)


def centroid(order, group):
    places = [index for index, (name, _) in enumerate(order) if name == group]
    return sum(places) / len(places)


@pytest.mark.parametrize("ratio", range(1, 9))
def test_reference_and_output_share_a_centroid(ratio):
    order = mirror.pattern(ratio, 4)
    assert centroid(order, "ref") == centroid(order, "out")
    assert [name for name, _ in order] == [name for name, _ in reversed(order)]


@pytest.mark.parametrize("ratio, fingers, shape", [(4, 2, "ooRoo"), (1, 4, "oRRo"), (3, 4, "ooRooRoo"), (2, 2, "oRo")])
def test_row_order(ratio, fingers, shape):
    order = mirror.pattern(ratio, fingers)
    assert "".join("R" if name == "ref" else "o" for name, _ in order) == shape


@pytest.mark.parametrize("ratio", [1, 3, 4, 7])
def test_every_unit_keeps_its_fingers(ratio):
    order = mirror.pattern(ratio, 8)
    assert sum(fingers for name, fingers in order if name == "ref") == 8
    assert sum(fingers for name, fingers in order if name == "out") == 8 * ratio


@pytest.mark.parametrize(
    "ratio, fingers, message",
    [
        (0, 2, "ratio must be"),
        (-4, 2, "ratio must be"),
        (2.5, 2, "ratio must be"),
        (True, 2, "ratio must be"),
        (4, 3, "fingers per unit must be"),
        (4, 0, "fingers per unit must be"),
        (3, 2, "multiple of 4"),
        (1, 6, "multiple of 4"),
    ],
)
def test_bad_ratio_or_fingers_is_refused(ratio, fingers, message):
    with pytest.raises(DrawError, match=message):
        mirror.pattern(ratio, fingers)


def test_width_off_grid_is_refused_before_magic(kit, tmp_path, no_magic):
    with pytest.raises(DrawError, match="does not split"):
        mirror.draw_nmos(Canvas(kit), tmp_path, width=12.001)


def test_length_past_the_limit_is_refused_before_magic(kit, tmp_path, no_magic):
    with pytest.raises(DrawError, match="length 10.5 um is outside"):
        mirror.draw_pmos(Canvas(kit), tmp_path, length=10.5)


def test_split_units_build_clean(kit, tmp_path):
    canvas = Canvas(kit)
    cell = mirror.draw_nmos(canvas, tmp_path / "magic", ratio=3, fingers=4, name="nmos_mirror_3")
    gates = db.Region(cell.begin_shapes_rec(canvas.layer("GatPoly"))) & db.Region(cell.begin_shapes_rec(canvas.layer("Activ")))
    assert gates.merged().count() == 8 * 2
    path = tmp_path / "nmos_mirror_3.gds"
    canvas.write(cell, path)
    assert [str(finding) for finding in check_file(path, kit)] == []
