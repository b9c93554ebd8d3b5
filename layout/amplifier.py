#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# amplifier.py  Layout of the amplifier, drawn in gdstk
# ---------------------------------------------------------------------------

import argparse
from collections import defaultdict
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------------
# Layers and sizes (nm)
# ---------------------------------------------------------------------------

LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABEL = {"met3": (70, 5)}

STRIP        = 290    # source/drain strip, one licon column
TAP          = 410    # guard ring strip
CLEAR        = 600    # ring to devices
GATE_LEFT    = 550    # poly bar reach for a gate contact beside the diffusion
ISLAND_GAP   = 800
GROUP_GAP    = 2000
TRACK_WIDTH  = 300
TRACK_PITCH  = 500
TRUNK_WIDTH  = 400
TRUNK_PITCH  = 800
ROW_GAP      = 1500
HEAD         = 2160   # poly resistor head, contact slots 2 um long
CAP_MARGIN   = 500


def snap(value):
    return int(round(value / 5.0)) * 5


# ---------------------------------------------------------------------------
# Drawing with rows, tracks and trunks
# ---------------------------------------------------------------------------

class Drawing:
    """Devices are placed in rows. Every terminal rises on its own column to a
    met2 track of its net in the channel above the row. Nets that reach
    several rows, and the ports, run on vertical met3 trunks."""

    def __init__(self, name, ports, spaced=()):
        self.cell = gdstk.Cell(name)
        self.ports = ports
        self.spaced = set(spaced)
        self.columns = []
        self.tracks = defaultdict(list)
        self.reach = defaultdict(list)
        self.keepout = []
        self.row_base = 0

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def column(self, net, x, y, layer="met1"):
        self.columns.append((net, x, y, layer))

    def finish_row(self, top):
        """Tracks of this row's nets, and each column up to its track. The
        sensitive nets get an empty track beside them."""
        nets = sorted({net for net, *_ in self.columns})
        base = top + 600
        level, position = {}, base + TRACK_PITCH // 2
        for net in nets:
            level[net] = position
            position += TRACK_PITCH * (2 if net in self.spaced else 1)
        spans = defaultdict(list)
        for net, x, y, layer in self.columns:
            track = level[net]
            spans[net].append(x)
            if layer == "met1":
                self.box("met1", x - 130, y, x + 130, track + 160)
                self.square("via1", x, track, 150)
            elif layer == "met3":
                self.box("met3", x - 200, y, x + 200, track + 250)
                self.square("via2", x, track, 200)
            else:
                self.box("met4", x - 200, y, x + 200, track + 250)
                self.square("via3", x, track, 200)
                self.square("met3", x, track, 500)
                self.square("via2", x, track, 200)
        for net in nets:
            self.tracks[net].append((level[net], min(spans[net]), max(spans[net])))
            self.reach[net] += spans[net]
        self.columns = []
        self.row_base = position + ROW_GAP
        return self.row_base

    def trunk_places(self, trunked):
        """Each trunk as near the middle of its terminals as the others allow."""
        placed, places = [], {}
        for net in sorted(trunked, key=lambda net: (net not in self.spaced, net)):
            levels = [level for level, *_ in self.tracks[net]]
            low, high = min(levels) - 250, max(max(levels) + 250, min(levels) + 1250)
            xs = sorted(self.reach[net])
            wanted = snap(xs[len(xs) // 2])

            def free(x):
                for other, other_low, other_high, spaced in placed:
                    apart = 2 * TRUNK_PITCH if spaced or net in self.spaced else TRUNK_PITCH
                    if low < other_high + 500 and other_low < high + 500 and abs(x - other) < apart:
                        return False
                return not any(x0 < x < x1 and low < y1 and y0 < high for x0, y0, x1, y1 in self.keepout)

            x = next(x for step in range(2000) for x in (wanted - step * 200, wanted + step * 200) if free(x))
            placed.append((x, low, high, net in self.spaced))
            places[net] = (x, low, high)
        return places

    def finish(self):
        """Trunks for the nets that span rows, and the port labels."""
        missing = [port for port in self.ports if port not in self.tracks]
        if missing:
            raise SystemExit(f"ports with no wire: {' '.join(missing)}")
        trunked = [net for net, found in self.tracks.items() if len(found) > 1 or net in self.ports]
        places = self.trunk_places(trunked)
        for net, found in self.tracks.items():
            for level, left, right in found:
                if net in places:
                    x = places[net][0]
                    left, right = min(left, x), max(right, x)
                    self.square("via2", x, level, 200)
                self.box("met2", left - 200, level - TRACK_WIDTH // 2, right + 200, level + TRACK_WIDTH // 2)
        for net, (x, low, high) in places.items():
            self.box("met3", x - TRUNK_WIDTH // 2, low, x + TRUNK_WIDTH // 2, high)
            if net in self.ports:
                self.cell.add(gdstk.Label(net, (x / 1000, (low + 400) / 1000), layer=LABEL["met3"][0], texttype=LABEL["met3"][1]))


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def mos(drawing, x, y, width, fingers, strips, pmos):
    """One diffusion: fingers are (gate net, length), strips their source and
    drain nets from the left. Gates are joined by poly bars above the
    diffusion, and a bar of short fingers is contacted beside it."""
    short = min(length for _, length in fingers) < 600
    left = x + (GATE_LEFT if short else 0)
    edges, position = [], left
    for index in range(len(strips)):
        edges.append(position)
        position += STRIP + (fingers[index][1] if index < len(fingers) else 0)
    right = position
    drawing.box("diff", left, y, right, y + width)
    drawing.box("psdm" if pmos else "nsdm", left - 125, y - 125, right + 125, y + width + 125)

    # source and drain contacts
    count = max(1, (width - 120 - 170) // 340 + 1)
    span = (count - 1) * 340 + 170
    start = snap(y + (width - span) / 2)
    bottom, top = start - 85, start + span + 85
    vias = max(1, (top - bottom - 170) // 360 + 1)
    via_start = snap(bottom + (top - bottom - ((vias - 1) * 360 + 170)) / 2)
    for edge, net in zip(edges, strips):
        centre = edge + STRIP // 2
        for index in range(count):
            drawing.box("licon", centre - 85, start + index * 340, centre + 85, start + index * 340 + 170)
        drawing.box("li", centre - 85, bottom, centre + 85, top)
        for index in range(vias):
            drawing.box("mcon", centre - 85, via_start + index * 360, centre + 85, via_start + index * 360 + 170)
        drawing.column(net, centre, via_start - 60)

    # gates
    bar = y + width + 200
    runs = []
    for index, (net, length) in enumerate(fingers):
        if runs and runs[-1][0] == net:
            runs[-1][1].append(index)
        else:
            runs.append((net, [index]))
    for net, members in runs:
        for index in members:
            finger = edges[index] + STRIP
            drawing.box("poly", finger, y - 130, finger + fingers[index][1], bar + 330)
        first, last = edges[members[0]] + STRIP, edges[members[-1]] + STRIP + fingers[members[-1]][1]
        if short:
            contact = left - 350
            first = contact - 200
        else:
            middle = members[len(members) // 2]
            contact = edges[middle] + STRIP + fingers[middle][1] // 2
        drawing.box("poly", first, bar, last, bar + 330)
        drawing.box("licon", contact - 85, bar + 80, contact + 85, bar + 250)
        drawing.box("npc", contact - 185, bar - 20, contact + 185, bar + 350)
        drawing.box("li", contact - 200, bar + 80, contact + 200, bar + 250)
        drawing.box("mcon", contact - 85, bar + 80, contact + 85, bar + 250)
        drawing.column(net, contact, bar + 20)
    return right, bar + 350


def device(drain, gate, source, width, length, fingers=1):
    """A plain transistor, fingers alternating source and drain."""
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return [(gate, length)] * fingers, strips, width // fingers


def ring(drawing, x0, y0, x1, y1, pmos, body):
    """Tap ring with li on every side, tied to body at its top left corner."""
    for box in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)):
        drawing.box("tap", *box)
        implant = "nsdm" if pmos else "psdm"
        drawing.box(implant, box[0] - 125, box[1] - 125, box[2] + 125, box[3] + 125)
    inner = TAP // 2
    drawing.box("li", x0 + inner - 85, y0 + inner - 85, x1 - inner + 85, y0 + inner + 85)
    drawing.box("li", x0 + inner - 85, y1 - inner - 85, x1 - inner + 85, y1 - inner + 85)
    drawing.box("li", x0 + inner - 85, y0 + inner - 85, x0 + inner + 85, y1 - inner + 85)
    drawing.box("li", x1 - inner - 85, y0 + inner - 85, x1 - inner + 85, y1 - inner + 85)
    for x in range(x0 + inner + 500, x1 - inner - 400, 500):
        for y in (y0 + inner, y1 - inner):
            drawing.square("licon", x, y, 170)
    for y in range(y0 + inner + 500, y1 - inner - 400, 500):
        for x in (x0 + inner, x1 - inner):
            drawing.square("licon", x, y, 170)
    drawing.square("mcon", x0 + inner, y1 - inner, 170)
    drawing.column(body, x0 + inner, y1 - inner - 145)
    if pmos:
        drawing.box("nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)


def group(drawing, x, y, items, pmos, body, lvt=False):
    """Devices side by side in one guard ring (and one n-well for pfets).
    items are (fingers, strips, width) or callables that draw at (x, y)."""
    inner = y + TAP + CLEAR
    position, top = x + TAP + CLEAR, inner
    for item in items:
        if callable(item):
            right, high = item(drawing, position, inner)
        else:
            fingers, strips, width = item
            right, high = mos(drawing, position, inner, width, fingers, strips, pmos)
        top = max(top, high)
        position = right + ISLAND_GAP
    right = position - ISLAND_GAP + CLEAR + TAP
    high = top + 450 + TAP
    if lvt:
        drawing.box("lvtn", x + TAP + 300, y + TAP + 300, right - TAP - 300, high - TAP - 300)
    ring(drawing, x, y, right, high, pmos, body)
    return right + (180 if pmos else 0), high + (180 if pmos else 0)


def resistor(net_a, net_b, length, width=1410):
    """res_high_po laid along x, with a slotted head contact at each end."""

    def draw(drawing, x, y):
        # a p+ ring's implant must not come within 0.38 um of the resistor's
        x, y = x + 200, y + 300
        body = x + HEAD
        end = body + length + HEAD
        drawing.box("poly", x, y, end, y + width)
        drawing.box("polyres", body, y, body + length, y + width)
        for layer in ("rpm", "psdm", "npc"):
            drawing.box(layer, x - 200, y - 200, end + 200, y + width + 200)
        slots = (width - 100 - 190) // 360 + 1
        span = (slots - 1) * 360 + 190
        low = snap(y + (width - span) / 2)
        for head, net in ((x, net_a), (body + length, net_b)):
            for index in range(slots):
                drawing.box("licon", head + 80, low + index * 360, head + 2080, low + index * 360 + 190)
            drawing.box("li", head, low, head + HEAD, low + span)
            for row in range(max(1, (span - 170) // 360 + 1)):
                for column in range(5):
                    drawing.square("mcon", head + 280 + column * 400, low + 85 + row * 360, 170)
            drawing.box("met1", head + 135, low - 60, head + HEAD - 135, low + span + 60)
            drawing.column(net, head + HEAD // 2, low + span)
        return end + 400, y + width + 500

    return draw


def capacitor(top_net, bottom_net, side):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 array and met4 top plate."""

    def draw(drawing, x, y):
        plate = (x, y, x + side + 2 * CAP_MARGIN, y + side + 2 * CAP_MARGIN)
        capm = (x + CAP_MARGIN, y + CAP_MARGIN, x + CAP_MARGIN + side, y + CAP_MARGIN + side)
        drawing.box("met3", *plate)
        drawing.keepout.append((plate[0] - 1600, plate[1] - 1600, plate[2] + 1600, 10 ** 9))
        drawing.box("capm", *capm)

        # Magic counts met4 over capm as met4 to met3 wiring, so the top
        # plate is reached by a strip along one edge only
        strip = capm[3] - 1600
        drawing.box("met4", capm[0], strip, capm[2], capm[3])
        for vx in range(capm[0] + 500, capm[2] - 600, 800):
            for vy in (strip + 400, strip + 1000):
                drawing.box("via3", vx, vy, vx + 200, vy + 200)
        drawing.column(bottom_net, x + 600, plate[3] - 10, "met3")
        drawing.column(top_net, capm[2] - 600, capm[3] - 10, "met4")
        # the top plate's met3 landing must stay 1.34 um clear of capm
        return plate[2], plate[3] + 1500

    return draw


# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------

PORTS = "sp sn outp outn cmc ibamp ibtrim en trim4 trim3 trim2 trim1 trim0 half1 half0 vdd vss".split()
SENSITIVE = ["b1", "b2", "a1", "a2", "outp", "outn", "zb1", "zb2", "sp", "sn"]
TRIM_CELLS = [("xt0", "s0", "trim0", "sgx", "sgb"), ("xt1", "s1", "trim1", "sgx", "sgb"), ("xt2", "s2", "trim2", "sgx", "sgb"),
              ("xt3", "s3", "trim3", "sgx", "sgb"), ("xth", "sh", "half1", "hsx", "hsb")]


def trim_row(units, dummy_left, dummy_right, length=4000):
    """One row of the trim DAC: (drain, gate length) units sharing vdd strips.
    A lone unit can stand at either end, and each dummy is tied to the net of
    the end strip beside it."""
    fingers, strips = [(dummy_left, length)], [dummy_left]
    for index, (drain, size) in enumerate(units):
        if index == 0:
            strips += [drain, "vdd"]
        elif strips[-1] == "vdd":
            strips.append(drain)
        else:
            assert strips[-1] == drain, (index, drain)
            strips.append("vdd")
        fingers.append(("ibtrim", size))
    strips.append(dummy_right)
    fingers.append((dummy_right, 4000))
    for index, (gate, _) in enumerate(fingers[1:-1], start=1):
        pair = {strips[index], strips[index + 1]}
        assert "vdd" in pair and len(pair) == 2, (index, pair)
    return fingers, strips, 1000


def trim_rows():
    """The DAC's unit sources and diodes, pairs sharing their drain strips."""
    unit = 4000
    first = [("s3", unit)] * 2 + [("ibtrim", unit)] * 2 + [("s1", unit)] * 2 + [("ibtrim", unit)] * 2 \
        + [("s3", unit)] * 2 + [("ibtrim", unit)] * 2 + [("s2", unit)] * 2
    second = [("s2", unit)] * 2 + [("ibtrim", unit)] * 2 + [("s3", unit)] * 2 + [("ibtrim", unit)] * 2 \
        + [("s3", unit)] * 2 + [("ibtrim", unit)] * 2
    return [trim_row([("s0", unit)] + first + [("ibtrim", unit)], "s0", "ibtrim"),
            trim_row([("sh", 2 * unit)] + second, "sh", "vdd", 2 * unit)]


def amplifier():
    drawing = Drawing("amplifier", PORTS, SENSITIVE)
    y = 0

    # trim DAC, one array in two rows with dummies at the ends
    for row in trim_rows():
        x, top = group(drawing, 0, y, [row], True, "vdd", lvt=True)
        y = drawing.finish_row(top)

    # logic: trim steering first, then buffers and clamps
    steering, plogic, nlogic = [], [], []
    for name, source, on, sign, sign_bar in TRIM_CELLS:
        onb, onx, steer = f"{name}/onb", f"{name}/onx", f"{name}/steer"
        steering += [device("b1", sign, steer, 420, 250), device("b2", sign_bar, steer, 420, 250)]
        plogic += [device(onb, on, "vdd", 840, 250), device(onx, onb, "vdd", 840, 250),
                   device(steer, onb, source, 420, 250), device("vss", onx, source, 420, 250)]
        nlogic += [device(onb, on, "vss", 420, 150), device(onx, onb, "vss", 420, 150)]
    plogic += [device("enb", "en", "vdd", 840, 250), device("enx", "enb", "vdd", 1680, 250),
               device("ibamp", "enx", "vdd", 420, 250), device("fref", "enx", "vdd", 420, 250),
               device("ibtrim", "enx", "vdd", 420, 250), device("vbp", "enx", "vdd", 420, 250),
               device("sgb", "trim4", "vdd", 840, 250), device("sgx", "sgb", "vdd", 840, 250),
               device("hsb", "half0", "vdd", 840, 250), device("hsx", "hsb", "vdd", 840, 250)]
    nlogic += [device("enb", "en", "vss", 420, 150), device("enx", "enb", "vss", 840, 150),
               device("vbn", "enb", "vss", 420, 150), device("sgb", "trim4", "vss", 420, 150),
               device("sgx", "sgb", "vss", 420, 150), device("hsb", "half0", "vss", 420, 150),
               device("hsx", "hsb", "vss", 420, 150)]
    clamps = [device("b1", "enb", "vss", 420, 150), device("b2", "enb", "vss", 420, 150)]
    x, top = group(drawing, 0, y, steering + plogic, True, "vdd")
    x, high = group(drawing, x + GROUP_GAP, y, nlogic + clamps, False, "vss")
    y = drawing.finish_row(max(top, high))

    # bias mirror, tail and feeds, output pfets and their diode
    tail = ([("ibamp", 500)] * 10, ["vdd", "tail"] * 5 + ["vdd"], 10000)
    feed = ([("fref", 2000)] * 2, ["a1", "vdd", "a2"], 10000)
    bias = [device("ibamp", "ibamp", "vdd", 10000, 500), tail, device("vbn", "ibamp", "vdd", 5000, 500),
            feed, device("fref", "fref", "vdd", 10000, 2000)]
    x, top = group(drawing, 0, y, bias, True, "vdd")
    outputs = [device("outn", "a1", "vsw", 300000, 350, 30), device("pmid", "pmid", "vdd", 5700, 350),
               device("outp", "a2", "vsw", 300000, 350, 30)]
    x, high = group(drawing, x + GROUP_GAP, y, outputs, True, "vdd", lvt=True)
    y = drawing.finish_row(max(top, high))

    # first stage loads, floating nfets with their diode, output nfets
    loads = ([("cmc", 4000)] * 4, ["b1", "vss", "b2", "vss", "b1"], 8000)
    x, top = group(drawing, 0, y, [loads], False, "vss")
    monticelli = [device("a1", "vbn", "b1", 2000, 500), device("vbn", "vbn", "nmid", 2000, 500), device("a2", "vbn", "b2", 2000, 500)]
    x, high = group(drawing, x + GROUP_GAP, y, monticelli, False, "vss", lvt=True)
    top = max(top, high)
    feeds = ([("nmid", 500)] * 2, ["fref", "vss", "fref"], 1430)
    references = ([("nmid", 500)] * 2, ["nmid", "vss", "vbp"], 1430)
    output = [device("outn", "b1", "vss", 75000, 500, 15), feeds, references, device("outp", "b2", "vss", 75000, 500, 15)]
    x, high = group(drawing, x + GROUP_GAP, y, output, False, "vss", lvt=True)
    top = max(top, high)

    # floating pfets beside their diode, nulling resistors
    x, high = group(drawing, x + GROUP_GAP, y, [device("b1", "vbp", "a1", 6000, 350)], True, "a1", lvt=True)
    top = max(top, high)
    x, high = group(drawing, x + GROUP_GAP, y, [device("vbp", "vbp", "pmid", 6000, 350)], True, "pmid", lvt=True)
    top = max(top, high)
    x, high = group(drawing, x + GROUP_GAP, y, [device("b2", "vbp", "a2", 6000, 350)], True, "a2", lvt=True)
    top = max(top, high)
    resistors = [resistor("za1", "a1", 1500), resistor("zb1", "b1", 3600), resistor("b2", "zb2", 3600), resistor("a2", "za2", 1500)]
    x, high = group(drawing, x + GROUP_GAP, y, resistors, False, "vss")
    y = drawing.finish_row(max(top, high))

    # input pair, ABBA and BAAB between dummies, Miller capacitors
    # The dummies sit in diffusions of their own, tied to tail, because
    # dummies sharing the end strips loaded b1 and b2 with their gates.
    dummy = device("tail", "tail", "tail", 60000, 1000)
    pair = [dummy,
            ([("sp", 1000), ("sn", 1000), ("sn", 1000), ("sp", 1000)], ["b1", "tail", "b2", "tail", "b1"], 60000),
            ([("sn", 1000), ("sp", 1000), ("sp", 1000), ("sn", 1000)], ["b2", "tail", "b1", "tail", "b2"], 60000),
            dummy]
    x, top = group(drawing, 0, y, pair, True, "tail", lvt=True)
    for top_net, bottom_net in (("outn", "zb1"), ("outp", "zb2")):
        right, high = capacitor(top_net, bottom_net, 24500)(drawing, x + GROUP_GAP + 1000, y)
        x, top = right, max(top, high)

    # power switch, whose long columns load only the quiet vsw
    x, high = group(drawing, x + GROUP_GAP + 1000, y, [device("vsw", "enb", "vdd", 400000, 350, 20)], True, "vdd")
    drawing.finish_row(max(top, high))
    drawing.finish()
    return drawing.cell


# ---------------------------------------------------------------------------
# Test cells
# ---------------------------------------------------------------------------

def test_cells():
    cells = []
    drawing = Drawing("test_mos", ["d1", "d2", "g1", "g2", "s", "vdd", "vss"])
    x, top = group(drawing, 0, 0, [device("d1", "g1", "vss", 1000, 150, 2)], False, "vss")
    x, high = group(drawing, x + GROUP_GAP, 0, [device("d2", "g2", "s", 2000, 1000)], True, "vdd", lvt=True)
    drawing.finish_row(max(top, high))
    drawing.finish()
    cells.append(drawing.cell)

    drawing = Drawing("test_res", ["a", "b", "vss"])
    x, top = group(drawing, 0, 0, [resistor("a", "b", 3600)], False, "vss")
    drawing.finish_row(top)
    drawing.finish()
    cells.append(drawing.cell)

    drawing = Drawing("test_cap", ["top", "bottom"])
    x, top = capacitor("top", "bottom", 10000)(drawing, 0, 0)
    drawing.finish_row(top)
    drawing.finish()
    cells.append(drawing.cell)
    return cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/amplifier.gds")
    parser.add_argument("--tests", action="store_true")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in test_cells() if args.tests else [amplifier()]:
        library.add(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
