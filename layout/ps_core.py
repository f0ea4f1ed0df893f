#!/usr/bin/env python3
# ------------------------------------------------------------------
# ps_core.py   draws the polyphase filter and switch rows
# ------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------
# Each stage resistor is two halves in parallel, of half the width and the
# same length, so that the end resistance scales with the whole. Each
# stage capacitor is two units; the model's perimeter term sets the side,
# within 0.2 % at tt of one plate of 9.45, 7.9 and 6.7 um.
RES_W      = 2.0                     # half of the 4 um stage resistor
RES_L      = 4.9                     # 500 ohm with both halves
CAP_SIDE   = [6.64, 5.545, 4.695]    # 185, 130 and 94 fF a stage
SWITCH_W   = 12.0                    # 73 ohm at ss_cold, 15 % of the last R
SWITCH_NF  = 4

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
PHASES        = ["ip", "qp", "in", "qn"]
INPUTS        = ["fp", "vss", "fn", "vss"]
STAGES        = ["a", "b", ""]
COLUMNS       = [0, 1, 2, 3, 3, 2, 1, 0]
DRAINS        = ["mp", "mn", "rip", "rqp", "rin", "rqn"]
GATES         = ["d0", "d1", "d2", "d3", "ri", "rq"]
REPLICAS      = ["rip", "rqp", "rin", "rqn"]
REPLICA_GATES = ["ri", "rq", "ri", "rq"]

CAP_GAP       = 1.2
SWITCH_PITCH  = 3.2
EDGE_GAP      = 0.6

SIGNAL_WIDTH  = 0.3
SHIELD_WIDTH  = 0.3
TRACK_GAP     = 0.8
FILTER_GAP    = 1.0
RAIL_WIDTH    = 0.5
STRIP_WIDTH   = 0.3
PLATE_STRIP   = 0.4
TAP_WIDTH     = 0.41
GATE_GAP      = 0.3
# a line that ends on a via runs this far past it
VIA_END       = 0.1

# ------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
GRID          = 0.005

# poly head beyond the body: a 2 um contact slot and 0.08 um of poly
RES_HEAD      = 2.08
RES_SLOT      = (0.19, 2.0, 0.52)
RES_TAP_SPACE = 0.5
# a ptap strip between resistor columns gives every column the same
# neighbours, so the order I+ Q+ I- Q- adds no coupling of its own
RES_PITCH     = RES_W + 2 * RES_TAP_SPACE + TAP_WIDTH
# capm.3 and capm.4 with margin
CAP_BOTTOM    = 0.2
CAP_CUT_INSET = 0.2
CAP_CUTS      = 2
# source and drain strips as in the schematic's ad and as
SD_WIDTH      = 0.29
GATE_L        = 0.15


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.axis = None
        self.yaxis = None

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = snap(x1), snap(x2)
        if self.axis is not None:
            x1, x2 = 2 * self.axis - x1, 2 * self.axis - x2
        y1, y2 = snap(y1), snap(y2)
        if self.yaxis is not None:
            y1, y2 = 2 * self.yaxis - y1, 2 * self.yaxis - y2
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def cuts(self, layer, x1, y1, x2, y2, size, space, border=0.0):
        """Square cuts centred in a box, at least border inside it."""
        pitch = size + space
        count_x = max(1, int((x2 - x1 - 2 * border - size) / pitch + 1e-6) + 1)
        count_y = max(1, int((y2 - y1 - 2 * border - size) / pitch + 1e-6) + 1)
        start_x = snap((x1 + x2 - (count_x - 1) * pitch - size) / 2)
        start_y = snap((y1 + y2 - (count_y - 1) * pitch - size) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def pin(self, metal, name, x1, y1, x2, y2):
        layer = self.layout.layer(LAYERS[metal][0], 16)
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(layer).insert(box)
        self.cell.shapes(layer).insert(db.DText(name, box.center().x, box.center().y))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ------------------------------------------------------------------
# Vias between metals
# ------------------------------------------------------------------
def via1(d, x1, y1, x2, y2):
    d.cuts("via", x1, y1, x2, y2, 0.15, 0.17, 0.055)


def via2(d, x1, y1, x2, y2):
    d.cuts("via2", x1, y1, x2, y2, 0.2, 0.2, 0.065)


def via3(d, x1, y1, x2, y2):
    d.cuts("via3", x1, y1, x2, y2, 0.2, 0.2, 0.09)


# ------------------------------------------------------------------
# res_high_po, vertical, centred on (x, y)
# ------------------------------------------------------------------
def resistor(d, x, y):
    """Returns the met1 pads of the top and bottom heads."""
    half_w, half_l = RES_W / 2, RES_L / 2
    end = half_l + RES_HEAD
    d.box("poly", x - half_w, y - end, x + half_w, y + end)
    d.box("polyres", x - half_w, y - half_l, x + half_w, y + half_l)
    d.box("rpm", x - half_w - 0.2, y - end - 0.2, x + half_w + 0.2, y + end + 0.2)
    d.box("npc", x - half_w - 0.095, y - end - 0.095, x + half_w + 0.095, y + end + 0.095)
    slot_w, slot_l, slot_space = RES_SLOT
    count = max(1, int((RES_W - 0.39 - slot_w) / (slot_w + slot_space) + 1e-6) + 1)
    first = x - ((count - 1) * (slot_w + slot_space) + slot_w) / 2
    pads = []
    for sign in (1, -1):
        inner, outer = y + sign * (half_l - 0.08), y + sign * end
        for i in range(count):
            left = first + i * (slot_w + slot_space)
            d.box("licon", left, y + sign * half_l, left + slot_w, y + sign * (half_l + slot_l))
        d.box("li", x - half_w, inner, x + half_w, outer)
        d.cuts("mcon", x - half_w, min(inner, outer), x + half_w, max(inner, outer), 0.17, 0.19, 0.09)
        pads.append(d.box("met1", x - half_w + 0.02, inner + sign * 0.02, x + half_w - 0.02, outer - sign * 0.02))
    return pads


# ------------------------------------------------------------------
# cap_mim_m3_1 centred on (x, y), top plate contacted at one corner
# ------------------------------------------------------------------
# Magic counts met4 over the plate as met4 to met3 coupling, though capm
# lies between them, and adds 4 fF to a 92 fF unit. Two via3 cuts in a
# lower corner under a small met4 pad keep that to 0.2 fF a unit.
def capacitor(d, x, y, side, mirror=-1):
    """Returns the capm box. The contact sits in the lower corner on the
    side of the top-plate drop: right for mirror -1, left for +1."""
    left, low = snap(x - side / 2), snap(y - side / 2)
    right, high = left + side, low + side
    d.box("capm", left, low, right, high)
    d.box("met3", left - CAP_BOTTOM, low - CAP_BOTTOM, right + CAP_BOTTOM, high + CAP_BOTTOM)
    foot = low + CAP_CUT_INSET
    end = right - CAP_CUT_INSET if mirror < 0 else left + CAP_CUT_INSET + CAP_CUTS * 0.4 - 0.2
    d.cuts("via3", end - CAP_CUTS * 0.4 + 0.2, foot, end, foot + 0.2, 0.2, 0.2)
    d.box("met4", end - CAP_CUTS * 0.4 + 0.1, foot - 0.1, end + 0.1, foot + 0.3)
    return db.DBox(left, low, right, high)


# ------------------------------------------------------------------
# nfet_01v8 with vertical fingers, diffusion from (x, y)
# ------------------------------------------------------------------
def switch(d, x, y):
    finger = SWITCH_W / SWITCH_NF
    pitch = SD_WIDTH + GATE_L
    right = x + SWITCH_NF * pitch + SD_WIDTH
    top = y + finger
    d.box("diff", x, y, right, top)
    d.box("nsdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)

    # gates joined by a poly bar below, contacted beside the diffusion
    bar = (y - 0.6, y - 0.27)
    for i in range(SWITCH_NF):
        left = x + SD_WIDTH + i * pitch
        d.box("poly", left, bar[0], left + GATE_L, top + 0.13)
    d.box("poly", x - 0.75, bar[0], x + SWITCH_NF * pitch, bar[1])
    contact = (x - 0.6, bar[0] + 0.08, x - 0.43, bar[1] - 0.08)
    d.box("licon", *contact)
    d.box("npc", contact[0] - 0.1, contact[1] - 0.1, contact[2] + 0.1, contact[3] + 0.1)
    d.box("li", contact[0] - 0.1, contact[1] - 0.045, contact[2] + 0.1, contact[3] + 0.045)
    d.box("mcon", *contact)
    d.box("met1", contact[0] - 0.06, contact[1] - 0.03, contact[2] + 0.06, contact[3] + 0.06)

    # source and drain strips
    count = int((finger - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    low = y + (finger - (count - 1) * 0.34 - 0.17) / 2
    high = low + (count - 1) * 0.34 + 0.17
    sources, drains = [], []
    for k in range(SWITCH_NF + 1):
        left = x + k * pitch
        d.cuts("licon", left + 0.06, low, left + 0.23, high, 0.17, 0.17)
        d.box("li", left + 0.06, low - 0.08, left + 0.23, high + 0.08)
        d.cuts("mcon", left + 0.06, low - 0.08, left + 0.23, high + 0.08, 0.17, 0.19)
        (sources if k % 2 == 0 else drains).append(left)
    for left in sources:
        d.box("met1", left + 0.03, low - 0.14, left + 0.26, top + 0.5)
    for left in drains:
        d.box("met1", left + 0.03, y - 1.35, left + 0.26, high + 0.14)
    d.box("met1", x + 0.03, top + 0.2, right - 0.03, top + 0.5)
    d.box("met1", drains[0] + 0.03, y - 1.35, drains[-1] + 0.26, y - 1.05)


# ------------------------------------------------------------------
# Substrate taps
# ------------------------------------------------------------------
def tap_strip(d, x1, y1, x2, y2):
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.cuts("licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    d.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)


def tap_grid(d, lefts, y1, y2):
    """Vertical ptap strips from each left edge, joined by strips along
    the top and bottom; the vertical strips carry mcon and met1."""
    w = TAP_WIDTH
    for left in lefts:
        tap_strip(d, left, y1, left + w, y2)
        d.cuts("mcon", left + 0.04, y1 + 0.04, left + w - 0.04, y2 - 0.04, 0.17, 0.19)
        d.box("met1", left + 0.04, y1 + 0.04, left + w - 0.04, y2 - 0.04)
    for low in (y1, y2 - w):
        d.box("tap", lefts[0], low, lefts[-1] + w, low + w)
        d.box("li", lefts[0] + 0.04, low + 0.04, lefts[-1] + w - 0.04, low + w - 0.04)
        for left, right in zip(lefts, lefts[1:]):
            d.cuts("licon", left + w + 0.17, low, right - 0.17, low + w, 0.17, 0.17, 0.12)
    d.box("psdm", lefts[0] - 0.125, y1 - 0.125, lefts[-1] + w + 0.125, y2 + 0.125)


# ------------------------------------------------------------------
# Buses of met2 tracks with a vss shield beside every track
# ------------------------------------------------------------------
class Bus:
    """Tracks from top down. Gate lines carry DC, so an unshielded bus
    packs them at GATE_GAP; edges says which of its end shields exist."""

    def __init__(self, d, top, nets, x1, x2, shielded=True, gap=TRACK_GAP, edges=(True, True)):
        self.nets, self.slots, self.shields = nets, [], []
        y = top
        for i, net in enumerate(nets):
            if shielded or (i == 0 and edges[0]):
                self.shields.append((y - SHIELD_WIDTH, y))
                y -= SHIELD_WIDTH + gap
            self.slots.append((y - SIGNAL_WIDTH, y))
            if net == "vss":
                self.shields.append(self.slots[-1])
            y -= SIGNAL_WIDTH + (gap if shielded or i == len(nets) - 1 else GATE_GAP)
        if edges[1]:
            self.shields.append((y - SHIELD_WIDTH, y))
            y -= SHIELD_WIDTH
        else:
            y += gap
        self.top, self.bottom = top, y
        self.first, self.last = self.slots[0][1], self.slots[-1][0]
        for low, high in self.shields + self.slots:
            d.box("met2", x1, low, x2, high)

    def at(self, net, spare=-1):
        """The track of a net; vss takes a shield, by default the lowest."""
        return self.slots[self.nets.index(net)] if net != "vss" else self.shields[spare]


def rail(d, x, top, bottom, buses, metal="met1", width=RAIL_WIDTH):
    """A vertical vss line tied to every shield it crosses."""
    d.box(metal, x, bottom, x + width, top)
    for bus in buses:
        for low, high in bus.shields:
            if bottom <= low and high <= top:
                (via1 if metal == "met1" else via2)(d, x, low, x + width, high)


def strip(d, x, top, bottom, bus, net, width=STRIP_WIDTH, spare=-1):
    """A vertical met1 line joined to one track."""
    d.box("met1", x - width / 2, bottom, x + width / 2, top)
    low, high = bus.at(net, spare)
    via1(d, x - width / 2, low, x + width / 2, high)


def landing(d, x1, x2, low, high):
    """met4 down to a met2 line through a met3 pad of legal area."""
    d.box("met3", x1, low - 0.15, x2, high + 0.15)
    via2(d, x1, low, x2, high)
    via3(d, x1, low - 0.15, x2, high + 0.15)


# ------------------------------------------------------------------
# Core
# ------------------------------------------------------------------
def core():
    d = Drawing("ps_core")
    big = max(CAP_SIDE)
    cap_pitch = snap(big + 2 * CAP_BOTTOM + CAP_GAP)
    cap_group = 4 * cap_pitch - CAP_GAP
    res_block = 2 * (TAP_WIDTH + RES_TAP_SPACE) + 7 * RES_PITCH + RES_W
    width = 2 * (RAIL_WIDTH + EDGE_GAP) + 2 * cap_group + 2 * EDGE_GAP + res_block
    res_end = RES_L / 2 + RES_HEAD
    band = 2 * (res_end + RES_TAP_SPACE + TAP_WIDTH + 0.3)

    # columns, left to right
    x_res_block = RAIL_WIDTH + EDGE_GAP + cap_group + EDGE_GAP
    x_res = [x_res_block + TAP_WIDTH + RES_TAP_SPACE + RES_W / 2 + j * RES_PITCH for j in range(8)]
    x_left_caps = RAIL_WIDTH + EDGE_GAP + big / 2 + CAP_BOTTOM
    x_caps = [x_left_caps + c * cap_pitch for c in range(4)]
    x_caps += [width - x for x in reversed(x_caps)]

    # filter buses and bands, top down
    names = [INPUTS] + [[stage + "_" + phase if stage else phase for phase in PHASES] for stage in STAGES]
    buses, centres = [], []
    y = 0.0
    for k, nets in enumerate(names):
        bus = Bus(d, y, nets, 0, width, gap=FILTER_GAP)
        buses.append(bus)
        y = bus.bottom
        if k < 3:
            centres.append(y - band / 2)
            y -= band

    # resistor columns, one straight chain of three per column
    for j, x in enumerate(x_res):
        phase = COLUMNS[j]
        top = buses[0].first + VIA_END
        for k, yc in enumerate(centres):
            pad_top, pad_bottom = resistor(d, x, yc)
            d.box("met1", x - STRIP_WIDTH / 2, pad_top.bottom, x + STRIP_WIDTH / 2, top)
            low, high = buses[k].slots[phase]
            via1(d, x - STRIP_WIDTH / 2, low, x + STRIP_WIDTH / 2, high)
            top = pad_bottom.top
        # The switch drops cross the output bus on met1, so the last
        # segment comes down on met3.
        via1(d, pad_bottom.left, pad_bottom.bottom, pad_bottom.right, pad_bottom.top)
        d.box("met2", pad_bottom.left, pad_bottom.bottom, pad_bottom.right, pad_bottom.top)
        via2(d, pad_bottom.left, pad_bottom.bottom, pad_bottom.right, pad_bottom.top)
        d.box("met3", pad_bottom.left, pad_bottom.bottom, pad_bottom.right, pad_bottom.top)
        d.box("met3", x - PLATE_STRIP / 2, pad_bottom.bottom, x + PLATE_STRIP / 2, buses[3].last - VIA_END)
        low, high = buses[3].slots[phase]
        via2(d, x - PLATE_STRIP / 2, low, x + PLATE_STRIP / 2, high)
    taps = [x - RES_W / 2 - RES_TAP_SPACE - TAP_WIDTH for x in x_res] + [x_res[-1] + RES_W / 2 + RES_TAP_SPACE]
    for yc in centres:
        ring = res_end + RES_TAP_SPACE + TAP_WIDTH
        tap_grid(d, taps, yc - ring, yc + ring)

    # capacitor columns; the right group mirrors the left
    for c, x in enumerate(x_caps):
        phase = COLUMNS[c]
        mirror = -1 if c < 4 else 1
        for k, yc in enumerate(centres):
            above, below = buses[k], buses[k + 1]
            plate = capacitor(d, x, yc, CAP_SIDE[k], mirror)
            outer = plate.left - CAP_BOTTOM if c < 4 else plate.right + CAP_BOTTOM
            inner = outer - mirror * PLATE_STRIP
            low, high = above.slots[(phase + 1) % 4]
            d.box("met3", outer, plate.top + CAP_BOTTOM, inner, high + VIA_END)
            via2(d, min(outer, inner), low, max(outer, inner), high)

            edge = plate.right - 0.1 if c < 4 else plate.left + 0.1
            x1, x2 = sorted((edge, edge + mirror * PLATE_STRIP))
            low, high = below.slots[phase]
            d.box("met4", x1, plate.bottom + CAP_CUT_INSET + 0.3, x2, low - 0.15)
            landing(d, x1, x2, low, high)

    # Switch rows, right-aligned under the filter. The upper row holds the
    # main and replica switches, the lower row the dummies, mirrored about
    # the drain bus so that a drain line from either row sees the same.
    outputs = buses[3]
    finger = SWITCH_W / SWITCH_NF
    diff_width = SWITCH_NF * (SD_WIDTH + GATE_L) + SD_WIDTH
    count = 12
    right = width
    left = right - 2 * (RAIL_WIDTH + EDGE_GAP) - (count + 0.5) * SWITCH_PITCH
    tap_top = outputs.bottom - 0.4
    tap_bottom = tap_top - TAP_WIDTH
    diff_top = tap_bottom - 0.7
    diff_bottom = diff_top - finger
    # the gate lines run on to the cell's left edge, where their ports are
    gates = Bus(d, diff_bottom - 1.75, GATES, 0, right, shielded=False, edges=(False, True))
    drains = Bus(d, gates.bottom + SHIELD_WIDTH, DRAINS, left, right)
    axis = snap((drains.top + drains.bottom) / 2)
    spares = Bus(d, 2 * axis - gates.bottom, ["vss"] * len(GATES), left, right, shielded=False, edges=(True, False))
    floor = 2 * axis - outputs.bottom
    d.box("met2", left, floor - SHIELD_WIDTH, right, floor)

    upper, lower = [], []
    for p, phase in enumerate(PHASES):
        group = [("mp", GATES[p], phase), ("mn", GATES[(p + 2) % 4], phase), (REPLICAS[p], REPLICA_GATES[p], phase)]
        upper += group if p < 2 else group[::-1]
        lower += 3 * [(REPLICAS[p], "vss", "vss")]

    # Each drain line ends on its own track and runs on by a stub within
    # the bus, so that every drain net has the same total length there,
    # that of the longest (rip, one line from above and three from below).
    def reach(index):
        return drains.top - drains.slots[index][0]

    def room(index):
        return drains.slots[index][0] - drains.last

    lines = {}
    for net in DRAINS:
        index, mirrored = DRAINS.index(net), len(DRAINS) - 1 - DRAINS.index(net)
        lines[net] = [(sum(cell[0] == net for cell in upper), reach(index), room(index)),
                      (sum(cell[0] == net for cell in lower), reach(mirrored), room(mirrored))]
    target = max(sum(count * length for count, length, _ in rows) for rows in lines.values())
    stubs = {}
    for net, rows in lines.items():
        extra = target - sum(count * length for count, length, _ in rows)
        share = extra / sum(count for count, _, _ in rows)
        first, second = sorted(range(2), key=lambda row: rows[row][2] if rows[row][0] else float("inf"))
        stubs[(net, first)] = min(share, rows[first][2])
        if rows[second][0]:
            stubs[(net, second)] = (extra - rows[first][0] * stubs[(net, first)]) / rows[second][0]
        added = sum(rows[row][0] * stubs.get((net, row), 0) for row in range(2))
        assert abs(added - extra) < 1e-6 and all(stubs.get((net, row), 0) <= rows[row][2] for row in range(2)), net

    # A source line ends on its track and runs on by two thirds of its
    # track's depth below the first. The plate lines from above also end
    # on their tracks, and this share evens the extracted wiring of the
    # four outputs to 0.5 fF.
    lift = {phase: (outputs.slots[0][0] - outputs.slots[p][0]) * 2 / 3 for p, phase in enumerate(PHASES)}

    # the lower row is offset by half a pitch, so that the drain lines of
    # the two rows pass each other in the drain bus
    for cells, mirror, shift in ((upper, None, -0.25), (lower, axis, 0.25)):
        centres_x = [(left + right) / 2 + (i - (count - 1) / 2 + shift) * SWITCH_PITCH for i in range(count)]
        d.yaxis = mirror
        tap_strip(d, centres_x[0] - 2.5, tap_bottom, centres_x[-1] + 2.5, tap_top)
        for i, (drain, gate, source) in enumerate(cells):
            xc = snap(centres_x[i])
            x = xc - diff_width / 2
            d.axis = xc if i >= count // 2 else None
            switch(d, x, diff_bottom)
            low, high = outputs.shields[-1]
            if source == "vss":
                d.box("met1", xc - STRIP_WIDTH / 2, diff_top + 0.2, xc + STRIP_WIDTH / 2, high + VIA_END)
                via1(d, xc - STRIP_WIDTH / 2, low, xc + STRIP_WIDTH / 2, high)
            else:
                strip(d, xc, outputs.at(source)[1] + VIA_END + lift[source], diff_top + 0.2, outputs, source)
            # a mirrored track is the bus's mirrored slot
            stub = stubs[(drain, 0 if mirror is None else 1)]
            if mirror is not None:
                drain = DRAINS[len(DRAINS) - 1 - DRAINS.index(drain)]
            strip(d, xc, diff_bottom - 1.05, drains.at(drain)[0] - VIA_END - stub, drains, drain)
            strip(d, x - 0.515, diff_bottom - 0.55, gates.last - VIA_END, gates, gate if mirror is None else GATES[0],
                  width=0.29, spare=0)
            d.box("met1", x - 0.75, tap_bottom + 0.05, x - 0.35, high)
            d.cuts("mcon", x - 0.75, tap_bottom + 0.04, x - 0.35, tap_top - 0.04, 0.17, 0.19)
            via1(d, x - 0.75, low, x - 0.35, high)
            d.axis = None
    d.yaxis = None

    # vss rails at both ends and over every resistor tap, so that each
    # resistor strip has a rail on either side, on met3 too where the
    # last segment runs. The rails stop at the buses, where they would
    # cross every track.
    for tap in taps:
        for k in range(3):
            rail(d, tap + TAP_WIDTH / 2 - RAIL_WIDTH / 2, buses[k].bottom + SHIELD_WIDTH,
                 buses[k + 1].top - SHIELD_WIDTH, buses)
        rail(d, tap + TAP_WIDTH / 2 - RAIL_WIDTH / 2, centres[2] - RES_L / 2,
             buses[3].top - SHIELD_WIDTH - VIA_END, buses, "met3")
    rail(d, 0, 0, outputs.bottom, buses)
    rail(d, left, outputs.bottom + SHIELD_WIDTH, floor - SHIELD_WIDTH, [outputs, gates, drains, spares])
    d.box("met1", left, floor - SHIELD_WIDTH, left + RAIL_WIDTH, floor)
    via1(d, left, floor - SHIELD_WIDTH, left + RAIL_WIDTH, floor)
    rail(d, width - RAIL_WIDTH, 0, floor - SHIELD_WIDTH, buses + [gates, drains, spares])
    via1(d, width - RAIL_WIDTH, floor - SHIELD_WIDTH, width, floor)
    d.box("met1", width - RAIL_WIDTH, floor - SHIELD_WIDTH, width, floor)

    # ports: inputs and gates on the left, outputs on the right
    for net in ("fp", "fn"):
        low, high = buses[0].at(net)
        d.pin("met2", net, 0, low, 0.4, high)
    for net in GATES:
        low, high = gates.at(net)
        d.pin("met2", net, 0, low, 0.4, high)
    for net in DRAINS:
        low, high = drains.at(net)
        d.pin("met2", net, width - 0.4, low, width, high)
    d.pin("met1", "vss", 0, -1.0, RAIL_WIDTH, 0)
    return d


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("build/gds/ps_core.gds")
    core().write(out)


if __name__ == "__main__":
    main(sys.argv)
