"""Implant and nitride-cut enclosures of the output stage's GDS, which the sign-off's DRC here does not
check.

The rules are those of the SkyWater SKY130 PDK documentation, section Periphery rules:

    psd.5a, nsd.5a   psdm or nsdm encloses the diffusion under it by 0.125 um, except on a butting edge
    psd.5b, nsd.5b   psdm or nsdm encloses the tap under it by 0.125 um, except on a butting edge
    licon.15         npc encloses a licon on poly by 0.1 um

An edge of the implant that lies on a diffusion or tap edge (zero distance) is a butting edge and is
not measured. A diffusion or tap that neither implant covers fails as 'implant', so that a shape
which leaves its implant is never passed as a butting edge.

    python3 layout/rules.py build/gds/outstage.gds    prints each rule's count and first places
"""

import sys

import klayout.db as db

LAYERS = dict(diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), nsdm=(93, 44),
              psdm=(94, 20), npc=(95, 20))
IMPLANT_ENCLOSURE = 0.125
NPC_ENCLOSURE = 0.1


def layers(layout):
    top = layout.top_cell()
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()
            for name, pair in LAYERS.items()}


def enclosure(outer, inner, distance, dbu):
    """Edge pairs where outer encloses the part of inner under it by less than distance (um)."""
    return outer.enclosing_check(inner.and_(outer), round(distance / dbu), metrics=db.Metrics.Euclidian,
                                 zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)


def shortfalls(layout):
    """{rule: [(x, y) in um, ...]} of every place that misses a rule; rules that pass map to []."""
    shape = layers(layout)
    dbu = layout.dbu
    found = {}
    for implant, prefix in (("psdm", "psd"), ("nsdm", "nsd")):
        for what, suffix in (("diff", "5a"), ("tap", "5b")):
            found[f"{prefix}.{suffix}"] = enclosure(shape[implant], shape[what], IMPLANT_ENCLOSURE, dbu)
    found["licon.15"] = enclosure(shape["npc"], shape["licon"].and_(shape["poly"]), NPC_ENCLOSURE, dbu)
    places = {}
    for rule, pairs in found.items():
        places[rule] = sorted(
            (round((pair.first.p1.x + pair.first.p2.x) / 2 * dbu, 4), round((pair.first.p1.y + pair.first.p2.y) / 2 * dbu, 4))
            for pair in pairs.each())
    uncovered = (shape["diff"] + shape["tap"]).not_(shape["psdm"] + shape["nsdm"])
    places["implant"] = sorted((round(box.center().x * dbu, 4), round(box.center().y * dbu, 4))
                               for box in (polygon.bbox() for polygon in uncovered.each()))
    return places


def main(path):
    layout = db.Layout()
    layout.read(path)
    places = shortfalls(layout)
    for rule, at in places.items():
        shown = ", ".join(f"({x}, {y})" for x, y in at[:3])
        more = f" and {len(at) - 3} more" if len(at) > 3 else ""
        print(f"{rule:9s} {len(at):4d}" + (f"  at {shown}{more}" if at else ""))
    missed = sum(len(at) for at in places.values())
    print(f"rules: {missed} shortfalls in {path}")
    return 1 if missed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
