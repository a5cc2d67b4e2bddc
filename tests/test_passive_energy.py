import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sbd.characterise.run import spiceinit
from sbd.liberty import Library

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "sbd_pc_1.spice"
LIBRARY = ROOT / "build" / "lib" / "sg13g2_sbd_tt_1p20V_25C.lib"
SLEW = 0.0966  # ns, second point of the table

# A second simulation of the REQ falling energy, which signoff does not simulate. Each state that
# REQ can fall in without moving PC is set up, then the supply charge over the edge is integrated
# and the charge of the quiet interval just before it is taken off.
DECK = """REQ falling energy of sbd_pc_1
.include {netlist}
.lib cornerMOSlv.lib mos_tt
.temp 25
.options reltol=1e-4 abstol=1e-15 chgtol=1e-16
VDD vdd 0 1.2
VRN rn 0 {rn}
VACK ack 0 {ack}
VREQ req 0 PWL(0 0 1n 0 1.05n 1.2 4n 1.2 {fall_end}n 0)
XDUT req ack rn pc vdd 0 sbd_pc_1
CPC pc 0 1f
.tran 1p 7n
.meas tran quiet INTEG i(VDD) FROM=3n TO=4n
.meas tran edge INTEG i(VDD) FROM=4n TO=5n
.meas tran pc_end FIND v(pc) AT=6.9n
.end
"""


def energy(tmp_path, rn, ack):
    folder = tmp_path / f"rn{rn}_ack{ack}"
    folder.mkdir()
    (folder / "deck.sp").write_text(DECK.format(
        netlist=NETLIST, rn=1.2 * rn, ack=1.2 * ack, fall_end=4 + SLEW / 0.6))
    shutil.copy(spiceinit(), folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in
              re.findall(r"^(quiet|edge|pc_end)\s*=\s*([-0-9.eE+]+)", result.stdout, re.M)}
    assert set(values) == {"quiet", "edge", "pc_end"}, result.stdout[-2000:]
    # the source current flows into VDD's positive node, so the cell's draw is its negative
    charge = -(values["edge"] - values["quiet"])
    return charge * 1.2 * 1e12, values["pc_end"]


def listed_energy(path):
    """REQ falling energy of the Liberty file at the second slew of its table."""
    library = Library(path)
    pin = next(group for group in library.cell("sbd_pc_1").get_groups("pin") if group.args[0] == "REQ")
    table = library.table(pin.get_groups("internal_power")[0].get_groups("fall_power")[0], "REQ fall_power")
    return table.rows[0][table.slews.index(SLEW)]


@pytest.mark.views
def test_req_falling_energy_agrees_with_a_direct_run(tmp_path):
    missing = [str(path.relative_to(ROOT)) for path in (NETLIST, LIBRARY) if not path.is_file()]
    if missing:
        pytest.fail(f"run 'make views' first, {' and '.join(missing)} not built", pytrace=False)
    listed = listed_energy(LIBRARY)

    results = {state: energy(tmp_path, *state) for state in ((1, 0), (1, 1), (0, 0), (0, 1))}
    held_high = results[(1, 0)][1]
    assert held_high > 1.1, "PC must hold high when REQ falls with ACK low"
    direct = max(value for value, _ in results.values())
    assert listed == pytest.approx(direct, rel=0.1), (listed, results)
