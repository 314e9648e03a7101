#!/usr/bin/env python3
import sys

import klayout.db as db

# Units are um on a 5 nm grid. Each stage is a column: its NMOS half below
# the phase bus and its PMOS half above it, so that every phase wire crosses
# the whole bus and all eight have the same length and the same neighbours.

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# RULES
SD = 0.29          # contacted source or drain: licon and 0.06 to the gate
CUT = 0.17         # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
ENDCAP = 0.13
COLUMN = 0.23      # met1 over a contact column
PAD = (0.32, 0.40) # met1 landing for mcon and via1 together
LINE = 0.40        # met2 line width, as wide as a via pad to leave no notches
LINE_PITCH = 0.6
TRACK = 0.3        # met3 bus track
TRACK_PITCH = 1.1  # 0.8 to the shields: half the coupling of the least spacing
VERTICAL = 0.3     # met2 wire across the bus
RAIL = 1.6         # met1 rail, with met2 on it and met3 and met4 straps over it and the lines
VIA1_PITCH = 0.5
VIA2_PITCH = 0.6
VIA3_PITCH = 0.6
VIA3_ROWS = 2
GAP = 0.15         # between devices, past the gate pad
IMPLANT = 0.125
LVT = 0.18
WELL = 0.18

# SIZES (w of one finger, number of fingers); units of the legs are 1, 2, 4
# and the always-on base of 9, each switch four times its leg's width
N_LEG = {"b": (3.12, 9), "4": (3.12, 4), "2": (3.12, 2), "1": (3.12, 1)}
N_SWITCH = {"b": (12.48, 9), "4": (12.48, 4), "2": (12.48, 2), "1": (12.48, 1)}
P_LEG = {"b": (6.24, 9), "4": (6.24, 4), "2": (6.24, 2), "1": (6.24, 1)}
P_SWITCH = {"b": (24.96, 9), "4": (24.96, 4), "2": (24.96, 2), "1": (24.96, 1)}
L_NLEG, L_NSWITCH, L_P = 0.15, 0.15, 0.35
LATCH_N = (5.2, 2, 0.25)
LATCH_P = (5.2, 4, 0.35)
KICK = (7.8, 2, 0.15)
DRIVER_N = (0.42, 1, 0.15)
DRIVER_P = (0.42, 1, 0.35)

# Ring x is p0 p5 p2 p7 and ring y is p4 p1 p6 p3; each stage drives out from
# in, and its latch half drives out from the opposite phase.
STAGES = [  # name, in, out, kick gate
    ("x1", "p3", "p0", "kick"), ("x2", "p0", "p5", None), ("x3", "p5", "p2", None),
    ("x4", "p2", "p7", None), ("y1", "p7", "p4", None), ("y2", "p4", "p1", "kick"),
    ("y3", "p1", "p6", None), ("y4", "p6", "p3", None),
]
OPPOSITE = {"p0": "p4", "p4": "p0", "p1": "p5", "p5": "p1",
            "p2": "p6", "p6": "p2", "p3": "p7", "p7": "p3"}
PHASES = ["p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7"]

# Gate lines beyond the switches, counted outward
N_LINES = ["vs", "kick", "en4", "en2", "en1"]
P_LINES = ["vss", "enb4", "enb2", "enb1"]
SWITCH_GATE_N = {"b": "vs", "4": "en4", "2": "en2", "1": "en1"}
SWITCH_GATE_P = {"b": "vss", "4": "enb4", "2": "enb2", "1": "enb1"}


def grid(value):
    return int(round(value * 200)) * 5


class Canvas:
    """Boxes in um, drawn into one cell through a vertical mirror and offset."""

    def __init__(self, cell, layout, y0=0.0, sign=1):
        self.cell = cell
        self.layout = layout
        self.y0 = y0
        self.sign = sign

    def box(self, layer, x1, y1, x2, y2):
        ya, yb = self.y0 + self.sign * y1, self.y0 + self.sign * y2
        shape = db.Box(grid(min(x1, x2)), grid(min(ya, yb)), grid(max(x1, x2)), grid(max(ya, yb)))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def y(self, local):
        return self.y0 + self.sign * local


def diffusion_width(fingers, length):
    return fingers * (SD + length) + SD


def count(span, size, pitch):
    return max(1, int((span - size) / pitch + 1e-6) + 1)


def cuts_along(y1, y2, size, pitch):
    """Centres of a column of cuts filling [y1, y2], centred."""
    n = count(y2 - y1, size, pitch)
    first = (y1 + y2) / 2 - (n - 1) * pitch / 2
    return [round(first + i * pitch, 3) for i in range(n)]


# DEVICES

def mos(canvas, kind, x0, y0, width, fingers, length, strap, columns, implants=True):
    """One transistor of `fingers` gates on a diffusion from y0 to y0 + width.

    strap is +1 or -1: the side of the gate bar. columns holds, for each source
    or drain, the local y that its met1 runs to (its direction follows).
    Returns the gate pad's centre, beyond the right end of the diffusion.
    """
    pitch = SD + length
    x1 = x0 + diffusion_width(fingers, length)
    y1 = y0 + width
    canvas.box(DIFF, x0, y0, x1, y1)
    if implants:
        implant = NSDM if kind == "n" else PSDM
        canvas.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        canvas.box(LVTN, x0 - LVT, y0 - LVT, x1 + LVT, y1 + LVT)

    licons = cuts_along(y0 + 0.06, y1 - 0.06, CUT, LICON_PITCH)
    li_low, li_high = licons[0] - CUT / 2 - 0.08, licons[-1] + CUT / 2 + 0.08
    mcons = cuts_along(li_low, li_high, CUT, MCON_PITCH)
    m1_low, m1_high = mcons[0] - CUT / 2 - 0.06, mcons[-1] + CUT / 2 + 0.06
    for i, target in enumerate(columns):
        xc = x0 + SD / 2 + i * pitch
        for yc in licons:
            canvas.cut(LICON, xc, yc, CUT)
        canvas.box(LI, xc - CUT / 2, li_low, xc + CUT / 2, li_high)
        for yc in mcons:
            canvas.cut(MCON, xc, yc, CUT)
        canvas.box(MET1, xc - COLUMN / 2, min(m1_low, target), xc + COLUMN / 2, max(m1_high, target))

    # gates and their bar
    if strap > 0:
        bar = (y1 + ENDCAP, y1 + 0.52)
        contact = y1 + 0.355
        strap_li = (y1 + 0.19, y1 + 0.52)
        npc = (y1 + 0.17, y1 + 0.54)
        far = y0 - ENDCAP
    else:
        bar = (y0 - 0.52, y0 - ENDCAP)
        contact = y0 - 0.355
        strap_li = (y0 - 0.52, y0 - 0.19)
        npc = (y0 - 0.54, y0 - 0.17)
        far = y1 + ENDCAP
    gates = [x0 + SD + i * pitch for i in range(fingers)]
    for xg in gates:
        canvas.box(POLY, xg, min(far, bar[0]), xg + length, max(far, bar[1]))
        canvas.cut(LICON, xg + length / 2, contact, CUT)
    first, last = gates[0] + length / 2, gates[-1] + length / 2
    canvas.box(POLY, min(gates[0], first - CUT / 2 - 0.08), bar[0],
               max(gates[-1] + length, last + CUT / 2 + 0.08), bar[1])
    canvas.box(NPC, first - CUT / 2 - 0.1, npc[0], last + CUT / 2 + 0.1, npc[1])
    pad_x = x1 + 0.27
    canvas.box(LI, first - CUT / 2 - 0.08, strap_li[0], pad_x + CUT / 2, strap_li[1])
    canvas.cut(MCON, pad_x, contact, CUT)
    canvas.box(MET1, pad_x - PAD[0] / 2, contact - PAD[1] / 2, pad_x + PAD[0] / 2, contact + PAD[1] / 2)
    return pad_x, contact, x1 + 0.27 + PAD[0] / 2


def via1(canvas, x, y):
    canvas.box(MET1, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)
    canvas.cut(VIA1, x, y, 0.15)
    canvas.box(MET2, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)


def via2(canvas, x, y):
    canvas.box(MET2, x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    canvas.cut(VIA2, x, y, 0.2)
    canvas.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def alternate(count_, first, second):
    return [first if i % 2 == 0 else second for i in range(count_)]


# HALF OF A STAGE

class Half:
    """Local y grows away from the bus; 0 is the half's edge at the bus."""

    OUT_BAR = (0.3, 0.8)
    LEG = 1.5

    def __init__(self, kind, legs, switches, leg_length, switch_length, lines, gates, mid_tap=False):
        self.kind = kind
        self.legs = legs
        self.switches = switches
        self.leg_length = leg_length
        self.switch_length = switch_length
        self.lines = lines
        self.gates = gates
        leg_w = next(iter(legs.values()))[0]
        switch_w = next(iter(switches.values()))[0]
        self.leg_top = self.LEG + leg_w
        self.s_bar = (self.leg_top + 0.7, self.leg_top + 1.0)
        self.switch = self.leg_top + 1.25
        self.mid_tap = self.mid_li = None
        if mid_tap:
            # Tall switches need a well tap between them and the legs for
            # latch-up distance; its li keeps clear of the legs' gate straps.
            self.mid_tap = (self.leg_top + 0.65, self.leg_top + 1.05)
            self.mid_li = (self.leg_top + 0.69, self.leg_top + 1.05)
            self.switch = self.leg_top + 1.35
        self.switch_top = self.switch + switch_w
        self.line0 = self.switch_top + 0.355
        self.line_y = {name: self.line0 + i * LINE_PITCH for i, name in enumerate(lines)}
        last = self.line0 + (len(lines) - 1) * LINE_PITCH
        self.rail = (last + 0.2 + 0.3, last + 0.2 + 0.3 + RAIL)
        self.tap = (self.rail[0] + 0.15, self.rail[1] - 0.15)
        self.in_y = self.leg_top + 0.355
        self.height = self.rail[1] + 0.3

    def width(self, fingers, length):
        return diffusion_width(fingers, length)

    def pair_width(self, key):
        leg = self.width(self.legs[key][1], self.leg_length)
        switch = self.width(self.switches[key][1], self.switch_length)
        return max(leg, switch) + 0.27 + PAD[0] / 2

    def draw_pair(self, canvas, key, x0):
        """Leg and switch of one unit; returns the leg's gate pad x."""
        out = self.OUT_BAR[0]
        s_mid = sum(self.s_bar) / 2
        rail = sum(self.rail) / 2
        w, n = self.legs[key]
        pad_x, pad_y, _ = mos(canvas, self.kind, x0, self.LEG, w, n, self.leg_length, +1,
                              alternate(n + 1, out, s_mid), False)
        via1(canvas, pad_x, pad_y)
        leg_right = x0 + self.width(n, self.leg_length)
        w, n = self.switches[key]
        pad_x, pad_y, _ = mos(canvas, self.kind, x0, self.switch, w, n, self.switch_length, +1,
                              alternate(n + 1, rail, s_mid), False)
        switch_right = x0 + self.width(n, self.switch_length)
        line = self.line_y[self.gates[key]]
        canvas.box(MET1, pad_x - PAD[0] / 2, pad_y - PAD[1] / 2, pad_x + PAD[0] / 2, line + PAD[1] / 2)
        via1(canvas, pad_x, line)
        canvas.box(MET1, x0, self.s_bar[0], max(leg_right, switch_right), self.s_bar[1])
        return pad_x

    def draw_latch(self, canvas, x0, size):
        w, n, length = size
        pad_x, pad_y, right = mos(canvas, self.kind, x0, self.LEG, w, n, length, +1,
                                  alternate(n + 1, self.OUT_BAR[0], sum(self.rail) / 2), False)
        return pad_x, pad_y, right

    def draw_kick(self, canvas, x0, gate):
        w, n, length = KICK
        pad_x, pad_y, right = mos(canvas, self.kind, x0, self.LEG, w, n, length, +1,
                                  alternate(n + 1, sum(self.rail) / 2, self.OUT_BAR[0]), False)
        if gate == "vss":
            canvas.box(MET1, pad_x - PAD[0] / 2, pad_y, pad_x + PAD[0] / 2, sum(self.rail) / 2)
        else:
            line = self.line_y[gate]
            canvas.box(MET1, pad_x - PAD[0] / 2, pad_y - PAD[1] / 2, pad_x + PAD[0] / 2, line + PAD[1] / 2)
            via1(canvas, pad_x, line)
        return right


# BAND DRIVERS
# A row of six inverters on vs in the bus gap left of the stages. Inverter 2k
# takes band k to enb, inverter 2k + 1 takes enb to en; met3 wires carry each
# to its gate line, and two more tie line vs and line vss to the rails.

DRIVER_PITCH = 2.2
DRIVER_LEFT = -(6 * DRIVER_PITCH + 2.9)
DRIVER_NETS = [("band0", "enb1"), ("enb1", "en1"), ("band1", "enb2"),
               ("enb2", "en2"), ("band2", "enb4"), ("enb4", "en4")]


def driver_x(index):
    return DRIVER_LEFT + 2.1 + index * DRIVER_PITCH


def stack(canvas, x, y):
    via2(canvas, x, y)
    via1(canvas, x, y)


def drivers(flat, half_n, half_p, lower, upper, n_edge, x_array):
    vss_rail = (n_edge + 1.0, n_edge + 1.8)
    n_diff = n_edge + 3.0
    p_diff = n_edge + 4.2
    vs_rail = (n_edge + 5.5, n_edge + 6.3)
    rail_mid = {"vss": sum(vss_rail) / 2, "vs": sum(vs_rail) / 2}
    x_vs, x_vss = DRIVER_LEFT + 0.3, DRIVER_LEFT + 1.0
    right = driver_x(5) + 1.5

    # rails, taps and well of the driver row
    flat.box(MET1, DRIVER_LEFT, vss_rail[0], right, vss_rail[1])
    flat.box(MET1, DRIVER_LEFT, vs_rail[0], right, vs_rail[1])
    for rail, kind in ((vss_rail, "n"), (vs_rail, "p")):
        tap = (rail[0] + 0.15, rail[1] - 0.15)
        flat.box(TAP, DRIVER_LEFT + 1.5, tap[0], right - 0.2, tap[1])
        flat.box(PSDM if kind == "n" else NSDM, DRIVER_LEFT + 1.5 - IMPLANT, tap[0] - IMPLANT,
                 right - 0.2 + IMPLANT, tap[1] + IMPLANT)
        for x in cuts_along(DRIVER_LEFT + 1.6, right - 0.3, CUT, LICON_PITCH):
            flat.cut(LICON, x, sum(tap) / 2, CUT)
        flat.box(LI, DRIVER_LEFT + 1.55, tap[0], right - 0.25, tap[1])
        for x in cuts_along(DRIVER_LEFT + 1.6, right - 0.3, CUT, MCON_PITCH):
            flat.cut(MCON, x, sum(tap) / 2, CUT)
    flat.box(NWELL, DRIVER_LEFT + 1.0, p_diff - 0.4, right + 0.2, vs_rail[1] + 0.45)

    # inverters
    wires = {}
    for index, (gate, drain) in enumerate(DRIVER_NETS):
        x0 = driver_x(index)
        w, n, length = DRIVER_N
        pad_n = mos(flat, "n", x0, n_diff, w, n, length, -1, [rail_mid["vss"], p_diff + 0.2])
        w, n, length = DRIVER_P
        pad_p = mos(flat, "p", x0 - 0.2, p_diff, w, n, length, +1, [rail_mid["vs"], n_diff + 0.2])
        via1(flat, pad_n[0], pad_n[1])
        via1(flat, pad_p[0], pad_p[1])
        flat.box(MET2, pad_n[0] - VERTICAL / 2, pad_n[1], pad_n[0] + VERTICAL / 2, pad_p[1])
        drain_x, drain_y = x0 + SD / 2 + SD + DRIVER_N[2], (n_diff + 0.42 + p_diff) / 2
        flat.box(MET1, x0 - 0.31, drain_y - PAD[1] / 2, drain_x, drain_y + PAD[1] / 2)
        via1(flat, x0 - 0.15, drain_y)
        via2(flat, x0 - 0.15, drain_y)
        via2(flat, pad_n[0], drain_y)
        wires.setdefault(drain, []).append((x0 - 0.15, drain_y))
        wires.setdefault(gate, []).append((pad_n[0], drain_y))

    # wires to the gate lines
    for net, points in wires.items():
        for x, y in points:
            if net in half_n.line_y:
                line = lower.y(half_n.line_y[net])
                flat.box(MET3, x - 0.2, line - 0.2, x + 0.2, y)
                via2(flat, x, line)
            elif net in half_p.line_y:
                line = upper.y(half_p.line_y[net])
                flat.box(MET3, x - 0.2, y, x + 0.2, line + 0.2)
                via2(flat, x, line)
            else:
                flat.box(MET3, x - 0.2, vss_rail[0], x + 0.2, y + 0.2)

    # ties: line vs to both vs rails, line vss to both vss rails
    n_rail = lower.y(sum(half_n.rail) / 2)
    p_rail = upper.y(sum(half_p.rail) / 2)
    flat.box(MET3, x_vs - 0.2, lower.y(half_n.line_y["vs"]) - 0.2, x_vs + 0.2, p_rail + 0.2)
    via2(flat, x_vs, lower.y(half_n.line_y["vs"]))
    stack(flat, x_vs, rail_mid["vs"])
    stack(flat, x_vs, p_rail)
    flat.box(MET3, x_vss - 0.2, n_rail - 0.2, x_vss + 0.2, upper.y(half_p.line_y["vss"]) + 0.2)
    via2(flat, x_vss, upper.y(half_p.line_y["vss"]))
    stack(flat, x_vss, rail_mid["vss"])
    stack(flat, x_vss, n_rail)

    # lines and rails reach the drivers
    for half, canvas in ((half_n, lower), (half_p, upper)):
        for y in half.line_y.values():
            canvas.box(MET2, DRIVER_LEFT, y - LINE / 2, x_array, y + LINE / 2)
        canvas.box(MET1, DRIVER_LEFT, half.rail[0], x_array, half.rail[1])


# RAIL STRAPS
# The rails carry the whole ring current to the stages, so each has met2 on
# it and met3 and met4 straps over it and the gate lines, joined along its
# length. The met4 strap also takes the feed at the middle of the rail.

def strap(canvas, half, x_array, x_end):
    low, high = half.rail
    canvas.box(MET2, x_array - 0.5, low, x_end + 1.5, high)
    for x in cuts_along(x_array + 0.2, x_end + 1.3, 0.15, VIA1_PITCH):
        canvas.cut(VIA1, x, low + 0.4, 0.15)
    for x in cuts_along(x_array + 0.2, x_end + 1.3, 0.2, VIA2_PITCH):
        canvas.cut(VIA2, x, high - 0.4, 0.2)
    bottom = half.line0 - LINE / 2
    canvas.box(MET3, x_array, bottom, x_end + 1.5, high)
    canvas.box(MET4, x_array, bottom, x_end + 1.5, high)

    # via3 rows clear of the via2 row, over the gate lines
    for row in range(VIA3_ROWS):
        y = bottom + 0.4 + row * VIA3_PITCH
        for x in cuts_along(x_array + 0.2, x_end + 1.3, 0.2, VIA3_PITCH):
            canvas.cut(VIA3, x, y, 0.2)


# THE CORE

def stage_layout(half_n, half_p):
    """x positions in a stage: kick, latch and the four units, with the wires across the bus."""
    kick_w = half_n.width(KICK[1], KICK[2]) + 0.27 + PAD[0] / 2
    latch_w = max(half_n.width(*LATCH_N[1:]), half_p.width(*LATCH_P[1:])) + 0.27 + PAD[0] / 2
    x = 0.0
    places = {"kick": x}
    x += kick_w + GAP
    places["latch"] = x
    x += latch_w + GAP
    for key in ("b", "4", "2", "1"):
        places[key] = x
        x += max(half_n.pair_width(key), half_p.pair_width(key)) + GAP
    return places, x


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_core")

    half_n = Half("n", N_LEG, N_SWITCH, L_NLEG, L_NSWITCH, N_LINES, SWITCH_GATE_N)
    half_p = Half("p", P_LEG, P_SWITCH, L_P, L_P, P_LINES, SWITCH_GATE_P, mid_tap=True)
    places, stage_w = stage_layout(half_n, half_p)

    tracks = ["vss"]
    for phase in PHASES:
        tracks += [phase, "vss"]
    bus = len(tracks) * TRACK_PITCH + 0.6
    n_edge = half_n.height
    p_edge = n_edge + bus
    lower = Canvas(top, layout, n_edge, -1)
    upper = Canvas(top, layout, p_edge, +1)
    flat = Canvas(top, layout)
    track_y = {}
    for i, name in enumerate(tracks):
        if name != "vss":
            track_y[name] = n_edge + 0.3 + TRACK_PITCH / 2 + i * TRACK_PITCH
    shield_y = [n_edge + 0.3 + TRACK_PITCH / 2 + i * TRACK_PITCH for i, t in enumerate(tracks) if t == "vss"]

    x_array = 0.0
    for index, (name, source, drain, kick) in enumerate(STAGES):
        x0 = x_array + index * stage_w
        opposite = OPPOSITE[drain]

        # NMOS half
        pads = [half_n.draw_pair(lower, key, x0 + places[key]) for key in ("b", "4", "2", "1")]
        lower.box(MET2, pads[0] - PAD[0] / 2, half_n.in_y - LINE / 2, pads[-1] + PAD[0] / 2, half_n.in_y + LINE / 2)
        latch_n = half_n.draw_latch(lower, x0 + places["latch"], LATCH_N)
        via1(lower, latch_n[0], latch_n[1])
        half_n.draw_kick(lower, x0 + places["kick"], kick or "vss")

        # PMOS half
        pads_p = [half_p.draw_pair(upper, key, x0 + places[key]) for key in ("b", "4", "2", "1")]
        upper.box(MET2, pads_p[0] - PAD[0] / 2, half_p.in_y - LINE / 2, pads_p[-1] + PAD[0] / 2, half_p.in_y + LINE / 2)
        latch_p = half_p.draw_latch(upper, x0 + places["latch"], LATCH_P)
        via1(upper, latch_p[0], latch_p[1])
        # the PMOS latch has several fingers, so its gate pad sits right of the wire
        upper.box(MET2, latch_n[0] - PAD[0] / 2, latch_p[1] - PAD[1] / 2, latch_p[0] + PAD[0] / 2, latch_p[1] + PAD[1] / 2)

        # out bars and the three wires across the bus
        for canvas in (lower, upper):
            canvas.box(MET1, x0, Half.OUT_BAR[0], x0 + stage_w - GAP, Half.OUT_BAR[1])
        out_x = x0 + 1.0
        in_x = (pads[0] + pads[1]) / 2
        opp_x = latch_n[0]
        out_mid = sum(Half.OUT_BAR) / 2
        via1(lower, out_x, out_mid)
        via1(upper, out_x, out_mid)
        flat.box(MET2, out_x - VERTICAL / 2, lower.y(out_mid), out_x + VERTICAL / 2, upper.y(out_mid))
        flat.box(MET2, in_x - VERTICAL / 2, lower.y(half_n.in_y), in_x + VERTICAL / 2, upper.y(half_p.in_y))
        flat.box(MET2, opp_x - VERTICAL / 2, lower.y(latch_n[1]), opp_x + VERTICAL / 2, upper.y(latch_p[1]))
        via2(flat, out_x, track_y[drain])
        via2(flat, in_x, track_y[source])
        via2(flat, opp_x, track_y[opposite])

    x_end = x_array + len(STAGES) * stage_w

    # implants and threshold over each half's devices, split at a middle tap
    for canvas, kind in ((lower, "n"), (upper, "p")):
        half = half_n if kind == "n" else half_p
        top_edge = max(half.switch_top, Half.LEG + max(LATCH_N[0], LATCH_P[0], KICK[0]))
        spans = [(Half.LEG, top_edge)]
        if half.mid_tap:
            spans = [(Half.LEG, max(half.leg_top, Half.LEG + LATCH_P[0])), (half.switch, half.switch_top)]
        for low, high in spans:
            canvas.box(NSDM if kind == "n" else PSDM, x_array - IMPLANT, low - IMPLANT,
                       x_end + IMPLANT, high + IMPLANT)
            canvas.box(LVTN, x_array - LVT, low - LVT, x_end + LVT, high + LVT)

    # lines, rails, taps and wells along the array
    for half, canvas in ((half_n, lower), (half_p, upper)):
        for name, y in half.line_y.items():
            canvas.box(MET2, x_array, y - LINE / 2, x_end, y + LINE / 2)
        canvas.box(MET1, x_array - 0.5, half.rail[0], x_end + 1.5, half.rail[1])
        strap(canvas, half, x_array, x_end)
        canvas.box(TAP, x_array - 0.3, half.tap[0], x_end + 1.3, half.tap[1])
        canvas.box(PSDM if half.kind == "n" else NSDM, x_array - 0.3 - IMPLANT, half.tap[0] - IMPLANT,
                   x_end + 1.3 + IMPLANT, half.tap[1] + IMPLANT)
        for x in cuts_along(x_array - 0.2, x_end + 1.2, CUT, LICON_PITCH):
            canvas.cut(LICON, x, sum(half.tap) / 2, CUT)
        canvas.box(LI, x_array - 0.25, half.tap[0], x_end + 1.25, half.tap[1])
        for x in cuts_along(x_array - 0.2, x_end + 1.2, CUT, MCON_PITCH):
            canvas.cut(MCON, x, sum(half.tap) / 2, CUT)

    # More taps in the bus gap and the PMOS half keep every device within
    # latch-up distance; their li runs to the right end and over to the rail.
    well_tap = (-0.55, -0.15)
    well_x = x_end + 1.0
    rows = [(lower, PSDM, well_tap, well_tap), (upper, NSDM, well_tap, well_tap),
            (upper, NSDM, half_p.mid_tap, half_p.mid_li)]
    for canvas, implant, tap, li in rows:
        canvas.box(TAP, x_array - 0.3, tap[0], x_end + 1.3, tap[1])
        canvas.box(implant, x_array - 0.3 - IMPLANT, tap[0] - IMPLANT, x_end + 1.3 + IMPLANT, tap[1] + IMPLANT)
        for x in cuts_along(x_array - 0.2, x_end + 1.2, CUT, LICON_PITCH):
            canvas.cut(LICON, x, sum(tap) / 2, CUT)
        canvas.box(LI, x_array - 0.25, li[0], x_end + 1.25, li[1])
        canvas.cut(MCON, well_x, sum(li) / 2, CUT)
    lower.box(MET1, well_x - 0.15, well_tap[0] - 0.05, well_x + 0.15, sum(half_n.rail) / 2)
    upper.box(MET1, well_x - 0.15, well_tap[0] - 0.05, well_x + 0.15, sum(half_p.rail) / 2)
    upper.box(NWELL, x_array - 0.3 - WELL - 0.2, well_tap[0] - WELL - 0.2, x_end + 1.3 + WELL + 0.2, half_p.height)

    # bus with shields on vss, tied at the right end down to the NMOS rail
    for i, name in enumerate(tracks):
        y = n_edge + 0.3 + TRACK_PITCH / 2 + i * TRACK_PITCH
        flat.box(MET3, x_array, y - TRACK / 2, x_end + 1.0, y + TRACK / 2)
    tie_x = x_end + 0.7
    rail_y = lower.y(sum(half_n.rail) / 2)
    via1(flat, tie_x, rail_y)
    flat.box(MET2, tie_x - VERTICAL / 2, rail_y, tie_x + VERTICAL / 2, shield_y[-1])
    for y in shield_y:
        via2(flat, tie_x, y)

    drivers(flat, half_n, half_p, lower, upper, n_edge, x_array)

    # ports
    def label(layer, name, x, y):
        top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(name, db.Trans(grid(x), grid(y))))

    for phase, y in track_y.items():
        label(MET3, phase, x_array + 0.5, y)
    label(MET1, "vss", x_array, rail_y)
    label(MET1, "vs", x_array, upper.y(sum(half_p.rail) / 2))
    # the rails are pins at both ends and on met4 at the middle, for a feed at three points
    label(MET3, "vss", x_end + 1.0, rail_y)
    label(MET3, "vs", x_end + 1.0, upper.y(sum(half_p.rail) / 2))
    middle = (x_array + x_end + 1.0) / 2
    label(MET4, "vss", middle, rail_y)
    label(MET4, "vs", middle, upper.y(sum(half_p.rail) / 2))
    label(MET2, "kick", DRIVER_LEFT + 0.2, lower.y(half_n.line_y["kick"]))
    for k, band in enumerate(("band0", "band1", "band2")):
        label(MET3, band, driver_x(2 * k) + 1.0, n_edge + 1.4)
    return layout


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_core.gds"
    build().write(target)


if __name__ == "__main__":
    main()
