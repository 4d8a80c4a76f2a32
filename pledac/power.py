"""Supply power by block: the core netlist with one ammeter on each block's supply pin."""

import re

import numpy as np

from .spice_text import wrap
from .wrdata import WaveformError

# instance name prefix of pledac_core and the block it belongs to
BLOCKS = {
    "xbias": "bias",
    "xclock": "clock_buffer",
    "xcell": "unary_source",
    "xbinary": "binary_array",
    "xlat": "latch_driver",
    "xout": "outstage",
    "xcomparator": "comparator",
}


def block_of(instance):
    for prefix, block in BLOCKS.items():
        if re.fullmatch(rf"{prefix}\d*", instance):
            return block
    return None


def metered_core(text, supply="vdda"):
    """pledac_core with each block's supply pin on its own net, fed from the supply through a 0 V source.

    An instance line (with its continuation lines) whose last two nets are the supply and vss is moved
    onto SUPPLY_BLOCK. Every block of BLOCKS must be found, and nothing else may change.
    """
    lines = text.splitlines()
    out, found = [], set()
    index = 0
    while index < len(lines):
        group = [lines[index]]
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            group.append(lines[index])
        index += 1
        instance = group[0].split()[0] if group[0].strip() else ""
        block = block_of(instance.lower())
        if block is not None:
            words = [word for line in group for word in line.split() if word != "+"]
            if len(words) < 4 or words[-3] != supply or words[-2] != "vss":
                raise WaveformError(f"{instance}: supply pin not found where expected ({' '.join(words[-3:])!r})")
            words[-3] = f"{supply}_{block}"
            group = wrap(words).splitlines()
            found.add(block)
        out.extend(group)

    missing = sorted(set(BLOCKS.values()) - found)
    if missing:
        raise WaveformError(f"no instance of {', '.join(missing)} in the core netlist")
    meters = [f"vmeter_{block} {supply} {supply}_{block} 0" for block in sorted(found)]
    end = next((k for k, line in enumerate(out) if line.lower().startswith(".ends")), None)
    if end is None:
        raise WaveformError("core netlist has no .ends")
    return "\n".join(out[:end] + ["* supply ammeters, one per block"] + meters + out[end:]) + "\n"


def mean_power(time, supply, current, start, stop):
    """Mean of supply times current over [start, stop], with current into the block positive."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    values = np.asarray(supply, dtype=float)[inside] * np.asarray(current, dtype=float)[inside]
    if not np.all(np.isfinite(values)):
        raise WaveformError("supply or current holds NaN or infinite values")
    return float(np.trapezoid(values, time[inside]) / (time[inside][-1] - time[inside][0]))
