"""Running ngspice decks from the command benches."""

import os
import pathlib
import re
import subprocess
from dataclasses import dataclass

from .wrdata import WaveformError


def signoff_folder():
    """Run folder that signoff hands a bench's script."""
    if not os.environ.get("SIGNOFF_DIR"):
        raise WaveformError("SIGNOFF_DIR is not set")
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def signoff_environment():
    """Run folder, header and cell netlist that signoff hands a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise WaveformError(f"{', '.join(missing)} not set")
    return pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


@dataclass
class Run:
    process: subprocess.Popen
    path: pathlib.Path
    out: object
    cpu_seconds: float = 0.0


def start_deck(deck, folder, name):
    """Write the deck as NAME.spice in the folder and start ngspice on it in batch mode."""
    path = pathlib.Path(folder) / f"{name}.spice"
    path.write_text(deck)
    out = path.with_suffix(".log").open("w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    return Run(process, path, out)


def finish_deck(run):
    """Wait for a deck from start_deck, keep its CPU time and return its log."""
    _, status, usage = os.wait4(run.process.pid, 0)
    run.process.returncode = os.waitstatus_to_exitcode(status)
    run.out.close()
    run.cpu_seconds = usage.ru_utime + usage.ru_stime
    log = run.path.with_suffix(".log")
    text = log.read_text()
    if run.process.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise WaveformError(f"ngspice failed on {run.path.name}, see {log}")
    return text


def run_deck(deck, folder, name):
    """Write the deck as NAME.spice in the folder, run it in batch mode and return its log."""
    return finish_deck(start_deck(deck, folder, name))
