# ============================================================================
# tia.py  layout of the transimpedance amplifiers, both sides
# ============================================================================

import sys

import klayout.db as db

from draw import (CONTACT, GATE_WIDTH, MIM_ENCLOSURE, MN_HUGE_SPACE,
                  MN_WIDE_SPACE, TGO_X, TGO_Y, TIE_HEIGHT, TIE_REACH, TRACK_WIDTH,
                  VIA_PAD, Device, RoleDrawing, centre_of, um, write)

CELL = "tia"

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One row per device of the netlist, alike on both sides. W is the total width.
#  role          PCell     W (um)  L (um)  fingers
DEVICES = {
    "pair":       ("nmos",    40.0,  1.0,    4),
    "load":       ("pmos",    16.0,  0.15,   4),
    "tail":       ("nmos",    24.0,  1.0,    6),
    "tail_foot":  ("nmosHV",  80.0,  0.45,   8),
    "driver":     ("pmos",   128.0,  0.15,  32),
    "sink":       ("nmos",    80.0,  1.0,   20),
    "sink_foot":  ("nmosHV", 240.0,  0.45,  24),
    "pull_up":    ("pmos",     0.5,  0.13,   1),
    "out_pull":   ("pmosHV",   1.0,  0.45,   1),
    "buf1_p":     ("pmosHV",   1.0,  0.45,   1),
    "buf1_n":     ("nmosHV",   0.5,  0.45,   1),
    "buf2_p":     ("pmosHV",   2.0,  0.45,   1),
    "buf2_n":     ("nmosHV",   1.0,  0.45,   1),
}

# rppd (w, l) and cap_cmim side, um
RZ          = (1.0, 11.4)
RF          = (2.0, 9.4)      # one of four series segments (RES_ROW)
CC_SIDE     = 14.0
CF_SIDE     = 16.3

# ----------------------------------------------------------------------------
# Rules kept by construction
# ----------------------------------------------------------------------------
# LU.b, M1.e, Mn.e, Mn.f and MIM.c are named in draw.py. Every device row has
# a ptap1 or ntap1 along it, so no N+ area is farther from a tie than one
# finger width plus the tie gap.
HV_PMOS_MARGIN = 0.62   # ThickGateOx and NWell beyond a pmosHV Activ
PLATE_INSET    = 0.07   # cmim top plate inside the MIM

# TopMetal1 straps end flush with the top plates, since TM1.a and TM1.b
# (1.64 um) leave no room for a notch beside a plate.
VIA_TOP        = 1.05   # half the TopMetal1 pad of a via stack

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
AXIS_GAP      = 1.00    # widest row to the axis
DEVICE_GAP    = 1.50    # between rows of one band
SMALL_GAP     = 1.70    # between the pull-ups
TRACK_PITCH   = 1.25
TRACK_MARGIN  = 0.65    # first track from the Activ edge
CHANNEL_PITCH = 0.80    # gate lines under the PMOS band
TIE_GAP       = 1.00    # thin-oxide row to its tie
HV_TIE_GAP    = 1.20    # thick-oxide row to its tie
NWELL_SPACE   = 1.40    # n-well to the ptap1 below
NTAP_GAP      = 0.60
SPINE_PITCH   = VIA_PAD + 2 * MN_WIDE_SPACE
SPINE_START   = 1.50    # widest row to the first spine
BUFFER_GAP    = 1.50    # last spine to the enable buffer
BUFFER_PITCH  = 2.50
EDGE_GAP      = 1.50    # enable buffer to the Metal1 vss bar
EDGE_BAR      = 1.00
RES_PITCH     = 3.00    # feedback resistor segments
RES_TIE_GAP   = 2.20    # tie to the segment bodies
LEVEL_PITCH   = 1.00    # join and exit lines at the segment ends
IN_LEVEL      = 5       # in line above the top contacts
PAD_OFFSET    = 0.28    # rppd contact centre beyond the body
CAP_GAP       = 2.50    # resistor array to the feedback capacitor plate
VIA_CLEAR     = 2 * MN_HUGE_SPACE + 0.2    # plate edge to a Metal5 via pad centre
RZ_GAP        = 1.50    # nulling resistor to the compensation plate
CAP_BAND_GAP  = 1.00

# Metal3 spines of one side, innermost first
SPINES = ("f1", "f2", "d1", "x", "out", "en", "en_b", "bias_en")

# Feedback resistor array across the axis. Side n is the mirror image of side
# p, and both read the array centre as their centroid.
RES_ROW = "DPNNPNPPND"
RF_CHAIN = [i for i, letter in enumerate(RES_ROW) if letter == "P"]

# Shared-diffusion rows of the pair and the load: a dummy finger at each end,
# units ABBA between them, A for M1 (M3) and B for M2 (M4).
MATCHED_ROW = "DAABBBBAAD"


def finger_width(role):
    return DEVICES[role][1] / DEVICES[role][3]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class TiaDrawing(RoleDrawing):
    """Drawing with the devices of the table above by role."""

    devices = DEVICES

    def track(self, xs, y, reach=None, width=TRACK_WIDTH):
        """Metal2 line over strips, with a via on each of xs."""
        for x in xs:
            self.strip_via(x, y)
        ends = list(xs) + ([reach] if reach is not None else [])
        self.hline("Metal2", min(ends), max(ends), y, width)

    def strap(self, strip, y1, y2):
        """Metal1 from a strip end to a tie or a track."""
        self.box("Metal1", strip - CONTACT / 2, min(y1, y2), strip + CONTACT / 2, max(y1, y2))

    def resistor(self, size, x, y):
        """rppd with its body from y, returns the two contact centres."""
        width, length = size
        self.place(self.pcell("rppd", {"w": um(width), "l": um(length), "b": "0"}), x, y)
        return y - PAD_OFFSET, y + length + PAD_OFFSET

    def capacitor(self, side, x, y):
        self.place(self.pcell("cmim", {"w": um(side), "l": um(side)}), x, y)


class Spines:
    """Metal3 risers of one side, drawn once every tap is known."""

    def __init__(self, drawing, inner):
        self.drawing = drawing
        self.inner = inner
        self.taps = {}

    def x(self, name):
        return -(self.inner + SPINE_START + SPINES.index(name) * SPINE_PITCH)

    @property
    def outer(self):
        return self.inner + SPINE_START + (len(SPINES) - 1) * SPINE_PITCH

    def tap(self, name, y, via=True):
        self.taps.setdefault(name, []).append(y)
        if via:
            self.drawing.via("Metal2", "Metal3", self.x(name), y, 2, 2)

    def run(self, name, xs, y, width=TRACK_WIDTH):
        """Metal2 line from the strips in xs out to a spine."""
        self.drawing.track(xs, y, self.x(name), width)
        self.tap(name, y)

    def line(self, name, x, y, width=TRACK_WIDTH):
        """Metal2 line from a via at x out to a spine."""
        self.drawing.hline("Metal2", x, self.x(name), y, width)
        self.tap(name, y)

    def draw(self):
        for name, ys in self.taps.items():
            self.drawing.vline("Metal3", self.x(name), min(ys) - VIA_PAD / 2,
                               max(ys) + VIA_PAD / 2)

    def label(self, name, text):
        self.drawing.label("Metal3", text, self.x(name), max(self.taps[name]))


# ----------------------------------------------------------------------------
# Matched row: input pair or load mirror
# ----------------------------------------------------------------------------

def matched_row(drawing, role, right, bottom):
    """Row of MATCHED_ROW. Each unit's drain sits between its two fingers."""
    fingers = len(MATCHED_ROW)
    cell = drawing.role_cell(role, fingers)
    part = drawing.put(cell, right - Device(cell, 0, 0).right, bottom)
    drains = {"A": [], "B": []}
    for index in range(2, fingers, 2):
        drains[MATCHED_ROW[index - 1]].append(part.strips[index])
    sources = [strip for index, strip in enumerate(part.strips)
               if index % 2 or index in (0, fingers)]
    groups = {letter: [gate for gate, mark in zip(part.gates, MATCHED_ROW) if mark == letter]
              for letter in "AB"}
    return part, sources, drains, groups


def dummy_gates(drawing, part, above):
    """End fingers tied to the two source strips beside them."""
    edge = part.top if above else part.bottom
    ends = ((part.gates[0], part.strips[:2]), (part.gates[-1], part.strips[-2:]))
    for gate, strips in ends:
        bar_y = drawing.gate_bar(part, [gate], above)
        drawing.via("GatPoly", "Metal1", centre_of(gate), bar_y)
        drawing.box("Metal1", strips[0] - CONTACT / 2, bar_y - CONTACT / 2,
                    strips[1] + CONTACT / 2, bar_y + CONTACT / 2)
        for strip in strips:
            drawing.strap(strip, edge - 0.2, bar_y)


# ----------------------------------------------------------------------------
# Feedback network at the axis
# ----------------------------------------------------------------------------

def resistor_x(index):
    return (index - (len(RES_ROW) - 1) / 2) * RES_PITCH


def feedback_resistors(drawing, bottom, tie_bottom, tie_top):
    """Segments of both sides and the dummies. Returns the top contact row."""
    for index, letter in enumerate(RES_ROW):
        low, high = drawing.resistor(RF, resistor_x(index) - RF[0] / 2, bottom)
        if letter == "D":
            drawing.strap(resistor_x(index), tie_bottom, low)
            drawing.strap(resistor_x(index), high, tie_top)
    return low, high


def feedback_side(drawing, low, high, cap_right, gate_y, join_level, fb_level):
    """Series joins, summing node and feedback capacitor of side p."""
    sign = drawing.sign
    side = "_p" if sign > 0 else "_n"
    xs = [resistor_x(index) for index in RF_CHAIN]

    # series joins, bottom, top, bottom
    joins = ((xs[0], xs[1], low, 0), (xs[1], xs[2], high, join_level),
             (xs[2], xs[3], low, -1))
    for first, second, pad, level in joins:
        y = pad + level * LEVEL_PITCH
        for x in (first, second):
            if level:
                drawing.strap(x, pad, y)
            drawing.via("Metal1", "Metal2", x, y)
        drawing.hline("Metal2", first, second, y)

    # capacitor, its top plate flush with the TopMetal1 strap of in
    in_y = high + IN_LEVEL * LEVEL_PITCH
    cap_left = cap_right - MIM_ENCLOSURE - CF_SIDE
    drawing.capacitor(CF_SIDE, cap_left, in_y + VIA_TOP + PLATE_INSET - CF_SIDE)

    # fb on Metal3 to a Metal5 tab of the bottom plate
    fb_y = high + fb_level * LEVEL_PITCH
    fb_via = cap_right + MIM_ENCLOSURE + 0.5
    drawing.strap(xs[-1], high, fb_y)
    drawing.via("Metal1", "Metal3", xs[-1], fb_y, 2, 2)
    drawing.hline("Metal3", fb_via, xs[-1], fb_y)
    drawing.via("Metal3", "Metal5", fb_via, fb_y, 2, 2)
    drawing.box("Metal5", cap_right, fb_y - 0.5, fb_via + VIA_PAD / 2, fb_y + 0.5)
    drawing.label("Metal3", "fb" + side, (fb_via + xs[-1]) / 2, fb_y)

    # in on Metal2 to a TopMetal1 strap over the top plate
    in_via = cap_right + MIM_ENCLOSURE + VIA_CLEAR
    drawing.via("Metal1", "Metal2", xs[0], high)
    drawing.vline("Metal2", xs[0], high, gate_y)
    drawing.hline("Metal2", in_via, xs[0], in_y)
    drawing.via("Metal2", "TopMetal1", in_via, in_y, 2, 2)
    drawing.box("TopMetal1", cap_right - 1.5, in_y - VIA_TOP, in_via + VIA_TOP, in_y + VIA_TOP)
    drawing.label("Metal2", "in" + side, (in_via + xs[0]) / 2, in_y)


# ----------------------------------------------------------------------------
# Input pair and tail, one side
# ----------------------------------------------------------------------------

def input_band(drawing, spines, bottom, in_x):
    sign = drawing.sign
    side = "_p" if sign > 0 else "_n"
    # f1 and tail within the tail device, the rest above it
    tracks = {name: bottom + TRACK_MARGIN + step * TRACK_PITCH
              for name, step in (("f1", 0), ("tail", 1), ("d1", 3.5), ("x", 4.5), ("vtail", 5.5))}

    pair, sources, drains, groups = matched_row(drawing, "pair", -AXIS_GAP, bottom)
    tail = drawing.device("tail", pair.left - DEVICE_GAP - drawing.width("tail"), bottom)

    # tail device, f1 sources and tail drains
    drawing.track(tail.strips[0::2], tracks["f1"], spines.x("f1"))
    spines.tap("f1", tracks["f1"])
    drawing.track(tail.strips[1::2] + sources, tracks["tail"])
    drawing.label("Metal2", "tail" + side, (tail.right + pair.left) / 2, tracks["tail"])

    # pair drains out to their spines
    spines.run("d1", drains["A"], tracks["d1"])
    spines.run("x", drains["B"], tracks["x"])

    # in on the A gates below the row, vref on the B gates above it
    in_y = None
    for unit in (groups["A"][:2], groups["A"][2:]):
        in_y = drawing.gate_plate(pair, unit, above=False)
    drawing.box("Metal1", groups["A"][0][0], in_y - CONTACT / 2, groups["A"][-1][1],
                in_y + CONTACT / 2)
    drawing.via("Metal1", "Metal2", in_x, in_y)
    vref_y = drawing.gate_plate(pair, groups["B"], above=True)
    vref_x = centre_of(groups["B"][-1])
    drawing.via("Metal1", "Metal2", vref_x, vref_y)
    dummy_gates(drawing, pair, above=True)

    # vtail from a stub over the tail device
    bar_y = drawing.gate_plate(tail, tail.gates, above=True)
    stub_x = centre_of(tail.gates[-1])
    drawing.vline("Metal1", stub_x, bar_y, tracks["vtail"], width=GATE_WIDTH)
    drawing.via("Metal1", "Metal2", stub_x, tracks["vtail"])

    if sign > 0:
        drawing.hline("Metal2", vref_x, -vref_x, vref_y, width=GATE_WIDTH)
        drawing.label("Metal2", "vref", 0, vref_y)
        drawing.hline("Metal2", stub_x, -stub_x, tracks["vtail"], width=GATE_WIDTH)
        drawing.label("Metal2", "vtail", 0, tracks["vtail"])
    return in_y, pair.top


# ----------------------------------------------------------------------------
# Footers and the NMOS half of the enable buffer, one side
# ----------------------------------------------------------------------------

def footer_band(drawing, spines, bottom, tie_top):
    """F1 on the outer fingers and F2 on the rest of one row, sources on vss."""
    tail_fingers = DEVICES["tail_foot"][3]
    fingers = tail_fingers + DEVICES["sink_foot"][3]
    row = drawing.device("sink_foot", -AXIS_GAP - drawing.width("sink_foot", fingers), bottom,
                         fingers)
    f1_y, f2_y = bottom + 3.0, bottom + 5.0

    for index, strip in enumerate(row.strips):
        if index % 2 == 0:
            drawing.strap(strip, tie_top - 0.2, bottom + 0.2)
    drawing.track(row.strips[1:tail_fingers:2], f1_y, spines.x("f1"))
    spines.tap("f1", f1_y)
    spines.run("f2", row.strips[tail_fingers + 1::2], f2_y)

    # enable on every gate
    bar_y = drawing.gate_plate(row, row.gates, above=True)
    drawing.via("Metal1", "Metal2", row.gates[0][0] + 0.2, bar_y)
    spines.line("en", row.gates[0][0] + 0.2, bar_y)

    buffer_half(drawing, spines, bottom, tie_top - 0.2, "n")
    return row.top + 0.3


def buffer_half(drawing, spines, bottom, rail, half):
    """Inverters b2 (inner) and b1 (outer), sources to the rail."""
    right = -(spines.outer + BUFFER_GAP)
    second = drawing.device("buf2_" + half, right - drawing.width("buf2_" + half), bottom)
    first = drawing.device("buf1_" + half, second.left - BUFFER_PITCH
                           - drawing.width("buf1_" + half), bottom)
    en_y = bottom + finger_width("buf2_" + half) / 2
    en_b_y = second.top + 0.3
    bias_y = en_b_y + 1.1

    # b2 drives en from its inner strip
    drawing.via("Metal1", "Metal2", second.strips[1], en_y)
    spines.line("en", second.strips[1], en_y, width=GATE_WIDTH)

    # en_b joins the b1 drain and the b2 gate
    drawing.gate_plate(second, second.gates, above=True)
    gate_x = centre_of(second.gates[0])
    drawing.via("Metal1", "Metal2", gate_x, en_b_y)
    drawing.box("Metal1", gate_x - GATE_WIDTH / 2, en_b_y - CONTACT / 2,
                gate_x + GATE_WIDTH / 2, en_b_y + 0.3)
    drawing.strap(first.strips[1], first.top - 0.2, en_b_y)
    drawing.via("Metal1", "Metal2", first.strips[1], en_b_y)
    spines.line("en_b", first.strips[1], en_b_y)

    # bias_en to the b1 gate
    gate_y = drawing.gate_plate(first, first.gates, above=True)
    gate_x = centre_of(first.gates[0])
    drawing.vline("Metal1", gate_x, gate_y, bias_y, width=CONTACT)
    drawing.via("Metal1", "Metal2", gate_x, bias_y)
    spines.line("bias_en", gate_x, bias_y, width=GATE_WIDTH)

    # sources to the rail
    for part in (first, second):
        edge = part.bottom if rail < part.bottom else part.top
        drawing.strap(part.strips[0], edge + (0.2 if rail < part.bottom else -0.2), rail)
    # one ThickGateOx over both, as the PCell draws it
    across, along = (TGO_X, TGO_Y) if half == "n" else (HV_PMOS_MARGIN, HV_PMOS_MARGIN)
    drawing.box("ThickGateOx", first.left - across, bottom - along,
                second.right + across, second.top + along)


# ----------------------------------------------------------------------------
# Output sink, one side
# ----------------------------------------------------------------------------

def sink_band(drawing, spines, bottom):
    sink = drawing.device("sink", -AXIS_GAP - drawing.width("sink"), bottom)
    spines.run("f2", sink.strips[0::2], bottom + TRACK_MARGIN)
    spines.run("out", sink.strips[1::2], sink.top - TRACK_MARGIN)
    bar_y = drawing.gate_plate(sink, sink.gates, above=True)
    vout_x = centre_of(sink.gates[-1])
    drawing.via("Metal1", "Metal2", vout_x, bar_y)
    if drawing.sign > 0:
        drawing.hline("Metal2", vout_x, -vout_x, bar_y, width=GATE_WIDTH)
        drawing.label("Metal2", "vout", 0, bar_y)
    return sink.top


# ----------------------------------------------------------------------------
# PMOS band: second stage, load mirror, pull-ups and buffer, one side
# ----------------------------------------------------------------------------

def pmos_band(drawing, spines, bottom, ntap_y):
    tracks = {name: bottom + TRACK_MARGIN + i * TRACK_PITCH
              for i, name in enumerate(("out", "d1", "x"))}
    channel = {name: bottom - 0.3 - i * CHANNEL_PITCH
               for i, name in enumerate(("d1", "x", "en"))}

    driver = drawing.device("driver", -AXIS_GAP - drawing.width("driver"), bottom)
    load, sources, drains, groups = matched_row(drawing, "load", driver.left - DEVICE_GAP,
                                                bottom)
    # sources and dummies up to the ntap1
    for strip in driver.strips[0::2] + sources:
        drawing.strap(strip, driver.top - 0.2, ntap_y + 0.2)
    dummy_gates(drawing, load, above=True)

    # second stage, out on its drains and x on its gates
    spines.run("out", driver.strips[1::2], tracks["out"])
    bar_y = drawing.gate_plate(driver, driver.gates, above=False)
    stub_x = centre_of(driver.gates[0])
    drawing.vline("Metal1", stub_x, bar_y, channel["x"], width=GATE_WIDTH)
    drawing.via("Metal1", "Metal2", stub_x, channel["x"])
    spines.line("x", stub_x, channel["x"], width=GATE_WIDTH)

    # load mirror, diode M3 and M4
    spines.run("d1", drains["A"], tracks["d1"])
    spines.run("x", drains["B"], tracks["x"])
    gates = groups["A"] + groups["B"]
    gates.sort()
    bar_y = drawing.gate_plate(load, gates, above=False)
    drawing.via("Metal1", "Metal2", gates[0][0] + 0.2, bar_y)
    spines.line("d1", gates[0][0] + 0.2, bar_y, width=GATE_WIDTH)

    # pull-ups, drains on the tracks and gates on en
    right = load.left - DEVICE_GAP
    en_xs = []
    for role, net in (("pull_up", "x"), ("pull_up", "d1"), ("out_pull", "out")):
        part = drawing.device(role, right - drawing.width(role), bottom)
        right = part.left - SMALL_GAP
        drawing.strap(part.strips[0], part.top - 0.2, ntap_y + 0.2)
        drawing.strap(part.strips[1], part.top - 0.2, tracks[net])
        drawing.strip_via(part.strips[1], tracks[net])
        bar_y = drawing.gate_plate(part, part.gates, above=False)
        gate_x = centre_of(part.gates[0])
        drawing.vline("Metal1", gate_x, bar_y, channel["en"], width=GATE_WIDTH)
        drawing.via("Metal1", "Metal2", gate_x, channel["en"])
        en_xs.append(gate_x)
    drawing.hline("Metal2", max(en_xs), spines.x("en"), channel["en"], width=GATE_WIDTH)
    spines.tap("en", channel["en"])
    buffer_half(drawing, spines, bottom, ntap_y + 0.2, "p")


# ----------------------------------------------------------------------------
# Compensation, one side
# ----------------------------------------------------------------------------

def compensation(drawing, spines, bottom):
    """Rz beside the spines, Cc toward the axis, out to the bottom plate."""
    rz_left = -spines.inner - SPINE_START + 1.0
    cap_left = rz_left + RZ[0] + RZ_GAP + MIM_ENCLOSURE
    cap_bottom = bottom + MIM_ENCLOSURE
    drawing.capacitor(CC_SIDE, cap_left, cap_bottom)
    rz_bottom = cap_bottom + CC_SIDE - PLATE_INSET - VIA_TOP - PAD_OFFSET - RZ[1]
    low, high = drawing.resistor(RZ, rz_left, rz_bottom)
    rz_x = rz_left + RZ[0] / 2

    # x from its spine to the lower contact
    drawing.via("Metal1", "Metal3", rz_x, low, 2, 2)
    drawing.hline("Metal3", spines.x("x"), rz_x, low)
    spines.tap("x", low, via=False)

    # z from the upper contact to the top plate
    drawing.via("Metal1", "TopMetal1", rz_x, high, 2, 2)
    drawing.box("TopMetal1", rz_x - VIA_TOP, high - VIA_TOP, cap_left + 1.5, high + VIA_TOP)

    # out to a Metal5 tab of the bottom plate
    out_y = cap_bottom + 3.0
    out_x = spines.x("out")
    drawing.via("Metal3", "Metal5", out_x, out_y, 2, 2)
    drawing.box("Metal5", out_x - VIA_PAD / 2, out_y - 0.5, cap_left, out_y + 0.5)
    spines.tap("out", out_y, via=False)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    centre = TiaDrawing(layout, top)
    sides = (centre, centre.mirrored())

    for role in DEVICES:
        if finger_width(role) + HV_TIE_GAP > TIE_REACH:
            raise ValueError(f"{role} fingers are too wide for one tie per row")

    # widest row of a side sets the spines
    pmos_width = (centre.width("driver") + centre.width("load", len(MATCHED_ROW))
                  + 2 * centre.width("pull_up") + centre.width("out_pull")
                  + 2 * DEVICE_GAP + 2 * SMALL_GAP + HV_PMOS_MARGIN)
    fingers = DEVICES["tail_foot"][3] + DEVICES["sink_foot"][3]
    footer_width = centre.width("sink_foot", fingers)
    inner = AXIS_GAP + max(pmos_width, footer_width, centre.width("sink"))
    spines = [Spines(side, inner) for side in sides]
    edge = (spines[0].outer + BUFFER_GAP + centre.width("buf2_p") + BUFFER_PITCH
            + centre.width("buf1_p") + EDGE_GAP)

    # feedback band
    ties = [0.0]
    res_bottom = TIE_HEIGHT + RES_TIE_GAP
    ties.append(res_bottom + RF[1] + (IN_LEVEL + 1) * LEVEL_PITCH)
    low, high = feedback_resistors(centre, res_bottom, TIE_HEIGHT - 0.2, ties[-1] + 0.2)
    pair_bottom = ties[-1] + TIE_HEIGHT + TIE_GAP
    cap_right = resistor_x(0) - RF[0] / 2 - CAP_GAP
    gate_y = pair_bottom - 0.3
    # the top joins of the two sides overlap, so side n takes the next level
    for side, join, fb in zip(sides, (0, 1), (2, 3)):
        feedback_side(side, low, high, cap_right, gate_y, join, fb)

    # input pair and tail
    in_x = resistor_x(RF_CHAIN[0])
    pair_top = max(input_band(side, spine, pair_bottom, in_x)[1]
                   for side, spine in zip(sides, spines))
    ties.append(pair_top + TIE_GAP)

    # footers
    footer_bottom = ties[-1] + TIE_HEIGHT + HV_TIE_GAP
    footer_top = max(footer_band(side, spine, footer_bottom, ties[-1] + TIE_HEIGHT)
                     for side, spine in zip(sides, spines))
    ties.append(footer_top + HV_TIE_GAP)

    # sink
    sink_bottom = ties[-1] + TIE_HEIGHT + TIE_GAP
    sink_top = max(sink_band(side, spine, sink_bottom) for side, spine in zip(sides, spines))
    ties.append(sink_top + TIE_GAP)

    # bias_en across the axis over the last ptap1
    bias_y = ties[-1] + TIE_HEIGHT / 2
    centre.hline("Metal2", spines[0].x("bias_en"), -spines[0].x("bias_en"), bias_y,
                 width=GATE_WIDTH)
    for spine in spines:
        spine.tap("bias_en", bias_y)
    centre.label("Metal2", "bias_en", 0, bias_y)

    # PMOS band in one n-well
    pmos_bottom = ties[-1] + TIE_HEIGHT + NWELL_SPACE + 3 * CHANNEL_PITCH + 0.6
    ntap_y = pmos_bottom + finger_width("driver") + NTAP_GAP
    for side, spine in zip(sides, spines):
        pmos_band(side, spine, pmos_bottom, ntap_y)
    well_bottom = ties[-1] + TIE_HEIGHT + NWELL_SPACE
    well_top = ntap_y + TIE_HEIGHT + 0.5
    centre.box("NWell", -edge, well_bottom, edge, well_top)
    centre.tie("ntap1", -edge + 0.5, ntap_y, edge - 0.5, ntap_y + TIE_HEIGHT)
    centre.label("Metal1", "vdd", 0, ntap_y + TIE_HEIGHT / 2)

    # compensation above the n-well
    for side, spine in zip(sides, spines):
        compensation(side, spine, well_top + CAP_BAND_GAP)

    # ptap1 rows across the full width, joined by a Metal1 bar at each side
    for y in ties:
        centre.tie("ptap1", -edge - EDGE_BAR, y, edge + EDGE_BAR, y + TIE_HEIGHT)
    for sign in (-1, 1):
        centre.box("Metal1", sign * edge, ties[0], sign * (edge + EDGE_BAR),
                   ties[-1] + TIE_HEIGHT)
    centre.label("Metal1", "vss", 0, ties[0] + TIE_HEIGHT / 2)

    for spine, side in zip(spines, ("_p", "_n")):
        spine.draw()
        for name in ("f1", "f2", "d1", "x"):
            spine.label(name, name + side)
        spine.label("out", "out" + side)
    write(layout, path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tia.py OUTPUT.gds")
    build(sys.argv[1])
