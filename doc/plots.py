#!/usr/bin/env python3
"""Datasheet curves from sign-off runs, each PNG naming this script and its run in a text chunk.

    python3 doc/plots.py run CORNER FOLDER        spectrum, step and loop Bode plot of a signoff run
    python3 doc/plots.py linearity FOLDER         DNL and INL before and after calibration (model bench)
    python3 doc/plots.py sweep FOLDER             SFDR against tone frequency, boost on and off

FOLDER is a `signoff sim` or `signoff run` output folder that holds the bench's run.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pledac import loop  # noqa: E402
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


def bode(folder, corner, source):
    runs = sorted((folder / "spec" / "loop").glob(f"{corner}_vdd_*")) or [folder / "spec" / "loop" / corner]
    run = runs[0]
    columns = ["frequency", "amp_re", "amp_im", "gate_re", "gate_im", "forward_re", "forward_im"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for name in ("up", "un", "bp", "bn"):
        for code in (0, 1023):
            voltage = read_wrdata(run / f"loop_{name}_{code}_voltage.data", columns)
            current = read_wrdata(run / f"loop_{name}_{code}_current.data", columns)
            gain = loop.loop_gain(voltage["amp_re"] + 1j * voltage["amp_im"],
                                  voltage["gate_re"] + 1j * voltage["gate_im"],
                                  current["forward_re"] + 1j * current["forward_im"])
            frequency = voltage["frequency"]
            label = f"{name}, code {code}"
            upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=0.8, label=label)
            lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=0.8)
    upper.axhline(0, color="black", linewidth=0.5)
    lower.axhline(-120, color="black", linewidth=0.5, linestyle=":")
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_xlim(1e5, 1e11)
    upper.set_title(f"boost loops, {run.name.replace('_vdd_', ', ')} V")
    upper.legend(ncol=2, fontsize=7)
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    save(figure, HERE / "bode.png", source)


def linearity(folder, source):
    runs = sorted((folder / "spec" / "model").glob("tt*"))
    rows = list(csv.DictReader((runs[0] / "model_transfer.csv").open()))
    code = np.array([float(row["code"]) for row in rows])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for key, label in (("raw", "trims at mid code"), ("cal", "calibrated")):
        dnl = np.array([float(row[f"dnl_{key}_lsb"]) for row in rows[:-1]])
        inl = np.array([float(row[f"inl_{key}_lsb"]) for row in rows])
        upper.plot(code[:-1], dnl, linewidth=0.6, label=label)
        lower.plot(code, inl, linewidth=0.8, label=label)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"model, {runs[0].name.replace('_', ' ')}")
    upper.legend(fontsize=8)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, HERE / "linearity.png", source)


def sweep(folder, source):
    table = next((folder / "spec" / "sweep").glob("*/sweep.csv"))
    rows = list(csv.DictReader(table.open()))
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for boost, marker in (("on", "o"), ("off", "s")):
        chosen = [row for row in rows if row["boost"] == boost and row["sfdr_db"]]
        axes.plot([float(row["frequency_mhz"]) for row in chosen], [float(row["sfdr_db"]) for row in chosen],
                  marker=marker, label=f"boost {boost}")
    axes.axhline(54, color="black", linewidth=0.5, linestyle=":")
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("SFDR (dB)")
    axes.set_title(f"full-scale tone, {table.parent.name}")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, HERE / "sfdr_sweep.png", source)
    (HERE / "sfdr_sweep.csv").write_text(f"# written by doc/plots.py from the {source}; an empty sfdr_db is a "
                                         f"fundamental outside 2 dB of the held full-scale peak\n"
                                         + table.read_text())


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "doc/plots.py", "Source": source})
    plt.close(figure)


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind == "run" and len(sys.argv) == 4:
        corner, folder = sys.argv[2], pathlib.Path(sys.argv[3])
        spectrum(folder, corner, f"sfdr bench at {corner}, {folder}")
        step(folder, corner, f"step bench at {corner}, {folder}")
        bode(folder, corner, f"loop bench at {corner}, {folder}")
    elif kind == "linearity" and len(sys.argv) == 3:
        folder = pathlib.Path(sys.argv[2])
        linearity(folder, f"model bench, {folder}")
    elif kind == "sweep" and len(sys.argv) == 3:
        folder = pathlib.Path(sys.argv[2])
        sweep(folder, f"sweep bench, {folder}")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
