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
    row = sign_cell.switch_list([2, 18])
    straight = {(s.a, s.b) for s in row if s.gate.startswith("a")}
    crossed = {(s.a, s.b) for s in row if s.gate.startswith("b")}
    assert straight == {("bb_p", "path_p"), ("bb_n", "path_n")}
    assert crossed == {("bb_p", "path_n"), ("bb_n", "path_p")}
    assert sorted(s.fingers for s in row if s.gate == "a0") == [2, 2]
    assert sign_cell.ports([2, 18]) == ["bb_p", "bb_n", "path_p", "path_n", "a0", "a1", "b0", "b1", "vss"]
