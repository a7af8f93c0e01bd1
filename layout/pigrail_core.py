#!/usr/bin/env python3
"""Drawn layout of pigrail_core, planned by hand from spice/pigrail_core.spice.

Every device size and count is read from the netlist at run time, so a change of widths, unit
counts, decap or driver devices needs only a rerun (`make layout`). Plan, bottom to top:

    driver row    drivers, level shifter, pigrail_boot cells, MIM bootstrap caps, xpre (row A)
    channel       one horizontal metal3 track per net; metal2 drops rise from row A, metal4
                  drops come down from row B
    switch row    the ten power switches, gates down into the channel, sources and drains up,
                  and the drivers that fit beside them, mirrored (row B)
    power channel plate, VIN, VOUT and VSS tracks, 4 um wide
    array         30 x 30 um cap_mim_m3_1 units in rows, C1 C2 C3 interleaved by rows, with
                  metal4 plate buses on its left side
and the nfet_01v8 decaps to the right of the array and beside the switches, never under the array.
A subcircuit (pigrail_boot, pigrail_shift) is a cell of its own, drawn the same way in two rows.
Which part goes to which row, in which order, is a small deterministic search for short tracks.
Devices are drawn from sky130 layers; MOS devices with multiple fingers, taps in every line.
Usage: pigrail_core.py [NETLIST] [GDS]
"""
import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TOP = "pigrail_core"
LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), npc=(95, 20),
              li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44),
              m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20),
              lvtn=(125, 44), m3pin=(70, 16), m2txt=(69, 5))
CUT = dict(licon=(0.17, 0.17), mcon=(0.17, 0.19), via1=(0.15, 0.17), via2=(0.2, 0.2), via3=(0.2, 0.2))
SD, WMAX, WMAX_SWITCH = 0.5, 4.0, 6.0      # source/drain strip, largest finger widths
CG, TS = 0.8, 0.6                          # row to channel, track spacing
RAILS = {"vin", "vout", "vss"}
HOLD = "hold"


def snap(v):
    return round(v / 0.005) * 0.005


# ---------------------------------------------------------------- netlist
def parse(path):
    """{subckt: (ports, [(name, nodes, model, params)])}, names lowercased, ports as written."""
    text = re.sub(r"\n\+", " ", path.read_text())
    subckts, current = {}, None
    for line in text.split("\n"):
        line = re.sub(r"\s\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subckts[words[1].lower()] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            plain = [w for w in words if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            current[1].append((words[0].lower(), [n.lower() for n in plain[1:-1]], plain[-1].lower(), params))
    return subckts


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+.\deE]+)([a-z]?)\w*", text)
    return float(match[1]) * scale.get(match[2], 1)


class Mos:
    def __init__(self, name, nodes, model, params):
        kind = model.replace("sky130_fd_pr__", "")
        if kind not in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8") or "nf" in params:
            raise SystemExit(f"{name}: {model} {params} is not drawn by this script")
        self.name, (self.d, self.g, self.s, self.b) = name, nodes
        self.p, self.lvt = kind.startswith("p"), kind.endswith("lvt")
        self.w_each, self.count = number(params["w"]), int(number(params.get("m", "1")))
        self.w = self.w_each * self.count
        self.l = number(params["l"])


def classify(subckts, name):
    """Devices of a subcircuit: MOS, MIM capacitors (w, l, m), and instances of other subcircuits."""
    mos, caps, blocks = [], [], []
    for inst, nodes, model, params in subckts[name][1]:
        if model in subckts:
            blocks.append((inst, nodes, model))
        elif model.endswith("cap_mim_m3_1"):
            caps.append((inst, nodes[0], nodes[1], number(params["w"]), number(params["l"]), int(number(params.get("m", "1")))))
        elif "fet" in model:
            mos.append(Mos(inst, nodes, model, params))
        else:
            print(f"warning: {inst} ({model}) is no device of the kit and is not drawn", file=sys.stderr)
    return mos, caps, blocks


# ---------------------------------------------------------------- geometry
class Pin:
    """Where a wire leaves an item: metal2 pins rise to the channel above, metal4 pins come down."""

    def __init__(self, net, x, y, w, side, layer="m2"):
        self.net, self.x, self.y, self.w, self.side, self.layer = net, x, y, w, side, layer


class Item:
    """Shapes, cell instances and pins in local um; box overrides the computed bounding box; kind
    says what its edges hold, for the spacing to its neighbours."""

    def __init__(self, kind=("block",)):
        self.shapes, self.insts, self.pins, self.box, self.labels, self.kind = [], [], [], None, [], kind

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def bbox(self):
        if self.box:
            return self.box
        boxes = [s[1:] for s in self.shapes] + [i[3] for i in self.insts]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def add(self, other, dx, dy):
        self.shapes += [(l, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for l, x0, y0, x1, y1 in other.shapes]
        self.insts += [(c, x + dx, y + dy, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy), f) for c, x, y, b, f in other.insts]
        self.pins += [Pin(p.net, p.x + dx, p.y + dy, p.w, p.side, p.layer) for p in other.pins]
        self.labels += [(t, x + dx, y + dy, layer) for t, x, y, layer in other.labels]

    def flipped(self):
        """Mirrored about y = 0: pins that rose now come down."""
        out = Item(self.kind)
        out.shapes = [(l, x0, -y1, x1, -y0) for l, x0, y0, x1, y1 in self.shapes]
        out.insts = [(c, x, -y, (b[0], -b[3], b[2], -b[1]), not f) for c, x, y, b, f in self.insts]
        out.pins = [Pin(p.net, p.x, -p.y, p.w, "down" if p.side == "up" else "up", p.layer) for p in self.pins]
        out.labels = [(t, x, -y, layer) for t, x, y, layer in self.labels]
        if self.box:
            out.box = (self.box[0], -self.box[3], self.box[2], -self.box[1])
        return out

    def cuts(self, layer, x0, y0, x1, y1, margin=0.0, space=None):
        """An array of square cuts centred in the box less margin; at least one must fit."""
        size, least = CUT[layer]
        space = space or least
        mx, my = margin if isinstance(margin, tuple) else (margin, margin)
        x0, y0, x1, y1 = x0 + mx, y0 + my, x1 - mx, y1 - my
        nx, ny = int((x1 - x0 + space) / (size + space) + 1e-6), int((y1 - y0 + space) / (size + space) + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no {layer} fits in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        sx = snap(x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2)
        sy = snap(y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)


def pin_up(it, net, cx, y, layer):
    """A pin rising from a via1 whose cut spans y + 0.085 .. y + 0.235, on metal2 or lifted to metal4."""
    if layer == "m2":
        it.rect("m2", cx - 0.16, y, cx + 0.16, y + 0.36)
        it.pins.append(Pin(net, cx, y, 0.32, "up"))
    else:
        it.rect("m2", cx - 0.16, y, cx + 0.16, y + 0.86)
        it.rect("via2", cx - 0.1, y + 0.56, cx + 0.1, y + 0.76)
        it.rect("m3", cx - 0.17, y + 0.16, cx + 0.17, y + 0.91)
        it.rect("via3", cx - 0.1, y + 0.56, cx + 0.1, y + 0.76)
        it.rect("m4", cx - 0.17, y + 0.41, cx + 0.17, y + 0.91)
        it.pins.append(Pin(net, cx, y + 0.41, 0.34, "up", "m4"))


def contact_strip(it, cx, y0, y1, lower, net=None, upper=None, layer="m2"):
    """Diffusion or tap strip contact centred at cx from y0 to y1: licon, li, mcon, metal1, and a via1
    above y1 with its pin. lower: where metal1 starts."""
    it.cuts("licon", cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06)
    it.rect("li", cx - 0.165, y0 - 0.02, cx + 0.165, y1 + 0.02)
    it.cuts("mcon", cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06)
    it.rect("m1", cx - 0.16, lower, cx + 0.16, y1 + 0.4 if upper is None else upper)
    if net:
        it.rect("via1", cx - 0.075, y1 + 0.125, cx + 0.075, y1 + 0.275)
        pin_up(it, net, cx, y1 + 0.04, layer)


def fingers(m, wmax):
    nf = max(1, math.ceil(m.w / wmax - 1e-9))
    wf = snap(m.w / nf)
    return (nf, wf) if wf >= 0.42 - 1e-9 else (1, snap(m.w))


def mos_item(m, gate_side, nf, wf, layer):
    """Fingers side by side: diffusion from y = 0 to the finger width, strips S D S ..., poly bar
    below with contacts on li and metal1. Pins: each strip up; the gate up at the left, or down on
    metal4 (a power switch)."""
    pitch = m.l + SD
    it, x1 = Item(), nf * pitch + SD
    it.rect("diff", 0, 0, x1, wf)
    for i in range(nf + 1):
        contact_strip(it, i * pitch + SD / 2, 0, wf, 0, net=(m.s if i % 2 == 0 else m.d), layer=layer)
    for j in range(nf):
        it.rect("poly", j * pitch + SD, -0.25, j * pitch + SD + m.l, wf + 0.13)
    bx0 = -1.3 if gate_side == "up" else 0
    it.rect("poly", bx0, -0.7, x1, -0.25)
    it.cuts("licon", bx0 + 0.08, -0.56, x1 - 0.08, -0.39)
    it.rect("npc", bx0 - 0.1, -0.8, x1 + 0.1, -0.29)
    it.rect("li", bx0, -0.64, x1, -0.31)
    it.cuts("mcon", bx0 + 0.07, -0.56, x1 - 0.07, -0.39)
    it.rect("m1", bx0, -0.64, x1, -0.31)
    if gate_side == "up":
        it.rect("via1", -0.925, -0.55, -0.775, -0.40)
        if layer == "m2":
            pin_up(it, m.g, -0.85, -0.635, "m2")
        else:
            it.rect("m2", -1.05, -1.4, -0.65, -0.315)
            it.rect("via2", -0.95, -1.3, -0.75, -1.1)
            it.rect("m3", -1.05, -1.4, -0.65, -0.7)
            it.rect("via3", -0.95, -1.3, -0.75, -1.1)
            it.rect("m4", -1.02, -1.4, -0.68, -0.8)
            it.pins.append(Pin(m.g, -0.85, -1.4, 0.34, "up", "m4"))
    else:
        count = max(1, math.ceil((x1 - 1) / 8))
        for x in [snap(x1 * (k + 0.5) / count) for k in range(count)]:
            it.rect("via1", x - 0.075, -0.55, x + 0.075, -0.40)
            it.rect("m2", x - 0.2, -1.1, x + 0.2, -0.315)
            it.rect("via2", x - 0.1, -1.0, x + 0.1, -0.8)
            it.rect("m3", x - 0.2, -1.4, x + 0.2, -0.7)
            it.rect("via3", x - 0.1, -1.0, x + 0.1, -0.8)
            it.rect("m4", x - 0.2, -1.1, x + 0.2, -0.7)
            it.pins.append(Pin(m.g, x, -0.7, 0.4, "down", "m4"))
    it.diff_box = (0, 0, x1, wf)
    return it


def tap_item(net, height, layer):
    it = Item()
    it.rect("tap", 0, 0, 0.6, height)
    contact_strip(it, 0.3, 0, height, 0, net=net, layer=layer)
    it.diff_box = (0, 0, 0.6, height)
    return it


def group_item(devices, gate_side, wmax, layer):
    """Devices of one kind and one body net in a line, with taps at least every 10 um, implants,
    n-well and lvtn drawn around them."""
    first, parts = devices[0], []
    for m in devices:
        nf, wf = fingers(m, wmax)
        per = max(1, int(10 // (m.l + SD)))
        chunks = math.ceil(nf / per)
        for k in range(chunks):
            parts.append((mos_item(m, gate_side, nf * (k + 1) // chunks - nf * k // chunks, wf, layer), True))
    height = max(0.6, min(2.0, max(p.diff_box[3] for p, _ in parts)))
    line, run = [(tap_item(first.b, height, layer), False)], 0.0
    for part in parts:
        width = part[0].bbox()[2] - part[0].bbox()[0]
        if run + width > 10 and run > 0:
            line.append((tap_item(first.b, height, layer), False))
            run = 0.0
        line.append(part)
        run += width + 0.6
    if run > 5:
        line.append((tap_item(first.b, height, layer), False))
    it, x = Item(), 0.0
    for part, is_mos in line:
        bx0, _, bx1, _ = part.bbox()
        dx = x - bx0
        it.add(part, dx, 0)
        d = part.diff_box
        implant = ("psdm" if first.p else "nsdm") if is_mos else ("nsdm" if first.p else "psdm")
        it.rect(implant, x - 0.3, d[1] - 0.2, x + bx1 - bx0 + 0.3, d[3] + 0.2)
        if is_mos and first.lvt:
            it.rect("lvtn", x - 0.3, d[1] - 0.3, x + bx1 - bx0 + 0.3, d[3] + 0.3)
        x += bx1 - bx0 + 0.6
    bx0, by0, bx1, by1 = it.bbox()
    if first.p:
        it.rect("nwell", bx0 - 0.4, by0 - 0.4, bx1 + 0.4, by1 + 0.4)
    it.kind = ("p", first.b) if first.p else ("n", first.lvt)
    return it


def mim_item(top, bottom, w, l, layer):
    """One MIM capacitor on its metal3 plate; pins: bottom plate up at the left, top plate (metal4,
    down to a metal3 pad) up at the right."""
    it = Item()
    it.rect("m3", 0, 0, w + 2, l + 2)
    it.rect("capm", 1, 1, w + 1, l + 1)
    it.cuts("via3", 1, 1, w + 1, l + 1, margin=0.3, space=0.8)
    it.rect("m4", 0.5, 0.5, w + 1.5, l + 1.5)
    it.rect("m3", 0, l + 1.5, 1.2, l + 3.2)
    if layer == "m2":
        it.cuts("via2", 0.1, l + 2.0, 1.1, l + 3.2, margin=0.1)
        it.rect("m2", 0.1, l + 1.9, 1.1, l + 3.2)
        it.pins.append(Pin(bottom, 0.6, l + 1.9, 1.0, "up"))
    else:
        it.cuts("via3", 0.1, l + 2.1, 1.1, l + 3.2, margin=0.1)
        it.rect("m4", 0.1, l + 2.0, 1.1, l + 3.2)
        it.pins.append(Pin(bottom, 0.6, l + 2.0, 1.0, "up", "m4"))
    it.rect("m4", w - 1.0, l + 1.0, w + 2, l + 5.0)
    it.rect("m3", w - 0.8, l + 3.5, w + 2, l + 5.0)
    it.cuts("via3", w - 0.8, l + 3.5, w + 2, l + 5.0, margin=0.1)
    if layer == "m2":
        it.cuts("via2", w + 0.4, l + 3.5, w + 1.9, l + 5.0, margin=0.1)
        it.rect("m2", w + 0.4, l + 3.5, w + 1.9, l + 5.0)
        it.pins.append(Pin(top, w + 1.15, l + 3.5, 1.5, "up"))
    else:
        it.pins.append(Pin(top, w + 1.15, l + 3.5, 1.5, "up", "m4"))
    it.kind = ("mim",)
    return it


def gap(a, b):
    """Room between the boxes of two neighbours in a row: n-wells of one net merge, wells of two
    nets keep 1.27 um apart, an n-well keeps 0.34 um from n diffusion, implants abut but for
    nmos lines of two threshold flavours."""
    if a[0] == b[0] == "p":
        return -0.2 if a == b else 1.3
    if "block" in (a[0], b[0]):
        return 1.5
    if "mim" in (a[0], b[0]):
        return 0.6
    if a[0] != b[0]:
        return 0.3
    # their end taps' implants, of unequal heights, would meet corner to corner
    return 0.0 if a == b else 0.4


class Part:
    """Something to place: built with metal2 pins that rise (row A) or metal4 pins, flipped, that
    come down (row B). A fixed part (a power switch) is built once and sits in row B."""

    def __init__(self, make, fixed=False):
        self.make, self.fixed, self.cache = make, fixed, {}
        box = self.item("m2").bbox()
        self.width, self.kind = box[2] - box[0], self.item("m2").kind
        self.ends = [(p.net, p.x - box[0]) for p in self.item("m2").pins if fixed is False or p.side == "down"]

    def item(self, layer):
        if layer not in self.cache:
            it = self.make(layer)
            self.cache[layer] = it.flipped() if layer == "m4" and not self.fixed else it
        return self.cache[layer]


def device_parts(devices, gate_side, wmax, fixed=False):
    parts = []
    for m in devices:
        parts.append(Part(lambda layer, m=m: group_item([m], gate_side, wmax, layer), fixed))
        parts[-1].devices, parts[-1].gate_side = [m], gate_side
    return parts


def merged(row):
    """Neighbours of one kind in one line share their taps and well."""
    out = []
    for part in row:
        last = out[-1] if out else None
        if last and not part.fixed and not last.fixed and hasattr(part, "devices") and hasattr(last, "devices") \
                and part.kind == last.kind and part.gate_side == last.gate_side:
            devices = last.devices + part.devices
            out[-1] = Part(lambda layer, d=devices, g=part.gate_side: group_item(d, g, WMAX, layer))
            out[-1].devices, out[-1].gate_side = devices, part.gate_side
        else:
            out.append(part)
    return out


def arrange(parts, seed=1, steps=6000, weight=None):
    """Row A and row B, which share the channel between them: an order that keeps the tracks short
    and the rows about equally long, by random moves (deterministic). Without weights a move is
    kept when it helps; with weights (a cell's inner nets) the search anneals, since a greedy one
    stalls on nets of many pins."""
    import random
    rng = random.Random(seed)
    free = [p for p in parts if not p.fixed]
    rows = [free, [p for p in parts if p.fixed]]
    if not rows[1] and len(free) > 1:
        rows = [free[: (len(free) + 1) // 2], free[(len(free) + 1) // 2:]]

    def cost(rows):
        spans, widths = {}, []
        for row in rows:
            x, last = 0.0, None
            for p in row:
                x += gap(last, p.kind) if last else 0.0
                for net, px in p.ends:
                    if net not in RAILS:
                        lo, hi = spans.get(net, (x + px, x + px))
                        spans[net] = (min(lo, x + px), max(hi, x + px))
                x, last = x + p.width, p.kind
            widths.append(x)
        return sum((weight(net) if weight else 1.0) * (hi - lo) for net, (lo, hi) in spans.items()) + 2.0 * max(widths)

    best = current = cost(rows)
    best_rows = rows
    for step in range(steps):
        trial = [list(rows[0]), list(rows[1])]
        src = rng.randrange(2)
        if not trial[src]:
            continue
        part = trial[src].pop(rng.randrange(len(trial[src])))
        dst = 1 if part.fixed else rng.randrange(2)
        trial[dst].insert(rng.randrange(len(trial[dst]) + 1), part)
        value = cost(trial)
        heat = 20.0 * (1 - step / steps) + 0.01 if weight else 0.0
        if value < current or (heat and rng.random() < math.exp((current - value) / heat)):
            rows, current = trial, value
            if value < best:
                best_rows, best = trial, value
    return best_rows


# ---------------------------------------------------------------- rows and channels
def build_stack(rows, track_w, link_w, ports=(), top_pins=(), x_start=0.0, space=TS):
    """Rows of items bottom to top, a channel above each row: one metal3 track per net, metal2
    drops rising from the row below and metal4 drops coming down from the row above, a via where
    a drop meets its own track. Nets in several channels (or ports, brought to the top edge) get a
    metal2 link in the left margin. top_pins enter the top channel from above: (net, x, width,
    layer m2 or m4). Returns the Item, with .tracks and .top; stops on two nets' wires that touch."""
    n = len(rows)
    chans, pull = [set() for _ in range(n)], {}
    for i, row in enumerate(rows):
        for item in row:
            for p in item.pins:
                ci = i if p.side == "up" else i - 1
                chans[ci].add(p.net)
                pull.setdefault((ci, p.net), []).append(0 if p.side == "up" else 1)
    for net, *_ in top_pins:
        chans[n - 1].add(net)
        pull.setdefault((n - 1, net), []).append(1)
    where = {}
    for i, nets in enumerate(chans):
        for net in nets:
            where.setdefault(net, []).append(i)
    for net in ports:
        if net in where:
            where[net].append(n)
    out, links, x = Item(), {}, x_start + 0.3
    for net in sorted(where):
        if len(where[net]) > 1:
            links[net] = (x, x + link_w(net))
            x += link_w(net) + 0.6
    x0 = x + 0.7
    tracks, y, placed = {}, 0.0, []
    for i, row in enumerate(rows):
        xi, last = x0, None
        height = max((item.bbox()[3] - item.bbox()[1] for item in row), default=0.0)
        for item in row:
            bx0, by0, bx1, by1 = item.bbox()
            xi += gap(last, item.kind) if last else 0.0
            # the bottom row hangs from the channel, so that short devices get short drops
            lift = height - (by1 - by0) if i == 0 else 0.0
            placed.append((i, item, xi - bx0, y - by0 + lift))
            xi, last = xi + bx1 - bx0, item.kind
        y += height + CG
        # a net reached mostly from below gets a low track, from above a high one
        for net in sorted(chans[i], key=lambda net: (sum(pull[i, net]) / len(pull[i, net]), net)):
            tracks[i, net] = [None, y, None, y + track_w(net, i)]
            y += track_w(net, i) + space
        y += CG - space
    top = y - CG + (1.2 if ports else 0.3)
    spans, wires = {}, []

    def reach(key, xa, xb):
        old = spans.get(key, (xa, xb))
        spans[key] = (min(old[0], xa), max(old[1], xb))

    def drop(net, i, xa, xb, ya, yb, layer="m2"):
        t = tracks[i, net]
        out.rect(layer, xa, min(ya, yb), xb, max(ya, yb))
        wires.append((layer, xa, min(ya, yb), xb, max(ya, yb), net))
        out.cuts("via2" if layer == "m2" else "via3", xa, t[1], xb, t[3], margin=(0.055, 0.1))
        reach((i, net), xa, xb)

    for i, item, dx, dy in placed:
        out.add(item, dx, dy)
        for p in item.pins:
            p = Pin(p.net, p.x + dx, p.y + dy, p.w, p.side, p.layer)
            ci = i if p.side == "up" else i - 1
            t = tracks[ci, p.net]
            if (p.side == "up") != (p.layer == "m2"):
                raise SystemExit(f"a {p.layer} pin of {p.net} goes {p.side}")
            drop(p.net, ci, p.x - p.w / 2, p.x + p.w / 2, p.y, t[3] if p.side == "up" else t[1], p.layer)
    out.pins = []
    for net, (xa, xb) in links.items():
        chs = sorted(where[net])
        ya = tracks[chs[0], net][1]
        yb = top if chs[-1] == n else tracks[chs[-1], net][3]
        out.rect("m2", xa, ya, xb, yb)
        wires.append(("m2", xa, ya, xb, yb, net))
        for ci in chs:
            if ci < n:
                drop(net, ci, xa, xb, ya, ya)
        if chs[-1] == n:
            out.pins.append(Pin(net, (xa + xb) / 2, top, xb - xa, "up"))
    ch_top = tracks and max(t[3] for t in tracks.values()) + CG
    for net, xc, w, layer in top_pins:
        drop(net, n - 1, xc - w / 2, xc + w / 2, tracks[n - 1, net][1], ch_top, layer)
    for key, (xa, xb) in spans.items():
        t = tracks[key]
        t[0], t[2] = xa - 0.3, xb + 0.3
        out.rect("m3", *t)
        wires.append(("m3", *t, key[1]))
    wires.sort(key=lambda w: w[1])
    for k, a in enumerate(wires):
        for b in wires[k + 1:]:
            if b[1] > a[3] + 0.3:
                break
            if a[0] == b[0] and a[5] != b[5] and b[1] < a[3] + 0.3 and a[1] < b[3] + 0.3 and b[2] < a[4] + 0.3 and a[2] < b[4] + 0.3:
                raise SystemExit(f"{a[5]} and {b[5]} come too close on {a[0]} at {a[1]:.2f} {a[2]:.2f}")
    out.tracks, out.top, out.ch_top = tracks, top, ch_top
    return out


# ---------------------------------------------------------------- blocks
class Builder:
    def __init__(self, subckts):
        self.subckts, self.layout, self.cells, self.made = subckts, db.Layout(), {}, {}
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def write(self, item, cell):
        for layer, x0, y0, x1, y1 in item.shapes:
            cell.shapes(self.index[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        for name, x, y, _, mirror in item.insts:
            trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, snap(x), snap(y))
            cell.insert(db.DCellInstArray(self.cells[name].cell_index(), trans))
        for text, x, y, layer in item.labels:
            cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def block(self, name, layer):
        """A subcircuit as a cell of its own: two rows about one channel, its ports at the top
        edge on metal2, or lifted to metal4 (cell NAME_m4)."""
        cname = name if layer == "m2" else f"{name}_m4"
        if cname not in self.cells:
            ports, _ = self.subckts[name]
            mos, caps, blocks = classify(self.subckts, name)
            parts = device_parts(mos, "up", WMAX)
            parts += [Part(lambda lay, c=c: mim_item(c[1], c[2], c[3], c[4], lay)) for c in caps for _ in range(c[5])]
            parts += [self.part(*b) for b in blocks]
            # the latch and buffer nodes inside a cell weigh most: a femtofarad on them slows the
            # driver, where the same on a port or rail is lost in the load
            outside = {p.lower() for p in ports}
            row_a, row_b = (merged(row) for row in arrange(parts, steps=60000, weight=lambda net: 1.0 if net in outside else 4.0))
            rows = [[p.item("m2") for p in row_a], [p.item("m4") for p in row_b]]
            it = build_stack(rows, lambda net, i: 0.8 if net in RAILS else 0.4,
                             lambda net: 0.6 if net in RAILS else 0.4, ports=[p.lower() for p in ports], space=0.35)
            if layer == "m4":
                lifted = []
                for p in it.pins:
                    w = max(p.w, 0.34)
                    it.rect("via2", p.x - 0.1, p.y - 0.6, p.x + 0.1, p.y - 0.4)
                    it.rect("m3", p.x - w / 2, p.y - 0.75, p.x + w / 2, p.y)
                    it.rect("via3", p.x - 0.1, p.y - 0.6, p.x + 0.1, p.y - 0.4)
                    it.rect("m4", p.x - w / 2, p.y - 0.75, p.x + w / 2, p.y)
                    lifted.append(Pin(p.net, p.x, p.y - 0.75, w, "up", "m4"))
                it.pins = lifted
            for port in ports:
                pin = next((p for p in it.pins if p.net == port.lower()), None)
                if pin is None:
                    print(f"warning: port {port} of {name} reaches no device", file=sys.stderr)
                    continue
                it.labels.append((port, pin.x, it.top - 0.2, "m2txt"))
            cell = self.layout.create_cell(cname)
            self.write(it, cell)
            self.cells[cname] = cell
            bx = it.bbox()
            self.made[cname] = ((bx[0], bx[1], bx[2], it.top), it.pins)
        return self.made[cname]

    def part(self, inst, nodes, model):
        ports = [p.lower() for p in self.subckts[model][0]]
        bind = dict(zip(ports, nodes))

        def make(layer):
            box, pins = self.block(model, layer)
            it = Item()
            it.insts.append((model if layer == "m2" else f"{model}_m4", 0, 0, box, False))
            it.box = box
            it.pins = [Pin(bind[p.net], p.x, p.y, p.w, p.side, p.layer) for p in pins if p.net in bind]
            return it
        return Part(make)


# ---------------------------------------------------------------- array and decap
def array(caps, y0, x0, width):
    """Units in rows, one capacitor a row, rows interleaved, about as wide as width; plates reach
    metal4 buses on the left.
    Returns the Item, the bus pins (net, x, width, layer) and the right edge."""
    unit_w, unit_l = caps[0][3], caps[0][4]
    total = sum(c[5] for c in caps)
    # units a row: little empty room in the last rows, and a squarish array
    aim = max(math.sqrt(total), (width - x0 - 2 * len(caps) * 7.0 - 4.5) / (unit_w + 2.0))
    per_row = min(range(1, total + 1), key=lambda n: sum(-c[5] % n for c in caps) + 10 * abs(math.log(n / aim)))
    rows = {c[0]: math.ceil(c[5] / per_row) for c in caps}
    order, done = [], {c[0]: 0 for c in caps}
    while len(order) < sum(rows.values()):
        name = min((c[0] for c in caps if done[c[0]] < rows[c[0]]), key=lambda k: ((done[k] + 0.5) / rows[k], k))
        order.append(name)
        done[name] += 1
    left = {c[0]: c[5] for c in caps}
    nets = {c[0]: (c[1], c[2]) for c in caps}
    it, bw = Item(), 6.0
    buses = [net for c in caps for net in nets[c[0]]]
    bx = {net: x0 + k * (bw + 1.0) for k, net in enumerate(buses)}
    xz0 = x0 + len(buses) * (bw + 1.0)
    xa0 = xz0 + 4.5
    pitch_y = unit_l + 3.0
    reach = {}
    right = xa0
    for r, name in enumerate(order):
        count = min(per_row, left[name])
        left[name] -= count
        top, bot = nets[name]
        yc = y0 + 1.0 + r * pitch_y
        xe = xa0 + count * (unit_w + 2.0) - 2.0
        right = max(right, xe + 1.0)
        it.rect("m3", xa0 - 1.0, yc - 1.0, xe + 1.0, yc + unit_l + 1.0)
        it.rect("m4", xz0, yc - 0.5, xe + 0.5, yc + unit_l + 0.5)
        for k in range(count):
            ux = xa0 + k * (unit_w + 2.0)
            it.rect("capm", ux, yc, ux + unit_w, yc + unit_l)
            it.cuts("via3", ux, yc, ux + unit_w, yc + unit_l, margin=0.5, space=1.3)
        bottom_tab = (x0, yc - 1.0, xa0 - 1.0, yc + unit_l / 2 - 1.0)
        top_tab = (x0, yc + unit_l / 2 + 1.0, xa0 - 1.5, yc + unit_l + 1.0)
        it.rect("m3", *bottom_tab)
        it.rect("m3", *top_tab)
        it.cuts("via3", xz0, top_tab[1], xa0 - 1.5, yc + unit_l + 0.5, margin=0.1)
        for net, tab in ((bot, bottom_tab), (top, top_tab)):
            it.cuts("via3", bx[net], tab[1], bx[net] + bw, tab[3], margin=0.1)
            reach[net] = max(reach.get(net, 0), tab[3])
    for net in buses:
        it.rect("m4", bx[net], y0 - 0.5, bx[net] + bw, reach[net])
    pins = [(net, bx[net] + bw / 2, bw, "m4") for net in buses]
    return it, pins, right, y0 + len(order) * pitch_y


def decap(decaps, height, ground, ext_left=0.0, ext_top=0.0):
    """nfet_01v8 gate capacitors in rows: each row one instance's fingers, ptap columns among them,
    sources and drains on a metal1 ground strap below, gates on a metal1 bar above, metal2 straps
    over the whole column. Rows that end below ext_top start at ext_left (the room beside the
    switches, under no capacitor). Returns the Item and the straps (net, x, width, layer)."""
    w, l = decaps[0].w_f, decaps[0].l
    pitch = l + SD
    per_seg = max(1, int(20 // pitch))
    seg_w = per_seg * pitch + SD
    row_h = w + 4.3
    bottoms = [2.4 + k * row_h for k in range(int((height + 0.6) // row_h))]
    lefts = [ext_left if y + w + 1.3 <= ext_top else 0.0 for y in bottoms]

    def fill(n_seg):
        rows, k = [], 0
        for d in decaps:
            left = d.m
            while left > 0:
                if k == len(bottoms):
                    return None
                room = int((n_seg * (seg_w + 1.4) - lefts[k]) // (seg_w + 1.4)) * per_seg
                if room > 0:
                    rows.append((k, d, min(room, left)))
                    left -= room
                k += 1
        return rows

    n_seg = 1
    while fill(n_seg) is None:
        n_seg += 1
    width = 0.6 + n_seg * (seg_w + 1.4)
    gates = sorted({d.g for d in decaps}, key=lambda g: (g != "vout", g))
    pattern = [net for g in gates for net in (ground, g)]
    straps, spans = [], []
    for start, stop, top in ((ext_left, 0.0, ext_top), (0.0, width, height)):
        x = start + 1.0
        while x + 2.5 <= stop:
            straps.append((pattern[len(straps) % len(pattern)], x + 1.0, 2.0, "m2"))
            spans.append(top)
            x += 6.0
    it = Item()
    for k, d, fingers in fill(n_seg):
        y, x = bottoms[k], lefts[k]
        row_x = x
        while True:
            it.rect("tap", x, y, x + 0.6, y + w)
            it.rect("psdm", x - 0.2, y - 0.2, x + 0.8, y + w + 0.2)
            contact_strip(it, x + 0.3, y, y + w, y - 1.6, upper=y + w)
            x += 1.0
            if fingers <= 0:
                break
            n = min(per_seg, fingers)
            fingers -= n
            it.rect("diff", x, y, x + n * pitch + SD, y + w)
            it.rect("nsdm", x - 0.2, y - 0.2, x + n * pitch + SD + 0.2, y + w + 0.2)
            for i in range(n + 1):
                contact_strip(it, x + i * pitch + SD / 2, y, y + w, y - 1.6, upper=y + w)
            for i in range(n):
                it.rect("poly", x + i * pitch + SD, y - 0.13, x + i * pitch + SD + l, y + w + 0.3)
            x += n * pitch + SD + 0.4
        end = x - 0.4
        it.rect("m1", row_x, y - 2.4, end, y - 1.0)
        it.rect("poly", row_x, y + w + 0.3, end, y + w + 1.0)
        it.cuts("licon", row_x + 0.1, y + w + 0.565, end - 0.1, y + w + 0.735)
        it.rect("npc", row_x, y + w + 0.45, end, y + w + 0.85)
        it.rect("li", row_x, y + w + 0.485, end, y + w + 0.815)
        it.cuts("mcon", row_x + 0.1, y + w + 0.565, end - 0.1, y + w + 0.735)
        it.rect("m1", row_x, y + w + 0.45, end, y + w + 1.3)
        for net, xc, sw, _ in straps:
            if xc - sw / 2 < row_x or xc + sw / 2 > end:
                continue
            if net == ground:
                it.cuts("via1", xc - sw / 2, y - 2.4, xc + sw / 2, y - 1.0, margin=0.095)
            elif net == d.g:
                it.cuts("via1", xc - sw / 2, y + w + 0.45, xc + sw / 2, y + w + 1.3, margin=0.095)
    for (net, xc, sw, _), top in zip(straps, spans):
        it.rect("m2", xc - sw / 2, 0, xc + sw / 2, top)
    return it, straps


class Decap:
    def __init__(self, m):
        if m.d != m.s or m.d != m.b:
            raise SystemExit(f"{m.name}: a decap must have drain, source and body on one net")
        self.g, self.l, self.net = m.g, m.l, m.d
        self.w_f, self.m = m.w_each, m.count


# ---------------------------------------------------------------- top
def main(argv):
    netlist = Path(argv[1]) if len(argv) > 1 else ROOT / "spice" / "pigrail_core.spice"
    gds = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "layout" / "pigrail_core.gds"
    subckts = parse(netlist)
    builder = Builder(subckts)
    mos, caps, blocks = classify(subckts, TOP)
    flying = [c for c in caps if c[5] > 1]
    plates = {net for c in flying for net in c[1:3]}
    # the flying-capacitor hold stays out of the search, so that the order found for the rest holds
    held = [m for m in mos if any(HOLD in net for net in (m.d, m.g, m.s))]
    decaps = [Decap(m) for m in mos if m.d == m.s and m not in held]
    switches = [m for m in mos if m.d != m.s and (m.d in plates or m.s in plates) and m not in held]
    drivers = [m for m in mos if m.d != m.s and m not in switches and m not in held]
    ground = decaps[0].net if decaps else "vss"

    power = plates | RAILS | {d.g for d in decaps}
    parts = device_parts(drivers, "up", WMAX) + [builder.part(*b) for b in blocks]
    parts += [Part(lambda layer, c=c: mim_item(c[1], c[2], c[3], c[4], layer)) for c in caps if c[5] == 1]
    parts += device_parts(switches, "down", WMAX_SWITCH, fixed=True)
    row_a, row_b = (merged(row) for row in arrange(parts))

    # hold devices beside their cascode, or else the first switch on one of their plates, and
    # their inverter and its decap at row A's end
    on_plates = [m for m in held if m.d in plates or m.s in plates]
    for part in device_parts(on_plates, "down", WMAX_SWITCH, fixed=True):
        nets = {part.devices[0].d, part.devices[0].s}
        shared = [i for i, p in enumerate(row_b) if nets & {n for m in getattr(p, "devices", []) for n in (m.d, m.s)}]
        mates = [i for i in shared if (nets - plates) & {n for m in row_b[i].devices for n in (m.d, m.s)}]
        row_b.insert((mates or shared)[0] + 1, part)
    row_a += device_parts([m for m in held if m not in on_plates], "up", WMAX)
    rows = [[p.item("m2") for p in row_a], [p.item("m2" if p.fixed else "m4") for p in row_b]]
    track_w = lambda net, i: (4.0 if i == len(rows) - 1 else 1.5) if net in power else 0.4
    link_w = lambda net: 3.0 if net in RAILS else 1.0 if net in power else 0.4
    probe = build_stack(rows, track_w, link_w, top_pins=[(net, -50.0 - 5 * k, 1, "m4") for k, net in enumerate(sorted(power))])
    arr_y = probe.ch_top + 0.2
    arr, bus_pins, arr_right, arr_top = array(flying, arr_y, 0.0, probe.bbox()[2])
    height = max(arr_top, probe.top) + 1.0
    dec_x = max(arr_right, probe.bbox()[2]) + 4.0
    room = probe.bbox()[2] + 4.0 - dec_x
    dec, straps = decap(decaps, height, ground, room, arr_y - 0.5) if decaps else (Item(), [])
    top_pins = bus_pins + [(net, xc + dec_x, sw, layer) for net, xc, sw, layer in straps]
    stack = build_stack(rows, track_w, link_w, top_pins=top_pins)
    assert abs(stack.ch_top - probe.ch_top) < 1e-6
    core = Item()
    core.add(stack, 0, 0)
    core.add(arr, 0, 0)
    core.add(dec, dec_x, 0)
    ports = subckts[TOP][0]
    for port in ports:
        keys = [k for k in stack.tracks if k[1] == port.lower()]
        if not keys:
            print(f"warning: port {port} reaches no device and gets no label", file=sys.stderr)
            continue
        ci, net = max(keys)
        x0, y0, x1, y1 = stack.tracks[ci, net]
        x1 = min(x1, x0 + 2.0)
        core.rect("m3pin", x0, y0, x1, y1)
        core.labels.append((port, (x0 + x1) / 2, (y0 + y1) / 2, "m3pin"))
    bx = core.bbox()
    cell = builder.layout.create_cell(TOP)
    builder.write(core, cell)
    gds.parent.mkdir(parents=True, exist_ok=True)
    builder.layout.write(str(gds))
    print(f"{gds}: {bx[2] - bx[0]:.1f} x {bx[3] - bx[1]:.1f} um, {(bx[2] - bx[0]) * (bx[3] - bx[1]) / 1e6:.3f} mm2; "
          f"{len(switches)} switches, {len(drivers)} driver devices, {len(blocks)} blocks, "
          f"{sum(c[5] for c in flying)} array units, {sum(d.m for d in decaps)} decap fingers")


if __name__ == "__main__":
    main(sys.argv)
