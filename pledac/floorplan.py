"""Placement facts that the netlist generator and the benches share."""

UNARY = 31


def centroid_order(count=UNARY):
    """Cell driven by each thermometer output: centre first, then alternately right and left."""
    centre = count // 2
    order = [centre]
    for step in range(1, centre + 1):
        order += [centre + step, centre - step]
    return order

# Columns of the array: each unary cell, its latch and its switch pair share one column, and the
# five binary latches follow the unary ones in the latch row.
PITCH_UM = 12.0
LATCHES = 36

# wires on second metal, 0.5 um wide
WIRE_WIDTH_UM = 0.5
WIRE_FF_PER_UM = 0.2

# Clock tree from the centre of the latch row: four branches of 162 um to the quarters, each into
# three of 36 um, each into three leaves of 12 um, one per latch. Every path is 210 um long, with the
# short runs meandered to match.
CLOCK_LEVELS = [(4, 162.0), (3, 36.0), (3, 12.0)]

# Point-to-point nets, length outside and inside the output stage. The inside part is dropped once
# the output stage is extracted.
CELL_TO_PAIR_UM = (60.0, 20.0)
LATCH_TO_PAIR_UM = (30.0, 15.0)
BINARY_LATCH_TO_PAIR_UM = (40.0, 0.0)
BINARY_NODE_UM = (200.0, 30.0)


def wire_ff(length_um):
    return WIRE_FF_PER_UM * length_um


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
