import klayout.db as db
import pytest

from dryphase.check import check_file
from dryphase.draw import Canvas
from dryphase.primitives import cmim_array, delay_bank, mirror, sign_cell, switch_quad

CELLS = {
    "switch_quad": (switch_quad.draw, switch_quad.PORTS),
    "sign_cell": (sign_cell.draw, sign_cell.ports(sign_cell.SIGNED_OFF["segments"])),
    "cmim_array": (cmim_array.draw, cmim_array.ports(cmim_array.SIGNED_OFF["groups"])),
    "delay_bank": (delay_bank.draw, delay_bank.PORTS),
    "nmos_mirror": (mirror.draw_nmos, mirror.PORTS["nmos_mirror"]),
    "pmos_mirror": (mirror.draw_pmos, mirror.PORTS["pmos_mirror"]),
}


@pytest.fixture(scope="module", params=sorted(CELLS))
def built(request, kit, tmp_path_factory):
    draw, ports = CELLS[request.param]
    canvas = Canvas(kit)
    cell = draw(canvas, tmp_path_factory.mktemp(request.param))
    return canvas, cell, ports


def labels(canvas, cell):
    found = set()
    for name in ("Metal1.text", "Metal3.text", "Metal5.text", "TopMetal1.text", "TopMetal2.text"):
        for shape in cell.shapes(canvas.layer(name)).each(db.Shapes.STexts):
            found.add(shape.text_string)
    return found


def test_every_port_is_labelled_once(built):
    canvas, cell, ports = built
    assert labels(canvas, cell) == set(ports)


def test_checker_finds_rings_and_dummies(built, kit, tmp_path):
    canvas, cell, _ = built
    path = tmp_path / f"{cell.name}.gds"
    canvas.write(cell, path)
    assert [str(finding) for finding in check_file(path, kit)] == []


def test_switch_quad_without_its_outer_dummy_is_reported(kit, tmp_path):
    canvas = Canvas(kit)
    cell = switch_quad.draw(canvas, tmp_path / "magic")
    poly = cell.shapes(canvas.layer("GatPoly"))
    leftmost = min(poly.each(), key=lambda shape: shape.bbox().left)
    poly.erase(leftmost)
    path = tmp_path / "switch_quad.gds"
    canvas.write(cell, path)
    assert [finding.message for finding in check_file(path, kit)] == ["no dummy gate at its left end"]


@pytest.mark.parametrize("cell_name", ["nmos_mirror", "pmos_mirror"])
@pytest.mark.parametrize("end", ["left", "right"])
def test_mirror_without_a_dummy_at_one_end_is_reported(kit, tmp_path, cell_name, end):
    canvas = Canvas(kit)
    cell = CELLS[cell_name][0](canvas, tmp_path / "magic")
    poly = cell.shapes(canvas.layer("GatPoly"))
    if end == "left":
        outer = min(poly.each(), key=lambda shape: shape.bbox().left)
    else:
        outer = max(poly.each(), key=lambda shape: shape.bbox().right)
    poly.erase(outer)
    path = tmp_path / f"{cell_name}.gds"
    canvas.write(cell, path)
    assert [finding.message for finding in check_file(path, kit)] == [f"no dummy gate at its {end} end"]


def test_switch_quad_has_four_devices_of_the_signed_off_size(kit, tmp_path):
    canvas = Canvas(kit)
    cell = switch_quad.draw(canvas, tmp_path)
    gates = db.Region(cell.begin_shapes_rec(canvas.layer("GatPoly"))) & db.Region(cell.begin_shapes_rec(canvas.layer("Activ")))
    width = sum(polygon.bbox().height() for polygon in gates.merged().each()) * canvas.layout.dbu
    assert width == pytest.approx(4 * switch_quad.SIGNED_OFF["width"])


def test_sign_cell_has_its_switches_and_rppd_units(kit, tmp_path):
    canvas = Canvas(kit)
    cell = sign_cell.draw(canvas, tmp_path)

    def region(layer):
        return db.Region(cell.begin_shapes_rec(canvas.layer(layer))).merged()

    gates = region("GatPoly") & region("Activ")
    width = sum(polygon.bbox().height() for polygon in gates.each()) * canvas.layout.dbu
    assert width == pytest.approx(8 * sign_cell.SIGNED_OFF["finger_width"] * 6)

    # Every body lies on its side, l across and w along the row's height
    bodies = (region("PolyRes") & region("SalBlock") & region("EXTBlock") & region("pSD")).merged()
    sizes = sorted({(polygon.bbox().width(), polygon.bbox().height()) for polygon in bodies.each()})
    # four switches in each segment
    assert bodies.count() == 4 * sum(len(sign_cell.PLANS[units].units) for units in sign_cell.SEGMENT_UNITS) == 28
    assert sizes == [(round(sign_cell.UNIT["l"] / canvas.layout.dbu), round(sign_cell.UNIT["w"] / canvas.layout.dbu))]


def test_cmim_array_has_every_unit_of_the_bank(kit, tmp_path):
    canvas = Canvas(kit)
    cell = cmim_array.draw(canvas, tmp_path)
    size = round(cmim_array.SIGNED_OFF["unit_size"] / canvas.layout.dbu)
    shapes = db.Region(cell.begin_shapes_rec(canvas.layer("MIM"))).merged()
    units = [polygon for polygon in shapes.each() if polygon.bbox().width() == size and polygon.bbox().height() == size]
    assert len(units) == sum(cmim_array.SIGNED_OFF["groups"])
