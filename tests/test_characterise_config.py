import shutil
from pathlib import Path

import pytest

from sbd.characterise.__main__ import main
from sbd.characterise.config import Config, ConfigError, cell_width

ROOT = Path(__file__).parent.parent
CASES = Path("tests/cases/characterise")


def test_corners_come_from_the_included_file():
    config = Config(CASES / "corners.toml", root=ROOT)
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in config.corners] == [
        ("tt", "tt", 1.2, 25.0), ("ss", "ss", 1.08, 125.0)]
    assert config.corners[1].lib == "build/lib/case_ss_1p08V_125C.lib"
    assert config.cells() == ["case_inv_1"]
    assert [corner.name for corner in config.select(["ss"])] == ["ss"]


def test_netlist_follows_library_and_cell_entries():
    config = Config(CASES / "corners.toml", root=ROOT)
    assert config.netlist("case_inv_1") == ROOT / CASES / "case_inv_1.spice"
    assert config.netlist("case_nand_1") == ROOT / "build/own/case_nand_1.spice"


def test_netlist_defaults_to_the_extraction(tmp_path):
    (tmp_path / "signoff.toml").write_text((ROOT / CASES / "corners_limits.toml").read_text())
    config = Config("signoff.toml", root=tmp_path)
    assert config.netlist("case_inv_1") == tmp_path / "build/extracted/case_inv_1.spice"


def test_unknown_corner_fails():
    with pytest.raises(ConfigError, match="no corner ff"):
        Config(CASES / "corners.toml", root=ROOT).select(["ff"])


@pytest.mark.parametrize("name, message", [
    ("corner_no_lib.toml", "'lib' is missing"),
    ("corner_wildcard.toml", "exactly one file"),
    ("corner_nokit.toml", "process 'nokit'"),
    ("absent.toml", "not found"),
])
def test_bad_corner_fails(name, message):
    with pytest.raises(ConfigError, match=message):
        Config(CASES / name, root=ROOT)


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "signoff.toml").write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(ConfigError, match="not readable"):
        Config("signoff.toml", root=tmp_path)


# AREA FROM LEF
def place_lef(root, folder, text=None):
    path = root / folder / "case_inv_1.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    if text is None:
        shutil.copy(ROOT / CASES / "case_inv_1.lef", path)
    else:
        path.write_text(text)
    return path


def test_width_comes_from_the_built_lef_first(tmp_path):
    place_lef(tmp_path, "lef", (ROOT / CASES / "case_inv_1.lef").read_text().replace("SIZE 1.44", "SIZE 0.96"))
    assert cell_width(tmp_path, "case_inv_1") == 0.96
    place_lef(tmp_path, "build/lef")
    assert cell_width(tmp_path, "case_inv_1") == 1.44


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ConfigError, match="no LEF at build/lef/case_inv_1.lef or lef/case_inv_1.lef"):
        cell_width(tmp_path, "case_inv_1")


@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 1.44 BY 3.78 ;\n", "", "one SIZE line"),
    ("SIZE 1.44 BY 3.78", "SIZE 1.44 BY 3.79", "not a row cell"),
    ("SIZE 1.44 BY", "SIZE 1,44 BY", "not two numbers"),
    ("MACRO case_inv_1", "MACRO case_inv_2", "no MACRO case_inv_1"),
])
def test_bad_lef_fails(tmp_path, old, new, message):
    text = (ROOT / CASES / "case_inv_1.lef").read_text()
    assert old in text
    place_lef(tmp_path, "build/lef", text.replace(old, new))
    with pytest.raises(ConfigError, match=message):
        cell_width(tmp_path, "case_inv_1")


def test_command_fails_on_an_unknown_corner(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["--config", str(ROOT / CASES / "corners.toml"), "--out", str(tmp_path), "--corner", "ff"]) == 1
    assert "no corner ff" in capsys.readouterr().err
