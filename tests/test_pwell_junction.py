import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

DECK = """pwell_junction against the kit's diode
.lib {lib} {process}
.temp {temp}
.param vdd={vdd}
.include {root}/netlist/pwell_junction.spice
vc c 0 {{vdd}}
va a 0 dc 0.6 ac 1
xd a c sky130_fd_pr__model__parasitic__diode_pw2dn area={area} perim={perim}
vb b 0 dc 0.6 ac 1
xj b c pwell_junction area={area} perim={perim}
.control
ac lin 1 1e6 1e6
let kit = -imag(i(va)) / (2 * 3.14159265 * 1e6)
let ours = -imag(i(vb)) / (2 * 3.14159265 * 1e6)
print kit ours
.endc
.end
"""


def capacitances(tmp_path, process, temp, vdd, area, perim):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    deck = tmp_path / "junction.sp"
    deck.write_text(DECK.format(lib=kit / "libs.tech" / "combined" / "sky130.lib.spice", process=process,
                                temp=temp, vdd=vdd, root=ROOT, area=area, perim=perim))
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120).stdout
    values = dict(re.findall(r"^(kit|ours) = (\S+)", log, re.M))
    assert set(values) == {"kit", "ours"}, log[-2000:]
    return float(values["kit"]), float(values["ours"])


@pytest.mark.parametrize("process, temp, vdd", [("tt", 27, 1.8), ("ss", -40, 1.71), ("ss", 85, 1.71),
                                                ("ff", 85, 1.89)])
@pytest.mark.parametrize("area, perim", [(97.94, 40.56), (19.4, 17.88)])
def test_junction_follows_the_kit_diode(tmp_path, process, temp, vdd, area, perim):
    kit, ours = capacitances(tmp_path, process, temp, vdd, area, perim)
    assert kit > 5e-15
    assert ours == pytest.approx(kit, rel=0.01)
