import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sbd import datasheet
from sbd.characterise.run import spiceinit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "sbd_mdelay4_1.spice"
LIBRARY = ROOT / "build" / "lib" / "sg13g2_sbd_tt_1p20V_25C.lib"

# A second simulation of the datasheet point, which lies between the load points of the tables.
DECK = """datasheet point of sbd_mdelay4_1
.include {netlist}
.lib cornerMOSlv.lib mos_tt
.temp 25
.options reltol=1e-4
VDD vdd 0 1.2
VA a 0 PWL(0 0 0.5n 0 {rise_end}n 1.2 3n 1.2 {fall_end}n 0)
XDUT a z vdd 0 sbd_mdelay4_1
CZ z 0 {load}p
.tran 1p 6n
.meas tran rise_delay TRIG v(a) VAL=0.6 RISE=1 TARG v(z) VAL=0.6 RISE=1
.meas tran fall_delay TRIG v(a) VAL=0.6 FALL=1 TARG v(z) VAL=0.6 FALL=1
.end
"""


def simulate(tmp_path):
    ramp = datasheet.SLEW_NS / 0.6
    (tmp_path / "deck.sp").write_text(DECK.format(
        netlist=NETLIST, rise_end=0.5 + ramp, fall_end=3 + ramp, load=datasheet.LOAD_PF))
    shutil.copy(spiceinit(), tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr
    values = dict(re.findall(r"^(rise_delay|fall_delay)\s*=\s*([-0-9.eE+]+)", result.stdout, re.M))
    assert set(values) == {"rise_delay", "fall_delay"}, result.stdout[-2000:]
    return {edge: float(values[f"{edge}_delay"]) * 1e9 for edge in ("rise", "fall")}


@pytest.mark.views
def test_datasheet_delays_agree_with_a_direct_run(tmp_path):
    missing = [str(path.relative_to(ROOT)) for path in (NETLIST, LIBRARY) if not path.is_file()]
    if missing:
        pytest.fail(f"run 'make views' first, {' and '.join(missing)} not built", pytrace=False)
    worst = datasheet.worst_arcs(datasheet.read_library(LIBRARY), "sbd_mdelay4_1")
    direct = simulate(tmp_path)
    for edge in ("rise", "fall"):
        table = worst[("A", "Z", edge)]["delay"]
        assert table == pytest.approx(direct[edge], rel=0.05), (edge, table, direct[edge])
    assert direct["rise"] > 2 * direct["fall"]
