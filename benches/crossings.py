#!/usr/bin/env python3
# Crossings of the specified range that no locked corner holds
#
# Each run is one `signoff sim` with --at on a locked corner, in its own folder under build/crossings.
# The calibration bench runs two mismatch samples, the fewest that signoff takes. The script prints one
# line per run with each row's worst figure, and exits non-zero if a run failed or a row missed.

import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/pledac.toml"
# The step and loop rows run at both supply ends of every corner in the sign-off, so at the two
# supply crossings only start-up and calibration are left.
CROSSINGS = [
    ("fast_hot_low", "ff_hot", "vdd=1.71", ["startup", "calibrate"]),
    ("fast_cold_high", "ff_hot", "temp=-40", ["step", "loop", "startup", "calibrate"]),
    ("slow_cold_high", "ss_cold", "vdd=1.89", ["startup", "calibrate"]),
]
BENCHES = {
    "step": ["node_deviation", "settling"],
    "loop": ["boost_phase_margin"],
    "startup": ["startup"],
    "calibrate": ["calibration_search"],
}
WORKERS = 4
CPU = re.compile(r"^cpu_seconds = (\S+)$", re.M)
ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: (-?[\d.]+(?:e[-+]?\d+)?)", re.M)


def run(crossing, corner, at, bench):
    folder = ROOT / "build" / "crossings" / f"{crossing}_{bench}"
    samples = ["--samples", "2"] if bench == "calibrate" else []
    command = ["/usr/bin/time", "-f", "cpu_seconds = %U", "signoff", "sim", CONFIG, bench, "--corner", corner,
               "--at", at, *samples, "--out", str(folder), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / "build" / "crossings" / f"{crossing}_{bench}.log").write_text(text)
    rows = ROW.findall(text)
    figures = {name: [float(value)] for name, _, value in rows if name in BENCHES[bench]}
    figures.update({"cpu_seconds": [float(value)] for value in CPU.findall(text)})
    failed = [name for name, verdict, _ in rows if verdict == "missed"] + ([] if rows else ["no row judged"])
    return crossing, bench, done.returncode, figures, failed


def summary(values):
    low, high = min(values), max(values)
    return f"{low:g}" if low == high else f"{low:g} to {high:g}"


def main():
    jobs = [(crossing, corner, at, bench) for crossing, corner, at, benches in CROSSINGS for bench in benches]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    bad = False
    for crossing, bench, status, figures, failed in results:
        missing = [name for name in BENCHES[bench] if name not in figures]
        shown = ", ".join(f"{name} {summary(values)}" for name, values in figures.items())
        print(f"{crossing} {bench}: exit {status}; {shown}"
              + (f"; missing {', '.join(missing)}" if missing else "")
              + (f"; not passed: {', '.join(failed)}" if failed else ""))
        bad |= status != 0 or bool(missing) or bool(failed)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
