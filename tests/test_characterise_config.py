import shutil
from pathlib import Path

import pytest

from sbd.characterise.__main__ import main
from sbd.characterise.config import Config, ConfigError, cell_width
from sbd.characterise.deck import Corner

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


# CORNERS OVER AN INCLUDE
def test_corner_split_over_an_include_is_joined():
    config = Config(CASES / "split.toml", root=ROOT)
    assert config.corners == [
        Corner("tt", "tt", 1.2, 25.0, "build/lib/case_tt_1p20V_25C.lib"),
        Corner("ss", "ss", 1.08, 125.0, "build/lib/case_ss_1p08V_125C.lib"),
    ]


def test_key_given_twice_with_another_value_fails():
    with pytest.raises(ConfigError, match=r"corner tt: 'vdd' is 1\.2 in tests/cases/characterise/split_limits"
                                          r"\.toml and 1\.1 in tests/cases/characterise/split_clash\.toml"):
        Config(CASES / "split_clash.toml", root=ROOT)


def test_corner_with_its_lib_in_neither_file_fails():
    with pytest.raises(ConfigError, match=r"split_limits\.toml: corner tt: 'lib' is missing"):
        Config(CASES / "split_no_lib.toml", root=ROOT)


@pytest.mark.parametrize("first, second", [("1", "true"), ("true", "1")])
def test_flag_and_number_are_not_one_value(tmp_path, first, second):
    (tmp_path / "limits.toml").write_text(f"[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = {first}\ntemp = 25\n")
    (tmp_path / "signoff.toml").write_text(f"include = 'limits.toml'\n[[corner]]\nname = 'tt'\nvdd = {second}\n"
                                           f"lib = 'tt.lib'\n")
    with pytest.raises(ConfigError, match="'vdd' is"):
        Config("signoff.toml", root=tmp_path)


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nprocess = 'tt'\n", r"a \[\[corner\]\] table has no name"),
    ("[[corner]]\nname = 'tt'\n[[corner]]\nname = 'tt'\n", "corner tt is given twice in this file"),
])
def test_corner_without_a_name_or_twice_in_one_file_fails(tmp_path, text, message):
    (tmp_path / "signoff.toml").write_text(text)
    with pytest.raises(ConfigError, match=message):
        Config("signoff.toml", root=tmp_path)


def test_project_corners_join_the_locked_limits():
    config = Config("signoff/sg13g2_sbd.toml", root=ROOT)
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in config.corners] == [
        ("tt", "tt", 1.2, 25.0), ("ss", "ss", 1.08, 125.0)]
    assert [corner.lib for corner in config.corners] == [
        "build/lib/sg13g2_sbd_tt_1p20V_25C.lib", "build/lib/sg13g2_sbd_ss_1p08V_125C.lib"]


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
