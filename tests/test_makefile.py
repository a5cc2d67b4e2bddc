import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# The stand-in interpreter makes an empty environment, so that setup takes no time and needs no network.
STAND_IN = f"""#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then
    mkdir -p "$3/bin"
    printf '#!/bin/sh\\nexit 0\\n' > "$3/bin/python"
    chmod +x "$3/bin/python"
    exit 0
fi
exec {sys.executable} "$@"
"""


def make(folder, *arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    environment.pop("PDK_ROOT", None)
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True)


@pytest.fixture
def tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "requirements.txt").write_text("")
    return tmp_path


# BEFORE SETUP
@pytest.mark.parametrize("target", ["views", "cells", "lib", "datasheets", "block", "test", "netlist", "timing", "check"])
def test_target_before_setup_asks_for_setup(tree, target):
    result = make(tree, target)
    assert result.returncode != 0
    assert "run 'make setup' first" in result.stderr


def test_setup_and_views_in_one_command_pass_the_environment_check(tree):
    python = tree / "python"
    python.write_text(STAND_IN)
    python.chmod(0o755)
    result = make(tree, f"BASE_PYTHON={python}", "setup", "views")
    assert (tree / ".venv" / "installed").is_file()
    assert "run 'make setup' first" not in result.stderr

    # the kit check that follows is the first to stop
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


# DECKS AT A TIME
def characterise_line(tree, *arguments):
    result = make(tree, "-n", "lib", *arguments)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if "-m sbd.characterise" in line]
    assert len(lines) == 1, result.stdout
    return lines[0].split()


def test_jobs_is_passed_to_the_characteriser(tree):
    words = characterise_line(tree, "JOBS=3")
    assert words[words.index("--jobs") + 1] == "3"


def test_without_jobs_the_characteriser_takes_its_default(tree):
    assert "--jobs" not in characterise_line(tree)


# BLOCK
@pytest.fixture
def ready(tree):
    (tree / ".venv").mkdir()
    (tree / ".venv" / "installed").write_text("")
    return tree


def test_block_without_flow_home_stops(ready, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    result = make(ready, f"PDK_ROOT={tmp_path}", "FLOW_HOME=", "block")
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr


def test_block_without_views_asks_for_them(ready, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    result = make(ready, f"PDK_ROOT={tmp_path}", f"FLOW_HOME={tmp_path / 'flow'}", "CELLS=sbd_pc_1", "block")
    assert result.returncode != 0
    assert "no build/lib/sg13g2_sbd_tt_1p20V_25C.lib; run 'make views' first" in result.stderr
