#!/usr/bin/env python3
"""Datasheet curves from sign-off runs: python3 doc/plots.py CORNER SFDR_FOLDER [STEP_FOLDER].

Each folder is a `signoff sim` or `signoff run` output folder holding that bench's run at CORNER (one
folder for both after `signoff run`). Writes doc/spectrum.png and doc/step.png, each naming this script
and its run in a PNG text chunk.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pledac.wrdata import read_wrdata  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def spectrum(folder, corner, source):
    rows = np.genfromtxt(folder / "spec" / "sfdr" / corner / "sfdr_spectrum.csv", delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.vlines(rows["frequency_mhz"], -120, rows["dbc"], linewidth=0.8)
    axes.set_xlim(0, 100)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"64.0625 MHz full-scale tone, {corner}")
    axes.grid(alpha=0.3)
    save(figure, HERE / "spectrum.png", source)


def step(folder, corner, source):
    names = ["time", "vdiff", "node_up", "node_un", "node_bp", "node_bn"]
    # the step runs at both supply ends, in folders such as tt_vdd_1.71; the low end is drawn
    runs = sorted((folder / "spec" / "step").glob(f"{corner}_vdd_*")) or [folder / "spec" / "step" / corner]
    wave = read_wrdata(runs[0] / "step.data", names)
    corner = runs[0].name.replace("_vdd_", ", ") + (" V" if "_vdd_" in runs[0].name else "")
    time_ns = wave["time"] * 1e9
    middle = (wave["vdiff"].max() + wave["vdiff"].min()) / 2
    crossing = time_ns[np.argmax(np.diff(np.sign(wave["vdiff"] - middle)) != 0)]
    shown = (time_ns > crossing - 3) & (time_ns < crossing + 12)
    time_ns = time_ns[shown] - crossing
    wave = {name: values[shown] for name, values in wave.items()}
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    upper.plot(time_ns, wave["vdiff"], linewidth=1)
    upper.set_ylabel("outp - outn (V)")
    upper.set_title(f"zero to full scale, {corner}")
    for name in names[2:]:
        lower.plot(time_ns, wave[name] * 1e3, linewidth=1, label=name.replace("node_", ""))
    lower.set_ylabel("node (mV)")
    lower.set_xlabel("time from the output crossing (ns)")
    lower.legend(ncol=4, fontsize=8)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, HERE / "step.png", source)


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "doc/plots.py", "Source": source})
    plt.close(figure)


def main():
    corner, sfdr_folder = sys.argv[1], pathlib.Path(sys.argv[2])
    step_folder = pathlib.Path(sys.argv[3]) if len(sys.argv) > 3 else sfdr_folder
    spectrum(sfdr_folder, corner, f"sfdr bench at {corner}, {sfdr_folder}")
    step(step_folder, corner, f"step bench at {corner}, {step_folder}")


if __name__ == "__main__":
    main()
