#!/usr/bin/env python3
"""Merge the parallel fingers of a Magic extraction: python3 layout/merge_fingers.py IN.spice OUT.spice.

Fingers with the same terminals, model, width and length become one instance with m equal to their count and
their mean diffusion areas and perimeters, so the totals are kept. Drain and source are taken as a pair, so
a finger drawn the other way round joins its siblings. Every other line is copied as it is.

The kit's models have no gate resistance and the extraction holds capacitance only, so the poly gate
of each output cascode is put back as a resistor between its gate net and the merged device.
"""

import re
import sys
from collections import OrderedDict

GEOMETRY = ("ad", "pd", "as", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$", re.I)
MOSFET = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")

# poly sheet resistance (rp1) and one licon on poly (rcp1), the kit's typical values
POLY_SHEET = 48.2
POLY_CONTACT = 145.28
# Cascode gates, each finger contacted at both ends: licons on the two straps of the device, as
# layout/outstage.py draws them (55 on each unary strap, 4 on each binary one).
CASCODE_GATES = {"gate_up": 110, "gate_un": 110, "gate_bp": 8, "gate_bn": 8}


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def parameters(text):
    values = {}
    for field in text.split():
        name, _, value = field.partition("=")
        if not value:
            raise ValueError(f"not a parameter: {field}")
        values[name] = value
    return values


def gate_resistance(width, length, count, contacts):
    """Poly gate of count fingers contacted at both ends: a twelfth of each finger's resistance, all
    fingers in parallel, in series with the licons."""
    return POLY_SHEET * width / length / 12 / count + POLY_CONTACT / contacts


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        found = MOSFET.match(line)
        if not found:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = found.groups()
        values = parameters(rest)
        extra = sorted(set(values) - set(GEOMETRY) - {"w", "l"})
        if extra:
            raise ValueError(f"{name}: unexpected parameters {', '.join(extra)}")
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (drain, gate, source, body, model, values["w"], values["l"])
        groups.setdefault(key, []).append(values)
        if len(groups[key]) == 1:
            kept.append(key)

    merged = []
    resisted = set()
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        drain, gate, source, body, model, width, length = item
        fingers = groups[item]
        index = sum(1 for line in merged if line.startswith("Xm"))
        mean = {name: sum(number(values[name]) for values in fingers) / len(fingers) for name in GEOMETRY}
        if gate in CASCODE_GATES:
            if gate in resisted:
                raise ValueError(f"{gate}: the cascode gate drives more than one merged device")
            resisted.add(gate)
            contacts = CASCODE_GATES[gate]
            ohms = gate_resistance(number(width), number(length), len(fingers), contacts)
            merged += [f"* poly gate of Xm{index}: {POLY_SHEET} ohm/sq x {width}/{length} / 12 / "
                       f"{len(fingers)} fingers + {POLY_CONTACT} ohm / {contacts} licons = {ohms:.2f} ohm",
                       f"Rg{index} {gate} xm{index}_gate {ohms:.4g}"]
            gate = f"xm{index}_gate"
        merged.append(f"Xm{index} {drain} {gate} {source} {body} {model} "
                      + " ".join(f"{name}={mean[name]:.6g}" for name in GEOMETRY)
                      + f" w={width} l={length} m={len(fingers)}")
    return merged


def main():
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"{source}: continuation lines are not expected in Magic's output")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if MOSFET.match(line))
    after = sum(1 for line in merged if line.startswith("Xm"))
    gates = sum(1 for line in merged if line.startswith("Rg"))
    print(f"{source}: {before} fingers merged into {after} instances with {gates} gate resistors, "
          f"written to {target}")


if __name__ == "__main__":
    main()
