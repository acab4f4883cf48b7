import re

import numpy
import pytest

from dryphase import magic
from dryphase.draw import Canvas, DrawError
from dryphase.primitives import sign_cell, switch_quad, switches


@pytest.fixture
def no_magic(monkeypatch):
    def refuse(*arguments, **keywords):
        raise AssertionError("Magic ran for a size that should have been refused")

    monkeypatch.setattr(magic, "generate", refuse)


@pytest.mark.parametrize(
    "width, fingers, message",
    [
        (100.1, 10, "finger width 10.01 um is outside"),
        (1.4, 10, "finger width 0.14 um is outside"),
        (102.0, 102, "finger count 102 is outside"),
    ],
)
def test_size_past_the_kit_limits_is_refused_before_magic(kit, tmp_path, no_magic, width, fingers, message):
    with pytest.raises(DrawError, match=message):
        switch_quad.draw(Canvas(kit), tmp_path, width=width, fingers=fingers)


def test_sizes_at_the_limits_pass_the_check(kit):
    switches.check_size(kit, 10.0, 0.13, 100)
    switches.check_size(kit, 0.15, 10.0, 2)


def test_length_past_the_limit_is_refused(kit, tmp_path, no_magic):
    with pytest.raises(DrawError, match="length 0.125 um is outside"):
        switch_quad.draw(Canvas(kit), tmp_path, length=0.125)


def test_odd_fingers_are_refused(kit, tmp_path, no_magic):
    with pytest.raises(DrawError, match="odd"):
        switch_quad.draw(Canvas(kit), tmp_path, width=45.0, fingers=9)


def test_width_off_grid_is_refused(kit, tmp_path, no_magic):
    with pytest.raises(DrawError, match="does not split"):
        switch_quad.draw(Canvas(kit), tmp_path, width=54.001, fingers=10)


def test_split_gate_is_refused(kit, tmp_path, no_magic):
    row = [
        switches.Switch("one", "a", "b", "g", 2),
        switches.Switch("two", "a", "b", "h", 2),
        switches.Switch("three", "a", "b", "g", 2),
    ]
    with pytest.raises(DrawError, match="split across the row"):
        switches._check_gate_groups(row)


def test_sign_cell_topology():
    segments = list(sign_cell.SIGNED_OFF["segments"])
    row = sign_cell.switch_list(segments)
    straight = {(s.a, s.b) for s in row if s.gate.startswith("a")}
    crossed = {(s.a, s.b) for s in row if s.gate.startswith("b")}
    assert straight == {("bb_p", "path_p"), ("bb_n", "path_n")}
    assert crossed == {("bb_p", "path_n"), ("bb_n", "path_p")}
    assert sorted(s.fingers for s in row if s.gate in ("a0", "a1")) == [6, 6, 6, 6]
    assert sign_cell.ports(segments) == ["bb_p", "bb_n", "path_p", "path_n", "a0", "a1", "b0", "b1", "vss"]


def plan_resistance(plan):
    """Resistance in units from the switch's head to the bb head, with the joins that the plan draws."""
    slots = {0: [(0, 0)], 1: [(0, 1), (1, 0)], 2: [(1, 1)]}
    parent = {}

    def root(head):
        parent.setdefault(head, head)
        while parent[head] != head:
            head = parent[head]
        return head

    def join(heads):
        for head in heads[1:]:
            parent[root(head)] = root(heads[0])

    def slot(index, number):
        return [(column, number, side) for column, side in slots[index]]

    for number in plan.bridges:
        join(slot(1, number))
    for index, number in plan.risers:
        join(slot(index, number) + slot(index, number + 1))
    for number, first, last in plan.straps:
        join(slot(first, number) + slot(last, number))
    join(slot(1, plan.bb_row))

    # unit conductances between the heads' nodes, 1 V on the switch's head and 0 V on the bb head
    switch, bb = root((0, 0, 0)), root((0, plan.bb_row, 1))
    nodes = sorted({root((column, number, side)) for column, number in plan.units for side in (0, 1)} | {switch, bb})
    index = {node: place for place, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for column, number in plan.units:
        a, b = index[root((column, number, 0))], index[root((column, number, 1))]
        matrix[a, a] += 1
        matrix[b, b] += 1
        matrix[a, b] -= 1
        matrix[b, a] -= 1
    inner = [index[node] for node in nodes if node not in (switch, bb)]
    voltages = numpy.zeros(len(nodes))
    voltages[index[switch]] = 1.0
    if inner:
        voltages[inner] = numpy.linalg.solve(matrix[numpy.ix_(inner, inner)], -matrix[inner, index[switch]])
    return 1 / (matrix[index[switch]] @ voltages)


@pytest.mark.parametrize("units", sorted(sign_cell.PLANS))
def test_sign_plan_puts_its_units_between_switch_and_bb(units):
    assert plan_resistance(sign_cell.PLANS[units]) == pytest.approx(units)


def test_sign_plan_without_its_strap_is_caught():
    plan = sign_cell.PLANS[4.5]
    assert plan_resistance(plan) == pytest.approx(4.5)
    assert plan_resistance(sign_cell.Plan(plan.units, plan.bridges, plan.risers, (), plan.bb_row)) == pytest.approx(5.0)


def test_every_segment_has_a_plan():
    assert len(sign_cell.SEGMENT_UNITS) == len(sign_cell.SIGNED_OFF["segments"])
    assert all(units in sign_cell.PLANS for units in sign_cell.SEGMENT_UNITS)


def test_rppd_unit_is_50_ohm_at_tt():
    assert sign_cell.unit_resistance() == pytest.approx(50.0, rel=0.005)


def test_rppd_sheet_resistance_is_the_kit_s(kit):
    text = (kit.tech / "ngspice" / "models" / "cornerRES.lib").read_text()
    typical = re.search(r"(?ms)^\.LIB res_typ$(.*?)^\.ENDL", text)
    assert typical, "cornerRES.lib has no res_typ section"
    sheet = re.search(r"rsh_rppd\s*=\s*([0-9.]+)", typical.group(1))
    assert sheet and float(sheet.group(1)) == sign_cell.SHEET_RESISTANCE


def test_wrong_segment_count_is_refused(kit, tmp_path, no_magic):
    with pytest.raises(DrawError, match="rppd for 2 segments, not 3"):
        sign_cell.draw(Canvas(kit), tmp_path, segments=(6, 6, 6))
