from dryphase.__main__ import main


def test_unknown_cell_is_an_error(tmp_path, capsys):
    assert main(["build", "nocell", "--gds", str(tmp_path)]) == 2
    assert "unknown cell 'nocell'" in capsys.readouterr().err


def test_unknown_parameter_is_an_error(tmp_path, capsys):
    assert main(["build", "switch_quad", "--set", "widht=40", "--gds", str(tmp_path)]) == 2
    assert "no parameter widht" in capsys.readouterr().err


def test_garbled_parameter_is_an_error(tmp_path, capsys):
    assert main(["build", "switch_quad", "--set", "width", "--gds", str(tmp_path)]) == 2
    assert "not KEY=VALUE" in capsys.readouterr().err


def test_failed_build_keeps_the_old_layout(tmp_path, capsys):
    old = tmp_path / "switch_quad.gds"
    old.write_bytes(b"old layout")
    assert main(["build", "switch_quad", "--set", "width=200", "--gds", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 2
    assert old.read_bytes() == b"old layout"
    assert "outside the kit's" in capsys.readouterr().err


def test_unknown_kit_is_an_error(tmp_path, capsys):
    assert main(["build", "switch_quad", "--kit", "nokit", "--gds", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
