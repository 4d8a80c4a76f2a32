#!/usr/bin/env python3
# Crash rounds: the conversion, start-up and calibration benches started eight at a time, three rounds
#
# Each run has its own output folder under build/rounds. A run that ngspice ends with a signal, that
# gives no figure or that signoff refuses is reported; the script exits non-zero if any run did.

import pathlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/pledac.toml"
# An SFDR run takes as long as three rounds without one, so only the first round starts one. The sign-off
# run starts the four SFDR runs together with the rest.
ROUNDS = [
    [("sfdr", "tt"), ("step", "tt"), ("step", "ss_hot"), ("function", "tt"), ("function", "ff_hot"),
     ("calibrate", "tt"), ("calibrate", "ss_cold"), ("startup", "tt")],
    [("step", "ss_cold"), ("step", "ff_hot"), ("function", "ss_cold"), ("function", "ss_hot"),
     ("calibrate", "ss_hot"), ("calibrate", "ff_hot"), ("startup", "ss_hot"), ("startup", "ss_cold")],
    [("step", "tt"), ("step", "ss_cold"), ("function", "tt"), ("function", "ss_cold"), ("calibrate", "tt"),
     ("calibrate", "ff_hot"), ("startup", "ff_hot"), ("startup", "tt")],
]
# The rows that each run must measure. The sfdr bench also feeds model_agreement, which has no value
# until the model is built, so a run is judged on these rows alone.
ROWS = {
    "sfdr": ["sfdr", "supply_power"],
    "step": ["node_deviation", "settling"],
    "function": ["conversion"],
    "calibrate": ["calibration_search"],
    "startup": ["startup"],
}
ROW = re.compile(r"^row (\S+), (met|missed)", re.M)
CRASH = re.compile(r"exit code -\d+|[Ss]egmentation fault|signal \d+")


def run(round_number, bench, corner):
    folder = ROOT / "build" / "rounds" / f"round{round_number}_{bench}_{corner}"
    # signoff takes no single sample, so the calibration row runs two
    samples = ["--samples", "2"] if bench == "calibrate" else []
    command = ["/usr/bin/time", "-f", "cpu_seconds = %U\npeak_kb = %M", "signoff", "sim", CONFIG, bench,
               "--corner", corner, *samples, "--out", str(folder), "-j", "1"]
    started = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / "build" / "rounds").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "rounds" / f"round{round_number}_{bench}_{corner}.log").write_text(text)
    crashed = bool(CRASH.search(text))
    judged = {name for name, _ in ROW.findall(text)}
    measured = all(name in judged for name in ROWS[bench])
    cpu = re.search(r"cpu_seconds = (\S+)", text)
    return bench, corner, done.returncode, crashed, measured, float(cpu.group(1)) if cpu else None, \
        time.time() - started


def main():
    failed = False
    for number, jobs in enumerate(ROUNDS, start=1):
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            results = list(pool.map(lambda job: run(number, *job), jobs))
        for bench, corner, status, crashed, measured, cpu, wall in results:
            print(f"round {number} {bench} {corner}: exit {status}, crash {'yes' if crashed else 'no'}, "
                  f"figures {'yes' if measured else 'no'}, {cpu} CPU s, {wall:.0f} s wall")
            # exit 1 is a missed row, which these rounds do not judge; 2 is a run that could not start
            failed |= crashed or not measured or status not in (0, 1)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
