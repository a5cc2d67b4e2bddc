from pathlib import Path

import pytest

from benches import mdelay_stages as stages

CASES = Path(__file__).parent / "cases" / "benches"


# SCHEMATIC AT TT

def test_stage_sum_agrees_with_bench(tmp_path):
    count, first, inner, last, rows = stages.second_simulation("sbd_mdelay4_1", "tt", tmp_path)
    assert count == 4
    assert first > 0 and inner > 0 and last > 0
    for name, estimate, measured in rows:
        error, within = stages.compare(estimate, measured)
        assert within, f"{name}: stages {estimate:.1f} ps, bench {measured:.1f} ps ({error:+.1%})"


# COMPARISON LIMITS

@pytest.mark.parametrize("estimate, within", [
    (114.9, True), (115.1, False), (85.1, True), (84.9, False), (200.0, False), (50.0, False),
])
def test_compare_limits(estimate, within):
    assert stages.compare(estimate, 100.0)[1] is within


def test_compare_either_order():
    assert stages.compare(100.0, 120.0)[1] is False
    assert stages.compare(120.0, 100.0)[1] is False
    assert stages.compare(100.0, 110.0)[1] is True
    assert stages.compare(110.0, 100.0)[1] is True


# CHAIN READER

def test_chain_in_any_line_order():
    chain = stages.read_chain((CASES / "mdelay3.cdl").read_text(), "sbd_mdelay3_1")
    assert chain.count == 3
    assert "XMP1 N3B I VDD VDD" in chain.last
    assert " N2 " not in chain.last


@pytest.mark.parametrize("case", ["mdelay3_gap.cdl", "mdelay3_no_stage.cdl", "mdelay3_detached.cdl"])
def test_broken_chain_fails(case):
    with pytest.raises(stages.StageError):
        stages.read_chain((CASES / case).read_text(), "sbd_mdelay3_1")


def test_wrong_cell_name_fails():
    with pytest.raises(stages.StageError):
        stages.read_chain((CASES / "mdelay3.cdl").read_text(), "sbd_mdelay4_1")


# FIGURES

def test_figures_read():
    values = stages.read_figures((CASES / "figures.out").read_text(), stages.FIGURES, "case")
    assert values == {"trigger_ps": 378.519, "reset_ps": 81.0273, "stage_ps": 67.2379, "reset_ratio": 1.20508}


@pytest.mark.parametrize("case", ["figures_garbled.out", "figures_missing.out", "figures_negative.out"])
def test_bad_figures_fail(case):
    with pytest.raises(stages.StageError):
        stages.read_figures((CASES / case).read_text(), stages.FIGURES, case)


# MISSING INPUTS

def test_missing_cdl_fails(tmp_path):
    with pytest.raises(stages.StageError, match="not found"):
        stages.second_simulation("sbd_mdelay4_1", "tt", tmp_path, cdl=tmp_path / "absent.cdl")


def test_main_fails_on_missing_cdl(tmp_path, capsys):
    assert stages.main(["--cdl", str(tmp_path / "absent.cdl"), "--work", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_deck_for_another_cell_fails(tmp_path):
    with pytest.raises(stages.StageError, match="does not instantiate"):
        stages.second_simulation("sbd_mdelay3_1", "tt", tmp_path, cdl=CASES / "mdelay3.cdl")


def test_deck_without_load_fails():
    deck = stages.DECK.read_text().replace("CZ z 0 20f", "")
    with pytest.raises(stages.StageError):
        stages.bench_settings(deck)


def test_unknown_corner_fails():
    with pytest.raises(stages.StageError):
        stages.header("fast")


def test_kit_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(stages.StageError, match="spiceinit"):
        stages.spiceinit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(stages.StageError, match="PDK_ROOT"):
        stages.spiceinit()
