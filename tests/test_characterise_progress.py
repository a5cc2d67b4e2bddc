import io
from pathlib import Path

import pytest

from sbd.characterise import cell as cells
from sbd.characterise import run
from sbd.characterise.characterise import Progress, plan
from sbd.characterise.config import Config

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"


class Stream(io.StringIO):
    """Text stream that counts its flushes."""

    flushes = 0

    def flush(self):
        self.flushes += 1
        super().flush()


def mdelay_decks():
    """The twelve decks of sbd_mdelay4_1 at tt, then its twelve at ss."""
    config = Config(CASES / "stand_in.toml", root=ROOT)
    description = cells.load(ROOT / "cells" / "sbd_mdelay4_1" / "liberty.toml", "sbd_mdelay4_1")
    decks = []
    for corner in config.corners:
        decks += plan(description, corner, config.netlist("sbd_mdelay4_1"))
    return decks


def finish(progress, decks):
    for deck in decks:
        progress(run.Outcome(deck, None, 0.0, 0.0))


def test_a_line_for_each_complete_group():
    decks = mdelay_decks()
    stream = Stream()
    finish(Progress(decks, stream), decks[:12])
    assert stream.getvalue().splitlines() == [
        "tt: 5 of 12 decks done, 7 left",
        "tt: 10 of 12 decks done, 2 left",
        "tt: 11 of 12 decks done, 1 left",
        "tt: 12 of 12 decks done, 0 left",
    ]
    assert stream.flushes >= 4


def test_no_line_while_a_group_is_open():
    decks = mdelay_decks()
    stream = Stream()
    finish(Progress(decks, stream), decks[:4])
    assert stream.getvalue() == ""


def test_corners_are_counted_apart_in_either_order():
    decks = mdelay_decks()
    tt, ss = decks[:12], decks[12:]
    stream = Stream()
    finish(Progress(decks, stream), ss[:5] + tt[:5])
    assert stream.getvalue().splitlines() == ["ss: 5 of 12 decks done, 7 left", "tt: 5 of 12 decks done, 7 left"]


def test_deck_finished_twice_fails():
    decks = mdelay_decks()
    progress = Progress(decks, Stream())
    finish(progress, decks[11:12])
    with pytest.raises(run.RunError, match="leakage, corner tt: finished, but no deck of its group was left"):
        finish(progress, decks[11:12])


def test_deck_that_was_not_planned_fails():
    decks = mdelay_decks()
    progress = Progress(decks[:12], Stream())
    with pytest.raises(run.RunError, match="no deck of its group was left"):
        finish(progress, decks[12:13])


def test_run_reports_every_deck_as_it_completes(monkeypatch, tmp_path):
    decks = mdelay_decks()
    monkeypatch.setattr(run, "spiceinit", lambda: tmp_path / ".spiceinit")
    monkeypatch.setattr(run, "run_deck", lambda deck, work, init: run.Outcome(deck, None, 0.0, 0.0))
    stream = Stream()
    outcomes = run.run_all(decks, tmp_path, 3, Progress(decks, stream))
    assert len(outcomes) == 24
    lines = stream.getvalue().splitlines()
    assert len(lines) == 8
    assert lines.count("tt: 12 of 12 decks done, 0 left") == 1
    assert lines.count("ss: 12 of 12 decks done, 0 left") == 1


def test_failing_report_stops_the_run(monkeypatch, tmp_path):
    decks = mdelay_decks()
    monkeypatch.setattr(run, "spiceinit", lambda: tmp_path / ".spiceinit")
    monkeypatch.setattr(run, "run_deck", lambda deck, work, init: run.Outcome(deck, None, 0.0, 0.0))
    with pytest.raises(run.RunError, match="no deck of its group was left"):
        run.run_all(decks, tmp_path, 2, Progress(decks[:12], Stream()))
