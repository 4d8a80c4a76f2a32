#!/usr/bin/env python3
# Start-up bench: a supply ramp with iref and the code at full scale, against an operating point
#
# The code is held at full scale on the data pins with clk low, so every latch is transparent
# and no clock is needed. Both decks load the same corner and cells from signoff.

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac import startup  # noqa: E402
from pledac.ngspice import run_deck, signoff_environment  # noqa: E402
from pledac.wrdata import WaveformError, read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RAMP = "1u"
STOP = "8u"
NODES = {
    "node_up": "xcore.xcore.u_p",
    "node_un": "xcore.xcore.u_n",
    "node_bp": "xcore.xcore.b_p",
    "node_bn": "xcore.xcore.b_n",
    "v_cn": "xcore.xcore.v_cn",
}

CIRCUIT = """.include {header}
.include {netlist}
.include {root}/netlist/pledac_core.spice
.include {root}/benches/core_static.spice

vss vss 0 0
vboost boost_en vdd 0
xcore vdd boost_en iref vss outp outn gate_up gate_un gate_bp gate_bn gate_up gate_un gate_bp gate_bn
+ vdd vss pledac_core_static
rloadp vdd outp 50
cloadp vdd outp 2p
rloadn vdd outn 50
cloadn vdd outn 2p
"""

OPERATING_POINT = """PLEDAC start-up reference, operating point at full scale
{circuit}
vdd vdd 0 {{vdd}}
iref vdd iref 62.5u

.control
set num_threads=1
op
{echoes}
let current = (v(outn) - v(outp)) / 50
echo "current = $&current"
.endc
.end
"""

RAMPED = """PLEDAC start-up, supply ramp at full scale
{circuit}
vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
iref vdd iref pwl(0 0 {ramp} 62.5u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd outp outn {saves}
tran 2n {stop} 0 20n
let supply = v(vdd)
let current = (v(outn) - v(outp)) / 50
{lets}
wrdata startup.data supply current {names}
.endc
.end
"""


def main():
    try:
        folder, header, netlist = signoff_environment()
    except WaveformError as problem:
        print(f"startup: {problem}")
        return 2
    circuit = CIRCUIT.format(header=header, netlist=netlist, root=ROOT)

    try:
        echoes = "\n".join(f'let {name} = v({net})\necho "{name} = $&{name}"' for name, net in NODES.items())
        text = run_deck(OPERATING_POINT.format(circuit=circuit, echoes=echoes), folder, "startup_op")
        reference = {}
        for name in list(NODES) + ["current"]:
            found = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
            if not found:
                raise WaveformError(f"operating point printed no {name}")
            reference[name] = float(found.group(1))

        lets = "\n".join(f"let {name} = v({net})" for name, net in NODES.items())
        run_deck(RAMPED.format(circuit=circuit, ramp=RAMP, stop=STOP, saves=" ".join(NODES.values()),
                          lets=lets, names=" ".join(NODES)), folder, "startup_tran")
        wave = read_wrdata(folder / "startup.data", ["time", "supply", "current", *NODES])
        current = reference.pop("current")
        settle = startup.settle_time(wave["time"], wave["supply"], {name: wave[name] for name in NODES},
                                     reference, wave["current"], current)
    except WaveformError as problem:
        print(f"startup: {problem}")
        return 1

    for name, value in reference.items():
        print(f"{name}_op_v = {value:.4f}")
    print(f"current_op_ma = {current * 1e3:.4f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
