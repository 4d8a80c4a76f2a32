"""Implant and npc enclosures of the output stage's layout (layout/rules.py), which the sign-off's
DRC here does not check, on the built GDS and on small drawn cases."""

import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

GDS = ROOT / "build" / "gds" / "outstage.gds"


def drawn(**boxes):
    """A one-cell layout with boxes (x0, y0, x1, y1 in um) on the named layers."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, shapes in boxes.items():
        layer = layout.layer(*rules.LAYERS[name])
        for box in shapes:
            cell.shapes(layer).insert(db.DBox(*box))
    return layout


def missed(layout):
    return {rule: len(at) for rule, at in rules.shortfalls(layout).items() if at}


def test_the_output_stage_meets_every_enclosure():
    layout = db.Layout()
    layout.read(str(GDS))  # made by make all; a missing file fails here
    assert missed(layout) == {}


def test_a_diffusion_butting_its_tap_is_clean():
    layout = drawn(diff=[(0, 0, 1, 1)], tap=[(1, 0, 1.5, 1)],
                   psdm=[(-0.125, -0.125, 1, 1.125)], nsdm=[(1, -0.125, 1.625, 1.125)])
    assert missed(layout) == {}


def test_an_implant_short_by_5_nm_on_one_side_is_found():
    layout = drawn(tap=[(0, 5.8, 10, 6.21)], psdm=[(-0.125, 5.68, 10.125, 6.335)])
    assert missed(layout) == {"psd.5b": 1}
    layout = drawn(diff=[(0, 0, 1, 1)], nsdm=[(-0.12, -0.125, 1.125, 1.125)])
    assert missed(layout) == {"nsd.5a": 1}


def test_npc_short_of_a_poly_licon_is_found():
    licon = (0.08, 0.08, 0.25, 0.25)
    clean = drawn(poly=[(0, 0, 0.33, 0.33)], licon=[licon], npc=[(-0.02, -0.02, 0.35, 0.35)])
    assert missed(clean) == {}
    short = drawn(poly=[(0, 0, 0.33, 0.33)], licon=[licon], npc=[(-0.02, -0.02, 0.35, 0.345)])
    assert missed(short) == {"licon.15": 1}


def test_a_diffusion_that_leaves_its_implant_is_not_taken_for_a_butting_edge():
    layout = drawn(diff=[(0, 0, 1, 1)], psdm=[(-0.125, -0.125, 0.9, 1.125)])
    assert missed(layout) == {"implant": 1}
