import pytest

from dryphase import magic

PARAMETERS = {"w": 1.0, "l": 0.13, "nf": 2, "viasrc": 0, "viadrn": 0, "viagate": 0}


def test_missing_magic_names_the_log(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(magic.MagicError, match=r"not found on PATH \(log: .*device\.log\)"):
        magic.generate(kit, "sg13_lv_nmos", PARAMETERS, tmp_path / "run")
    assert (tmp_path / "run" / "device.log").exists()


def test_rejected_generator_names_the_log(kit, tmp_path):
    with pytest.raises(magic.MagicError, match=r"Magic refused the script.*\(log: .*device\.log\)"):
        magic.generate(kit, "sg13_no_such_device", PARAMETERS, tmp_path)


def test_clamped_parameter_is_an_error(kit, tmp_path):
    # Magic clamps a width below the kit's minimum and goes on, so its complaint must stop us
    with pytest.raises(magic.MagicError, match=r"Mos width must be.*\(log: "):
        magic.generate(kit, "sg13_lv_nmos", dict(PARAMETERS, w=0.1), tmp_path)


def test_generated_device_is_read_without_labels(kit, tmp_path):
    import klayout.db as db

    gds_path, log_path = magic.generate(kit, "sg13_lv_nmos", PARAMETERS, tmp_path)
    layout = db.Layout()
    cell = magic.read_device(layout, gds_path, "device", log_path)
    assert not cell.bbox().empty()
    texts = [shape for index in layout.layer_indexes() for shape in cell.shapes(index).each(db.Shapes.STexts)]
    assert texts == []


def test_empty_gds_is_an_error(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("lonely")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(magic.MagicError, match="holds no generated device"):
        magic.read_device(db.Layout(), path, "device", tmp_path / "device.log")


def test_parameter_words_are_plain():
    with pytest.raises(magic.MagicError, match="not a plain word"):
        magic.generator_script("sg13_lv_nmos", {"w": "1; exec rm"}, "out.gds")
