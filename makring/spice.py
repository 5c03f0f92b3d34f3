"""Decks of the command benches, written from templates and run in ngspice."""

import os
import re
import subprocess
from pathlib import Path

from .signals import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these when a run is void, even where it exits with status 0
FATAL = re.compile(r"^\s*(error|fatal|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix"
                   r"|.*no such vector|.*measure .* failed)", re.IGNORECASE)


def environment():
    """Header, netlist and run folder that sign-off gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by sign-off: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def write_deck(template, folder, values=None):
    """Copy a deck template into the run folder with its placeholders filled.

    $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT come from the environment, and @name@
    placeholders from values, so that ngspice's own {expressions} stay as they are.
    A placeholder left without a value fails.
    """
    env = environment()
    text = Path(template).read_text()
    text = text.replace("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"])
    text = text.replace("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"])
    text = text.replace("$ROOT", str(ROOT))
    for name, value in (values or {}).items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([a-z_]+)@", text)))
    if left:
        raise MeasurementError(f"{template}: placeholders without a value: {', '.join(left)}")
    deck = Path(folder) / (Path(template).stem + ".sp")
    deck.write_text(text)
    return deck


def run(deck):
    """Run one deck in batch mode in its own folder, on one thread. Fails on any sign of a void run."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace") if log.exists() else ""
    fatal = [line for line in text.splitlines() if FATAL.match(line)]
    if result.returncode != 0 or fatal:
        detail = "; ".join(fatal[:3]) or f"exit status {result.returncode}"
        raise MeasurementError(f"{deck.name}: ngspice run failed ({detail}); see {log}")
    return text

