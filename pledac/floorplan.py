"""Placement facts that the netlist generator and the benches share."""
from pathlib import Path

UNARY = 31
OUTSTAGE_GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "outstage.gds"


def centroid_order(count=UNARY):
    """Cell driven by each thermometer output: centre first, then alternately right and left."""
    centre = count // 2
    order = [centre]
    for step in range(1, centre + 1):
        order += [centre + step, centre - step]
    return order

# Columns of the array: each unary cell and its latch share one 12 um column, and the five binary
# latches follow the unary ones in the latch row. The unary columns are centred on the output
# stage's switch row, which has a pair every 3 um, so the lines fan in to it.
PITCH_UM = 12.0
LATCHES = 36

# rows above the stage's top edge, where its cs, sp and sn pins are
LATCH_RISE_UM = 30.0
CELL_RISE_UM = 60.0

# wires on second metal, 0.5 um wide
WIRE_WIDTH_UM = 0.5
WIRE_FF_PER_UM = 0.2

# Clock tree from the centre of the latch row: four branches of 162 um to the quarters, each into
# three of 36 um, each into three leaves of 12 um, one per latch. Every path is 210 um long, with the
# short runs meandered to match.
CLOCK_LEVELS = [(4, 162.0), (3, 36.0), (3, 12.0)]

# Point-to-point nets, length outside and inside the output stage. The inside part is dropped once
# the output stage is extracted. The unary and binary switch lines have lengths of their own, from
# fan_in() and binary_latch().
BINARY_NODE_UM = (200.0, 30.0)


def wire_ff(length_um):
    return WIRE_FF_PER_UM * length_um


def switch_pins(gds=OUTSTAGE_GDS):
    """Position of every cs, sp and sn pin of the drawn output stage, by net name."""
    import gdstk
    if not Path(gds).exists():
        raise FileNotFoundError(f"{gds} is missing; make layout draws it")
    library = gdstk.read_gds(str(gds))
    top = [cell for cell in library.top_level() if cell.name == "outstage"]
    if not top:
        raise ValueError(f"{gds} holds no outstage cell")
    pins = {label.text: label.origin for label in top[0].labels
            if label.text.rstrip("0123456789") in ("cs", "sp", "sn")}
    missing = [f"{stem}{k}" for k in range(UNARY) for stem in ("cs", "sp", "sn") if f"{stem}{k}" not in pins]
    if missing:
        raise ValueError(f"{gds}: no pin for {', '.join(missing[:4])}")
    return pins


def fan_in(pins, count=UNARY):
    """Length outside and inside the stage of every unary cs, sp and sn line, by net name.

    Each line rises from its pin to its row and runs across to its cell's column. The sp and sn
    lines of a pair are routed side by side from the middle of the pair, and every pair is
    meandered to the longest pair's length. Unmatched, the outer pairs' 27 fF more on the latch
    outputs spread the switching instants over 94 to 111 ps at tt, with the latch drivers of the
    time. Inside the stage each line runs from the switch row on the axis to its pin.
    """
    middle = count // 2
    centre = (pins[f"sp{middle}"][0] + pins[f"sn{middle}"][0]) / 2
    lengths, routes = {}, {}
    for k in range(count):
        column = centre + (k - middle) * PITCH_UM
        (sp_x, sp_y), (sn_x, _) = pins[f"sp{k}"], pins[f"sn{k}"]
        routes[k] = (LATCH_RISE_UM + abs(column - (sp_x + sn_x) / 2), sp_y)
        cs_x, cs_y = pins[f"cs{k}"]
        lengths[f"cs{k}"] = (CELL_RISE_UM + abs(column - cs_x), cs_y)
    matched = max(route for route, _ in routes.values())
    for k, (_, inside) in routes.items():
        lengths[f"sp{k}"] = lengths[f"sn{k}"] = (matched, inside)
    return lengths


def binary_latch(lengths):
    """Binary latch lines, meandered to a unary line's whole length outside and inside the stage.

    The binary switches are small, so with shorter lines the binary pairs moved 45 ps before the
    unary ones at tt.
    """
    outside, inside = lengths["sp0"]
    return (outside + inside, 0.0)


def clock_leaf(position):
    """Names of the tree nodes from the root to the latch at this row position."""
    fanouts = [fanout for fanout, _ in CLOCK_LEVELS]
    digits = []
    for fanout in reversed(fanouts):
        digits.append(position % fanout)
        position //= fanout
    digits.reverse()
    return ["clk_row"] + ["clk_" + "_".join(str(d) for d in digits[:level + 1]) for level in range(len(fanouts))]


def wire(net, lengths, outstage_drawn):
    """Capacitor of a wire estimate, with the part inside the output stage until it is drawn."""
    outside, inside = lengths
    length = outside + (0.0 if outstage_drawn else inside)
    return f"cw{net} {net} vss {wire_ff(length):.1f}f"


def clock_tree():
    """One resistor and capacitor per tree segment, from clk_row down to one leaf per latch."""
    lines = ["* clock tree estimate, every latch at the end of an equal path"]
    made = set()
    for position in range(LATCHES):
        path = clock_leaf(position)
        for level, (parent, child) in enumerate(zip(path, path[1:])):
            if child in made:
                continue
            made.add(child)
            length = CLOCK_LEVELS[level][1]
            lines += [f"rw{child} {parent} {child} sky130_fd_pr__res_generic_m2 w={WIRE_WIDTH_UM} l={length}",
                      f"cw{child} {child} vss {wire_ff(length):.1f}f"]
    return lines
