import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from sbd.characterise.run import RunError, spiceinit as kit_spiceinit

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mdelay_edges.sp"
STAGE = "sbd_mdelay_stage"
CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125)}
TOLERANCE = 0.15  # a factor of two in any figure is far outside this
FIGURES = ("trigger_ps", "reset_ps", "stage_ps", "reset_ratio")
MEASURED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class StageError(RuntimeError):
    pass


@dataclass
class Chain:
    stage: str  # the stage subcircuit, simulation form
    count: int  # stages, the last one included
    last: str  # the last stage as a subcircuit of its own, ports A I Z VDD VSS


# NETLISTS

def simulation_form(text):
    """CDL keeps M lines for LVS, while the kit's devices are subcircuits."""
    return "\n".join("X" + line if line.startswith(("M", "m")) else line for line in text.splitlines()) + "\n"


def subckt(text, name):
    match = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not match:
        raise StageError(f"no .SUBCKT {name}")
    return match.group(1).split(), match.group(2), match.group(0)


def read_chain(cdl, cell):
    stage_ports, _, stage_text = subckt(cdl, STAGE)
    if stage_ports != ["A", "I", "O", "VDD", "VSS"]:
        raise StageError(f"{STAGE} ports are {stage_ports}, expected A I O VDD VSS")
    ports, body, _ = subckt(cdl, cell)
    if ports != ["A", "Z", "VDD", "VSS"]:
        raise StageError(f"{cell} ports are {ports}, expected A Z VDD VSS")

    stages = {}
    devices = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith(("X", "x")) and words[-1] == STAGE and words[1] == "A":
            stages[words[2]] = words[3]
        elif words[0].startswith(("M", "m")):
            devices.append(words)
        else:
            raise StageError(f"{cell}: unexpected line '{line.strip()}'")

    # Stage 1 has both inputs on A, each later stage takes the previous output.
    net, count = "A", 0
    while net in stages:
        net = stages.pop(net)
        count += 1
    if stages or count == 0:
        raise StageError(f"{cell}: the stages do not form one chain from A")
    if not any(words[2] == net for words in devices):
        raise StageError(f"{cell}: no last stage gate on {net}")

    renamed = [" ".join("I" if word == net else word for word in words) for words in devices]
    last = ".SUBCKT mdelay_last A I Z VDD VSS\n" + "\n".join(renamed) + "\n.ENDS\n"
    return Chain(simulation_form(stage_text), count + 1, simulation_form(last))


def bench_settings(deck):
    """Load on Z and A's ramp time, as the bench deck states them."""
    load = re.search(r"^C\w*\s+z\s+0\s+(\S+)", deck, re.M | re.I)
    ramp = re.search(r"^V\w*\s+a\s+0\s+PWL\(0 0 (\S+) 0 (\S+) \{vdd\}", deck, re.M | re.I)
    if not load or not ramp:
        raise StageError("the bench deck has no load on z or no PWL ramp on a")
    return load.group(1), seconds(ramp.group(2)) - seconds(ramp.group(1))


def seconds(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    if value[-1:].lower() in scale:
        return float(value[:-1]) * scale[value[-1:].lower()]
    return float(value)


# DECKS

def stage_decks(chain, load, ramp):
    up = f"PWL(0 0 200p 0 {200e-12 + ramp:.4g} {{vdd}})"
    down = f"PWL(0 {{vdd}} 200p {{vdd}} {200e-12 + ramp:.4g} 0)"
    following = (f"XNEXT VDD o next VDD 0 {STAGE}\n"
                 f"XAFTER VDD next after VDD 0 {STAGE}\n")
    half = "VAL={vdd/2}"
    return {
        "first": (chain.stage + f"VDD VDD 0 {{vdd}}\nVA a 0 {up}\nXDUT a a o VDD 0 {STAGE}\n" + following
                  + f".tran 1p 1.5n\n.meas tran first_s TRIG v(a) {half} RISE=1 TARG v(o) {half} RISE=1\n"),
        "inner": (chain.stage + f"VDD VDD 0 {{vdd}}\nVI i 0 {up}\nXDUT VDD i o VDD 0 {STAGE}\n" + following
                  + f".tran 1p 1.5n\n.meas tran inner_s TRIG v(i) {half} RISE=1 TARG v(o) {half} RISE=1\n"),
        "last": (chain.last + f"VDD VDD 0 {{vdd}}\nVI i 0 {up}\nXDUT VDD i z VDD 0 mdelay_last\nCZ z 0 {load}\n"
                 + f".tran 1p 1.5n\n.meas tran last_s TRIG v(i) {half} RISE=1 TARG v(z) {half} RISE=1\n"),
        "reset": (chain.last + f"VDD VDD 0 {{vdd}}\nVA a 0 {down}\nXDUT a VDD z VDD 0 mdelay_last\nCZ z 0 {load}\n"
                  + f".tran 1p 1.5n\n.meas tran reset_s TRIG v(a) {half} FALL=1 TARG v(z) {half} FALL=1\n"),
    }


def header(corner):
    if corner not in CORNERS:
        raise StageError(f"unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    lib, vdd, temp = CORNERS[corner]
    return f".lib cornerMOSlv.lib {lib}\n.param vdd={vdd}\n.temp {temp}\n"


# RUNS

def spiceinit():
    try:
        return kit_spiceinit()
    except RunError as error:
        raise StageError(str(error)) from None


def run(name, title, body, corner, work, names, positive=True):
    folder = Path(work) / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit().read_text() + "set num_threads=1\n")
    (folder / "deck.sp").write_text(f"{title}\n{header(corner)}{body}.end\n")
    if shutil.which("ngspice") is None:
        raise StageError("ngspice is not on the PATH")

    # The kit's .spiceinit reads PDK, which may name another kit on this machine.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StageError(f"{folder}: ngspice exit status {done.returncode}")
    return read_figures(done.stdout, names, folder, positive)


def read_figures(text, names, where, positive=True):
    """Values of the named measurements. A missing, failed or garbled line is an error, and so is a value
    that is not positive, unless positive is False."""
    values = {}
    for line in text.splitlines():
        match = MEASURED.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise StageError(f"{where}: garbled line '{line.strip()}'") from None
        if not math.isfinite(value) or (positive and value <= 0):
            raise StageError(f"{where}: {match.group(1)} = {match.group(2)}")
        values[match.group(1).lower()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StageError(f"{where}: no value for {', '.join(missing)}")
    return values


def bench_body(deck, netlist):
    lines = deck.splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return lines[0], netlist + "\n".join(body) + "\n"


# COMPARISON

def compare(estimate, measured, tolerance=TOLERANCE):
    error = estimate / measured - 1
    return error, abs(error) <= tolerance


def second_simulation(cell, corner, work, cdl=None, deck=None):
    cdl = cdl or (ROOT / "cells" / cell / f"{cell}.cdl")
    deck = deck or DECK
    try:
        cdl_text, deck_text = Path(cdl).read_text(), Path(deck).read_text()
    except FileNotFoundError as missing:
        raise StageError(f"{missing.filename}: not found") from None
    if not re.search(rf"^X\w*\s.*\b{re.escape(cell)}\s*$", deck_text, re.M | re.I):
        raise StageError(f"the bench deck does not instantiate {cell}")

    chain = read_chain(cdl_text, cell)
    load, ramp = bench_settings(deck_text)
    title, body = bench_body(deck_text, simulation_form(cdl_text))
    bench = run("bench", title, body, corner, work, FIGURES)
    alone = {}
    for name, text in stage_decks(chain, load, ramp).items():
        alone |= run(name, f"MDelay {name} stage alone", text, corner, work, (f"{name}_s",))

    first, inner, last = (alone[f"{name}_s"] * 1e12 for name in ("first", "inner", "last"))
    rows = [
        ("trigger_ps", first + (chain.count - 2) * inner + last, bench["trigger_ps"]),
        ("stage_ps", inner, bench["stage_ps"]),
        ("reset_ps", alone["reset_s"] * 1e12, bench["reset_ps"]),
    ]
    return chain.count, first, inner, last, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="MDelay bench figures against its stages simulated alone")
    parser.add_argument("--cell", default="sbd_mdelay4_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", default="build/benches/mdelay_stages")
    parser.add_argument("--cdl")
    parser.add_argument("--deck")
    options = parser.parse_args(argv)

    try:
        count, first, inner, last, rows = second_simulation(options.cell, options.corner, options.work,
                                                            options.cdl, options.deck)
    except StageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{options.cell} {options.corner}: N = {count}, first {first:.1f} ps, "
          f"inner {inner:.1f} ps, last {last:.1f} ps")
    print(f"{'figure':12} {'stages':>8} {'bench':>8} {'error':>7}")
    agreed = True
    for name, estimate, measured in rows:
        error, within = compare(estimate, measured)
        agreed &= within
        print(f"{name:12} {estimate:8.1f} {measured:8.1f} {error:+7.1%}{'' if within else '  outside'}")
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
