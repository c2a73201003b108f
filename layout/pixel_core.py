import itertools
import os
import sys

import pya

GRID = 0.005
TRACK = 0.8
STUB = 0.16
LAND = 0.29
VIA = 0.19
SPINE = 1.2
PITCH = 3.8

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pixel_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
wires = {}


def fail(message):
    print(f"pixel_core.py: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2, net=None):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(pya.DBox(x1, y1, x2, y2))
    if net is not None:
        wires.setdefault(layer, []).append((net, pya.DBox(x1, y1, x2, y2)))


def square(layer, x, y, size, net=None):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        fail(f"the kit has no pcell {name}")
    return cell


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


def shapes_of(cell, layer):
    return sorted((shape.dbox for shape in cell.each_shape(index[layer]) if shape.is_box()),
                  key=lambda item: (item.left, item.bottom))


# vias

def via12(x, y, net):
    square("Metal1", x, y, LAND, net)
    square("Via1", x, y, VIA)
    square("Metal2", x, y, LAND, net)


def via23(x, y, net):
    square("Metal2", x, y, LAND, net)
    square("Via2", x, y, VIA)
    square("Metal3", x, y, LAND, net)


def via34(x, y, net):
    square("Metal3", x, y, LAND, net)
    square("Via3", x, y, VIA)
    square("Metal4", x, y, 0.4, net)


def via45(x, y, net):
    square("Metal4", x, y, 0.4, net)
    square("Via4", x, y, VIA)
    square("Metal5", x, y, LAND, net)


def stack_top_to_m3(x, y, net):
    square("TopMetal2", x, y, 2.0, net)
    square("TopVia2", x, y, 0.9)
    square("TopMetal1", x, y, 1.9, net)
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 0.62, net)
    via45(x, y, net)
    via34(x, y, net)


# devices

class Device:
    def __init__(self, kind, w, l, d, g, s, gate_up=False):
        self.kind, self.g, self.gate_up = kind, g, gate_up
        self.s, self.d = s, d
        self.cell = pcell("nmos" if kind == "n" else "pmos", w=f"{w}u", l=f"{l}u", ng=1)
        active = shapes_of(self.cell, "Activ")
        self.width = max(item.right for item in active)
        self.height = max(item.top for item in active)

    def terminals(self):
        strips = {}
        for item in shapes_of(self.cell, "Metal1"):
            centre = round((item.left + item.right) / 2, 3)
            strips[centre] = max(strips.get(centre, 0), item.top)
        out = []
        for number, centre in enumerate(sorted(strips)):
            out.append(("sd", self.s if number % 2 == 0 else self.d, centre, strips[centre]))
        fingers = {}
        for item in shapes_of(self.cell, "GatPoly"):
            fingers[round((item.left + item.right) / 2, 3)] = item
        for centre in sorted(fingers):
            out.append(("gate", self.g, centre, fingers[centre]))
        return out


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.cell = pcell("ptap1" if kind == "n" else "ntap1", w="1u", l="1u")
        self.width = 1.0
        self.height = 1.0


def nmos(w, l, d, g, s, **options):
    return Device("n", w, l, d, g, s, **options)


def pmos(w, l, d, g, s, **options):
    return Device("p", w, l, d, g, s, **options)


def stack(kind, w, d, g, s, count, prefix):
    nodes = [d] + [f"{prefix}{number}" for number in range(1, count)] + [s]
    return [Device(kind, w, 0.13, nodes[number], g, nodes[number + 1]) for number in range(count)]


# rows and channels

class Channel:
    def __init__(self, name):
        self.name = name
        self.stubs = []

    def add(self, net, x, y):
        self.stubs.append((net, x, y))


def gate_contact(x, row_y, finger, height, up, net):
    if up:
        pad = row_y + height + 0.23
        box("GatPoly", x - 0.15, row_y + finger.top, x + 0.15, pad + 0.30)
        square("Cont", x, pad + 0.15, 0.16)
        box("Metal1", x - 0.08, pad + 0.02, x + 0.08, pad + 0.28, net)
        return pad + 0.15
    box("GatPoly", x - 0.15, row_y - 0.53, x + 0.15, row_y + finger.bottom)
    square("Cont", x, row_y - 0.38, 0.16)
    box("Metal1", x - 0.08, row_y - 0.51, x + 0.08, row_y - 0.25, net)
    return row_y - 0.38


class Row:
    def __init__(self, kind, x0, items):
        self.kind, self.x0, self.items = kind, x0, items
        self.height = max(item.height for item in items if not isinstance(item, (int, float)))
        self.gates = Channel("gate")
        self.drains = Channel("drain")
        self.risers = []
        x = x0
        for item in items:
            if isinstance(item, (int, float)):
                x += item
                continue
            item.x = x
            if isinstance(item, Tap):
                metal = shapes_of(item.cell, "Metal1")[0]
                self.drains.add(item.net, x + (metal.left + metal.right) / 2, metal.top)
                x += item.width + 0.6
                continue
            for term in item.terminals():
                if term[0] == "sd":
                    self.terminal(term[1], x + term[2], term[3])
                elif item.gate_up:
                    self.terminal(term[1], x + term[2], item.height + 0.38)
                else:
                    self.gates.add(term[1], x + term[2], -0.38)
            x += item.width + (0.8 if item.kind == "p" else 0.6)
        self.x1 = x

    def terminal(self, net, x, y):
        if net == "vr":
            self.risers.append((x, y))
        else:
            self.drains.add(net, x, y)

    def draw(self, row_y):
        for item in self.items:
            if isinstance(item, (int, float)):
                continue
            place(item.cell, item.x, row_y)
            if isinstance(item, Tap):
                continue
            for term in item.terminals():
                if term[0] == "gate":
                    gate_contact(item.x + term[2], row_y, term[3], item.height, item.gate_up, term[1])
        if self.kind == "p":
            box("NWell", self.x0 - 0.6, row_y - 0.45, self.x1 + 0.1, row_y + self.height + 0.45)


def assign_tracks(channel, spines):
    """left-edge packing of the nets' spans, the sensitive nets first on the track nearest the row"""
    spans = {}
    for net, x, _ in channel.stubs:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in spines:
            low, high = spans[net]
            spans[net] = (min(low, spines[net]["x"]), max(high, spines[net]["x"]))
    order = sorted(spans, key=lambda net: (net not in SENSITIVE, spans[net][0]))
    used = []
    quiet = []
    tracks = {}

    def clear(taken, low, high):
        return all(low > right + 0.9 or high < left - 0.9 for left, right in taken)

    for net in order:
        low, high = spans[net]
        number = 0
        while True:
            while len(used) <= number + 1:
                used.append([])
                quiet.append([])
            beside = quiet[number - 1] + quiet[number + 1] if number else quiet[1]
            apart = net not in SENSITIVE and net not in SWITCHING
            if clear(used[number], low, high) and (apart or clear(beside, low, high)):
                break
            number += 1
        used[number].append((low, high))
        if net in SENSITIVE:
            quiet[number].append((low, high))
        tracks[net] = number
    while used and not used[-1]:
        used.pop()
    return tracks, len(used)


def draw_channel(channel, tracks, spines):
    for net in tracks:
        track = tracks[net]
        xs = [x for other, x, _ in channel.stubs if other == net]
        if net in spines:
            xs.append(spines[net]["x"])
            spines[net]["ys"].append(track)
            via23(spines[net]["x"], track, net)
        if len(xs) < 2:
            fail(f"net {net} has one terminal in a {channel.name} channel")
        right = max(max(xs) + LAND / 2, min(xs) + 0.36)
        box("Metal2", min(xs) - LAND / 2, track - LAND / 2, right, track + LAND / 2, net)
    for net, x, y in channel.stubs:
        box("Metal1", x - STUB / 2, min(y, tracks[net]), x + STUB / 2, max(y, tracks[net]), net)
        via12(x, tracks[net], net)


class Floorplan:
    def __init__(self, rows):
        self.rows = [Row(kind, x0, items) for kind, x0, items in rows]
        self.risers = []

    def nets_to_spine(self, ports):
        seen = {}
        for number, row in enumerate(self.rows):
            for side, channel in (("g", row.gates), ("d", row.drains)):
                for net, _, _ in channel.stubs:
                    seen.setdefault(net, set()).add((number, side))
        return [net for net in seen if len(seen[net]) > 1 or net in ports]

    def stub_positions(self):
        where = {}
        for row in self.rows:
            for channel in (row.gates, row.drains):
                for net, x, _ in channel.stubs:
                    where.setdefault(net, []).append(x)
        return where

    def draw(self, spines, y0):
        y = y0
        for row in self.rows:
            gate_tracks, count = assign_tracks(row.gates, spines)
            row_y = y + 0.45 + max(count - 1, 0) * TRACK + 1.05
            row.draw(row_y)
            row.gates.stubs = [(net, x, row_y + dy) for net, x, dy in row.gates.stubs]
            draw_channel(row.gates, {net: row_y - 1.05 - k * TRACK for net, k in gate_tracks.items()}, spines)
            drain_tracks, count = assign_tracks(row.drains, spines)
            bottom = row_y + row.height + 1.4
            row.drains.stubs = [(net, x, row_y + dy) for net, x, dy in row.drains.stubs]
            draw_channel(row.drains, {net: bottom + k * TRACK for net, k in drain_tracks.items()}, spines)
            for x, dy in row.risers:
                self.riser(x, row_y + dy, row_y + row.height)
            y = bottom + count * TRACK + 0.6
        return y

    def riser(self, x, y, row_top):
        riser = row_top + 0.75
        box("Metal1", x - STUB / 2, y, x + STUB / 2, riser, "vr")
        via12(x, riser, "vr")
        via23(x, riser, "vr")
        square("Metal2", x, riser, 0.4, "vr")
        square("Metal3", x, riser, 0.4, "vr")
        via34(x, riser, "vr")
        self.risers.append((x, riser))


def assign_spines(plan, nets):
    """one metal 3 spine a net, at the free slot nearest the middle of its terminals"""
    where = plan.stub_positions()
    blocked = [x for row in plan.rows for x, _ in row.risers]
    taken = set()
    spines = {}
    for net in sorted(nets, key=lambda name: (name not in SENSITIVE, -len(where.get(name, [])))):
        xs = sorted(where[net])
        wanted = round(xs[len(xs) // 2] / SPINE)
        for step in range(400):
            slot = wanted + (step + 1) // 2 * (1 if step % 2 else -1)
            beside = {slot - 1, slot + 1} & taken if net in SENSITIVE else set()
            if slot in taken or beside or any(abs(slot * SPINE - x) < 0.8 for x in blocked):
                continue
            break
        taken.add(slot)
        if net in SENSITIVE:
            taken |= {slot - 1, slot + 1}
        spines[net] = {"x": slot * SPINE + 0.3, "ys": []}
    return spines


def draw_spines(spines):
    for net, spine in spines.items():
        ys = spine["ys"]
        bottom, top_end = min(ys) - LAND / 2, max(max(ys) + LAND / 2, min(ys) + 1.5)
        box("Metal3", spine["x"] - LAND / 2, bottom, spine["x"] + LAND / 2, top_end, net)


def label(net, x, y):
    box("Metal3.pin", x - LAND / 2, y - 0.5, x + LAND / 2, y + 0.5)
    top.shapes(index["Metal3.pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def check_shorts():
    problems = []
    for layer, items in wires.items():
        space = {"Metal1": 0.18, "TopMetal1": 1.64, "TopMetal2": 2.0}.get(layer, 0.21)
        regions = {}
        for net, item in items:
            regions.setdefault(net, pya.Region()).insert(item.to_itype(layout.dbu))
        grown = {net: region.sized(int(space / layout.dbu / 2) - 1) for net, region in regions.items()}
        nets = sorted(regions)
        for number, first in enumerate(nets):
            for second in nets[number + 1:]:
                overlap = grown[first] & grown[second]
                if not overlap.is_empty():
                    where = overlap.bbox()
                    problems.append(f"{layer} {first} {second} at "
                                    f"{where.left * layout.dbu:.2f},{where.bottom * layout.dbu:.2f}")
    return problems


def with_taps(kind, items, every):
    tap_net = "vss" if kind == "n" else "vdd"
    out = [Tap(kind, tap_net)]
    for number, item in enumerate(items, 1):
        out.append(item)
        if number % every == 0:
            out.append(Tap(kind, tap_net))
    if not isinstance(out[-1], Tap):
        out.append(Tap(kind, tap_net))
    return out


# request logic, pull-downs

logic_n = [
    nmos(0.15, 0.13, "rst_n", "ack", "vss"),
    nmos(0.15, 0.13, "rst_n", "hold", "vss"),
    nmos(0.15, 0.13, "rst", "rst_n", "vss"),
    nmos(0.15, 0.13, "en_n", "bias_en", "vss"),
    nmos(0.15, 0.13, "on_n", "b_on", "vss"),
    nmos(0.15, 0.13, "c_off", "b_off", "vss"),
    nmos(0.15, 0.13, "off_d", "c_off", "vss"),
    nmos(0.15, 0.13, "set_on", "on_n", "vss"),
    nmos(0.15, 0.13, "set_on", "q_off", "vss"),
    nmos(0.15, 0.13, "set_off", "off_d", "vss"),
    nmos(0.15, 0.13, "set_off", "q_on", "vss"),
    nmos(0.15, 0.13, "q_on", "rst", "vss"),
    nmos(0.15, 0.13, "q_on", "qb_on", "vss"),
    nmos(0.15, 0.13, "q_on", "q_off", "vss"),
    nmos(0.15, 0.13, "qb_on", "set_on", "vss"),
    nmos(0.15, 0.13, "qb_on", "q_on", "vss"),
    nmos(0.15, 0.13, "q_off", "rst", "vss"),
    nmos(0.15, 0.13, "q_off", "qb_off", "vss"),
    nmos(0.15, 0.13, "q_off", "q_on", "vss"),
    nmos(0.15, 0.13, "qb_off", "set_off", "vss"),
    nmos(0.15, 0.13, "qb_off", "q_off", "vss"),
    nmos(0.15, 0.13, "ron_n", "q_on", "vss"),
    nmos(0.5, 0.13, "req_on", "ron_n", "vss"),
    nmos(0.15, 0.13, "roff_n", "q_off", "vss"),
    nmos(0.5, 0.13, "req_off", "roff_n", "vss"),
]

# request logic, pull-ups

logic_p = [
    pmos(0.3, 0.13, "r1", "ack", "vdd"),
    pmos(0.3, 0.13, "rst_n", "hold", "r1"),
    pmos(0.3, 0.13, "rst", "rst_n", "vdd"),
    pmos(0.3, 0.13, "en_n", "bias_en", "vdd"),
    pmos(0.3, 0.13, "on_n", "b_on", "vdd"),
    pmos(0.3, 0.13, "c_off", "b_off", "vdd"),
    pmos(0.3, 0.13, "off_d", "c_off", "vdd"),
    pmos(0.3, 0.13, "so1", "q_off", "vdd"),
    pmos(0.3, 0.13, "set_on", "on_n", "so1"),
    pmos(0.3, 0.13, "sf1", "q_on", "vdd"),
    pmos(0.3, 0.13, "set_off", "off_d", "sf1"),
    pmos(0.45, 0.13, "qo2", "q_off", "vdd"),
    pmos(0.45, 0.13, "qo1", "rst", "qo2"),
    pmos(0.45, 0.13, "q_on", "qb_on", "qo1"),
    pmos(0.3, 0.13, "bo1", "set_on", "vdd"),
    pmos(0.3, 0.13, "qb_on", "q_on", "bo1"),
    pmos(0.45, 0.13, "qf2", "q_on", "vdd"),
    pmos(0.45, 0.13, "qf1", "rst", "qf2"),
    pmos(0.45, 0.13, "q_off", "qb_off", "qf1"),
    pmos(0.3, 0.13, "bf1", "set_off", "vdd"),
    pmos(0.3, 0.13, "qb_off", "q_off", "bf1"),
    pmos(0.3, 0.13, "ron_n", "q_on", "vdd"),
    pmos(1.0, 0.13, "req_on", "ron_n", "vdd"),
    pmos(0.3, 0.13, "roff_n", "q_off", "vdd"),
    pmos(1.0, 0.13, "req_off", "roff_n", "vdd"),
]

# photoreceptor, follower and power-down clamps

front_n = [
    nmos(0.15, 0.13, "vp", "pd", "pr_n1"),
    nmos(0.15, 0.13, "pr_n1", "pd", "vss"),
    nmos(0.15, 0.13, "vdd", "vp", "fb_n1"),
    nmos(0.15, 0.13, "fb_n1", "vp", "pd"),
    nmos(0.15, 0.13, "pd", "pd_en_n", "vp"),
    nmos(1.0, 2.0, "vdd", "vp", "vsf"),
    *stack("n", 1.0, "vsf", "vb_sf", "vss", 4, "sf_s"),
    nmos(0.15, 0.13, "pd_en_n", "bias_en", "vss"),
    *stack("n", 0.15, "vp", "pd_en_n", "vss", 6, "vp_s"),
    *stack("n", 0.15, "vsf", "pd_en_n", "vss", 6, "vsf_s"),
]

# amplifier and comparator sinks, interdigitated, with their cascodes
# each is one finger as wide as its bias reference, because the kit's model
# gives four 3 um fingers of a 0.13 um stack half the current of one 12 um device

amp_sink = stack("n", 6.0, "amp_x", "vb_d", "vss", 4, "amp_s")
on_sink = stack("n", 12.0, "on_x", "vb_on", "vss", 4, "on_s")
off_sink = stack("n", 1.5, "off_x", "vb_off", "vss", 4, "off_s")
sinks = [nmos(1.0, 0.13, "vss", "vss", "vss")]
for number in range(4):
    sinks += [amp_sink[number], on_sink[number], off_sink[number]]
sinks += [nmos(1.0, 0.13, "vss", "vss", "vss")]
sinks += [
    nmos(4.0, 2.0, "vd", "vb_on", "amp_x"),
    nmos(0.15, 0.3, "vd", "rst", "rst_s1"),  # reset switch on vd, beside the amplifier's cascode on vd
    nmos(10.0, 1.0, "cmp_on", "vb_on", "on_x"),
    nmos(1.0, 2.0, "cmp_off", "vb_on", "off_x"),
]

# comparator gain stages, beside the cascodes so that cmp_on and cmp_off stay short

gain_n = [
    nmos(0.15, 0.13, "con_c", "pd_en_n", "vss"),
    nmos(0.15, 0.13, "cmp_on", "pd_en_n", "con_c"),
    nmos(0.15, 0.13, "a_on", "cmp_on", "gon"),
    nmos(0.15, 0.13, "gon", "cmp_on", "vss"),
    nmos(0.15, 0.13, "b_on", "a_on", "vss"),
    nmos(0.15, 0.13, "a_off", "cmp_off", "t_off"),
    nmos(0.5, 0.13, "t_off", "vb_on", "vss"),
    nmos(0.15, 0.13, "b_off", "a_off", "vss"),
    *stack("n", 0.15, "a_off", "en_n", "gof_c", 6, "gof_s"),
    nmos(0.15, 0.13, "gof_c", "en_n", "vss"),
]
gain_p = [
    pmos(0.15, 2.0, "cmp_off", "bias_en", "vdd"),
    pmos(1.0, 2.0, "a_on", "vb_pr", "vdd"),
    pmos(0.15, 2.0, "a_on", "bias_en", "vdd"),
    pmos(0.3, 0.13, "b_on", "a_on", "vdd"),
    pmos(0.15, 0.13, "gof", "cmp_off", "vdd"),
    pmos(0.15, 0.13, "a_off", "cmp_off", "gof"),
    pmos(0.3, 0.13, "b_off", "a_off", "vdd"),
]

# reset switch on vr, amplifier and comparator inputs, pull-ups
# the three OFF input units sit on both sides of the amplifier and ON inputs,
# all of one size, between dummies of that size

inputs_p = [
    pmos(0.15, 0.13, "rst_s1", "rst_n", "vr"),
    pmos(0.15, 2.0, "vdd", "bias_en", "vd"),
    pmos(0.15, 10.0, "vdd", "vdd", "vdd"),
    pmos(0.15, 10.0, "cmp_off", "vd", "vdd"),
    pmos(0.15, 10.0, "vdd", "vr", "vd", gate_up=True),
    pmos(0.15, 10.0, "vdd", "vd", "cmp_off"),
    pmos(0.15, 10.0, "cmp_on", "vd", "vdd"),
    pmos(0.15, 10.0, "cmp_off", "vd", "vdd"),
    pmos(0.15, 10.0, "vdd", "vdd", "vdd"),
    pmos(0.3, 0.13, "pd_en_n", "bias_en", "vdd"),
    pmos(1.0, 2.0, "vp", "vb_pr", "vdd"),
]

PORTS = ["vdd", "vss", "pd", "ack", "hold", "bias_en", "vb_pr", "vb_sf", "vb_d", "vb_on", "vb_off",
         "req_on", "req_off"]
RIGHT = ["vd", "vsf", "vp"]
SENSITIVE = ["vd", "cmp_on", "cmp_off", "vp", "vsf", "pd", "a_on", "a_off"]
SWITCHING = ["ack", "hold", "rst_n", "rst", "r1", "b_on", "on_n", "b_off", "c_off", "off_d", "set_on", "set_off",
             "so1", "sf1", "q_on", "qb_on", "qo1", "qo2", "bo1", "q_off", "qb_off", "qf1", "qf2", "bf1",
             "ron_n", "roff_n", "req_on", "req_off"]
ROW_X = [0.0, 0.0, 58.0, 12.0, 0.0]


def capacitor_array(ax, ay):
    """c1 and c2 units, c2 at the centre, with a ring of dummies tied to vss"""
    unit = pcell("cmim", w="2u", l="2u")
    columns, rows = 19, 5
    for row in range(rows):
        for column in range(columns):
            place(unit, ax + column * PITCH, ay + row * PITCH)

    def centre(row, column):
        return ax + column * PITCH + 1.0, ay + row * PITCH + 1.0

    def strap(net, row, first, last):
        x1, y = centre(row, first)
        x2, _ = centre(row, last)
        box("TopMetal1", x1 - 0.82, y - 0.82, x2 + 0.82, y + 0.82, net)

    def bus(net, column, first, last):
        x, y1 = centre(first, column)
        _, y2 = centre(last, column)
        box("TopMetal1", x - 0.82, y1 - 0.82, x + 0.82, y2 + 0.82, net)

    # bottom plates, vr under the core and vss under the ring
    box("Metal5", ax + PITCH - 0.6, ay + PITCH - 0.6, ax + 17 * PITCH + 2.6, ay + 3 * PITCH + 2.6, "vr")
    for row in (0, rows - 1):
        box("Metal5", ax - 0.6, ay + row * PITCH - 0.6, ax + 18 * PITCH + 2.6, ay + row * PITCH + 2.6, "vss")
    for column in (0, columns - 1):
        box("Metal5", ax + column * PITCH - 0.6, ay - 0.6, ax + column * PITCH + 2.6, ay + 4 * PITCH + 2.6, "vss")

    # top plates
    for row in (0, rows - 1):
        strap("vss", row, 0, 18)
    for column in (0, columns - 1):
        bus("vss", column, 0, 4)
    strap("vsf", 1, 1, 17)
    strap("vsf", 3, 1, 17)
    strap("vsf", 2, 1, 7)
    strap("vsf", 2, 11, 17)
    strap("vd", 2, 8, 10)
    bus("vsf", 1, 1, 3)
    bus("vsf", 17, 1, 3)
    return centre


def connect_down(net, x_from, y_from, x_to, y_to):
    """a top metal 2 path from a top plate down and across to its spine"""
    square("TopMetal1", x_from, y_from, 1.9, net)
    square("TopVia2", x_from, y_from, 0.9)
    box("TopMetal2", x_from - 1.0, y_to - 1.0, x_from + 1.0, y_from + 1.0, net)
    box("TopMetal2", min(x_from, x_to) - 1.0, y_to - 1.0, max(x_from, x_to) + 1.0, y_to + 1.0, net)
    stack_top_to_m3(x_to, y_to, net)


def path_levels(plates, spines, lowest):
    """heights of the top metal 2 runs, each above every run whose span its descent crosses"""
    for order in itertools.permutations(plates):
        rank = {net: number for number, net in enumerate(order)}
        crossed = False
        for net in plates:
            low, high = sorted((plates[net][0], spines[net]["x"]))
            for other in plates:
                if other != net and low - 2.5 < plates[other][0] < high + 2.5 and rank[other] < rank[net]:
                    crossed = True
        if not crossed:
            return {net: lowest + 4.5 * rank[net] for net in plates}
    fail("the top plates' runs cross whatever their order")


def build(path):
    top_row = [
        inputs_p[0], inputs_p[1], inputs_p[2], 2.0, Tap("p", "vdd"),
        inputs_p[3], inputs_p[4], inputs_p[5], Tap("p", "vdd"), inputs_p[6], inputs_p[7], inputs_p[8],
        Tap("p", "vdd"), 2.0, *gain_p, Tap("p", "vdd"), *inputs_p[9:], Tap("p", "vdd"),
    ]
    plan = Floorplan([
        ("n", ROW_X[0], with_taps("n", logic_n, 10)),
        ("p", ROW_X[1], with_taps("p", logic_p, 10)),
        ("n", ROW_X[2], with_taps("n", front_n, 10)),
        ("n", ROW_X[3], with_taps("n", sinks, 5)[:-1] + with_taps("n", gain_n, 10)),
        ("p", ROW_X[4], top_row),
    ])
    spines = assign_spines(plan, list(dict.fromkeys(plan.nets_to_spine(PORTS) + RIGHT)))
    y_top = plan.draw(spines, 0.0)

    # capacitor array over the rows' top, with the reset switch's riser under its first core column
    ax = plan.risers[0][0] - PITCH
    ay = y_top + 13.0
    centre = capacitor_array(ax, ay)
    plate_y = ay + PITCH - 0.3
    for x, y in plan.risers:
        box("Metal4", x - LAND / 2, y, x + LAND / 2, plate_y, "vr")
        via45(x, plate_y, "vr")

    # vss to the ring's bottom plates, and the ring's top plates to them through one top via
    vss_x = spines["vss"]["x"]
    if not ax < vss_x < ax + 18 * PITCH + 2.0:
        fail("the vss spine misses the dummy ring")
    via45(vss_x, ay - 0.3, "vss")
    via34(vss_x, ay - 0.3, "vss")
    spines["vss"]["ys"].append(ay - 0.3)
    box("Metal5", ax - 3.0, ay - 0.6, ax, ay + 2.6, "vss")
    box("TopMetal1", ax - 3.0, ay + 0.18, ax + 1.0, ay + 1.82, "vss")
    square("TopVia1", ax - 2.2, ay + 1.0, 0.42)

    # photoreceptor capacitor beside the array, its bottom plate on the ring
    vp_cap = pcell("cmim", w="10u", l="10u")
    cx = ax + 18 * PITCH + 5.5
    place(vp_cap, cx, ay)
    box("Metal5", ax + 18 * PITCH + 2.6, ay - 0.6, cx - 0.6, ay + 2.6, "vss")

    # top plates down to their spines
    plates = {"vd": centre(2, 9), "vsf": centre(1, 17), "vp": (cx + 5.0, ay + 5.0)}
    levels = path_levels(plates, spines, y_top + 1.5)
    for net, (x, y) in plates.items():
        connect_down(net, x, y, spines[net]["x"], levels[net])
    for net in RIGHT:
        spines[net]["ys"].append(levels[net])

    draw_spines(spines)
    for net in PORTS:
        label(net, spines[net]["x"], min(spines[net]["ys"]) + 0.6)

    problems = check_shorts()
    for problem in problems:
        print("short:", problem)
    layout.write(path)
    return problems


if __name__ == "__main__":
    target = os.environ.get("GDS", "build/layout/pixel_core.gds")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    if build(target):
        sys.exit(1)
