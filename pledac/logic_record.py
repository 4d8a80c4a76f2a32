"""The logic's outputs for a conversion bench, recorded from the RTL in Icarus and written as PWL sources.

The conversion benches run no co-simulation. Icarus runs pledac_digital on the bench's clock, reset and codes
first, and the recorded outputs drive the converter's logic pins at the ends of the decoder's clock-to-output
spread, with 100 ps edges and a standard cell's output resistance.
"""

import pathlib
import subprocess

from . import bench_timing as timing
from .spice_text import numbered, wrap
from .wrdata import WaveformError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "logic_record.sv"] + [
    ROOT / "rtl" / name for name in ("pledac_digital.sv", "pledac_sequencer.sv", "pledac_sync.sv")]

# output order of a record line, MSB first within each group
GROUPS = [("therm", 31), ("bin", 5), ("trim", 124), ("cal_sel", 31), ("ref_sel", 1), ("cmp_clk", 1),
          ("cal_done", 1)]
SIGNALS = [name for stem, width in GROUPS for name in (numbered(stem, width) if width > 1 else [stem])]
DECODED = numbered("therm", 31) + numbered("bin", 5)

EDGE = 100e-12
OUTPUT_RESISTANCE = "1k"

# d_cosim and its input bridge took 11 ps before a change left the logic, kept for the other outputs
BRIDGE_DELAY = 11e-12

# The logic runs this long before the analog run starts, so reset, the bypass strap and cal_done have
# settled when the converter's operating point is taken.
OFFSET = 400e-9


def decoder_delay(index):
    """Clock-to-output delay of decoded bit index (therm0 to therm30, then bin0 to bin4).

    Every value from 0.6 to 1.0 ns occurs once, and neighbours in the code order differ widely, so a
    latch that opened on changing data would show.
    """
    return 0.6e-9 + 0.4e-9 * ((13 * index) % 36) / 35


def events(codes):
    """Input changes in logic time: (time in s, clk, cal_clk, rst_n, cal_bypass, code)."""
    changes = {}

    def at(time, **levels):
        changes.setdefault(round(time * 1e12), {}).update(levels)

    at(0.0, clk=0, cal_clk=0, rst_n=0, cal_bypass=1, code=codes[0])
    at(timing.RESET_RELEASE, rst_n=1)
    stop = timing.t0(len(codes) - 1) + timing.PERIOD
    edge = timing.CAL_CLOCK_DELAY
    while edge < OFFSET + stop:
        at(edge, cal_clk=1)
        at(edge + timing.CAL_CLOCK_PERIOD / 2, cal_clk=0)
        edge += timing.CAL_CLOCK_PERIOD
    m = 0
    while timing.rise(m) < stop:
        at(OFFSET + timing.rise(m), clk=1)
        at(OFFSET + timing.fall(m), clk=0)
        m += 1
    for k in range(1, len(codes)):
        at(OFFSET + timing.code_change(k) + timing.CODE_EDGE / 2, code=codes[k])

    state = {"clk": 0, "cal_clk": 0, "rst_n": 0, "cal_bypass": 1, "code": codes[0]}
    rows = []
    for time_ps in sorted(changes):
        state.update(changes[time_ps])
        rows.append((time_ps, state["clk"], state["cal_clk"], state["rst_n"], state["cal_bypass"], state["code"]))
    return rows


def parse(text):
    """{signal: [(time in s, level)]} from a record, with logic time kept."""
    changes = {name: [] for name in SIGNALS}
    width = sum(width for _, width in GROUPS)
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + len(GROUPS):
            raise WaveformError(f"record line {number} has {len(fields)} fields, not {1 + len(GROUPS)}")
        bits = "".join(fields[1:])
        if len(bits) != width or set(bits) - {"0", "1"}:
            raise WaveformError(f"record line {number} holds an unknown or short output: {line[:80]}")
        time = int(fields[0]) * 1e-12
        position = 0
        for stem, group_width in GROUPS:
            group = bits[position:position + group_width]
            position += group_width
            names = numbered(stem, group_width) if group_width > 1 else [stem]
            for name, bit in zip(names, reversed(group)):
                level = int(bit)
                history = changes[name]
                if history and history[-1][0] == time:
                    history[-1] = (time, level)
                elif not history or history[-1][1] != level:
                    history.append((time, level))
    if not changes["cal_done"]:
        raise WaveformError("record is empty")
    return changes


def record(codes, folder):
    """Compile and run the recording in the folder; {signal: [(logic time in s, level)]}."""
    folder = pathlib.Path(folder)
    (folder / "logic_events.txt").write_text(
        "".join(" ".join(str(value) for value in row) + "\n" for row in events(codes)))
    binary = folder / "logic_record.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-s", "logic_record", "-o", str(binary)] + [str(s) for s in SOURCES],
                       check=True, capture_output=True, text=True, timeout=120)
        run = subprocess.run(["vvp", "-n", str(binary), f"+events={folder / 'logic_events.txt'}",
                              f"+record={folder / 'logic_record.txt'}"],
                             capture_output=True, text=True, timeout=600)
    except subprocess.CalledProcessError as failure:
        raise WaveformError(f"Icarus failed: {failure.stderr.strip()[:400]}") from None
    except subprocess.TimeoutExpired:
        raise WaveformError("Icarus timed out") from None
    if "logic_record: done" not in run.stdout:
        raise WaveformError(f"the recording did not finish: {(run.stdout + run.stderr).strip()[:400]}")
    return parse((folder / "logic_record.txt").read_text())


def cal_done_time(changes):
    """Analog time at which cal_done rose, negative when it rose before the analog run starts."""
    rises = [time for time, level in changes["cal_done"] if level == 1]
    if not rises:
        raise WaveformError("cal_done never rose in the recording, so the converter never converts")
    return rises[0] - OFFSET


def pwl(changes, delay):
    """PWL points in analog time: each change at its logic time less OFFSET, plus delay, as a 100 ps edge."""
    level = lambda bit: "{vdd}" if bit else "0"
    initial = 0
    points = []
    for time, bit in changes:
        middle = time - OFFSET + delay
        if middle - EDGE / 2 <= 0:
            initial = bit
            continue
        previous = points[-1][1] if points else level(initial)
        points += [(middle - EDGE / 2, previous), (middle + EDGE / 2, level(bit))]
    text = [f"0 {level(initial)}"] + [f"{time * 1e9:.4f}n {value}" for time, value in points]
    return text


def bench_delay(index):
    """Delay of decoded bit index in the conversion benches, the nearer end of the decoder's spread.

    We drive each bit at 0.6 or 1.0 ns only, so that the PWL corners of many bits coincide. With every
    bit at its own delay, 11 ps apart, a period held about 70 corners, some 3 ps apart, and ngspice cuts
    its step to a tenth of the gap after each corner.
    """
    return 0.6e-9 if decoder_delay(index) < 0.8e-9 else 1.0e-9


def sources(changes):
    """SPICE lines that drive every logic pin of pledac from the recording.

    A pin that holds one level through the run hangs on a shared supply through its own resistor.
    """
    lines = ["vlogic_high logic_high 0 {vdd}"]
    for name in SIGNALS:
        delay = bench_delay(DECODED.index(name)) if name in DECODED else BRIDGE_DELAY + EDGE / 2
        points = pwl(changes[name], delay)
        if len(points) == 1:
            drive = "logic_high" if points[0].endswith("{vdd}") else "0"
        else:
            drive = f"drive_{name}"
            lines.append(wrap([f"vlogic_{name}", drive, "0", "pwl("] + points + [")"]))
        lines.append(f"rlogic_{name} {drive} {name} {OUTPUT_RESISTANCE}")
    return "\n".join(lines)
