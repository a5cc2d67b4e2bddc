import pytest

from benches import mdelay_stages as stages
from benches import req_slew


# SCHEMATIC AT TT

def test_fast_edge_starts_pc_before_z(tmp_path):
    values = stages.run("edge", "REQ edge", req_slew.edge_deck(18.6), "tt", tmp_path,
                        ("req_pc_ps", "req_z_ps", "skew_ps", "stage_ps"))
    assert 0 < values["req_pc_ps"] < values["req_z_ps"]
    assert values["skew_ps"] == pytest.approx(values["req_z_ps"] - values["req_pc_ps"], abs=0.1)


def test_req_threshold_near_half_supply(tmp_path):
    values = stages.run("req_rise", "REQ threshold", req_slew.threshold_deck("req_rise"), "tt", tmp_path,
                        ("req_rise_v",))
    assert 0.4 * 1.2 < values["req_rise_v"] < 0.6 * 1.2


# MISSING INPUTS

def test_missing_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(req_slew, "ROOT", tmp_path)
    with pytest.raises(stages.StageError, match="not found"):
        req_slew.edge_deck(18.6)


def test_main_fails_on_missing_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(req_slew, "ROOT", tmp_path)
    assert req_slew.main(["--corner", "tt", "--work", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        req_slew.main(["--corner", "fast"])
