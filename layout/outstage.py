#!/usr/bin/env python3
"""Draw the output stage (cell outstage) for SKY130: python3 layout/outstage.py [OUT.gds]."""
import math
import sys
from pathlib import Path

import gdstk

# device sizes in um, as in netlist/outstage.spice and netlist/boost_amp.spice
SWITCH = dict(w=4, l=0.15, fingers=2)
UNARY_CASCODE = dict(w=360, l=0.15, finger=12)
BINARY_CASCODE = dict(w=30, l=0.15, finger=10)
UNARY_KEEP_ALIVE = dict(w=100, l=1, finger=10)
BINARY_KEEP_ALIVE = dict(w=25, l=1, finger=6.25)
UNARY_GATE_CAP = dict(w=12, l=4, finger=6)
BINARY_GATE_CAP = dict(w=2.9, l=4, finger=2.9)
UNARY_GATE_RESISTOR = dict(w=5.73, l=1.3)
# Magic takes 0.08 um of each end of a res_high_po body for its heads and wants 0.35 um left
# (P+ poly.1a), so a 0.5 um body fails and 0.51 um passes.
BINARY_GATE_RESISTOR = dict(w=0.69, l=0.51)

# boost_amp: (width, length) at ratio 1, or at reg 1 for the regulation stage
AMP = dict(tail=(500, 0.5), pair=(250, 0.15), sink=(36, 0.18), cascode=(50, 0.25),
           top=(1400, 0.5), out_cascode=(420, 0.25), top_left=(160, 1))
# shares of the top source in its four rows, whole fingers at both ratios
TOP_SPLIT = (100, 420, 320, 560)
AMP_REG = dict(reg=(8, 0.18), reg_load=(160, 0.5))
AMP_FIXED = dict(off=(0.42, 0.15), off_r=(0.42, 0.15), fix_n=(1, 0.15), fix_p=(2, 0.15))
AMP_FINGER = dict(pair=6.25, sink=9)
FINGER = 10
UNARY_AMP = dict(ratio=1, reg=1)
BINARY_AMP = dict(ratio=0.2, reg=0.3)
AMP_MIN_WIDTH = 23
# DC lines of the unary amplifier at ff_hot, where its currents are largest (2.8 mA in all, the
# tail 0.73 mA, the left source 0.95 mA and the top source 0.99 mA). The trunks to the band are
# 0.4 um, seven per supply, 0.99 mA/um.
AMP_TAIL_BUS = 0.8     # met2 tail buses and met3 trunk, 0.73 mA, 0.91 mA/um
AMP_VDDA_BUS = 1.2     # met2 under the tail, and under the left source with a part of the top, 1.18 mA
AMP_ROW_VDDA = 0.6     # met2 under the other parts of the top source, at most 0.44 mA, 0.73 mA/um
AMP_VSS_BUS = 3.0      # met2 under both sinks and the regulation, 2.73 mA, 0.91 mA/um
AMP_OUT_BUS = 1.1      # met2 out, ptop and mirror buses and their met3 trunks, 0.99 mA, 0.9 mA/um
AMP_SUPPLY_TRUNKS = 7

# enable, tail gate, top source gates and decoupling
SHARED = dict(enb_p=(0.84, 0.15), enb_n=(0.42, 0.15), en_p=(0.84, 0.15), en_n=(0.42, 0.15),
              tgn=(1, 0.15), tgp=(1, 0.15), tgoff=(1, 0.15),
              trs=(6, 1), tren=(2, 0.15), trd=(50, 0.5), troff=(1, 0.15),
              tls=(6, 1), tlen=(2, 0.15), tld=(6, 1), tloff=(1, 0.15))
# name: (gate net, width, length, finger)
DECAP_P = dict(dcn=("v_cn", 20, 12, 20), dpc=("vb_pc", 10, 6, 10), dtg=("tail_gate", 10, 6, 10),
               dtop=("top_gate", 10, 6, 10), dtopl=("topl_gate", 4, 4, 4))
DECAP_N = dict(dnc=("vb_nc", 10, 6, 10))
SHARED_MIN_WIDTH = 48

# Electromigration: every line that carries DC current at full scale is at least 1 um wide per
# mA, counted on one metal alone. A unary node takes 31 cells of 125 uA and the 1 mA keep-alive,
# 4.875 mA, and its output 5.25 mA with the binary node's 0.37 mA.
CELL_CURRENT = 0.125
SWITCH_BUS_DENSITY = 0.9   # met3 over the switch row grows with the cells it has taken, to 4.31 um
JOG = 4.4                  # met3 down to the plate, 3.875 mA, 0.88 mA/um
NODE_BUS = 5.6             # met2 node buses of sink and cascode, 4.875 mA, 0.87 mA/um
OUTPUT_BUS = 5.6           # met2, met3 and met4 output lines and riser, 5.25 mA, 0.94 mA/um
CASCODE_COLUMN = 0.5       # 0.43 um met1 strips, two fingers or 0.33 mA each, 0.76 mA/um
SINK_STUB = 0.8            # three met3 stubs per unary sink, 1 mA, 0.42 mA/um
VSS_RAIL = 2.4             # met4 rail on the axis, 4.8 um, both halves' sinks, 2.5 mA, 0.52 mA/um
BAND_SUPPLY = 3.6          # met2 over the amplifiers of one half, 3.37 mA, 0.94 mA/um
SUPPLY_TRUNK = 1.5         # met3, five on vss (9.2 mA, 0.77 mA/um) and three on vdda (6.7 mA, 0.94 mA/um)

UNARY = 31
SWITCH_PITCH = SWITCH["w"] / SWITCH["fingers"] + 1.0
# amplifier trunks that reach a band line of another name
AMP_PORTS = dict(inp="v_cn", nc_gate="vb_nc", pc_gate="vb_pc", en_b_r="en_b", en_b_f="en_b",
                 top_gate_b="top_gate", top_gate_r="top_gate")
BAND = ["en", "en_b", "vb_nc", "vb_pc", "vg_fixed", "v_cn", "tail_gate", "top_gate", "topl_gate",
        "vdda", "vss"]

# GDS layers
LAYER = dict(dnwell=(64, 18), nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
             polyres=(66, 13), licon=(66, 44), li=(67, 20), mcon=(67, 44), met1=(68, 20),
             via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44),
             met4=(71, 20), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), rpm=(86, 20),
             lvtn=(125, 44))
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
JOIN_BAR = 0.8     # met1 bar between the two gate straps of a cascode
GATE_JOG = 0.75    # sp and sn lines half a pair pitch apart
SOURCE_JOG_Y = 2.2


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def fingers(width, finger_max, multiple=1):
    """Fewest fingers of at most finger_max, a multiple of multiple, that split width on the grid."""
    count = max(1, math.ceil(width / finger_max - 1e-9))
    while count % multiple or abs(snap(width / count) * count - width) > 1e-6:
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
        return nx * ny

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

    def wire(self, layer, width, points):
        """Manhattan wire of the given width through points."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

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
    first gate net is strapped below the diffusion, a second one above it. With both_ends, a
    single gate net is strapped on both sides and the straps are joined beyond the right end.
    """

    def __init__(self, draw, x, y, kind, lengths, finger, cols, gates, top_room=0.0, column=SD,
                 both_ends=False):
        if isinstance(lengths, (int, float)):
            lengths = [lengths] * len(gates)
        self.gate_nets = list(dict.fromkeys(gates))
        self.strips = []
        self.straps = {}
        self.gate_contacts = 0
        bottom = self.gate_nets[0]
        top = self.gate_nets[1] if len(self.gate_nets) > 1 else None
        if both_ends:
            if top is not None:
                raise ValueError("both_ends takes a single gate net")
            top = bottom

        # columns and fingers
        col_x = [x]
        for length in lengths:
            col_x.append(col_x[-1] + column + length)
        x1 = col_x[-1] + column
        y1 = y + finger
        self.diff = draw.box("diff", x, y, x1, y1)
        implant = "psdm" if kind == "p" else "nsdm"
        draw.box(implant, self.diff.grow(0.125))
        if kind == "nlvt":
            draw.box("lvtn", self.diff.grow(0.18))
        # a strap that passes the other device's gate ends needs poly spacing beyond them
        gap = STRAP_GAP if top in (None, bottom) else 0.13 + 0.21
        strap_low = y - gap - STRAP
        strap_high = y1 + gap + STRAP
        for i, (length, net) in enumerate(zip(lengths, gates)):
            px = col_x[i] + column
            low = strap_low if net == bottom else y - 0.13
            high = strap_high if net == top else y1 + 0.13
            draw.box("poly", px, low, px + length, high)

        # straps
        ends = {}
        for net, side in ((bottom, -1), (top, 1)):
            if net is None:
                continue
            span_x0 = min(col_x[i] + column for i, g in enumerate(gates) if g == net)
            span_x1 = max(col_x[i] + column + lengths[i] for i, g in enumerate(gates) if g == net)
            # a short strap reaches past its finger, so that a trunk can find a free track on it
            if span_x1 - span_x0 < 1.4:
                middle = (span_x0 + span_x1) / 2
                span_x0, span_x1 = middle - 0.7, middle + 0.7
            if side < 0:
                poly = Box(span_x0, strap_low, span_x1, y - gap)
            else:
                poly = Box(span_x0, y1 + gap, span_x1, strap_high)
            # the contacts and their npc from the strap as drawn on the grid, so that npc keeps its
            # 0.1 um around every licon
            poly = draw.box("poly", poly)
            contact = Box(poly.x0 + 0.08, poly.y0 + 0.08, poly.x1 - 0.08, poly.y1 - 0.08)
            self.gate_contacts += draw.cuts("licon", contact, 0.17, 0.17, 0.0, 0.0)
            draw.box("npc", contact.grow(0.1))
            li = draw.box("li", contact.x0 - 0.08, contact.y0, contact.x1 + 0.08, contact.y1)
            draw.cuts("mcon", li, 0.17, 0.19, 0.06, 0.0)
            ends[side] = draw.box("met1", li.x0, contact.y0 - 0.06, li.x1, contact.y1 + 0.06)
            self.straps.setdefault(net, ends[side])

        # met1 bar beyond the last column that joins the two straps of one gate
        join = None
        if both_ends:
            join = draw.box("met1", x1 + 0.3, ends[-1].y0, x1 + 0.3 + JOIN_BAR, ends[1].y1)
            for strap in ends.values():
                draw.box("met1", strap.x0, strap.y0, join.x1, strap.y1)

        # source and drain strips
        strip_low = y - 0.02
        strip_high = y1 + (0.02 if top else max(0.02, top_room))
        half = column / 2 - 0.035
        for cx0, net in zip(col_x, cols):
            cx = cx0 + column / 2
            inside = Box(cx - 0.085, y + 0.06, cx + 0.085, y1 - 0.06)
            draw.cuts("licon", inside, 0.17, 0.17, 0.0, 0.0)
            count = max(1, int((inside.h + 0.17) / 0.34 + 1e-6))
            span = count * 0.34 - 0.17
            li = draw.box("li", cx - 0.085, max(y - 0.02, inside.cy - span / 2 - 0.085),
                          cx + 0.085, min(y1 + 0.02, inside.cy + span / 2 + 0.085))
            draw.cuts("mcon", li, 0.17, 0.19, 0.0, min(0.06, (li.h - 0.17) / 2))
            self.strips.append((net, draw.box("met1", cx - half, strip_low, cx + half, strip_high)))

        self.box = Box(x, strap_low, join.x1 if join else x1, strap_high if top else strip_high)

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
        # the implant from the tap as drawn on the grid, so that it keeps its 0.125 um
        draw.box(implant, draw.box("tap", side).grow(0.125))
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


def tap_strip(draw, strip, kind):
    """A tap strip with li and met1 over its contacts."""
    draw.box("psdm" if kind == "p" else "nsdm", draw.box("tap", strip).grow(0.125))
    contacts = Box(strip.x0 + 0.12, strip.cy - 0.085, strip.x1 - 0.12, strip.cy + 0.085)
    draw.cuts("licon", contacts, 0.17, 0.17, 0, 0)
    draw.box("li", strip)
    draw.cuts("mcon", contacts, 0.17, 0.19, 0, 0)
    draw.box("met1", strip)


def tie_ring(draw, row, net, sides):
    """Lengthen the row's bus of net over both sides of its ring and join them."""
    bar = row.extend(net, sides["left"].x0, sides["right"].x1)
    for side in ("left", "right"):
        draw.stack(1, 2, Box(sides[side].x0, bar.y0, sides[side].x1, bar.y1), pad=False)


def drop(draw, ring_sides):
    """A met3 line from a ring's bottom side down to the axis, where the top cell meets it with a rail."""
    bar = ring_sides["bottom"]
    x = bar.x0 + 1.0
    draw.stack(1, 3, Box(x - 0.2, bar.y0, x + 0.2, bar.y1))
    draw.box("met3", x - 0.2, 0, x + 0.2, bar.y1)
    return x


class Row:
    """Devices side by side on one baseline, joined by met2 buses along the row.

    buses lists the nets from the bottom up, each a name or (name, height). A part is
    (name, lengths, finger, cols, gates) with an optional kind of its own.
    """

    def __init__(self, draw, x, y, kind, parts, buses, gap=1.0, bus=0.4, bus_space=0.25, min_width=0.0,
                 column=SD, bus_start=0.05, both_ends=False):
        self.draw = draw
        buses = [(b, bus) if isinstance(b, str) else b for b in buses]
        need = sum(h for _, h in buses) + bus_space * (len(buses) - 1) + 2 * bus_start
        self.devices = {}
        widths = [(sum(p[1]) if isinstance(p[1], list) else p[1] * len(p[4])) + (len(p[4]) + 1) * column
                  for p in parts]
        # spread the devices over min_width, to leave tracks for the trunks above them
        if len(parts) > 1 and sum(widths) + gap * (len(parts) - 1) < min_width - 1.4:
            gap = snap((min_width - 1.4 - sum(widths)) / (len(parts) - 1))
        cursor = x
        for part in parts:
            name, lengths, finger, cols, gates = part[:5]
            room = max(0.02, need - finger)
            device = Mos(draw, cursor, y, part[5] if len(part) > 5 else kind, lengths, finger, cols, gates,
                         top_room=room, column=column, both_ends=both_ends)
            if len(device.gate_nets) > 1 and finger < need:
                raise ValueError(f"{name}: {finger} um fingers leave no room for {len(buses)} buses")
            self.devices[name] = device
            cursor = device.diff.x1 + gap
        self.box = self.devices[parts[0][0]].box
        for device in self.devices.values():
            self.box = self.box.union(device.box)
        if self.box.w < min_width:
            self.box = Box(self.box.x0, self.box.y0, self.box.x0 + min_width, self.box.y1)
        self.buses = {}
        y0 = y + bus_start
        for net, height in buses:
            strips = [s for d in self.devices.values() for s in d.terminals(net)]
            if strips:
                bar = Box(min(s.x0 for s in strips) - 0.1, y0, max(s.x1 for s in strips) + 0.1, y0 + height)
                self.buses[net] = draw.box("met2", bar)
                for strip in strips:
                    draw.cuts("via1", Box(strip.x0, bar.y0, strip.x1, bar.y1), 0.15, 0.17, 0.055, 0.085)
            y0 += height + bus_space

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

    def free(self, x, y0, y1, width=TRUNK):
        return all(abs(x - px) >= self.pitch + (width + pw) / 2 - TRUNK - 1e-6
                   or y1 < py0 - 0.4 or y0 > py1 + 0.4 for px, py0, py1, pw in self.placed)

    def add(self, y0, y1, drops, x_range=None, x=None, name="", width=TRUNK):
        """drops is a list of (level, box), or (row, net) for a bus that may be lengthened."""
        fixed = [box for level, box in drops if isinstance(level, int)]
        if x is None:
            low, high = x_range or (-1e9, 1e9)
            if fixed:
                low = max(low, max(box.x0 for box in fixed) + width / 2 + 0.1)
                high = min(high, min(box.x1 for box in fixed) - width / 2 - 0.1)
            buses = [level.buses[net] for level, net in drops if not isinstance(level, int)]
            middle = (low + high) / 2
            if buses and not fixed:
                middle = (max(bar.x0 for bar in buses) + min(bar.x1 for bar in buses)) / 2
            candidates = [snap(low + i * 0.1) for i in range(int((high - low) / 0.1 + 1e-6) + 1)]
            candidates.sort(key=lambda c: abs(c - middle))
            x = next((c for c in candidates if self.free(c, y0, y1, width)), None)
            if x is None:
                raise ValueError(f"no track for {name} between {low:.2f} and {high:.2f}")
        draw = self.draw
        draw.box("met3", x - width / 2, y0, x + width / 2, y1)
        for level, box in drops:
            if not isinstance(level, int):
                level, box = 2, level.extend(box, x - width / 2 - 0.1, x + width / 2 + 0.1)
            area = Box(x - width / 2, box.y0, x + width / 2, box.y1)
            if level == 1:
                draw.stack(1, 3, area, pad=False)
                pad = draw.box("met3", area.grow(0, max(0, (0.6 - area.h) / 2)))
                y0, y1 = min(y0, pad.y0), max(y1, pad.y1)
            elif level == 2:
                draw.cuts("via2", area, 0.2, 0.2, 0.1, min(0.085, (area.h - 0.2) / 2))
            elif level == 4:
                draw.cuts("via3", area, 0.2, 0.2, 0.1, 0.1)
        self.placed.append((x, y0, y1, width))
        return x


def amplifier(name, ratio, reg, inn_x):
    """boost_amp in seven rows: input pair, NMOS folding branch and five rows of PMOS sources.

    The cell's origin is the bottom left corner. The input pair faces the node row below, so
    the inn strap comes out at the bottom near inn_x, and every other input leaves upwards.
    """
    draw = Drawing(name)
    trunks = Trunks(draw)
    size = {key: (snap(w * ratio), l) for key, (w, l) in AMP.items()}
    size.update({key: (snap(w * reg), l) for key, (w, l) in AMP_REG.items()})
    margin, well_gap = 0.5, 0.45

    def device(key, source, drain, gate, kind=None, name=None):
        count, finger = fingers(size[key][0], FINGER)
        part = (name or key, size[key][1], finger, *alternate(count, source, drain, gate))
        return part + (kind,) if kind else part

    def fixed(key, cols, gate):
        width, length = AMP_FIXED[key]
        return (key, length, width, cols, [gate])

    # input pair, interdigitated, in a well of its own on the tail
    count, finger = fingers(size["pair"][0], AMP_FINGER["pair"], multiple=4)
    cols, gates = interdigitate(count, count, "tail", "fold_r", "fold_l", "inn", "inp")
    pair_y = margin + 0.41 + 0.18 + 0.34 + STRAP + margin
    pair = Row(draw, margin + 0.41 + 0.18 + 0.3, pair_y, "p",
               [("pair", size["pair"][1], finger, cols, gates)], [("tail", AMP_TAIL_BUS), "fold_l", "fold_r"],
               min_width=AMP_MIN_WIDTH)
    pair_ring, pair_outer = ring(draw, pair.box.grow(margin), "n")

    # folding branch and regulation, lvt cascodes on the substrate
    sink_count, sink_finger = fingers(size["sink"][0], AMP_FINGER["sink"], multiple=4)
    sink_cols, sink_gates = interdigitate(sink_count, sink_count, "vss", "fold_l", "fold_r",
                                          "mirror", "mirror")
    n_y = pair_outer.y1 + 0.18 + well_gap + 0.41 + margin + STRAP_GAP + STRAP
    n_x = pair.box.x0
    width = max(pair.box.w, AMP_MIN_WIDTH)
    folding = Row(draw, n_x, n_y, "n", [
        fixed("off", ["mirror", "vss"], "en_b"),
        device("cascode", "fold_l", "mirror", "nc_gate", kind="nlvt", name="cas_l"),
        ("sink", size["sink"][1], sink_finger, sink_cols, sink_gates),
        device("cascode", "fold_r", "out", "reg", kind="nlvt", name="cas_r"),
        device("reg", "vss", "reg", "fold_r", kind="nlvt"),
        fixed("off_r", ["reg", "vss"], "en_b"),
        fixed("fix_n", ["out", "vg_fixed"], "en_b"),
    ], [("mirror", AMP_OUT_BUS), "fold_l", ("vss", AMP_VSS_BUS), "fold_r", ("out", AMP_OUT_BUS), "reg", "vg_fixed"],
        min_width=width)
    n_ring, n_outer = ring(draw, folding.box.grow(margin), "p")

    # sources in one well on vdda; the top source is split over four rows
    def top_part(name, share):
        count, finger = fingers(snap(size["top"][0] * share / sum(TOP_SPLIT)), FINGER)
        return (name, size["top"][1], finger, *alternate(count, "vdda", "ptop", "top_gate"))

    p_y = n_outer.y1 + well_gap + 0.18 + 0.41 + margin + STRAP_GAP + STRAP
    tail_row = Row(draw, n_x, p_y, "p", [
        device("tail", "vdda", "tail", "tail_gate"),
        fixed("fix_p", ["out", "vg_fixed"], "en"),
    ], [("tail", AMP_TAIL_BUS), ("vdda", AMP_VDDA_BUS), ("out", AMP_OUT_BUS), "vg_fixed"],
        min_width=width)
    width = max(width, tail_row.box.w)
    cascode_row = Row(draw, n_x, tail_row.box.y1 + 1.0 + STRAP_GAP + STRAP, "p", [
        top_part("top", TOP_SPLIT[0]), device("out_cascode", "ptop", "out", "pc_gate"),
    ], [("vdda", AMP_ROW_VDDA), ("ptop", AMP_OUT_BUS), ("out", AMP_OUT_BUS)], min_width=width)
    load_row = Row(draw, n_x, cascode_row.box.y1 + 1.0 + STRAP_GAP + STRAP, "p", [
        top_part("top_b", TOP_SPLIT[1]), device("reg_load", "vdda", "reg", "top_gate"),
    ], [("vdda", AMP_ROW_VDDA), ("ptop", AMP_OUT_BUS), "reg"], min_width=width)
    left_row = Row(draw, n_x, load_row.box.y1 + 1.0 + STRAP_GAP + STRAP, "p", [
        top_part("top_c", TOP_SPLIT[2]), device("top_left", "vdda", "mirror", "topl_gate"),
    ], [("vdda", AMP_VDDA_BUS), ("ptop", AMP_OUT_BUS), ("mirror", AMP_OUT_BUS)], min_width=width)
    top_row = Row(draw, n_x, left_row.box.y1 + 1.0 + STRAP_GAP + STRAP, "p", [
        top_part("top_d", TOP_SPLIT[3]),
    ], [("vdda", AMP_ROW_VDDA), ("ptop", AMP_OUT_BUS)], min_width=width)
    p_rows = (tail_row, cascode_row, load_row, left_row, top_row)
    sources = tail_row.box
    for row in p_rows[1:]:
        sources = sources.union(row.box)
    p_ring, p_outer = ring(draw, sources.grow(margin), "n")
    # Taps between the rows keep every p-diffusion within 15 um of one.
    for low_row, high_row in zip(p_rows, p_rows[1:]):
        y = (low_row.box.y1 + high_row.box.y0) / 2
        tap_strip(draw, Box(p_ring["left"].x1, y - 0.205, p_ring["right"].x0, y + 0.205), "n")

    # rings onto their buses
    for row, net, sides in ((pair, "tail", pair_ring), (folding, "vss", n_ring),
                            *((row, "vdda", p_ring) for row in p_rows)):
        tie_ring(draw, row, net, sides)

    # connections between rows
    top = p_outer.y1 + 0.18
    low = pair_outer.y0 - 0.18
    t = trunks.add
    ports = {}

    # Every gate trunk runs up to the band, so no two may share a track. Taking the straps in
    # order of their right ends and each trunk as far left as it can go finds tracks whenever
    # any assignment exists. The last three only reach a bus of their own cell.
    # The upper three parts of the top source take one trunk, which drops on each strap; its track
    # must lie over all three.
    top_straps = [load_row.strap("top_b"), left_row.strap("top_c"), top_row.strap("top_d")]
    shared_gate = Box(max(b.x0 for b in top_straps), top_straps[0].y0, min(b.x1 for b in top_straps),
                      top_straps[0].y1)
    shared = dict(top_gate_b=top_straps)
    gates = [("inp", pair.strap("pair", "inp")), ("nc_gate", folding.strap("cas_l")),
             ("en_b", folding.strap("off")), ("en_b_r", folding.strap("off_r")),
             ("en_b_f", folding.strap("fix_n")), ("tail_gate", tail_row.strap("tail")),
             ("en", tail_row.strap("fix_p")), ("topl_gate", left_row.strap("top_left")),
             ("top_gate", cascode_row.strap("top")), ("pc_gate", cascode_row.strap("out_cascode")),
             ("top_gate_b", shared_gate), ("top_gate_r", load_row.strap("reg_load")),
             ("mirror", folding.strap("sink")), ("reg", folding.strap("cas_r")),
             ("fold_r", folding.strap("reg"))]
    inner = dict(mirror=[(folding, "mirror")],
                 reg=[(folding, "reg"), (load_row, "reg")], fold_r=[(folding, "fold_r")])
    edge = TRUNK / 2 + 0.1
    last = -1e9
    for key, strap in sorted(gates, key=lambda g: g[1].x1):
        x = snap(max(strap.x0 + edge, last + trunks.pitch))
        if x > strap.x1 - edge:
            raise ValueError(f"no track for the {key} gate trunk")
        if key in inner:
            end = max(bus.y1 for bus in (row.buses[net] for row, net in inner[key]))
            t(strap.y0, end, [(1, strap)] + inner[key], x=x, name=key)
        else:
            ports[key] = t(strap.y0, top, [(1, box) for box in shared.get(key, [strap])], x=x, name=key)
        last = x
    inn = pair.strap("pair", "inn")
    ports["inn"] = t(low, inn.y1, [(1, inn)], x_range=(inn_x - 2, inn_x + 2), name="inn")
    span = (pair_outer.x0 + 0.6, max(pair_outer.x1, n_outer.x1, p_outer.x1) - 0.6)
    for net, rows in (("fold_l", (pair, folding)), ("fold_r", (pair, folding)), ("tail", (pair, tail_row)),
                      ("ptop", (cascode_row, load_row, left_row, top_row)), ("mirror", (folding, left_row))):
        t(rows[0].buses[net].y0, rows[-1].buses[net].y1, [(row, net) for row in rows], span, name=net,
          width=dict(tail=AMP_TAIL_BUS, ptop=AMP_OUT_BUS, mirror=AMP_OUT_BUS).get(net, TRUNK))
    ports["out"] = t(folding.buses["out"].y0, top,
                     [(folding, "out"), (tail_row, "out"), (cascode_row, "out")], span, name="out",
                     width=AMP_OUT_BUS)
    ports["vg_fixed"] = t(folding.buses["vg_fixed"].y0, top, [(folding, "vg_fixed"), (tail_row, "vg_fixed")],
                          span, name="vg_fixed")
    for i in range(AMP_SUPPLY_TRUNKS if ratio >= 1 else 1):
        ports[f"vdda{i}"] = t(tail_row.buses["vdda"].y0, top, [(row, "vdda") for row in p_rows], span,
                              name="vdda")
        ports[f"vss{i}"] = t(folding.buses["vss"].y0, top, [(folding, "vss")], span, name="vss")
    box = Box(0, low, max(p_outer.x1, n_outer.x1, pair_outer.x1) + 0.18 + 0.3, top)
    return draw, box, ports, dict(tail=pair.buses["tail"])


def pocket(draw, x, y, size, node, buses):
    """An lvt cascode in its own p-well, with a p-tap ring on the node; returns the well hole.

    Every finger is contacted at both ends, which leaves a twelfth of its poly resistance (R24).
    """
    count, finger = fingers(size["w"], size["finger"])
    cols, gates = alternate(count, node, "out", "gate")
    row = Row(draw, x, y, "nlvt", [("cascode", size["l"], finger, cols, gates)], buses, bus_space=0.5,
              column=CASCODE_COLUMN, bus_start=0.15, both_ends=True)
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


def resistor(draw, x, y, size):
    """res_high_po along y with its lower left poly corner at (x, y); returns both terminals."""
    width, length, head = size["w"], size["l"], 2.08
    poly = draw.box("poly", x, y, x + width, y + 2 * head + length)
    draw.box("polyres", x, y + head, x + width, y + head + length)
    draw.box("rpm", poly.grow(max(0.2, (1.27 - width) / 2), 0.2))
    draw.box("psdm", poly.grow(0.5))
    draw.box("npc", poly.grow(0.095))
    slots = int((width - 0.69) / 0.71 + 1e-6) + 1
    start = x + (width - (slots - 1) * 0.71 - 0.19) / 2
    terminals = []
    for slot_y in (y + head - 2.0, y + head + length):
        for i in range(slots):
            sx = start + i * 0.71
            draw.box("licon", sx, slot_y, sx + 0.19, slot_y + 2.0)
        li = draw.box("li", x, slot_y - 0.08, x + width, slot_y + 2.08)
        draw.cuts("mcon", li, 0.17, 0.19, 0.06, 0.06)
        terminals.append(draw.box("met1", li.x0 + 0.02, li.y0 + 0.055, li.x1 - 0.02, li.y1 - 0.06))
    sides, outer = ring(draw, poly.grow(0.5), "p")
    return terminals, sides, outer


def mos_cap(draw, x, y, kind, gate, supply, width, length, finger):
    """MOS capacitor: gate on its net, source, drain and body on the supply, in a tap ring."""
    count = round(width / finger)
    row = Row(draw, x, y, kind, [("cap", length, finger, [supply] * (count + 1), [gate] * count)],
              [(supply, min(1.0, finger - 0.1))])
    sides, outer = ring(draw, row.box.grow(0.5), "p" if kind == "n" else "n")
    tie_ring(draw, row, supply, sides)
    return row, sides, outer


# floorplan of one half; the n half is its mirror image about y = 0

ROW_X0 = 1.0
NODE_GAP = 1.0
CASCODE_Y = 6.1     # The deep n-wells of the two halves must stay 6.3 um apart across the axis.
KEEP_ALIVE_Y = 2.5     # its ring clears the rails on the axis
SWITCH_BUS_Y = 1.2  # node bus over the switch row, kept off its mirror image
TAP_Y = 7.2         # tap strip above that bus


def pair_x(k):
    """Left edge of switch pair k; k = -1 and k = UNARY are the dummies."""
    return ROW_X0 + (k + 1) * SWITCH_PITCH


def switch_rows():
    """Heights of the gate and contact rows of one switch above the shared source row on the axis."""
    length = SWITCH["l"]
    gate_low = 0.165
    drain = gate_low + length + 0.08
    gate_high = drain + 0.25
    outer = gate_high + length + 0.08
    return gate_low, drain, gate_high, outer


def contact_row(draw, x, y, metal_low, metal_high):
    """Licons, li and mcons along the width of a switch finger at height y, with met1 over them."""
    width = SWITCH["w"] / SWITCH["fingers"]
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


def switch_half(draw, x, dummy, strip):
    """The upper switch of one pair: two fingers on a shared drain, the drain's way up to the node
    bus and the gate's up to met4. The source row on the axis and the gate lines are drawn by the
    top cell."""
    width, length = SWITCH["w"] / SWITCH["fingers"], SWITCH["l"]
    gate_low, drain, gate_high, outer = switch_rows()
    draw.box("diff", x, 0, x + width, outer + 0.23)
    draw.box("nsdm", x - 0.125, 0, x + width + 0.125, outer + 0.355)
    for y in (gate_low, gate_high):
        draw.box("poly", x - 0.13, y, x + width + 0.53, y + length)
    bar = x + width + 0.2
    draw.box("poly", bar, gate_low, bar + 0.33, gate_high + length)
    draw.box("licon", bar + 0.08, drain, bar + 0.25, drain + 0.17)
    draw.box("npc", bar - 0.02, drain - 0.1, bar + 0.35, drain + 0.27)
    draw.box("li", bar, drain, bar + 0.33, drain + 0.17)
    draw.box("mcon", bar + 0.08, drain, bar + 0.25, drain + 0.17)
    draw.box("met1", bar, drain - 0.065, bar + 0.33, drain + 0.235)
    draw.box("via1", bar + 0.09, drain + 0.01, bar + 0.24, drain + 0.16)
    line = x + width + 0.205
    if dummy:
        draw.box("met2", line, drain - 0.065, line + 0.32, strip.y1)
    else:
        draw.stack(2, 4, Box(line, drain - 0.065, line + 0.32, drain + 0.335))

    # drain to the node bus on met3, source to its line in the middle
    contact_row(draw, x, drain, drain - 0.06, drain + 0.23)
    pad = Box(x + 0.145, drain - 0.1, x + 0.425, SWITCH_BUS_Y + 0.385)
    draw.box("met2", pad if not dummy else Box(pad.x0, pad.y0, pad.x1, strip.y1))
    draw.box("via1", x + 0.22, drain + 0.01, x + 0.37, drain + 0.16)
    if not dummy:
        draw.box("via2", pad.x0 + 0.04, SWITCH_BUS_Y + 0.1, pad.x0 + 0.24, SWITCH_BUS_Y + 0.3)
    contact_row(draw, x, outer, outer - 0.06, outer + 0.23)
    middle = x + width / 2
    draw.box("via1", middle - 0.075, outer + 0.01, middle + 0.075, outer + 0.16)

    # dummies tie their drain and gate to the tap strip
    if dummy:
        draw.box("via1", pad.cx - 0.075, strip.cy - 0.075, pad.cx + 0.075, strip.cy + 0.075)
        draw.box("via1", line + 0.085, strip.cy - 0.075, line + 0.235, strip.cy + 0.075)


def half(name):
    draw = Drawing(name)
    info = {}

    # switch row, its node bus and the tap strip above it
    row_end = pair_x(UNARY) + SWITCH_PITCH
    strip = Box(ROW_X0 - 0.6, TAP_Y, row_end + 0.4, TAP_Y + 0.41)
    for k in range(-1, UNARY + 1):
        switch_half(draw, pair_x(k), k in (-1, UNARY), strip)
    tap_strip(draw, strip, "p")
    info["tap_strip"] = strip
    jog_x = row_end + 0.5
    for k in range(UNARY):
        height = max(0.5, math.ceil((k + 1) * CELL_CURRENT / SWITCH_BUS_DENSITY / GRID) * GRID)
        end = pair_x(k + 1) if k < UNARY - 1 else jog_x + JOG
        switch_bus = draw.box("met3", pair_x(k), SWITCH_BUS_Y, end, SWITCH_BUS_Y + height)

    # unary keep-alive sink, its node bus level with the cascode's
    count, finger = fingers(UNARY_KEEP_ALIVE["w"], UNARY_KEEP_ALIVE["finger"])
    keep_u = Row(draw, jog_x + JOG + 0.5 + 0.91, KEEP_ALIVE_Y, "n",
                 [("ka", UNARY_KEEP_ALIVE["l"], finger, *alternate(count, "vss", "node", "vb_ka"))],
                 [("vss", 3.2), ("node", NODE_BUS)], bus_space=0.4, bus_start=0.1)
    keep_u_ring, keep_u_outer = ring(draw, keep_u.box.grow(0.5), "p")
    tie_ring(draw, keep_u, "vss", keep_u_ring)
    draw.box("met1", strip.x1 - 0.5, strip.y0, keep_u_ring["left"].x1, strip.y1)

    # cascodes in their wells
    hole_x = keep_u_outer.x1 + NODE_GAP + 0.45 + 1.2
    cas_u, hole_u = pocket(draw, hole_x + 1.21, CASCODE_Y, UNARY_CASCODE, "node",
                           [("node", NODE_BUS), ("out", NODE_BUS)])
    cas_b, hole_b = pocket(draw, hole_u.x1 + 2.5 + 1.21, CASCODE_Y, BINARY_CASCODE, "bnode",
                           [("bnode", 3.3), ("out", 5.6)])
    dnwell, dn_outer, dn_ring = deep_well(draw, [hole_u, hole_b])
    info["holes"] = [hole_u, hole_b]
    info["dnwell"] = dnwell

    # Each gate strap leaves on a met4 stack whose met3 pad sits just under the source bus, so
    # the met3 plates over the source buses start 0.45 um above that pad.
    gate_stacks = {}
    for key, row in (("u", cas_u), ("b", cas_b)):
        strap = row.strap("cascode")
        area = Box(strap.x1 - 0.9, strap.y0, strap.x1 - 0.1, strap.y1)
        draw.stack(1, 4, area)
        gate_stacks[key] = area
    plate_y0 = snap(max(a.cy for a in gate_stacks.values()) + 0.25 + 0.45)

    # node plates on met3, the unary one running back to the switch row's bus
    node_u = cas_u.buses["node"]
    plate_u = draw.box("met3", jog_x, plate_y0, node_u.x1, node_u.y1)
    draw.box("met3", jog_x, switch_bus.y0, jog_x + JOG, node_u.y1)
    for bus in (node_u, keep_u.buses["node"]):
        draw.cuts("via2", Box(bus.x0, plate_y0, bus.x1, bus.y1), 0.2, 0.2, 0.1, 0.1)
    info["node_u"] = plate_u

    # output islands on met3 under a met4 plate that rises to the top edge
    outs = []
    for row in (cas_u, cas_b):
        bus = row.buses["out"]
        draw.box("met3", bus)
        draw.cuts("via2", bus, 0.2, 0.2, 0.1, 0.1)
        draw.cuts("via3", bus, 0.2, 0.2, 0.1, 0.1)
        outs.append(bus)
    riser_x = dn_outer.x1 + 0.6
    out_low = outs[0].y0
    for bus in outs:
        draw.box("met4", bus)
    draw.box("met4", outs[0].x0, out_low, riser_x + OUTPUT_BUS, outs[0].y1)

    # binary keep-alive sink beyond the riser, its node bus under the binary plate
    count, finger = fingers(BINARY_KEEP_ALIVE["w"], BINARY_KEEP_ALIVE["finger"])
    keep_b = Row(draw, riser_x + OUTPUT_BUS + 0.6 + 0.91, KEEP_ALIVE_Y, "n",
                 [("ka", BINARY_KEEP_ALIVE["l"], finger, *alternate(count, "vss", "bnode", "vb_ka"))],
                 [("vss", 2.0), ("bnode", 3.6)], bus_space=0.4, bus_start=0.1)
    keep_b_ring, keep_b_outer = ring(draw, keep_b.box.grow(0.5), "p")
    tie_ring(draw, keep_b, "vss", keep_b_ring)
    node_b = cas_b.buses["bnode"]
    ka_node_b = keep_b.buses["bnode"]
    plate_b = draw.box("met3", node_b.x0, plate_y0, ka_node_b.x1, node_b.y1)
    draw.cuts("via2", Box(node_b.x0, plate_y0, node_b.x1, node_b.y1), 0.2, 0.2, 0.1, 0.1)
    draw.cuts("via2", Box(ka_node_b.x0, plate_y0, ka_node_b.x1, ka_node_b.y1), 0.2, 0.2, 0.1, 0.1)
    info["node_b"] = plate_b

    # gate resistors and capacitors, binary first; the binary gate takes the upper terminal and
    # the unary gate the lower one, so that the two gate lines never cross
    x = keep_b_outer.x1 + 1.5
    terminals, rings, outers = {}, [], [keep_b_outer]
    for key, res_size, cap_size in (("b", BINARY_GATE_RESISTOR, BINARY_GATE_CAP),
                                    ("u", UNARY_GATE_RESISTOR, UNARY_GATE_CAP)):
        (low, high), res_ring, res_outer = resistor(draw, x + 0.91, KEEP_ALIVE_Y, res_size)
        gate, hold = (high, low) if key == "b" else (low, high)
        cap, cap_ring, cap_outer = mos_cap(draw, res_outer.x1 + 1.81, hold.cy + 0.325, "n", "hold", "vss",
                                           cap_size["w"], cap_size["l"], cap_size["finger"])
        rings += [res_ring, cap_ring]
        outers += [res_outer, cap_outer]
        feet = [Box(term.x1 - 0.8, term.cy - 0.4, term.x1, term.cy + 0.4) for term in (gate, hold)]
        strap = cap.strap("cap")
        feet.append(Box(strap.x0 + 0.1, strap.y0, strap.x0 + 0.9, strap.y1))
        for foot in feet:
            draw.stack(1, 4, foot)
        terminals[key] = feet
        x = max(res_outer.x1, cap_outer.x1) + 1.5
    nodes_right = x

    # resistor heads to their capacitor gates on met4
    head, cap_gate = terminals["b"][1:]
    hold_b = draw.box("met4", head.x0, head.y0, cap_gate.x1, head.y1)
    head, cap_gate = terminals["u"][1:]
    hold_u = draw.box("met4", head.x0, head.y0, cap_gate.x1, head.y1)
    info["hold"] = dict(u=hold_u, b=hold_b)

    # cascode gates to their resistors on met4, the unary line under the binary one
    for key, y in (("u", 4.55), ("b", None)):
        stack, foot = gate_stacks[key], terminals[key][0]
        y = stack.cy if y is None else y
        draw.wire("met4", 0.5, [(stack.cx, stack.cy), (stack.cx, y), (foot.cx, y), (foot.cx, foot.cy)])
        info[f"gate_{key}"] = Box(stack.cx, y - 0.25, stack.cx + 1.0, y + 0.25)

    # supplies and keep-alive gates go down to the rails on the axis, the sinks' sources on
    # wide stubs straight from their buses
    info["vss_stubs"] = [drop(draw, sides) for sides in rings]
    info["vdda_stubs"] = [drop(draw, dn_ring)]
    info["ka_stubs"], info["sink_stubs"] = [], []
    for row, count in ((keep_u, 3), (keep_b, 1)):
        strap = row.strap("ka")
        ka_x = strap.x1 - 0.6
        draw.stack(1, 3, Box(ka_x - 0.2, strap.y0, ka_x + 0.2, strap.y1))
        draw.box("met3", ka_x - 0.2, 0, ka_x + 0.2, strap.y1)
        info["ka_stubs"].append(ka_x)
        bus = row.buses["vss"]
        for i in range(count):
            x = bus.x0 + 1.0 + i * (ka_x - 1.4 - bus.x0 - 1.0) / max(1, count - 1)
            draw.box("met3", x - SINK_STUB / 2, 0, x + SINK_STUB / 2, bus.y1)
            draw.cuts("via2", Box(x - SINK_STUB / 2, bus.y0, x + SINK_STUB / 2, bus.y1), 0.2, 0.2, 0.1, 0.1)
            info["sink_stubs"].append(x)

    # amplifiers, the unary one over its sink and cascode, the binary one beyond the riser
    amp_y = max(dnwell.y1 + 4.5 + 0.1, max(outer.y1 for outer in outers) + 1.0)
    amps = {}
    for key, params, x0, target in (("u", UNARY_AMP, jog_x, keep_u.buses["node"].cx),
                                    ("b", BINARY_AMP, riser_x + OUTPUT_BUS + 0.6, ka_node_b.cx)):
        cell_draw, box, ports, inner = amplifier(f"boost_amp_{key}", params["ratio"], params["reg"],
                                                 target - x0)
        origin = (x0 - box.x0, amp_y - box.y0)
        draw.cell.add(gdstk.Reference(cell_draw.cell, origin))
        amps[key] = dict(box=box.moved(*origin), tail=inner["tail"].moved(*origin),
                         ports={k: snap(v + origin[0]) for k, v in ports.items()})
    if amps["u"]["box"].x1 > riser_x - 0.5:
        raise ValueError("the unary amplifier runs into the output riser")
    amp_top = max(a["box"].y1 for a in amps.values())
    info["amps"] = amps

    # amplifier inputs from their node plates
    for key, low in (("u", plate_u.y1 - 1.0), ("b", plate_b.y0)):
        x = amps[key]["ports"]["inn"]
        draw.box("met3", x - TRUNK / 2, low, x + TRUNK / 2, amps[key]["box"].y0 + 0.1)

    # band of shared nets above the amplifiers
    band_x0 = jog_x
    right = max(amps["b"]["box"].x1, nodes_right) + 0.5
    y = amp_top + 0.6
    band = {}
    for net in BAND:
        height = BAND_SUPPLY if net in ("vdda", "vss") else 0.4
        band[net] = draw.box("met2", band_x0, y, right, y + height)
        y += height + 0.3
    top = y + 0.3
    info["band"] = band
    for key, amp in amps.items():
        for port, x in amp["ports"].items():
            net = AMP_PORTS.get(port, port.rstrip("0123456789"))
            if net in band:
                bar = band[net]
                draw.box("met3", x - TRUNK / 2, amp["box"].y1 - 0.1, x + TRUNK / 2, bar.y1)
                draw.cuts("via2", Box(x - TRUNK / 2, bar.y0, x + TRUNK / 2, bar.y1), 0.2, 0.2, 0.1, 0.1)
            elif port == "out":
                draw.box("met3", x - TRUNK / 2, amp["box"].y1 - 0.1, x + TRUNK / 2, top)

    # output riser on met4 to the top edge
    out_riser = draw.box("met4", riser_x, out_low, riser_x + OUTPUT_BUS, top)
    info["out_riser"] = out_riser

    info["top"] = top
    info["right"] = right
    info["row_end"] = row_end
    return draw, info


def shared_rows(draw, x, y_p, y_n, min_width):
    """Enable, tail gate and top source gates: PMOS row above the axis, NMOS row below it."""
    def part(name, cols, gates):
        w, l = SHARED[name]
        return (name, l, w, cols, gates)

    count, finger = fingers(SHARED["trd"][0], FINGER)
    pmos = Row(draw, x, y_p, "p", [
        part("enb_p", ["en_b", "vdda"], ["boost_en"]),
        part("en_p", ["en", "vdda"], ["en_b"]),
        part("tgp", ["tail_gate", "vb_tail"], ["en_b"]),
        part("tgoff", ["tail_gate", "vdda"], ["en"]),
        part("troff", ["top_gate", "vdda"], ["en"]),
        ("trd", SHARED["trd"][1], finger, *alternate(count, "vdda", "top_gate", "top_gate")),
        part("tloff", ["topl_gate", "vdda"], ["en"]),
        part("tld", ["vdda", "topl_gate"], ["topl_gate"]),
    ], ["en_b", "en", "tail_gate", "vb_tail", "vdda", "top_gate", "topl_gate"], min_width=min_width)
    width, length = SHARED["trs"]
    nmos = Row(draw, x, y_n, "n", [
        part("enb_n", ["en_b", "vss"], ["boost_en"]),
        part("en_n", ["en", "vss"], ["en_b"]),
        part("tgn", ["tail_gate", "vb_tail"], ["en"]),
        part("tren", ["top_gate", "top_sw"], ["en"]),
        # xtrs and xtls share their source and their gate strap
        ("trs", length, width, ["top_sw", "vss", "topl_sw"], ["vb_ns", "vb_ns"]),
        part("tlen", ["topl_sw", "topl_gate"], ["en"]),
    ], ["en_b", "en", "tail_gate", "vb_tail", "top_gate", "top_sw", "topl_sw", "topl_gate", "vss"],
        min_width=min_width)
    return pmos, nmos


def decaps(draw, x, y, kind, table):
    """MOS decoupling capacitors side by side, source, drain and body on the supply."""
    supply = "vdda" if kind == "p" else "vss"
    parts = []
    for name, (gate, width, length, finger) in table.items():
        count = round(width / finger)
        parts.append((name, length, finger, [supply] * (count + 1), [gate] * count))
    return Row(draw, x, y, kind, parts, [(supply, 1.0)])


def build():
    top_draw = Drawing("outstage")
    cell = top_draw.cell
    half_draw, info = half("outstage_half")
    cell.add(gdstk.Reference(half_draw.cell, (0, 0)))
    cell.add(gdstk.Reference(half_draw.cell, (0, 0), x_reflection=True))
    draw = top_draw
    top = info["top"]
    labels = []

    # source row of every switch pair, on the axis, and the lines of each pair to the top edge
    strip = info["tap_strip"]
    width = SWITCH["w"] / SWITCH["fingers"]
    gate_y = switch_rows()[1] + 0.135
    for k in range(-1, UNARY + 1):
        x = pair_x(k)
        middle = x + width / 2
        contact_row(draw, x, -0.085, -0.145, 0.145)
        draw.box("via1", middle - 0.075, -0.075, middle + 0.075, 0.075)
        if k in (-1, UNARY):
            draw.box("met2", middle - 0.16, -0.16, middle + 0.16, strip.y1)
            draw.box("met2", middle - 0.16, -strip.y0 + 0.3, middle + 0.16, 0)
            draw.box("via1", middle - 0.075, strip.cy - 0.075, middle + 0.075, strip.cy + 0.075)
            continue

        # The sp and sn lines leave side by side on met4, with the source line on met2 midway
        # under them. The two gate lines have the same shape turned half a turn about the gate:
        # a jog from the gate's pad and a run from below the axis to the top edge. Each then has
        # the same length, a vss shield on its far side and the source line at the same
        # distance, so a complementary pair of edges kicks the source line by equal and opposite
        # charges. With only the sp line beside it (7.3 fF), the converter's rising and falling
        # transitions differed and the SFDR at tt fell to 47.9 dB.
        gate = x + width + 0.365
        # the n switch's outer source row
        draw.box("met2", middle - 0.16, -switch_rows()[3] - 0.23, middle + 0.16, 0)
        draw.wire("met2", 0.32, [(middle, 0), (middle, SOURCE_JOG_Y), (gate, SOURCE_JOG_Y)])
        draw.box("met2", gate - 0.16, SOURCE_JOG_Y, gate + 0.16, top)
        for sign, name in ((-1, "sp"), (1, "sn")):
            line = gate + sign * GATE_JOG
            draw.box("met4", line - 0.15, -gate_y - 0.15, line + 0.15, top)
            draw.wire("met4", 0.3, [(gate, -sign * gate_y), (line, -sign * gate_y)])
            labels.append((4, f"{name}{k}", line, top - 0.3))
        labels.append((2, f"cs{k}", gate, top - 0.2))

    # Shields on vss between the pairs and beyond the row's ends, tied to the tap strip. Without
    # them each gate line saw the next pair's line of the other polarity, so its delay followed
    # the neighbour's code; in the step, where every neighbour moves, the two end lines switched
    # 10 ps before the rest.
    for k in range(UNARY + 1):
        line = pair_x(k) + width + 0.365 - 2 * GATE_JOG
        draw.box("met4", line - 0.15, -gate_y - 0.15, line + 0.15, top)
        # the last one lands on the end dummy's source line, which has its own via to the strip
        draw.stack(2 if k == UNARY else 1, 4, Box(line - 0.2, strip.y0, line + 0.2, strip.y1))

    # rails on the axis
    x0 = info["row_end"] + 0.5 + JOG + 0.5
    x_col = info["right"] + 1.0
    rails = dict(vb_ka=(0.35, 0.75), vss=(-0.2, 0.2), vdda=(-0.75, -0.35))
    for net, xs in (("vss", info["vss_stubs"]), ("vdda", info["vdda_stubs"]), ("vb_ka", info["ka_stubs"])):
        y0, y1 = rails[net]
        for x in xs:
            draw.cuts("via2", Box(x - 0.2, y0, x + 0.2, y1), 0.2, 0.2, 0.1, 0.1)
    for x, width in [(x, TRUNK) for x in info["vss_stubs"]] + [(x, SINK_STUB) for x in info["sink_stubs"]]:
        draw.cuts("via3", Box(x - width / 2, -1.5, x + width / 2, 1.5), 0.2, 0.2, 0.1, 0.1)

    # shared column
    trunks = Trunks(draw)
    # The NMOS rows hang below the axis rails, so a throwaway copy measures their height first.
    probe = Drawing("probe")
    _, probe_n = shared_rows(probe, 0, 0, 0, SHARED_MIN_WIDTH)
    probe_d = decaps(probe, 0, 0, "n", DECAP_N)
    row_x = x_col + 0.5 + 0.41 + 0.18 + 0.3
    ring_gap = 0.5 + 0.41 + 0.5
    y_p = rails["vb_ka"][1] + ring_gap + STRAP_GAP + STRAP + 0.3
    y_n = rails["vdda"][0] - ring_gap - 0.3 - probe_n.box.y1
    pmos, nmos = shared_rows(draw, row_x, y_p, y_n, SHARED_MIN_WIDTH)
    pdecap = decaps(draw, row_x, pmos.box.y1 + 1.0 + STRAP_GAP + STRAP, "p", DECAP_P)
    ndecap = decaps(draw, row_x, nmos.box.y0 - 1.0 - probe_d.box.y1, "n", DECAP_N)
    p_ring, p_outer = ring(draw, pmos.box.union(pdecap.box).grow(0.5), "n")
    n_ring, n_outer = ring(draw, nmos.box.union(ndecap.box).grow(0.5), "p")
    for sides, kind, y in ((p_ring, "n", (pmos.box.y1 + pdecap.box.y0) / 2),
                           (n_ring, "p", (nmos.box.y0 + ndecap.box.y1) / 2)):
        tap_strip(draw, Box(sides["left"].x1, y - 0.205, sides["right"].x0, y + 0.205), kind)
    for row, net, sides in ((pmos, "vdda", p_ring), (pdecap, "vdda", p_ring), (nmos, "vss", n_ring),
                            (ndecap, "vss", n_ring)):
        tie_ring(draw, row, net, sides)
    x_end = max(p_outer.x1, n_outer.x1) + 0.18 + 0.5
    band = {}
    for net, bar in info["band"].items():
        band[net] = draw.box("met2", bar.x0, bar.y0, x_end, bar.y1)
        band["-" + net] = draw.box("met2", bar.x0, -bar.y1, x_end, -bar.y0)
    for net, (y0, y1) in rails.items():
        rails[net] = draw.box("met2", x0, y0, x_end, y1)
    vss_rail = draw.box("met4", x0, -VSS_RAIL, x_end, VSS_RAIL)

    span = (x_col + 0.5, x_end - 0.5)
    t = trunks.add
    x = t(nmos.strap("enb_n").y0, top, [(1, nmos.strap("enb_n")), (1, pmos.strap("enb_p"))], name="boost_en")
    labels.append((3, "boost_en", x, top - 0.3))
    x = t(nmos.strap("trs").y0, top, [(1, nmos.strap("trs"))], name="vb_ns")
    labels.append((3, "vb_ns", x, top - 0.3))
    for row, name, net in ((pmos, "en_p", "en_b"), (pmos, "tgp", "en_b"), (pmos, "tgoff", "en"),
                           (pmos, "troff", "en"), (pmos, "trd", "top_gate"), (pmos, "tloff", "en"),
                           (pmos, "tld", "topl_gate"), (nmos, "en_n", "en_b"), (nmos, "tgn", "en"),
                           (nmos, "tren", "en"), (nmos, "tlen", "en")):
        strap = row.strap(name)
        t(strap.y0, row.buses[net].y1, [(1, strap), (row, net)], name=name)
    for row, name in ((pdecap, "dtg"), (pdecap, "dtop"), (pdecap, "dtopl")):
        strap = row.strap(name)
        net = DECAP_P[name][0]
        t(pmos.buses[net].y0, strap.y1, [(1, strap), (pmos, net)], name=name)
    for net, row, name in (("v_cn", pdecap, "dcn"), ("vb_pc", pdecap, "dpc"), ("vb_nc", ndecap, "dnc")):
        strap = row.strap(name)
        x = t(-top, top, [(1, strap), (2, band[net]), (2, band["-" + net])], span, name=net)
        labels.append((3, net, x, top - 0.3))
    for net in ("en", "en_b", "tail_gate", "top_gate", "topl_gate"):
        t(-top, top, [(pmos, net), (nmos, net), (2, band[net]), (2, band["-" + net])], span, name=net)
    x = t(nmos.buses["vb_tail"].y0, top, [(pmos, "vb_tail"), (nmos, "vb_tail")], span, name="vb_tail")
    labels.append((3, "vb_tail", x, top - 0.3))
    for net, count in (("vdda", 5), ("vss", 7)):
        rows = [pmos, pdecap] if net == "vdda" else [nmos, ndecap]
        drops = [(row, net) for row in rows] + [(2, band[net]), (2, band["-" + net]), (2, rails[net])]
        if net == "vss":
            drops.append((4, vss_rail))
        for i in range(count):
            x = t(-top, top, drops, span, name=net, width=SUPPLY_TRUNK)
        labels.append((3, net, x, top - 0.3))
    x = t(-top, top, [(2, band["vg_fixed"]), (2, band["-vg_fixed"])], span, name="vg_fixed")
    labels.append((3, "vg_fixed", x, top - 0.3))
    x = t(rails["vb_ka"].y0, top, [(2, rails["vb_ka"])], span, name="vb_ka")
    labels.append((3, "vb_ka", x, top - 0.3))

    # ports of the two halves, the n half mirrored
    amps = info["amps"]
    riser = info["out_riser"]
    for side, sign in (("p", 1), ("n", -1)):
        labels += [(3, f"u_{side}", info["node_u"].x0 + 1.0, sign * info["node_u"].cy),
                   (3, f"b_{side}", info["node_b"].x1 - 0.5, sign * info["node_b"].cy),
                   (4, f"out{side}", riser.cx, sign * (top - 0.3)),
                   (4, f"gate_u{side}", info["gate_u"].cx, sign * info["gate_u"].cy),
                   (4, f"gate_b{side}", info["gate_b"].cx, sign * info["gate_b"].cy),
                   (3, f"amp_u{side}", amps["u"]["ports"]["out"], sign * (top - 0.3)),
                   (3, f"amp_b{side}", amps["b"]["ports"]["out"], sign * (top - 0.3))]
        for key in ("u", "b"):
            hold = info["hold"][key]
            labels.append((4, f"hold_{key}{side}", hold.cx, sign * hold.cy))
            bar = amps[key]["tail"]
            labels.append((2, f"xa{key}{side}/tail", bar.x0 + 0.3, sign * bar.cy))
    for net in ("tail_gate", "top_gate", "topl_gate"):
        bar = info["band"][net]
        labels.append((2, net, bar.x0 + 0.3, bar.cy))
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
