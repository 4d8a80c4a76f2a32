#!/usr/bin/env python3
# Boost loop figures at codes 0 and 1023 from the loop deck's run folder

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac import loop  # noqa: E402
from pledac.wrdata import WaveformError, read_wrdata  # noqa: E402

LOOPS = ["up", "un", "bp", "bn"]
CODES = [0, 1023]
COLUMNS = ["frequency", "amp_re", "amp_im", "gate_re", "gate_im", "forward_re", "forward_im", "node_re", "node_im",
           "input_re", "input_im"]

# The loop whose cascode carries only the keep-alive current at each code
KEEP_ALIVE = {0: ["up", "bp"], 1023: ["un", "bn"]}


def one_loop(folder, name, code):
    runs = {}
    for run in ("voltage", "current"):
        data = read_wrdata(folder / f"loop_{name}_{code}_{run}.data", COLUMNS)
        runs[run] = {key: data[f"{key}_re"] + 1j * data[f"{key}_im"]
                     for key in ("amp", "gate", "forward", "node", "input")}
        runs[run]["frequency"] = data["frequency"]
    voltage, current = runs["voltage"], runs["current"]
    if voltage["frequency"].size != current["frequency"].size:
        raise WaveformError(f"loop {name} at code {code}: the two runs differ in length")
    frequency = voltage["frequency"]
    gain = loop.loop_gain(voltage["amp"], voltage["gate"], current["forward"])
    amplifier = loop.amplifier(frequency, [(run["input"], run["amp"], run["forward"]) for run in (voltage, current)])
    node_pole = loop.corner_frequency(frequency, voltage["node"] / voltage["gate"])
    return loop.figures(frequency, gain), amplifier, node_pole


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: SIGNOFF_DIR is not set")
        return 2
    folder = pathlib.Path(folder)
    results, amplifiers, keep_alive_poles = [], [], []
    for name in LOOPS:
        for code in CODES:
            try:
                result, amplifier, node_pole = one_loop(folder, name, code)
            except WaveformError as problem:
                print(f"loop_post: loop {name} at code {code}: {problem}")
                return 1
            results.append(result)
            amplifiers.append(amplifier)
            if name in KEEP_ALIVE[code]:
                keep_alive_poles.append(node_pole)
            tag = f"{name}_{code}"
            print(f"crossover_ghz_{tag} = {result.crossover_hz / 1e9:.3f}")
            print(f"pm_deg_{tag} = {result.phase_margin_deg:.2f}")
            print(f"dc_gain_db_{tag} = {result.dc_gain_db:.1f}")
            print(f"tone_gain_db_{tag} = {result.tone_gain_db:.1f}")
            print(f"fold_pole_ghz_{tag} = {amplifier.fold_pole_hz / 1e9:.2f}")
            print(f"amp_gain_db_{tag} = {amplifier.gain_db:.1f}")
            print(f"amp_gm_ms_{tag} = {amplifier.transconductance * 1e3:.3f}")
            print(f"node_pole_ghz_{tag} = {node_pole / 1e9:.2f}")

    worst = loop.summary(results, amplifiers, keep_alive_poles)
    print(f"crossover_min_ghz = {worst['crossover_min_hz'] / 1e9:.3f}")
    print(f"crossover_max_ghz = {worst['crossover_max_hz'] / 1e9:.3f}")
    print(f"dc_gain_min_db = {worst['dc_gain_min_db']:.1f}")
    print(f"fold_pole_min_ghz = {worst['fold_pole_min_hz'] / 1e9:.2f}")
    print(f"node_pole_keep_alive_min_ghz = {worst['node_pole_keep_alive_min_hz'] / 1e9:.2f}")
    print(f"pm_deg = {worst['pm_min_deg']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
