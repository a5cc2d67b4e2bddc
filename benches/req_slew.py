import argparse
import sys
from pathlib import Path

from benches.mdelay_stages import CORNERS, ROOT, StageError, run, simulation_form

SLEWS_PS = (18.6, 1263.0)  # 20-80%, the ends of the characterisation grid
LOAD = "20f"  # on PC and on Z alike
PC_CELL = "sbd_pc_1"
DELAY_CELL = "sbd_mdelay4_1"
START = 1e-9
HALF = "VAL={vdd/2}"


def netlists():
    try:
        return "".join(simulation_form((ROOT / "cells" / cell / f"{cell}.cdl").read_text())
                       for cell in (PC_CELL, DELAY_CELL))
    except FileNotFoundError as missing:
        raise StageError(f"{missing.filename}: not found") from None


def edge_deck(slew_ps):
    ramp = slew_ps * 1e-12 / 0.6
    stop = START + ramp + 2e-9
    return (netlists()
            + "VDD vdd 0 {vdd}\n"
            + "VACK ack 0 0\n"
            + "VRN rn 0 PWL(0 0 200p 0 250p {vdd})\n"
            + f"VREQ req 0 PWL(0 0 {START:.4g} 0 {START + ramp:.4g} {{vdd}})\n"
            + f"XPC req ack rn pc vdd 0 {PC_CELL}\n"
            + f"XMD req z vdd 0 {DELAY_CELL}\n"
            + f"CPC pc 0 {LOAD}\nCZ z 0 {LOAD}\n"
            + f".tran 1p {stop:.4g}\n"
            + f".meas tran req_pc_s TRIG v(req) {HALF} RISE=1 TARG v(pc) {HALF} RISE=1\n"
            + f".meas tran req_z_s TRIG v(req) {HALF} RISE=1 TARG v(z) {HALF} RISE=1\n"
            + ".meas tran req_pc_ps PARAM='req_pc_s*1e12'\n"
            + ".meas tran req_z_ps PARAM='req_z_s*1e12'\n"
            + ".meas tran skew_ps PARAM='(req_z_s-req_pc_s)*1e12'\n"
            + f".meas tran stage_s TRIG v(xmd.n2) {HALF} RISE=1 TARG v(xmd.n3) {HALF} RISE=1\n"
            + ".meas tran stage_ps PARAM='stage_s*1e12'\n")


# Each sweep starts from the state in which the input acts in the protocol, so the
# state-holding PC is held at 0 by a nodeset before REQ rises.
SWEEPS = {
    "req_rise": ("VREQ req 0 0\nVACK ack 0 0\nVRN rn 0 {vdd}\n.nodeset v(pc)=0\n",
                 "VREQ 0 {vdd} 1m", "v(pc)", "RISE"),
    "ack_rise": ("VREQ req 0 {vdd}\nVACK ack 0 0\nVRN rn 0 {vdd}\n", "VACK 0 {vdd} 1m", "v(pc)", "FALL"),
    "rn_fall": ("VREQ req 0 {vdd}\nVACK ack 0 0\nVRN rn 0 {vdd}\n", "VRN {vdd} 0 -1m", "v(pc)", "FALL"),
    "a_rise_n1": ("VA a 0 0\n", "VA 0 {vdd} 1m", "v(xmd.n1)", "RISE"),
    "a_rise_z": ("VA a 0 0\n", "VA 0 {vdd} 1m", "v(z)", "RISE"),
}


def threshold_deck(name):
    sources, sweep, node, sense = SWEEPS[name]
    cells = (f"XPC req ack rn pc vdd 0 {PC_CELL}\nCPC pc 0 {LOAD}\n" if node == "v(pc)"
             else f"XMD a z vdd 0 {DELAY_CELL}\nCZ z 0 {LOAD}\n")
    return (netlists() + "VDD vdd 0 {vdd}\n" + sources + cells + f".dc {sweep}\n"
            + f".meas dc {name}_v WHEN {node}={{vdd/2}} {sense}=1\n")


def study(corners, work):
    results = {}
    for corner in corners:
        for slew in SLEWS_PS:
            name = f"edge_{slew:g}ps"
            results[corner, slew] = run(name, f"REQ edge of {slew:g} ps into SBD_PC and MDelay", edge_deck(slew),
                                        corner, work, ("req_pc_ps", "req_z_ps", "skew_ps", "stage_ps"))
        for name in SWEEPS:
            results[corner, name] = run(name, f"{name} switching threshold", threshold_deck(name), corner, work,
                                        (f"{name}_v",))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="REQ edge rate against the start of SBD_PC and MDelay")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--work", default="build/benches/req_slew")
    options = parser.parse_args(argv)
    corners = options.corner or ["tt", "ss"]

    try:
        results = study(corners, Path(options.work))
    except StageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':6} {'slew ps':>8} {'REQ->PC':>8} {'REQ->Z':>8} {'Z-PC':>8} {'N2->N3':>8}")
    for corner in corners:
        for slew in SLEWS_PS:
            values = results[corner, slew]
            print(f"{corner:6} {slew:8g} {values['req_pc_ps']:8.1f} {values['req_z_ps']:8.1f} {values['skew_ps']:8.1f} {values['stage_ps']:8.1f}")
        fast, slow = (results[corner, slew]["skew_ps"] for slew in SLEWS_PS)
        print(f"{corner:6} {'change':>8} {'':8} {'':8} {slow - fast:8.1f}")
    print(f"{'corner':6} {'input':10} {'threshold V':>11} {'of VDD':>7}")
    for corner in corners:
        vdd = CORNERS[corner][1]
        for name in SWEEPS:
            value = results[corner, name][f"{name}_v"]
            print(f"{corner:6} {name:10} {value:11.3f} {value / vdd:7.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
