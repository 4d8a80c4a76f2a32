#!/usr/bin/env python3
"""Draw the output stage (cell outstage) for SKY130: python3 layout/outstage.py [OUT.gds]."""
import math
import sys
from pathlib import Path

import gdstk

# device sizes, as in netlist/outstage.spice and netlist/boost_amp.spice
SWITCH = dict(w=2, l=0.15)
UNARY_CASCODE = dict(w=100, l=0.15, finger=5)
BINARY_CASCODE = dict(w=4.6, l=0.15, finger=2.3)
UNARY_KEEP_ALIVE = dict(w=75, l=1, finger=7.5)
BINARY_KEEP_ALIVE = dict(w=12.5, l=1, finger=6.25)
UNARY_GATE_CAP = dict(w=14.5, l=14.5)
BINARY_GATE_CAP = dict(w=7, l=7)
GATE_RESISTOR = dict(l=1.1)
DECAP = dict(w=20, l=20)

# boost_amp at ratio 1 (pair=240); the binary amplifiers use BINARY_RATIO
AMP = dict(tail=(70, 0.5), pair=(240, 0.15), sink=(30, 0.15), cascode=(20, 0.5), top=(200, 1))
AMP_FIXED = dict(off=(0.42, 0.15), fix_n=(1, 0.15), fix_p=(2, 0.15))
AMP_FINGER = dict(tail=10, pair=10, sink=5, cascode=5, top=20)
UNARY_RATIO = 1
BINARY_RATIO = 0.15
AMP_MIN_WIDTH = 18

# enable, tail gate and top bias
SHARED = dict(enb_p=(0.84, 0.15), enb_n=(0.42, 0.15), en_p=(0.84, 0.15), en_n=(0.42, 0.15),
              tgn=(1, 0.15), tgp=(1, 0.15), tgoff=(1, 0.15), trs=(3.6, 0.5), trc=(3, 0.5),
              tren=(2, 0.15), trd=(20, 1), troff=(1, 0.15))
SHARED_FINGER = 5

UNARY = 31
SWITCH_PITCH = SWITCH["w"] + 1.0
SWITCH_BUS = SWITCH["l"] + 0.85
SHARED_MIN_WIDTH = 18
BAND = ["en", "en_b", "vb_nc", "vg_fixed", "v_cn", "tail_gate", "top_gate", "vdda", "vss"]

# GDS layers
LAYER = dict(dnwell=(64, 18), nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
             polyres=(66, 13), licon=(66, 44), li=(67, 20), mcon=(67, 44), met1=(68, 20),
             via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44),
             met4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20),
             rpm=(86, 20), lvtn=(125, 44))
TEXT = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5)}
PIN = {1: (68, 16), 2: (69, 16), 3: (70, 16), 4: (71, 16)}
METAL = {0: "li", 1: "met1", 2: "met2", 3: "met3", 4: "met4"}

# cuts between metal levels: size, spacing, enclosure by the lower and upper level
CUT = {0: ("mcon", 0.17, 0.19, 0.0, 0.06), 1: ("via1", 0.15, 0.17, 0.085, 0.085),
       2: ("via2", 0.2, 0.2, 0.085, 0.065), 3: ("via3", 0.2, 0.2, 0.09, 0.065)}

GRID = 0.005
SD = 0.33          # source/drain column between gates
STRAP_GAP = 0.16   # diffusion to gate strap poly
STRAP = 0.33       # gate strap poly height
TRUNK = 0.4        # vertical met3 connection width
BUS = 0.32         # minimum met2 bus height


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def fingers(width, finger_max, even=False):
    count = max(1, math.ceil(width / finger_max - 1e-9))
    if even and count % 2:
        count += 1
    return count, snap(width / count)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0


class Drawing:
    """A gdstk cell with the drawing helpers of this layout."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0=None, x1=None, y1=None):
        if isinstance(x0, Box):
            x0, y0, x1, y1 = x0.x0, x0.y0, x0.x1, x0.y1
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer, datatype=datatype))
        return Box(snap(x0), snap(y0), snap(x1), snap(y1))

    def cuts(self, layer, area, size, space, inset_x, inset_y=None):
        """Fill area with an array of square cuts, centred, inset from its edges."""
        inset_y = inset_x if inset_y is None else inset_y
        pitch = size + space
        nx = int((area.w - 2 * inset_x + space) / pitch + 1e-6)
        ny = int((area.h - 2 * inset_y + space) / pitch + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} in {area.w:.3f} x {area.h:.3f}")
        x = snap(area.cx - (nx * pitch - space) / 2)
        y = snap(area.cy - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x + i * pitch, y + j * pitch, x + i * pitch + size, y + j * pitch + size)

    def stack(self, low, high, area, pad=True):
        """Metal on every level from low to high over area, joined by cut arrays."""
        for level in range(low, high + 1):
            drawn = area
            if pad and level >= 3:
                drawn = area.grow(max(0, (0.5 - area.w) / 2), max(0, (0.5 - area.h) / 2))
            self.box(METAL[level], drawn)
        for level in range(low, high):
            name, size, space, enclose_low, enclose_high = CUT[level]
            inset = max(enclose_low, enclose_high)
            inset_x = inset if area.w >= size + 2 * inset else (area.w - size) / 2
            inset_y = inset if area.h >= size + 2 * inset else (area.h - size) / 2
            self.cuts(name, area, size, space, inset_x, inset_y)

    def label(self, level, text, x, y):
        layer, texttype = TEXT[level]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))
        layer, datatype = PIN[level]
        self.cell.add(gdstk.rectangle((snap(x) - 0.07, snap(y) - 0.07), (snap(x) + 0.07, snap(y) + 0.07),
                                      layer=layer, datatype=datatype))


# devices

class Mos:
    """A row of fingers on one diffusion, with gate straps and met1 strips on every column.

    cols names the net of each source/drain column and gates the net of each finger. The
    first gate net is strapped below the diffusion, a second one above it.
    """

    def __init__(self, draw, x, y, kind, lengths, finger, cols, gates, top_room=0.0):
        if isinstance(lengths, (int, float)):
            lengths = [lengths] * len(gates)
        self.gate_nets = list(dict.fromkeys(gates))
        self.strips = []
        self.straps = {}
        bottom = self.gate_nets[0]
        top = self.gate_nets[1] if len(self.gate_nets) > 1 else None

        # columns and fingers
        col_x = [x]
        for length in lengths:
            col_x.append(col_x[-1] + SD + length)
        x1 = col_x[-1] + SD
        y1 = y + finger
        self.diff = draw.box("diff", x, y, x1, y1)
        implant = "psdm" if kind == "p" else "nsdm"
        draw.box(implant, self.diff.grow(0.125))
        if kind == "nlvt":
            draw.box("lvtn", self.diff.grow(0.18))
        # a strap that passes the other device's gate ends needs poly spacing beyond them
        gap = STRAP_GAP if top is None else 0.13 + 0.21
        strap_low = y - gap - STRAP
        strap_high = y1 + gap + STRAP
        for i, (length, net) in enumerate(zip(lengths, gates)):
            px = col_x[i] + SD
            low = strap_low if net == bottom else y - 0.13
            high = strap_high if net == top else y1 + 0.13
            draw.box("poly", px, low, px + length, high)

        # straps
        for net, side in ((bottom, -1), (top, 1)):
            if net is None:
                continue
            span_x0 = min(col_x[i] + SD for i, g in enumerate(gates) if g == net)
            span_x1 = max(col_x[i] + SD + lengths[i] for i, g in enumerate(gates) if g == net)
            # a short strap reaches past its finger, so that a trunk can find a free track on it
            if span_x1 - span_x0 < 1.4:
                middle = (span_x0 + span_x1) / 2
                span_x0, span_x1 = middle - 0.7, middle + 0.7
            if side < 0:
                poly = Box(span_x0, strap_low, span_x1, y - gap)
            else:
                poly = Box(span_x0, y1 + gap, span_x1, strap_high)
            draw.box("poly", poly)
            contact = Box(poly.x0 + 0.08, poly.y0 + 0.08, poly.x1 - 0.08, poly.y1 - 0.08)
            draw.cuts("licon", contact, 0.17, 0.17, 0.0, 0.0)
            draw.box("npc", contact.grow(0.1))
            li = draw.box("li", contact.x0 - 0.08, contact.y0, contact.x1 + 0.08, contact.y1)
            draw.cuts("mcon", li, 0.17, 0.19, 0.06, 0.0)
            self.straps[net] = draw.box("met1", li.x0, contact.y0 - 0.06, li.x1, contact.y1 + 0.06)

        # source and drain strips
        strip_low = y - 0.02
        strip_high = y1 + (0.02 if top else max(0.02, top_room))
        for cx0, net in zip(col_x, cols):
            cx = cx0 + SD / 2
            inside = Box(cx - 0.085, y + 0.06, cx + 0.085, y1 - 0.06)
            draw.cuts("licon", inside, 0.17, 0.17, 0.0, 0.0)
            count = max(1, int((inside.h + 0.17) / 0.34 + 1e-6))
            span = count * 0.34 - 0.17
            li = draw.box("li", cx - 0.085, max(y - 0.02, inside.cy - span / 2 - 0.085),
                          cx + 0.085, min(y1 + 0.02, inside.cy + span / 2 + 0.085))
            draw.cuts("mcon", li, 0.17, 0.19, 0.0, min(0.06, (li.h - 0.17) / 2))
            self.strips.append((net, draw.box("met1", cx - 0.13, strip_low, cx + 0.13, strip_high)))

        self.box = Box(x, strap_low, x1, strap_high if top else strip_high)

    def terminals(self, net):
        return [strip for name, strip in self.strips if name == net]


def interdigitate(count_a, count_b, source, drain_a, drain_b, gate_a, gate_b):
    """Columns and gates of two devices that share a source, in ABBA units of two fingers."""
    if count_a == 1 and count_b == 1:
        return [drain_a, source, drain_b], [gate_a, gate_b]
    units, order, step = [], "ABBA", 0
    left_a, left_b = count_a // 2, count_b // 2
    while left_a or left_b:
        pick = order[step % 4]
        step += 1
        if pick == "A" and left_a:
            units.append("A")
            left_a -= 1
        elif pick == "B" and left_b:
            units.append("B")
            left_b -= 1
    cols, gates = [source], []
    for unit in units:
        drain, gate = (drain_a, gate_a) if unit == "A" else (drain_b, gate_b)
        cols += [drain, source]
        gates += [gate, gate]
    return cols, gates


def alternate(count, source, drain, gate):
    """Columns of a multi-finger device with sources on both ends when count is even."""
    cols = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return cols, [gate] * count


def ring(draw, inner, kind, well=True):
    """Tap ring just outside inner, with met1 on it; kind p ties the substrate, n a well."""
    width = 0.41
    outer = inner.grow(width)
    sides = dict(bottom=Box(outer.x0, outer.y0, outer.x1, inner.y0),
                 top=Box(outer.x0, inner.y1, outer.x1, outer.y1),
                 left=Box(outer.x0, inner.y0, inner.x0, inner.y1),
                 right=Box(inner.x1, inner.y0, outer.x1, inner.y1))
    implant = "psdm" if kind == "p" else "nsdm"
    metal = {}
    for name, side in sides.items():
        draw.box("tap", side)
        draw.box(implant, side.grow(0.125))
        along_x = name in ("bottom", "top")
        if along_x:
            contact = Box(side.x0 + 0.12, side.cy - 0.085, side.x1 - 0.12, side.cy + 0.085)
            strip = side
        else:
            contact = Box(side.cx - 0.085, side.y0 + 0.32, side.cx + 0.085, side.y1 - 0.32)
            strip = Box(side.x0, outer.y0, side.x1, outer.y1)
        draw.cuts("licon", contact, 0.17, 0.17, 0.0, 0.0)
        draw.box("li", strip)
        draw.cuts("mcon", contact, 0.17, 0.19, 0.06 if along_x else 0.0, 0.0 if along_x else 0.06)
        metal[name] = draw.box("met1", strip)
    if kind == "n" and well:
        draw.box("nwell", outer.grow(0.18))
    return metal, outer


def tie_ring(draw, row, net, sides):
    """Lengthen the row's bus of net over both sides of its ring and join them."""
    bar = row.extend(net, sides["left"].x0, sides["right"].x1)
    for side in ("left", "right"):
        draw.stack(1, 2, Box(sides[side].x0, bar.y0, sides[side].x1, bar.y1), pad=False)


class Row:
    """Devices side by side on one baseline, joined by met2 buses along the row."""

    def __init__(self, draw, x, y, kind, parts, bus_nets, gap=1.0, bus=0.4, bus_space=0.25, min_width=0.0):
        self.draw = draw
        need = len(bus_nets) * (bus + bus_space) - bus_space + 0.1
        self.devices = {}
        widths = [(sum(lengths) if isinstance(lengths, list) else lengths * len(gates))
                  + (len(gates) + 1) * SD for name, lengths, finger, cols, gates in parts]
        # spread the devices over min_width, to leave tracks for the trunks above them
        if len(parts) > 1 and sum(widths) + gap * (len(parts) - 1) < min_width - 1.4:
            gap = snap((min_width - 1.4 - sum(widths)) / (len(parts) - 1))
        cursor = x
        for name, lengths, finger, cols, gates in parts:
            room = max(0.02, need - finger)
            device = Mos(draw, cursor, y, kind, lengths, finger, cols, gates, top_room=room)
            if len(device.gate_nets) > 1 and finger < need:
                raise ValueError(f"{name}: {finger} um fingers leave no room for {len(bus_nets)} buses")
            self.devices[name] = device
            cursor = device.diff.x1 + gap
        self.box = self.devices[parts[0][0]].box
        for device in self.devices.values():
            self.box = self.box.union(device.box)
        if self.box.w < min_width:
            self.box = Box(self.box.x0, self.box.y0, self.box.x0 + min_width, self.box.y1)
        self.buses = {}
        for level, net in enumerate(bus_nets):
            strips = [s for d in self.devices.values() for s in d.terminals(net)]
            if not strips:
                continue
            y0 = y + 0.05 + level * (bus + bus_space)
            bar = Box(min(s.x0 for s in strips) - 0.1, y0, max(s.x1 for s in strips) + 0.1, y0 + bus)
            self.buses[net] = draw.box("met2", bar)
            for strip in strips:
                draw.cuts("via1", Box(strip.x0, bar.y0, strip.x1, bar.y1), 0.15, 0.17, 0.055, 0.085)

    def extend(self, net, x0, x1):
        bar = self.buses[net]
        bar = Box(min(bar.x0, x0), bar.y0, max(bar.x1, x1), bar.y1)
        self.buses[net] = self.draw.box("met2", bar)
        return bar

    def strap(self, name, net=None):
        device = self.devices[name]
        return device.straps[net or device.gate_nets[0]]


class Trunks:
    """Vertical met3 connections, each on its own track, that drop onto met1 or met2 shapes."""

    def __init__(self, draw, pitch=0.7):
        self.draw, self.pitch, self.placed = draw, pitch, []

    def free(self, x, y0, y1):
        return all(abs(x - px) >= self.pitch - 1e-6 or y1 < py0 - 0.4 or y0 > py1 + 0.4
                   for px, py0, py1 in self.placed)

    def add(self, y0, y1, drops, x_range=None, x=None, name=""):
        """drops is a list of (level, box), or (row, net) for a bus that may be lengthened."""
        fixed = [box for level, box in drops if isinstance(level, int)]
        if x is None:
            low, high = x_range or (-1e9, 1e9)
            if fixed:
                low = max(low, max(box.x0 for box in fixed) + TRUNK / 2 + 0.1)
                high = min(high, min(box.x1 for box in fixed) - TRUNK / 2 - 0.1)
            buses = [level.buses[net] for level, net in drops if not isinstance(level, int)]
            middle = (low + high) / 2
            if buses and not fixed:
                middle = (max(bar.x0 for bar in buses) + min(bar.x1 for bar in buses)) / 2
            candidates = [snap(low + i * 0.1) for i in range(int((high - low) / 0.1 + 1e-6) + 1)]
            candidates.sort(key=lambda c: abs(c - middle))
            x = next((c for c in candidates if self.free(c, y0, y1)), None)
            if x is None:
                raise ValueError(f"no track for {name} between {low:.2f} and {high:.2f}")
        self.placed.append((x, y0, y1))
        draw = self.draw
        draw.box("met3", x - TRUNK / 2, y0, x + TRUNK / 2, y1)
        for level, box in drops:
            if not isinstance(level, int):
                level, box = 2, level.extend(box, x - TRUNK / 2 - 0.1, x + TRUNK / 2 + 0.1)
            area = Box(x - TRUNK / 2, box.y0, x + TRUNK / 2, box.y1)
            if level == 1:
                draw.stack(1, 3, area, pad=False)
                draw.box("met3", area.grow(0, max(0, (0.6 - area.h) / 2)))
            elif level == 2:
                draw.cuts("via2", area, 0.2, 0.2, 0.1, min(0.085, (area.h - 0.2) / 2))
            elif level == 4:
                draw.cuts("via3", area, 0.2, 0.2, 0.1, 0.1)
        return x


def amplifier(name, ratio):
    """boost_amp in three rows: input pair, NMOS folding branch, PMOS tail and top sources.

    The cell's origin is the bottom left corner. The input pair faces the node row below, so
    the inn strap comes out at the bottom, and every other input leaves upwards on a trunk.
    """
    draw = Drawing(name)
    trunks = Trunks(draw)
    size = {key: (snap(w * ratio), l) for key, (w, l) in AMP.items()}
    margin, well_gap = 0.5, 0.45

    # input pair, interdigitated, in a well of its own on the tail
    count, finger = fingers(size["pair"][0], AMP_FINGER["pair"], even=True)
    cols, gates = interdigitate(count, count, "tail", "fold_r", "fold_l", "inn", "inp")
    pair_y = margin + 0.41 + 0.18 + 0.34 + STRAP + margin
    pair = Row(draw, margin + 0.41 + 0.18 + 0.3, pair_y, "p",
               [("pair", size["pair"][1], finger, cols, gates)], ["tail", "fold_l", "fold_r"],
               min_width=AMP_MIN_WIDTH)
    pair_ring, pair_outer = ring(draw, pair.box.grow(margin), "n")

    # folding sinks and cascodes
    sink_count, sink_finger = fingers(size["sink"][0], AMP_FINGER["sink"], even=True)
    cas_count, cas_finger = fingers(size["cascode"][0], AMP_FINGER["cascode"])
    sink_cols, sink_gates = interdigitate(sink_count, sink_count, "vss", "fold_l", "fold_r",
                                          "mirror", "mirror")
    n_y = pair_outer.y1 + 0.18 + well_gap + 0.41 + margin + STRAP_GAP + STRAP
    n_x = pair.box.x0
    folding = Row(draw, n_x, n_y, "n", [
        ("off", AMP_FIXED["off"][1], AMP_FIXED["off"][0], ["mirror", "vss"], ["en_b"]),
        ("cas_l", size["cascode"][1], cas_finger, *alternate(cas_count, "fold_l", "mirror", "vb_nc")),
        ("sink", size["sink"][1], sink_finger, sink_cols, sink_gates),
        ("cas_r", size["cascode"][1], cas_finger, *alternate(cas_count, "fold_r", "out", "vb_nc")),
        ("fix_n", AMP_FIXED["fix_n"][1], AMP_FIXED["fix_n"][0], ["out", "vg_fixed"], ["en_b"]),
    ], ["mirror", "fold_l", "vss", "fold_r", "out", "vg_fixed"], min_width=max(pair.box.w, AMP_MIN_WIDTH))
    n_ring, n_outer = ring(draw, folding.box.grow(margin), "p")

    # tail and top sources
    tail_count, tail_finger = fingers(size["tail"][0], AMP_FINGER["tail"])
    top_count, top_finger = fingers(size["top"][0], AMP_FINGER["top"], even=True)
    top_cols, top_gates = interdigitate(top_count, top_count, "vdda", "mirror", "out", "top_gate", "top_gate")
    p_y = n_outer.y1 + well_gap + 0.18 + 0.41 + margin + STRAP_GAP + STRAP
    sources = Row(draw, n_x, p_y, "p", [
        ("tail", size["tail"][1], tail_finger, *alternate(tail_count, "vdda", "tail", "tail_gate")),
        ("fix_p", AMP_FIXED["fix_p"][1], AMP_FIXED["fix_p"][0], ["out", "vg_fixed"], ["en"]),
        ("top", size["top"][1], top_finger, top_cols, top_gates),
    ], ["tail", "vdda", "mirror", "out", "vg_fixed"], min_width=max(folding.box.w, AMP_MIN_WIDTH))
    p_ring, p_outer = ring(draw, sources.box.grow(margin), "n")

    # rings onto their buses
    for row, net, sides in ((pair, "tail", pair_ring), (folding, "vss", n_ring), (sources, "vdda", p_ring)):
        tie_ring(draw, row, net, sides)

    # connections between rows
    top = p_outer.y1 + 0.18
    low = pair_outer.y0 - 0.18
    t = trunks.add
    ports = {}

    # Every gate trunk runs up to the band, so no two may share a track. Taking the straps in
    # order of their right ends and each trunk as far left as it can go finds tracks whenever
    # any assignment exists.
    gates = [("inp", pair.strap("pair", "inp")), ("vb_nc", folding.strap("cas_l")),
             ("vb_nc_r", folding.strap("cas_r")), ("en_b", folding.strap("off")),
             ("en_b_r", folding.strap("fix_n")), ("top_gate", sources.strap("top")),
             ("tail_gate", sources.strap("tail")), ("en", sources.strap("fix_p")),
             ("mirror", folding.strap("sink"))]
    edge = TRUNK / 2 + 0.1
    last = -1e9
    for key, strap in sorted(gates, key=lambda g: g[1].x1):
        x = snap(max(strap.x0 + edge, last + trunks.pitch))
        if x > strap.x1 - edge:
            raise ValueError(f"no track for the {key} gate trunk")
        if key == "mirror":
            t(strap.y0, sources.buses["mirror"].y1, [(1, strap), (folding, "mirror"), (sources, "mirror")], x=x)
        else:
            ports[key] = t(strap.y0, top, [(1, strap)], x=x, name=key)
        last = x
    ports["inn"] = t(low, pair.strap("pair", "inn").y1, [(1, pair.strap("pair", "inn"))], name="inn")
    span = (pair_outer.x0 + 0.6, max(pair_outer.x1, n_outer.x1, p_outer.x1) - 0.6)
    t(pair.buses["fold_l"].y0, folding.buses["fold_l"].y1,
      [(pair, "fold_l"), (folding, "fold_l")], span, name="fold_l")
    t(pair.buses["fold_r"].y0, folding.buses["fold_r"].y1,
      [(pair, "fold_r"), (folding, "fold_r")], span, name="fold_r")
    t(pair.buses["tail"].y0, sources.buses["tail"].y1,
      [(pair, "tail"), (sources, "tail")], span, name="tail")
    ports["out"] = t(folding.buses["out"].y0, top,
                     [(folding, "out"), (sources, "out")], span, name="out")
    ports["vg_fixed"] = t(folding.buses["vg_fixed"].y0, top,
                          [(folding, "vg_fixed"), (sources, "vg_fixed")], span, name="vg_fixed")
    ports["vdda"] = t(sources.buses["vdda"].y0, top, [(sources, "vdda")], span, name="vdda")
    ports["vss"] = t(folding.buses["vss"].y0, top, [(folding, "vss")], span, name="vss")
    box = Box(0, low, max(p_outer.x1, n_outer.x1, pair_outer.x1) + 0.18 + 0.3, top)
    return draw, box, ports, dict(tail=pair.buses["tail"])


def pocket(draw, x, y, size, node):
    """An lvt cascode in its own p-well, with a p-tap ring on the node; returns the well hole."""
    count, finger = fingers(size["w"], size["finger"])
    cols, gates = alternate(count, node, "out", "gate")
    row = Row(draw, x, y, "nlvt", [("cascode", size["l"], finger, cols, gates)], [node, "out"],
              bus=max(BUS, min(2.0, (finger - 0.45) / 2)), bus_space=0.3)
    sides, outer = ring(draw, row.box.grow(0.5), "p")
    tie_ring(draw, row, node, sides)
    return row, outer.grow(0.3)


def deep_well(draw, holes):
    """Deep n-well under the holes, with its n-well ring and an n-tap ring on vdda."""
    inner = holes[0]
    for hole in holes[1:]:
        inner = inner.union(hole)
    dnwell = draw.box("dnwell", inner.grow(1.2))
    outer = dnwell.grow(0.45)
    well = gdstk.rectangle((outer.x0, outer.y0), (outer.x1, outer.y1))
    cut = [gdstk.rectangle((h.x0, h.y0), (h.x1, h.y1)) for h in holes]
    layer, datatype = LAYER["nwell"]
    for shape in gdstk.boolean(well, cut, "not", layer=layer, datatype=datatype):
        draw.cell.add(shape)
    sides, _ = ring(draw, inner.grow(0.5), "n", well=False)
    return dnwell, outer, sides


def mim(draw, x, y, size, plate_down=0.0):
    """MIM capacitor with its capm corner at (x, y); the met3 bottom plate may reach down."""
    cap = draw.box("capm", x, y, x + size["w"], y + size["l"])
    bottom = draw.box("met3", cap.x0 - 0.2, cap.y0 - 0.2 - plate_down, cap.x1 + 0.2, cap.y1 + 0.2)
    draw.cuts("via3", cap.grow(-0.2), 0.2, 0.2, 0.0, 0.0)
    top = draw.box("met4", cap.grow(-0.1))
    return cap, bottom, top


def resistor(draw, x, y, length):
    """res_high_po_5p73 along y with its lower left poly corner at (x, y); returns both terminals."""
    width, head = 5.73, 2.08
    poly = draw.box("poly", x, y, x + width, y + 2 * head + length)
    draw.box("polyres", x, y + head, x + width, y + head + length)
    draw.box("rpm", poly.grow(0.2))
    draw.box("psdm", poly.grow(0.5))
    draw.box("npc", poly.grow(0.095))
    terminals = []
    for slot_y in (y + head - 2.0, y + head + length):
        for i in range(8):
            sx = x + 0.285 + i * 0.71
            draw.box("licon", sx, slot_y, sx + 0.19, slot_y + 2.0)
        li = draw.box("li", x, slot_y - 0.08, x + width, slot_y + 2.08)
        draw.cuts("mcon", li, 0.17, 0.19, 0.06, 0.06)
        terminals.append(draw.box("met1", li.x0 + 0.02, li.y0 + 0.055, li.x1 - 0.02, li.y1 - 0.06))
    return poly, terminals


# floorplan of one half; the n half is its mirror image about y = 0

ROW_X0 = 1.0
NODE_GAP = 1.0


def pair_x(k):
    """Left edge of switch pair k; k = -1 and k = UNARY are the dummies."""
    return ROW_X0 + (k + 1) * SWITCH_PITCH


def contact_row(draw, x, y, metal_low, metal_high):
    """Licons, li and mcons along the width of a switch at height y, with met1 over them."""
    width = SWITCH["w"]
    count = int((width - 0.12 + 0.17) / 0.34 + 1e-6)
    start = x + (width - count * 0.34 + 0.17) / 2
    for i in range(count):
        draw.box("licon", start + i * 0.34, y, start + i * 0.34 + 0.17, y + 0.17)
    draw.box("li", x - 0.02, y, x + width + 0.02, y + 0.17)
    count = int((width + 0.04 - 0.12 + 0.19) / 0.36 + 1e-6)
    start = x + (width - count * 0.36 + 0.19) / 2
    for i in range(count):
        draw.box("mcon", start + i * 0.36, y, start + i * 0.36 + 0.17, y + 0.17)
    return draw.box("met1", start - 0.06, metal_low, start + count * 0.36 - 0.19 + 0.06, metal_high)


def switch_half(draw, x, dummy):
    """The upper switch of one pair: drain row, gate and its contact pad. The source row on
    the axis is drawn by the top cell, since both halves share it."""
    width, length = SWITCH["w"], SWITCH["l"]
    drain = 0.165 + length + 0.08
    draw.box("diff", x, 0, x + width, drain + 0.23)
    draw.box("nsdm", x - 0.125, 0, x + width + 0.125, drain + 0.355)
    draw.box("poly", x - 0.13, 0.165, x + width + 0.53, 0.165 + length)
    pad = x + width + 0.2
    draw.box("poly", pad, 0.165, pad + 0.33, 0.495)
    draw.box("licon", pad + 0.08, 0.245, pad + 0.25, 0.415)
    draw.box("npc", pad - 0.02, 0.145, pad + 0.35, 0.515)
    draw.box("li", pad, 0.245, pad + 0.33, 0.415)
    draw.box("mcon", pad + 0.08, 0.245, pad + 0.25, 0.415)
    draw.box("met1", pad, 0.18, pad + 0.33, 0.48)
    draw.box("via1", pad + 0.09, 0.255, pad + 0.24, 0.405)
    if dummy:
        contact_row(draw, x, drain, drain - 0.065, drain + 0.235)
        draw.box("via1", x + 0.3, drain + 0.01, x + 0.45, drain + 0.16)
    else:
        contact_row(draw, x, drain, drain - 0.03, SWITCH_BUS)


def half(name):
    draw = Drawing(name)
    info = {}
    trunks = Trunks(draw)

    # switch row
    last = pair_x(UNARY)
    row_end = last + SWITCH_PITCH
    for k in range(-1, UNARY + 1):
        switch_half(draw, pair_x(k), k in (-1, UNARY))
    riser_x = row_end + 1.5
    draw.box("met1", pair_x(0), SWITCH_BUS, riser_x + 0.6, SWITCH_BUS + 1.0)
    tap_y = SWITCH_BUS + 1.5
    tap_end = row_end + 0.4
    strip = Box(ROW_X0 - 0.6, tap_y, tap_end, tap_y + 0.41)
    draw.box("tap", strip)
    draw.box("psdm", strip.grow(0.125))
    contacts = Box(strip.x0 + 0.12, strip.cy - 0.085, strip.x1 - 0.12, strip.cy + 0.085)
    draw.cuts("licon", contacts, 0.17, 0.17, 0, 0)
    draw.box("li", strip)
    draw.cuts("mcon", contacts, 0.17, 0.19, 0, 0)
    draw.box("met1", strip)
    info["tap_strip"] = strip

    # dummies tie every terminal to the tap strip
    drain = 0.165 + SWITCH["l"] + 0.08
    for k in (-1, UNARY):
        x = pair_x(k)
        draw.box("met2", x + 0.215, drain - 0.065, x + 0.535, strip.y1)
        draw.box("via1", x + 0.3, strip.cy - 0.075, x + 0.45, strip.cy + 0.075)
        x += SWITCH["w"]
        draw.box("met2", x + 0.205, 0.17, x + 0.525, strip.y1)
        draw.box("via1", x + 0.29, strip.cy - 0.075, x + 0.44, strip.cy + 0.075)

    # tap strip down to the vss rail on the axis
    vss_x = row_end + 0.1
    draw.stack(1, 3, Box(vss_x - 0.2, strip.y0, vss_x + 0.2, strip.y1))
    draw.box("met3", vss_x - 0.2, 0, vss_x + 0.2, strip.y1)
    info["vss_stub"] = vss_x

    # u_p riser foot
    draw.stack(1, 3, Box(riser_x - 0.6, SWITCH_BUS, riser_x + 0.6, SWITCH_BUS + 1.0))

    # gate resistor
    res_x = riser_x + 0.6 + 0.3 + 0.41 + 0.6 + 0.5
    res_y = 3.5
    poly, (res_low, res_high) = resistor(draw, res_x, res_y, GATE_RESISTOR["l"])
    res_ring, res_outer = ring(draw, poly.grow(0.5), "p")
    x_core = res_outer.x1 + 1.5

    # keep-alive sinks, cascode wells and their rails
    ka_y = 2.5
    count, finger = fingers(UNARY_KEEP_ALIVE["w"], UNARY_KEEP_ALIVE["finger"])
    cols, gates = alternate(count, "vss", "node", "vb_ka")
    keep_u = Row(draw, x_core + 0.91, ka_y, "n", [("ka", UNARY_KEEP_ALIVE["l"], finger, cols, gates)],
                 ["vss", "node"], bus=1.0, bus_space=0.4)
    keep_u_ring, keep_u_outer = ring(draw, keep_u.box.grow(0.5), "p")
    tie_ring(draw, keep_u, "vss", keep_u_ring)

    # The deep n-wells of the two halves must stay 6.3 um apart across the axis.
    cascode_y = 6.1
    hole_x = keep_u_outer.x1 + NODE_GAP + 0.45 + 1.2
    cas_u, hole_u = pocket(draw, hole_x + 1.2, cascode_y, UNARY_CASCODE, "node")
    cas_b, hole_b = pocket(draw, hole_u.x1 + 2.5 + 1.2, cascode_y, BINARY_CASCODE, "bnode")
    dnwell, dn_outer, dn_ring = deep_well(draw, [hole_u, hole_b])
    info["holes"] = [hole_u, hole_b]
    info["dnwell"] = dnwell

    count, finger = fingers(BINARY_KEEP_ALIVE["w"], BINARY_KEEP_ALIVE["finger"])
    cols, gates = alternate(count, "vss", "bnode", "vb_ka")
    keep_b = Row(draw, dn_outer.x1 + NODE_GAP + 0.91, ka_y, "n",
                 [("ka", BINARY_KEEP_ALIVE["l"], finger, cols, gates)], ["vss", "bnode"],
                 bus=1.0, bus_space=0.4)
    keep_b_ring, keep_b_outer = ring(draw, keep_b.box.grow(0.5), "p")
    tie_ring(draw, keep_b, "vss", keep_b_ring)

    # binary gate capacitor beside its keep-alive sink
    cap_b, plate_b, top_b = mim(draw, keep_b_outer.x1 + 1.5, cascode_y, BINARY_GATE_CAP)
    draw.box("met3", keep_b_ring["right"].x0, plate_b.y0, plate_b.x1, plate_b.y0 + 1.0)
    draw.stack(1, 3, Box(keep_b_ring["right"].x0, plate_b.y0, keep_b_ring["right"].x1, plate_b.y0 + 1.0))
    nodes_right = plate_b.x1

    # supplies and keep-alive gates go down to the rails on the axis
    for sides in (keep_u_ring, keep_b_ring, res_ring):
        x = sides["bottom"].x0 + 1.0
        draw.stack(1, 3, Box(x - 0.2, sides["bottom"].y0, x + 0.2, sides["bottom"].y1))
        draw.box("met3", x - 0.2, 0, x + 0.2, sides["bottom"].y1)
    x = dn_ring["bottom"].x0 + 1.0
    draw.stack(1, 3, Box(x - 0.2, dn_ring["bottom"].y0, x + 0.2, dn_ring["bottom"].y1))
    draw.box("met3", x - 0.2, 0, x + 0.2, dn_ring["bottom"].y1)
    info["vdda_stub"] = x
    info["vss_stubs"] = [vss_x] + [s["bottom"].x0 + 1.0 for s in (keep_u_ring, keep_b_ring, res_ring)]
    info["ka_stubs"] = []
    for row in (keep_u, keep_b):
        strap = row.strap("ka")
        x = strap.x1 - 0.6
        draw.stack(1, 3, Box(x - 0.2, strap.y0, x + 0.2, strap.y1))
        draw.box("met3", x - 0.2, 0, x + 0.2, strap.y1)
        info["ka_stubs"].append(x)

    # rails above the node row
    rail_y = max(dn_outer.y1, keep_u_outer.y1, plate_b.y1) + 0.6
    rail_u = draw.box("met2", riser_x - 0.6, rail_y, nodes_right, rail_y + 1.0)
    rail_b = draw.box("met2", hole_b.x0, rail_y + 1.4, nodes_right, rail_y + 1.9)
    rail_out = draw.box("met2", hole_u.x0, rail_y + 2.3, hole_b.x1, rail_y + 3.5)
    draw.box("met3", riser_x - 0.6, SWITCH_BUS, riser_x + 0.6, rail_u.y1)
    draw.cuts("via2", Box(riser_x - 0.6, rail_u.y0, riser_x + 0.6, rail_u.y1), 0.2, 0.2, 0.1, 0.1)
    info["rail_u"], info["rail_b"], info["rail_out"] = rail_u, rail_b, rail_out

    # amplifiers
    amp_y = max(rail_out.y1 + 0.8, dnwell.y1 + 4.5 + 0.1)
    amps = {}
    x = x_core
    for key, ratio in (("u", UNARY_RATIO), ("b", BINARY_RATIO)):
        cell_draw, box, ports, inner = amplifier(f"boost_amp_{key}", ratio)
        origin = (x - box.x0, amp_y - box.y0)
        draw.cell.add(gdstk.Reference(cell_draw.cell, origin))
        amps[key] = dict(box=box.moved(*origin), tail=inner["tail"].moved(*origin),
                         ports={k: snap(v + origin[0]) for k, v in ports.items()})
        x = box.moved(*origin).x1 + 1.5
    amps_right = x
    amp_top = max(a["box"].y1 for a in amps.values())
    info["amps"] = amps

    # inputs of the amplifiers from the node rails
    for key, rail in (("u", rail_u), ("b", rail_b)):
        x = amps[key]["ports"]["inn"]
        if not rail.x0 + 0.5 < x < rail.x1 - 0.5:
            draw.box("met2", min(rail.x0, x - 0.5), rail.y0, max(rail.x1, x + 0.5), rail.y1)
        trunks.placed.append((x, rail.y0, amps[key]["box"].y0))
        draw.box("met3", x - TRUNK / 2, rail.y0, x + TRUNK / 2, amps[key]["box"].y0 + 0.1)
        draw.cuts("via2", Box(x - TRUNK / 2, rail.y0, x + TRUNK / 2, rail.y1), 0.2, 0.2, 0.1, 0.1)

    # keep the cascode gate contacts clear of the rail connections
    for strap, x in ((cas_u.strap("cascode"), cas_u.strap("cascode").x0 + 0.5),
                     (cas_b.strap("cascode"), cas_b.strap("cascode").x1 - 0.5)):
        trunks.placed += [(x - 0.2, strap.y0, strap.y1), (x + 0.2, strap.y0, strap.y1)]
    # several connections share the full-scale current of the unary cascode
    for row, net, rail, span in ((keep_u, "node", rail_u, 4), (cas_u, "node", rail_u, 6),
                                 (cas_u, "out", rail_out, 6), (cas_b, "bnode", rail_b, 1),
                                 (cas_b, "out", rail_out, 1), (keep_b, "bnode", rail_b, 1)):
        bar = row.buses[net]
        room = row.box.grow(0.4)
        placed = 0
        for i in range(span):
            x_range = (room.x0 + room.w * i / span, room.x0 + room.w * (i + 1) / span)
            try:
                trunks.add(bar.y0, rail.y1, [(row, net), (2, rail)], x_range=x_range, name=net)
                placed += 1
            except ValueError:
                continue
        if not placed:
            raise ValueError(f"no track from the {net} bus to its rail")

    # gate of the unary cascode to its resistor, on met4
    strap = cas_u.strap("cascode")
    draw.stack(1, 4, Box(strap.x0 + 0.1, strap.y0, strap.x0 + 0.9, strap.y1))
    res_foot = Box(res_low.cx - 0.4, res_low.cy - 0.4, res_low.cx + 0.4, res_low.cy + 0.4)
    draw.stack(1, 4, res_foot)
    gate_line = draw.box("met4", res_foot.x0, strap.y0 - 0.2, strap.x0 + 0.9, strap.y1 + 0.2)
    draw.box("met4", res_foot.x0, res_foot.y0, res_foot.x1, gate_line.y1)
    info["gate_u"] = gate_line

    # gate of the binary cascode to its capacitor, on met4
    strap = cas_b.strap("cascode")
    draw.stack(1, 4, Box(strap.x1 - 0.9, strap.y0, strap.x1 - 0.1, strap.y1))
    gate_line = draw.box("met4", strap.x1 - 0.9, strap.y0 - 0.2, top_b.x0 + 1.0, strap.y1 + 0.2)
    draw.box("met4", top_b.x0, gate_line.y0, top_b.x0 + 1.0, top_b.y0 + 1.0)
    info["gate_b"] = gate_line

    # band of shared nets above the amplifiers
    band_x0 = row_end + 0.5
    right = max(amps_right, nodes_right + 1.5)
    y = amp_top + 0.6
    band = {}
    for net in BAND:
        height = 1.0 if net in ("vdda", "vss") else 0.4
        band[net] = draw.box("met2", band_x0, y, right, y + height)
        y += height + 0.3
    top = y + 0.3
    info["band"] = band
    for key, amp in amps.items():
        for port, x in amp["ports"].items():
            net = dict(inp="v_cn", vb_nc_r="vb_nc", en_b_r="en_b").get(port, port)
            if net in band:
                bar = band[net]
                draw.box("met3", x - TRUNK / 2, amp["box"].y1 - 0.1, x + TRUNK / 2, bar.y1)
                draw.cuts("via2", Box(x - TRUNK / 2, bar.y0, x + TRUNK / 2, bar.y1), 0.2, 0.2, 0.1, 0.1)
            elif port == "out":
                draw.box("met3", x - TRUNK / 2, amp["box"].y1 - 0.1, x + TRUNK / 2, top)

    # switch gate lines to the top edge
    for k in range(UNARY):
        x = pair_x(k) + SWITCH["w"]
        draw.box("met2", x + 0.205, 0.17, x + 0.525, top)

    # output rail to the top edge on met4
    placed = 0
    for i in range(6):
        span = (rail_out.x0 + rail_out.w * i / 6 + 0.2, rail_out.x0 + rail_out.w * (i + 1) / 6 - 0.2)
        try:
            x = trunks.add(rail_out.y0, rail_out.y1, [(2, rail_out)], x_range=span, name="outp")
        except ValueError:
            continue
        draw.cuts("via3", Box(x - TRUNK / 2, rail_out.y0, x + TRUNK / 2, rail_out.y1), 0.2, 0.2, 0.1, 0.1)
        placed += 1
    if not placed:
        raise ValueError("no track from the output rail to met4")
    draw.box("met4", rail_out.x0 + 0.5, rail_out.y0, rail_out.x1 - 0.5, rail_out.y1)
    x = hole_u.cx
    out_riser = draw.box("met4", x - 1.0, rail_out.y0, x + 1.0, top)
    info["out_riser"] = out_riser

    # unary gate capacitor, tied down to the tap strip between the switch lines
    cap_u, plate_u, top_u = mim(draw, row_end - 1.0 - UNARY_GATE_CAP["w"], 4.5, UNARY_GATE_CAP,
                                plate_down=4.3 - strip.y0)
    for k in range(UNARY):
        x = pair_x(k) + 0.75 * SWITCH["w"] + 0.18
        if plate_u.x0 + 0.3 < x < plate_u.x1 - 0.3:
            draw.stack(1, 3, Box(x - 0.25, strip.y0, x + 0.25, strip.y1))
    foot = Box(res_high.cx - 0.4, res_high.cy - 0.4, res_high.cx + 0.4, res_high.cy + 0.4)
    draw.stack(1, 4, foot)
    info["hold"] = draw.box("met4", top_u.x1 - 1.0, foot.y0, foot.x1, foot.y1)

    # decoupling capacitor, its bottom plate on vdda and its top plate brought to the band
    cap_d, plate_d, top_d = mim(draw, row_end - 1.0 - DECAP["w"], top - 1.5 - DECAP["l"], DECAP)
    bar = band["vdda"]
    draw.box("met3", plate_d.x1 - 1.0, bar.y0, band_x0 + 1.2, bar.y1)
    draw.cuts("via2", Box(band_x0 + 0.2, bar.y0, band_x0 + 1.2, bar.y1), 0.2, 0.2, 0.1, 0.1)
    low, high = band["tail_gate"], band["top_gate"]
    info["decap_x"] = band_x0 + 2.4
    draw.box("met4", top_d.x1 - 1.0, low.y0, band_x0 + 2.9, high.y1)

    info["x_core"] = x_core
    info["top"] = top
    info["right"] = right
    info["amp_top"] = amp_top
    info["riser_x"] = riser_x
    info["res"] = (res_low, res_high, res_outer)
    info["row_end"] = row_end
    info["trunks"] = trunks
    return draw, info


def shared_rows(draw, x, y_p, y_n, min_width):
    """Enable, tail gate and top bias: PMOS row above the axis, NMOS row below it."""
    def part(name, cols, gates, finger=None):
        w, l = SHARED[name]
        return (name, l, finger or w, cols, gates)

    count, finger = fingers(SHARED["trd"][0], SHARED_FINGER)
    pmos = Row(draw, x, y_p, "p", [
        part("enb_p", ["en_b", "vdda"], ["boost_en"]),
        part("en_p", ["en", "vdda"], ["en_b"]),
        part("tgp", ["tail_gate", "vb_tail"], ["en_b"]),
        part("tgoff", ["tail_gate", "vdda"], ["en"]),
        part("troff", ["top_gate", "vdda"], ["en"]),
        ("trd", SHARED["trd"][1], finger, *alternate(count, "vdda", "top_gate", "top_gate")),
    ], ["en_b", "en", "tail_gate", "vb_tail", "vdda", "top_gate"], min_width=min_width)
    nmos = Row(draw, x, y_n, "n", [
        part("enb_n", ["en_b", "vss"], ["boost_en"]),
        part("en_n", ["en", "vss"], ["en_b"]),
        part("tgn", ["tail_gate", "vb_tail"], ["en"]),
        part("tren", ["top_gate", "top_sw"], ["en"]),
        part("trc", ["top_sw", "top_ref"], ["vb_nc"]),
        part("trs", ["top_ref", "vss"], ["vb_ns"]),
    ], ["en_b", "en", "tail_gate", "vb_tail", "top_gate", "top_sw", "top_ref", "vss"], min_width=min_width)
    return pmos, nmos


def build():
    top_draw = Drawing("outstage")
    cell = top_draw.cell
    half_draw, info = half("outstage_half")
    cell.add(gdstk.Reference(half_draw.cell, (0, 0)))
    cell.add(gdstk.Reference(half_draw.cell, (0, 0), x_reflection=True))
    draw = top_draw
    top = info["top"]
    labels = []

    # source row of every switch pair, on the axis
    strip = info["tap_strip"]
    for k in range(-1, UNARY + 1):
        x = pair_x(k)
        middle = x + SWITCH["w"] / 2
        contact_row(draw, x, -0.085, -0.145, 0.145)
        draw.box("via1", middle - 0.075, -0.075, middle + 0.075, 0.075)
        dummy = k in (-1, UNARY)
        draw.box("met2", middle - 0.16, -0.16, middle + 0.16, strip.y1 if dummy else top)
        # A stub across the n half gives u_n the same coupling to each source line as u_p, and
        # a line on vss below it gives each sn line the neighbours of its sp line.
        draw.box("met2", middle - 0.16, -strip.y0 + 0.3, middle + 0.16, 0)
        if not dummy:
            draw.box("met2", middle - 0.16, -top, middle + 0.16, -strip.y0)
            draw.box("via1", middle - 0.075, -strip.cy - 0.075, middle + 0.075, -strip.cy + 0.075)
        if dummy:
            draw.box("via1", middle - 0.075, strip.cy - 0.075, middle + 0.075, strip.cy + 0.075)
        else:
            gate = x + SWITCH["w"] + 0.365
            labels += [(2, f"cs{k}", middle, top - 0.2), (2, f"sp{k}", gate, top - 0.2),
                       (2, f"sn{k}", gate, -top + 0.2)]

    # rails on the axis
    x0 = info["vss_stub"] - 0.35
    x_col = info["right"] + 1.0
    rails = dict(vb_ka=(0.35, 0.75), vss=(-0.2, 0.2), vdda=(-0.75, -0.35))
    for net, (y0, y1) in rails.items():
        draw.box("met2", x0, y0, x_col + 1.0, y1)
    for net, xs in (("vss", info["vss_stubs"]), ("vdda", [info["vdda_stub"]]), ("vb_ka", info["ka_stubs"])):
        y0, y1 = rails[net]
        for x in xs:
            draw.cuts("via2", Box(x - 0.2, y0, x + 0.2, y1), 0.2, 0.2, 0.1, 0.1)

    # decoupling capacitors onto their nets: tail gate above, top gate below
    x = info["decap_x"]
    for net, sign in (("tail_gate", 1), ("top_gate", -1)):
        bar = info["band"][net]
        area = Box(x - 0.4, sign * bar.y0, x + 0.4, sign * bar.y1)
        draw.box("met3", area)
        draw.cuts("via3", area, 0.2, 0.2, 0.1, 0.1)
        draw.cuts("via2", area, 0.2, 0.2, 0.1, 0.1)

    # shared column
    trunks = Trunks(draw)
    # The NMOS row hangs below the axis rails, so a throwaway copy measures its height first.
    probe = Drawing("probe")
    _, probe_n = shared_rows(probe, 0, 0, 0, SHARED_MIN_WIDTH)
    row_x = x_col + 0.5 + 0.41 + 0.18 + 0.3
    ring_gap = 0.5 + 0.41 + 0.5
    y_p = rails["vb_ka"][1] + ring_gap + STRAP_GAP + STRAP + 0.3
    y_n = rails["vdda"][0] - ring_gap - 0.3 - probe_n.box.y1
    pmos, nmos = shared_rows(draw, row_x, y_p, y_n, SHARED_MIN_WIDTH)
    p_ring, p_outer = ring(draw, pmos.box.grow(0.5), "n")
    n_ring, n_outer = ring(draw, nmos.box.grow(0.5), "p")
    for row, net, sides in ((pmos, "vdda", p_ring), (nmos, "vss", n_ring)):
        tie_ring(draw, row, net, sides)
    x_end = max(p_outer.x1, n_outer.x1) + 0.18 + 0.5
    band = {}
    for net, bar in info["band"].items():
        band[net] = draw.box("met2", bar.x0, bar.y0, x_end, bar.y1)
        band["-" + net] = draw.box("met2", bar.x0, -bar.y1, x_end, -bar.y0)
    for net, (y0, y1) in rails.items():
        rails[net] = draw.box("met2", x0, y0, x_end, y1)

    span = (x_col + 0.5, x_end - 0.5)
    t = trunks.add
    x = t(nmos.strap("enb_n").y0, top, [(1, nmos.strap("enb_n")), (1, pmos.strap("enb_p"))], name="boost_en")
    labels.append((3, "boost_en", x, top - 0.3))
    x = t(-top, top, [(1, nmos.strap("trc")), (2, band["vb_nc"]), (2, band["-vb_nc"])], name="vb_nc")
    labels.append((3, "vb_nc", x, top - 0.3))
    x = t(nmos.strap("trs").y0, top, [(1, nmos.strap("trs"))], name="vb_ns")
    labels.append((3, "vb_ns", x, top - 0.3))
    for row, name, net in ((pmos, "en_p", "en_b"), (pmos, "tgp", "en_b"), (pmos, "tgoff", "en"),
                           (pmos, "troff", "en"), (pmos, "trd", "top_gate"), (nmos, "en_n", "en_b"),
                           (nmos, "tgn", "en"), (nmos, "tren", "en")):
        strap = row.strap(name)
        t(strap.y0, row.buses[net].y1, [(1, strap), (row, net)], name=name)
    for net in ("en", "en_b", "tail_gate", "top_gate"):
        t(-top, top, [(pmos, net), (nmos, net), (2, band[net]), (2, band["-" + net])], span, name=net)
    x = t(nmos.buses["vb_tail"].y0, top, [(pmos, "vb_tail"), (nmos, "vb_tail")], span, name="vb_tail")
    labels.append((3, "vb_tail", x, top - 0.3))
    for net in ("vdda", "vss"):
        row = pmos if net == "vdda" else nmos
        x = t(-top, top, [(row, net), (2, band[net]), (2, band["-" + net]), (2, rails[net])], span, name=net)
        labels.append((3, net, x, top - 0.3))
    for net in ("v_cn", "vg_fixed"):
        x = t(-top, top, [(2, band[net]), (2, band["-" + net])], span, name=net)
        labels.append((3, net, x, top - 0.3))
    x = t(rails["vb_ka"].y0, top, [(2, rails["vb_ka"])], span, name="vb_ka")
    labels.append((3, "vb_ka", x, top - 0.3))
    x = t(top - 3.0, top, [], span, name="vb_pc")
    labels.append((3, "vb_pc", x, top - 0.3))

    # ports of the two halves, the n half mirrored
    amps = info["amps"]
    for side, sign in (("p", 1), ("n", -1)):
        rail_u, rail_b = info["rail_u"], info["rail_b"]
        labels += [(2, f"u_{side}", rail_u.x0 + 0.5, sign * rail_u.cy),
                   (2, f"b_{side}", rail_b.x1 - 0.5, sign * rail_b.cy),
                   (4, f"out{side}", info["out_riser"].cx, sign * (top - 0.3)),
                   (4, f"gate_u{side}", info["gate_u"].cx, sign * info["gate_u"].cy),
                   (4, f"gate_b{side}", info["gate_b"].cx, sign * info["gate_b"].cy),
                   (4, f"hold_u{side}", info["hold"].cx, sign * info["hold"].cy),
                   (3, f"amp_u{side}", amps["u"]["ports"]["out"], sign * (top - 0.3)),
                   (3, f"amp_b{side}", amps["b"]["ports"]["out"], sign * (top - 0.3))]
        for key in ("u", "b"):
            bar = amps[key]["tail"]
            labels.append((2, f"xa{key}{side}/tail", bar.x0 + 0.3, sign * bar.cy))
    labels.append((2, "top_gate", info["band"]["top_gate"].x0 + 0.3, info["band"]["top_gate"].cy))
    for level, text, x, y in labels:
        draw.label(level, text, x, y)

    lib = gdstk.Library("outstage")
    for c in [cell] + cell.dependencies(True):
        lib.add(c)
    return lib, Box(*[v for corner in cell.bounding_box() for v in corner])


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/outstage.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib, box = build()
    lib.write_gds(str(out))
    print(f"{out}: {box.w:.2f} x {box.h:.2f} um, {box.w * box.h:.0f} um2")


if __name__ == "__main__":
    main()
