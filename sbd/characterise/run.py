import os
import shutil
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from .deck import MeasurementError, parse_output

KIT = "ihp-sg13g2"


class RunError(RuntimeError):
    pass


@dataclass
class Outcome:
    deck: object
    results: object
    wall: float
    cpu: float


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RunError(f"the kit's .spiceinit is not at $PDK_ROOT/{KIT}/libs.tech/ngspice")
    return path


def error_lines(*texts):
    return [line.strip() for text in texts for line in text.splitlines() if line.strip().lower().startswith("error")]


def run_deck(deck, work, init):
    folder = Path(work) / deck.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    include = os.path.relpath(Path(deck.netlist).resolve(), folder.resolve())
    (folder / "deck.sp").write_text(deck.text(include))

    # The kit's .spiceinit reads PDK, which may name another kit on this machine.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RunError("ngspice is not on the PATH")
    start = time.monotonic()
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime

    text = (folder / "ngspice.out").read_text(errors="replace")
    errors = error_lines(text, (folder / "ngspice.err").read_text(errors="replace"))
    if process.returncode != 0:
        errors.append(f"exit status {process.returncode}")
    values = parse_output(deck, text, errors)
    return Outcome(deck, deck.results(values), wall, cpu)


def run_all(decks, work, jobs, finished=None):
    """Runs every deck, as many at a time as jobs, and stops at the first failure.

    finished, if given, is called with each outcome as its deck completes.
    """
    init = spiceinit()
    outcomes = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(run_deck, deck, work, init): deck for deck in decks}
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_EXCEPTION)
                for future in done:
                    deck = pending.pop(future)
                    error = future.exception()
                    if isinstance(error, (MeasurementError, RunError)):
                        raise error
                    if error is not None:
                        raise RunError(f"{deck.label}: {error}") from error
                    outcomes.append(future.result())
                    if finished is not None:
                        finished(outcomes[-1])
        finally:
            # decks not yet started are dropped, so that a failure does not wait for the whole run
            for other in pending:
                other.cancel()
    return outcomes
