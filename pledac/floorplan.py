"""Placement facts that the netlist generator and the benches share."""

UNARY = 31


def centroid_order(count=UNARY):
    """Cell driven by each thermometer output: centre first, then alternately right and left."""
    centre = count // 2
    order = [centre]
    for step in range(1, centre + 1):
        order += [centre + step, centre - step]
    return order
