"""Headroom of the unary boost amplifier at one instant of a converter run.

The converter's output stage may be an extraction, whose devices carry other names, so the saturation
voltages come from an operating point of the amplifier's schematic with every terminal held at the voltage
that the run gave at that instant.
"""

import pathlib
import re
from dataclasses import dataclass

from .ngspice import run_deck
from .wrdata import WaveformError

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT_DEVICE = "xtop_r"
TAIL_DEVICE = "xtail"

DECK = """PLEDAC unary boost amplifier at one instant
.include {header}
.include {root}/netlist/boost_amp.spice

vsupply vdda 0 {supply}
vinp inp 0 {v_cn}
vinn inn 0 {node_up}
vout out 0 {gate_up}
vtail_gate tail_gate 0 {tail_gate}
vtop_gate top_gate 0 {top_gate}
vnc vb_nc 0 {vb_nc}
vfixed vg_fixed 0 {vg_fixed}
ven en 0 {supply}
ven_b en_b 0 0
xamp inp inn out tail_gate top_gate vb_nc vg_fixed en en_b vdda 0 boost_amp {parameters}

.control
op
let output_vdsat = abs(@m.xamp.{output}.msky130_fd_pr__pfet_01v8[vdsat])
let tail_vdsat = abs(@m.xamp.{tail}.msky130_fd_pr__pfet_01v8[vdsat])
echo "output_vdsat = $&output_vdsat"
echo "tail_vdsat = $&tail_vdsat"
.endc
.end
"""


@dataclass
class Headroom:
    ceiling: float
    tail_headroom: float


def unary_parameters(outstage=ROOT / "netlist" / "outstage.spice"):
    """Instance parameters of the unary amplifier xaup in the output stage's schematic."""
    text = pathlib.Path(outstage).read_text().replace("\n+", " ")
    found = re.search(r"^xaup\s.*?\bboost_amp\b(.*)$", text, re.M)
    if not found:
        raise WaveformError(f"{outstage}: no instance xaup of boost_amp")
    return found.group(1).strip()


def amplifier_headroom(folder, header, supply, voltages):
    """Ceiling of the unary gate (supply less the output device's V_DSAT) and the tail's V_SD - V_DSAT."""
    deck = DECK.format(header=header, root=ROOT, supply=supply, parameters=unary_parameters(),
                       output=OUTPUT_DEVICE, tail=TAIL_DEVICE,
                       **{name: voltages[name] for name in ("v_cn", "node_up", "gate_up", "tail_gate", "top_gate",
                                                            "vb_nc", "vg_fixed")})
    text = run_deck(deck, folder, "headroom")
    values = {}
    for name in ("output_vdsat", "tail_vdsat"):
        found = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        if not found:
            raise WaveformError(f"the amplifier's operating point printed no {name}")
        values[name] = float(found.group(1))
    return Headroom(supply - values["output_vdsat"], supply - voltages["tail_up"] - values["tail_vdsat"])
