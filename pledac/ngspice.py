"""Running ngspice decks from the command benches."""

import os
import pathlib
import re
import subprocess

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


def run_deck(deck, folder, name):
    """Write the deck as NAME.spice in the folder, run it in batch mode and return its log."""
    path = pathlib.Path(folder) / f"{name}.spice"
    path.write_text(deck)
    log = path.with_suffix(".log")
    with log.open("w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if status.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise WaveformError(f"ngspice failed on {path.name}, see {log}")
    return text
