from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from dryphase import magic
from dryphase.__main__ import main
from dryphase.check import check_file
from dryphase.draw import Canvas
from dryphase.primitives import hbt_pair

LABEL_LAYERS = ("Metal1.text", "Metal2.text", "Metal3.text")


@pytest.fixture(scope="module", params=[4, 2, 6])
def built(request, kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"hbt_pair_{request.param}")
    canvas = Canvas(kit)
    cell = hbt_pair.draw(canvas, folder, units=request.param)
    return canvas, cell, folder


def write(canvas, cell, folder, name="hbt_pair.gds"):
    path = Path(folder) / name
    canvas.write(cell, path)
    return path


def test_every_port_is_labelled_once(built):
    canvas, cell, _ = built
    labels = Counter(shape.text_string for name in LABEL_LAYERS
                     for shape in cell.shapes(canvas.layer(name)).each(db.Shapes.STexts))
    assert labels == Counter(hbt_pair.PORTS)


def test_checker_passes(built, kit):
    canvas, cell, folder = built
    assert [str(finding) for finding in check_file(write(canvas, cell, folder), kit)] == []


def test_dummy_without_its_emitter_strap_is_reported(kit, tmp_path):
    canvas = Canvas(kit)
    cell = hbt_pair.draw(canvas, tmp_path)

    # the left dummy of the lower core row, the second unit up the left column
    windows = db.Region(cell.begin_shapes_rec(canvas.layer("EmWind"))).merged()
    boxes = sorted((polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in windows.each()), key=lambda box: (box.left, box.bottom))
    window = boxes[1]
    inside = db.DPoint(window.center().x, window.bottom + 0.01)
    metal = cell.shapes(canvas.layer("Metal1"))
    straps = [shape for shape in metal.each() if shape.dbox.contains(inside)]
    assert len(straps) == 1
    metal.erase(straps[0])

    # the checker names a unit by the centre of its TRANS box
    transistors = db.Region(cell.begin_shapes_rec(canvas.layer("TRANS"))).merged()
    centre = next(polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in transistors.each()
                  if polygon.bbox().to_dtype(canvas.layout.dbu).contains(inside)).center()
    findings = check_file(write(canvas, cell, tmp_path), kit)
    assert [finding.message for finding in findings] == [f"live HBT at ({centre.x:.3f}, {centre.y:.3f}) um has no neighbour on its left"]


@pytest.mark.parametrize("units", ["3", "0", "-2", "2.5"])
def test_bad_unit_count_is_refused_without_a_layout(tmp_path, capsys, units):
    assert main(["build", "hbt_pair", "--set", f"units={units}", "--gds", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 2
    assert f"units per side must be a positive even count for the common-centroid pattern, not {units}" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_wrong_kit_library_is_a_magic_error(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(hbt_pair, "LIBRARY", Path("libs.ref") / "nokit" / "gds" / "sg13g2_pr.gds")
    with pytest.raises(magic.MagicError, match=r"cannot read the kit library .*nokit.* \(log: .*device\.log\)"):
        hbt_pair.draw(Canvas(kit), tmp_path)


@pytest.mark.parametrize("units", [2, 4, 6])
def test_both_sides_share_the_centroid(units):
    sides = hbt_pair.pattern(units)
    for side in "AB":
        places = [place for place, owner in sides.items() if owner == side]
        assert len(places) == units
        assert sum(row for row, _ in places) / units == pytest.approx(0.5)
        assert sum(column for _, column in places) / units == pytest.approx((units - 1) / 2)


def test_emitter_wiring_is_its_own_mirror_image(built):
    # Each A unit has a B unit mirrored across the tap, so mirrored wiring gives both sides one resistance
    canvas, cell, _ = built
    label = next(shape.text for shape in cell.shapes(canvas.layer("Metal2.text")).each(db.Shapes.STexts)
                 if shape.text_string == "emitter")
    metal = db.Region(cell.shapes(canvas.layer("Metal2"))).merged()
    emitter = metal.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    assert emitter.count() == 1
    assert (emitter ^ emitter.transformed(db.Trans(db.Trans.M0, db.Vector(0, 2 * label.y)))).is_empty()


def test_library_path_with_tcl_characters_is_refused():
    with pytest.raises(magic.MagicError, match="read as commands"):
        magic.kit_cell_script("/opt/pdk/[exec rm]/sg13g2_pr.gds", hbt_pair.DEVICE, "device.gds")
