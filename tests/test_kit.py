import pytest

from dryphase import kit as kit_module


def test_unknown_kit_is_refused():
    with pytest.raises(kit_module.KitError, match="unknown kit 'nokit'"):
        kit_module.load("nokit")


def test_missing_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit_module.KitError, match="PDK_ROOT is not set"):
        kit_module.load()


def test_layers_and_rules_come_from_the_kit(kit):
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal3.pin") == (30, 2)
    assert kit.rule("M1_b") == pytest.approx(0.18)
    with pytest.raises(kit_module.KitError, match="no layer"):
        kit.layer("Metal9")


def test_mos_limits(kit):
    limits = kit.mos_limits("sg13_lv_nmos")
    assert (limits.min_width, limits.max_width) == (0.15, 10.0)
    assert limits.min_length == 0.13
    assert limits.max_fingers == 100
    with pytest.raises(kit_module.KitError, match="no MOS device"):
        kit.mos_limits("nokit_nmos")


@pytest.mark.parametrize("text, microns", [("10u", 10.0), ("0.13u", 0.13), ("1m", 1000.0), ("130n", 0.13)])
def test_lengths(text, microns):
    assert kit_module._microns(text) == pytest.approx(microns)


def test_garbled_length():
    with pytest.raises(kit_module.KitError):
        kit_module._microns("ten microns")
