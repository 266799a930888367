"""Runs ngspice decks in batch mode inside a run folder."""

import re
import subprocess
from pathlib import Path

from .measure import MeasurementError

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"could not find a valid modelname|unable to open|undefined (parameter|subcircuit)", re.I | re.M)


def run(folder, name, text, runs=1):
    """Write the deck, run it, and raise on any error in its log. `runs` counts the analyses expected."""
    folder = Path(folder)
    deck, log = folder / f"{name}.cir", folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = FATAL.search(done.stdout + done.stderr)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    finished = len(re.findall(r"^\s*Doing analysis at TEMP", done.stdout, re.M))
    if finished < runs:
        raise MeasurementError(f"{deck.name} finished {finished} of its {runs} analyses; see {log}")
    return log
