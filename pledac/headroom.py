"""Headroom and folding branch currents of the unary boost amplifier in a converter run.

The converter's output stage may be an extraction, whose devices carry other names, so the saturation
voltages come from an operating point of the amplifier's schematic with every terminal held at the voltage
that the run gave at that instant.
"""

import pathlib
import re
from dataclasses import dataclass

import numpy as np

from .ngspice import run_deck
from .spice_text import wrap
from .wrdata import WaveformError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT_DEVICES = ("xpc_r", "xtop_r")
TAIL_DEVICE = "xtail"
TERMINALS = ("v_cn", "node_up", "gate_up", "tail_gate", "top_gate", "topl_gate", "vb_pc", "vb_nc", "vg_fixed")

DECK = """PLEDAC unary boost amplifier at one instant
.include {header}
.include {root}/netlist/boost_amp.spice

vsupply vdda 0 {supply}
vinp inp 0 {v_cn}
vinn inn 0 {node_up}
vout out 0 {gate_up}
vtail_gate tail_gate 0 {tail_gate}
vtop_gate top_gate 0 {top_gate}
vtopl_gate topl_gate 0 {topl_gate}
vpc pc_gate 0 {vb_pc}
vnc nc_gate 0 {vb_nc}
vfixed vg_fixed 0 {vg_fixed}
ven en 0 {supply}
ven_b en_b 0 0
xamp inp inn out tail_gate top_gate topl_gate pc_gate nc_gate vg_fixed en en_b vdda 0 boost_amp {parameters}

.control
op
{lets}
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


def saturation_lets():
    lets = []
    for device in (*OUTPUT_DEVICES, TAIL_DEVICE):
        lets.append(f"let {device}_vdsat = abs(@m.xamp.{device}.msky130_fd_pr__pfet_01v8[vdsat])")
        lets.append(f'echo "{device}_vdsat = $&{device}_vdsat"')
    return "\n".join(lets)


def read_vdsat(text):
    values = {}
    for device in (*OUTPUT_DEVICES, TAIL_DEVICE):
        found = re.search(rf"^{device}_vdsat = (\S+)\s*$", text, re.M)
        if not found:
            raise WaveformError(f"the amplifier's operating point printed no V_DSAT of {device}")
        value = float(found.group(1))
        if not 0 < value < 1:
            raise WaveformError(f"V_DSAT of {device} is {value:.4g} V, so the operating point is not valid")
        values[device] = value
    return values


def margins(supply, tail, vdsat):
    """Ceiling of the unary gate, where both devices of the cascoded top reach V_DSAT, and the tail's
    V_SD - V_DSAT."""
    ceiling = supply - sum(vdsat[device] for device in OUTPUT_DEVICES)
    return Headroom(ceiling, supply - tail - vdsat[TAIL_DEVICE])


def amplifier_headroom(folder, header, supply, voltages):
    missing = [name for name in (*TERMINALS, "tail_up") if name not in voltages]
    if missing:
        raise WaveformError(f"no voltage for {', '.join(missing)}")
    deck = DECK.format(header=header, root=ROOT, supply=supply, parameters=unary_parameters(),
                       lets=saturation_lets(), **{name: voltages[name] for name in TERMINALS})
    vdsat = read_vdsat(run_deck(deck, folder, "headroom"))
    return margins(supply, voltages["tail_up"], vdsat)


# folding branch currents over a run

# device: (drain, gate, source, body) as voltage keys of the run
FOLDING_DEVICES = {"xcas_l": ("mirror", "vb_nc", "fold_l", None), "xcas_r": ("gate_up", "reg", "fold_r", None),
                   "xtail": ("tail_up", "tail_gate", "supply", "supply")}

REPLAY = """PLEDAC unary boost amplifier devices driven with the run's terminal voltages
.include {header}

{devices}

{sources}

.control
set wr_singlescale
set wr_vecnames
save {saves}
tran {step} {stop} 0 {step}
{lets}
wrdata replay.data {columns}
.endc
.end
"""


def device_lines(names, amplifier=ROOT / "netlist" / "boost_amp.spice"):
    """Instance lines of the named devices in the amplifier's schematic, continuations joined."""
    found = {}
    for line in _logical_lines(amplifier):
        words = line.split()
        if words[0].lower() in names:
            found[words[0].lower()] = words
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{amplifier}: no device {', '.join(missing)}")
    return found


def instance_values(parameters):
    """ratio=1 reg=0.3 as numbers."""
    return {key: float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", parameters)}


def replay_deck(header, time, voltages, parameters):
    """Deck that holds each folding device and the tail on sources replaying the run's voltages.

    Each device's channel current (its id) is a function of its terminal voltages, so it is
    taken alone with ideal sources on every terminal, and the charge currents of the run stay out.
    """
    lines = device_lines(FOLDING_DEVICES)
    values = " ".join(f"{key}={value:g}" for key, value in instance_values(parameters).items())
    devices, saves, lets, columns, nets = [], [], [], [], set()
    for name, terminals in FOLDING_DEVICES.items():
        words = lines[name]
        nodes = [f"n_{key}" if key else "0" for key in terminals]
        nets.update(key for key in terminals if key)
        devices.append(" ".join([f"x{name}", *nodes, *words[5:]]))
        # A device's own quantities are vectors over a run only when saved before it. The model
        # gives id positive in normal conduction for either polarity, and the sign is kept, so a
        # folding cascode that reverses shows a negative current.
        current = f"@m.x{name}.m{words[5]}[id]"
        saves.append(current)
        lets.append(f"let {name} = {current}")
        columns.append(name)
    devices.insert(0, f".param {values}")
    sources = []
    for key in sorted(nets):
        points = [f"{moment:.6e} {value:.6e}" for moment, value in zip(time, voltages[key])]
        sources.append(wrap([f"v{key}", f"n_{key}", "0", "pwl(", *points, ")"]))
    # The sources' corners are breakpoints, so the solver lands on every sample of the run.
    step = time[-1] / len(time)
    return REPLAY.format(header=header, devices="\n".join(devices), sources="\n".join(sources),
                         saves=" ".join(saves), step=f"{step:.4e}", stop=f"{time[-1]:.6e}", lets="\n".join(lets),
                         columns=" ".join(columns))


def folding_currents(folder, header, time, voltages, parameters=None):
    """Channel currents of both folding cascodes and the tail of the unary amplifier over the run."""
    missing = sorted({key for terminals in FOLDING_DEVICES.values() for key in terminals if key} - set(voltages))
    if missing:
        raise WaveformError(f"no voltage for {', '.join(missing)}")
    time = np.asarray(time, dtype=float)
    keep = np.concatenate(([True], np.diff(time) > 0))
    shifted = time[keep] - time[0]
    deck = replay_deck(header, shifted, {key: np.asarray(value)[keep] for key, value in voltages.items()},
                       parameters if parameters is not None else unary_parameters())
    run_deck(deck, folder, "replay")
    data = read_wrdata(pathlib.Path(folder) / "replay.data", ["time", *FOLDING_DEVICES])
    return {name: np.interp(time, data["time"] + time[0], data[name]) for name in FOLDING_DEVICES}


@dataclass
class Folding:
    lowest: dict
    ratio: float
    tail: float


def folding_figures(time, currents, t0):
    """Lowest current of each folding cascode after t0, and the smaller folding branch over the tail
    just before t0."""
    time = np.asarray(time, dtype=float)
    after = time >= t0
    if not np.any(after) or not np.any(~after):
        raise WaveformError("the run does not reach both sides of the step")
    lowest = {name: float(np.min(np.asarray(currents[name])[after])) for name in ("xcas_l", "xcas_r")}
    before = int(np.nonzero(~after)[0][-1])
    tail = float(currents["xtail"][before])
    if tail <= 0:
        raise WaveformError(f"the tail carries {tail:.3g} A before the step")
    branch = min(float(currents[name][before]) for name in ("xcas_l", "xcas_r"))
    return Folding(lowest, branch / tail, tail)


# probe names in a schematic or an extracted output stage

def _logical_lines(path, seen=None):
    """Lines of a netlist with continuations joined, following .include."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise WaveformError(f"cannot read the netlist {path}: {problem}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    joined = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            joined += _logical_lines(path.parent / words[1].strip("'\""), seen)
        else:
            joined.append(line)
    return joined


def subcircuits(path):
    """Ports, nets and instances of each subcircuit in a netlist, by lower-case name."""
    found, current = {}, None
    for line in _logical_lines(path):
        words = [word.lower() for word in line.split()]
        if words[0] == ".subckt" and len(words) > 1:
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = {"ports": ports, "nets": set(ports), "instances": {}}
            found[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            nodes = [word for word in words[1:] if "=" not in word and word != "params:"]
            if words[0].startswith("x") and nodes:
                current["instances"][words[0]] = nodes[-1]
                current["nets"].update(nodes[:-1])
            else:
                current["nets"].update(nodes)
    return found


def probe_name(netlist, prefix, path, cell="outstage"):
    """Full name of the net at PATH inside CELL, instantiated at PREFIX, in the simulated netlist.

    A schematic keeps the hierarchy (prefix.xaup.tail); an extraction is flat and joins the path with
    underscores (prefix.xaup_tail).
    """
    cells = subcircuits(netlist)
    if cell not in cells:
        raise WaveformError(f"{netlist} holds no subcircuit {cell}")
    *instances, net = path.lower().split(".")
    current = cells[cell]
    for instance in instances:
        child = current["instances"].get(instance)
        if child not in cells:
            current = None
            break
        current = cells[child]
    if current is not None and net in current["nets"]:
        return f"{prefix}.{path}"
    flat = path.replace(".", "_")
    if flat.lower() in cells[cell]["nets"]:
        return f"{prefix}.{flat}"
    raise WaveformError(f"{netlist}: {cell} holds neither {path} nor {flat}, so the probe has no net")
