import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

FINGERS = [
    "* outstage, extracted by Magic",
    ".subckt pair d g s b",
    "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.15",
    "X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.7 ps=4 w=2 l=0.15",
    "X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=1.2k ps=2 w=1 l=0.15",
    "X3 hold g vss sky130_fd_pr__res_high_po_5p73 l=1.3",
    "C0 d s 1.5e-15",
    ".ends pair",
]


def test_fingers_with_the_same_terminals_and_size_merge_and_keep_their_totals():
    merged = merge_fingers.merge(FINGERS)
    devices = [line for line in merged if line.startswith("Xm")]
    assert len(devices) == 2
    first = devices[0].split()
    assert first[1:5] == ["d", "g", "s", "b"]
    values = dict(field.split("=") for field in first[6:])
    assert values["m"] == "2" and values["w"] == "2"
    # X1 is drawn the other way round, so its as of 0.7 joins X0's ad of 0.5
    assert float(values["ad"]) == pytest.approx((0.5 + 0.7) / 2)
    assert float(values["as"]) == pytest.approx(0.3)
    second = dict(field.split("=") for field in devices[1].split()[6:])
    assert float(second["ad"]) == pytest.approx(0.3) and float(second["as"]) == pytest.approx(1200)


def test_other_lines_are_copied():
    merged = merge_fingers.merge(FINGERS)
    for line in ("X3 hold g vss sky130_fd_pr__res_high_po_5p73 l=1.3", "C0 d s 1.5e-15", ".ends pair"):
        assert line in merged


def test_an_unknown_parameter_fails():
    with pytest.raises(ValueError, match="unexpected parameters"):
        merge_fingers.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 nf=2"])


def test_a_garbled_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        merge_fingers.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 ad=1x pd=1 as=1 ps=1 w=1 l=0.15"])


CASCODE = [
    ".subckt outstage outp gate_up u_p",
    "X0 outp gate_up u_p u_p sky130_fd_pr__nfet_01v8_lvt ad=3 pd=12.5 as=3.2 ps=13.3 w=12 l=0.15",
    "X1 u_p gate_up outp u_p sky130_fd_pr__nfet_01v8_lvt ad=3.2 pd=13.3 as=3 ps=12.5 w=12 l=0.15",
    ".ends outstage",
]


def test_a_cascode_gate_gets_its_poly_resistance_in_series():
    merged = merge_fingers.merge(CASCODE)
    resistor = next(line for line in merged if line.startswith("Rg"))
    device = next(line for line in merged if line.startswith("Xm"))
    name, outer, inner, ohms = resistor.split()
    assert (outer, inner) == ("gate_up", "xm0_gate")
    assert device.split()[2] == "xm0_gate" and device.endswith("m=2")
    # two 80-square fingers at 48.2 ohm/sq, contacted at both ends, and 110 licons
    expected = 48.2 * 80 / 12 / 2 + 145.28 / 110
    assert float(ohms) == pytest.approx(expected, rel=1e-3)
    assert merged.index(resistor) < merged.index(device)


def test_the_resistance_falls_with_the_finger_count():
    assert merge_fingers.gate_resistance(12, 0.15, 30, 110) == pytest.approx(10.71 + 1.32, abs=0.01)
    assert merge_fingers.gate_resistance(10, 0.15, 3, 8) == pytest.approx(89.26 + 18.16, abs=0.01)


def test_a_cascode_gate_on_two_merged_devices_fails():
    lines = CASCODE[:2] + ["X2 outp gate_up u_p u_p sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15"]
    with pytest.raises(ValueError, match="more than one merged device"):
        merge_fingers.merge(lines)


def test_other_gates_get_no_resistor():
    assert not any(line.startswith("Rg") for line in merge_fingers.merge(FINGERS))
