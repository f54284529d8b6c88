# ============================================================================
# input_stage.py  layout of the regulated input stages
# ============================================================================

import sys

import klayout.db as db

from draw import (BAR_GAP, BAR_HEIGHT, CONTACT, GATE_WIDTH, MIM_ENCLOSURE,
                  MN_HUGE_SPACE, MN_WIDE_SPACE, TGO_X, TGO_Y, TIE_HEIGHT,
                  TIE_REACH, TRACK_WIDTH, VIA_PAD, Device, RoleDrawing,
                  centre_of, um, write)

CELL = "input_stage"

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One row per device of the netlist, alike on both sides. W is the total width.
#  role        PCell     W (um)  L (um)  fingers
DEVICES = {
    "top":      ("pmos",   340.0,  2.0,   17),
    "m3":       ("pmos",   144.0,  0.3,   24),
    "sink":     ("nmos",    96.0,  2.0,   24),
    "footer":   ("nmosHV",  96.0,  0.45,  12),
    "clamp":    ("pmos",     8.0,  0.13,   2),
    "buffer_p": ("pmosHV",   1.0,  0.45,   1),
    "buffer_n": ("nmosHV",   0.5,  0.45,   1),
}
C1_SIDE = 60.5          # cap_cmim side, um, 5.5 pF

# ----------------------------------------------------------------------------
# Rules kept by construction
# ----------------------------------------------------------------------------
# LU.b, M1.e, Mn.e, Mn.f and MIM.c are named in draw.py. Every device row
# here has a substrate tie along it, and the 20 um top source fingers have
# one on each edge.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
UNIT_GAP      = 0.80    # between separately placed units
TIE_GAP       = 1.00    # thin-oxide row to its tie
HV_TIE_GAP    = 1.20    # thick-oxide row to its tie
BAR_TIE_GAP   = 1.50    # row edge with a gate bar to its tie
CAP_GAP       = 2 * MIM_ENCLOSURE + 2 * MN_HUGE_SPACE
CAP_TIE_GAP   = 1.20    # bottom plate to the tie beside it
PLATE_STRAP   = 2.10    # TopMetal1 strap, as tall as its via pad to avoid TM1.b notches
SINK_CHANNEL  = 2.00    # between the two sink rows
SINK_PITCH    = 1.00    # sink tracks
M3_GAP        = 1.00    # between the two M3 at the axis
CLAMP_GAP     = 1.00
BUFFER_GAP    = 2.00    # clamp to the thick-oxide buffers
BUFFER_PITCH  = 2.00    # first to second inverter
FOOTER_GAP    = 2.00    # buffers to the footer
ENABLE_GAP    = 4.00    # footer top to the M3 row
NWELL_MARGIN  = 1.00
TGO_BUFFER    = 0.62    # ThickGateOx beyond the buffer PMOS, as the PCell draws it
SPINE_PITCH   = VIA_PAD + 2 * MN_WIDE_SPACE
SPINE_START   = 1.50    # widest row to the first spine
EDGE_GAP      = 1.20    # last spine to the edge bars
EDGE_BAR      = 1.00

# ----------------------------------------------------------------------------
# Matched rows
# ----------------------------------------------------------------------------
# A is a unit of side p and B one of side n. Each pattern reads the same
# reversed with the sides exchanged, so the units of side n sit where the
# mirror image of side p's would and any even gradient cancels. The
# one-finger top-source units are not mirrored, though, but all face the
# same way (design review, case L1). The top source row cannot put both
# centroids on the axis with 17 units a side: side p sits 1/17 of a unit
# pitch left of side n. The sink rows are two-finger units, row 1 being
# row 0 with the sides exchanged, so both sinks share the array centre.
TOP_PATTERN  = "ABABBABABABAABABABABABBABABABAABAB"
SINK_PATTERN = "ABBAABABBAAB"

# Drain tracks of the top source, offsets from the bottom of the row
TOP_TRACKS = ((4.0, "A"), (6.0, "B"), (14.0, "A"), (16.0, "B"))

# Sink tracks from the tie edge of row 0 toward the channel, sources outside
SINK_TRACKS = (("A", "ib1s"), ("A", "gate"), ("B", "gate"), ("B", "ib1s"))

# Metal3 spines, side p left of the rows and side n right, innermost first
SPINES = ("gate", "ib1s", "in")

SUFFIX = {"A": "_p", "B": "_n"}
SIGN   = {"A": -1, "B": 1}


def finger_width(role):
    return DEVICES[role][1] / DEVICES[role][3]


def exchanged(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class StageDrawing(RoleDrawing):
    """Drawing with the devices of the table above by role."""

    devices = DEVICES

    def strap(self, x1, x2, y):
        """Metal1 along a gate bar, over its contacts."""
        self.box("Metal1", x1 - 0.13, y - CONTACT / 2, x2 + 0.13, y + CONTACT / 2)



class Spines:
    """Metal3 risers beside the rows, drawn once every tap is known."""

    def __init__(self, inner):
        self.inner = inner
        self.taps = {name: [] for name in SPINES}

    def x(self, name, sign=-1):
        return sign * (self.inner + SPINE_START + SPINES.index(name) * SPINE_PITCH)

    @property
    def edge(self):
        """Inner side of the Metal1 edge bars."""
        return -self.x(SPINES[-1]) + EDGE_GAP

    def tap(self, drawing, name, y, sign=-1, via=True):
        self.taps[name].append(y)
        if via:
            drawing.via("Metal2", "Metal3", self.x(name, sign), y, 2, 2)

    def run(self, drawing, name, xs, y, sign=-1, width=TRACK_WIDTH):
        """Metal2 line from its taps out to the spine of its side."""
        end = self.x(name, sign)
        drawing.hline("Metal2", min(xs + [end]), max(xs + [end]), y, width)
        self.tap(drawing, name, y, sign)

    def draw(self, drawing):
        """Both spines of a pair span the taps of both sides, so they match."""
        for name, ys in self.taps.items():
            for sign in (-1, 1):
                drawing.vline("Metal3", self.x(name, sign), min(ys) - VIA_PAD / 2,
                              max(ys) + VIA_PAD / 2)

    def label(self, drawing, name):
        for letter in "AB":
            drawing.label("Metal3", name + SUFFIX[letter], self.x(name, SIGN[letter]),
                          max(self.taps[name]))


def unit_positions(pattern, unit_width, dummy_width):
    """Left edges of the units and of the left dummy of a centred row."""
    count = len(pattern)
    left = -(2 * dummy_width + count * unit_width + (count + 1) * UNIT_GAP) / 2
    units = [left + dummy_width + UNIT_GAP + i * (unit_width + UNIT_GAP)
             for i in range(count)]
    return units, left


def row_width(drawing, role, unit_fingers, count):
    unit, end = drawing.width(role, unit_fingers), drawing.width(role, 1)
    return 2 * end + count * unit + (count + 1) * UNIT_GAP


def dummy(drawing, cell, x, y, tie_edge, toward, gap):
    """Every terminal of a dummy to the tie beside it."""
    part = drawing.put(cell, x, y)
    bar_y = drawing.gate_bar(part, part.gates, above=(toward > 0))
    drawing.via("GatPoly", "Metal1", centre_of(part.gates[0]), bar_y)
    drawing.box("Metal1", part.strips[0] - CONTACT / 2, tie_edge - toward * 0.2,
                part.strips[-1] + CONTACT / 2, tie_edge + toward * (gap + 0.1))


# ----------------------------------------------------------------------------
# Top source row, both sides
# ----------------------------------------------------------------------------

def placed(sides, letter, x, width):
    """Side drawing and its own x of a unit whose left edge is at x."""
    return (sides[0], x) if letter == "A" else (sides[1], -x - width)


def top_row(sides, spines, bottom):
    """One-finger units, sources down to the tie, vbp bar along the top."""
    centre = sides[0]
    cell = centre.role_cell("top", 1)
    width = centre.width("top", 1)
    units, end = unit_positions(TOP_PATTERN, width, width)
    runs = {(letter, offset): [] for offset, letter in TOP_TRACKS}
    contacts = []

    for side in sides:
        dummy(side, cell, end, bottom, bottom, -1, TIE_GAP)

    # Every unit has its source on the left, so the current of both sides
    # flows the same way and a source-drain asymmetry moves both alike.
    for x, letter in zip(units, TOP_PATTERN):
        part = centre.put(cell, x, bottom)
        source, drain = part.strips
        centre.to_tie(source, bottom, -1, TIE_GAP)
        for offset, net in TOP_TRACKS:
            if net == letter:
                centre.strip_via(drain, bottom + offset)
                runs[(letter, offset)].append(drain)
        contacts.append(centre_of(part.gates[0]))

    for (letter, offset), xs in runs.items():
        spines.run(centre, "in", xs, bottom + offset, SIGN[letter])

    # one vbp bar over every active gate of both sides
    first = Device(cell, units[0], bottom)
    bar_y = centre.gate_bar(first, [first.gates[0], (-first.gates[0][1], -first.gates[0][0])],
                            above=True)
    for x in contacts:
        centre.via("GatPoly", "Metal1", x, bar_y)
    centre.strap(min(contacts), max(contacts), bar_y)
    centre.label("Metal1", "vbp", 0, bar_y)


# ----------------------------------------------------------------------------
# Ib1 sink array, both sides
# ----------------------------------------------------------------------------

def sink_array(sides, spines, bottom):
    """Two rows of two-finger units, vbn bars facing across the channel."""
    centre = sides[0]
    finger = finger_width("sink")
    unit, spare = centre.role_cell("sink", 2), centre.role_cell("sink", 1)
    width = centre.width("sink", 2)
    units, end = unit_positions(SINK_PATTERN, width, centre.width("sink", 1))
    rows = (bottom, bottom + finger + SINK_CHANNEL)
    bars = []

    for row, y in enumerate(rows):
        pattern = SINK_PATTERN if row == 0 else exchanged(SINK_PATTERN)
        toward = -1 if row == 0 else 1
        edge = y if row == 0 else y + finger
        track_y = {}
        for index, (letter, net) in enumerate(SINK_TRACKS):
            if row == 1:
                letter = exchanged(letter)
            track_y[(letter, net)] = edge - toward * (SINK_PITCH / 2 + index * SINK_PITCH)
        runs = {key: [] for key in track_y}

        for side in sides:
            dummy(side, spare, end, y, edge, toward, TIE_GAP)

        # sources at the unit ends, drain in the middle
        gates = []
        for x, letter in zip(units, pattern):
            drawing, own_x = placed(sides, letter, x, width)
            part = drawing.put(unit, own_x, y)
            for index, strip in enumerate(part.strips):
                key = (letter, "gate" if index % 2 else "ib1s")
                drawing.strip_via(strip, track_y[key])
                runs[key].append(drawing.sign * strip)
            gates += [drawing.sign * centre_of(gate) for gate in part.gates]

        for (letter, net), xs in runs.items():
            spines.run(centre, net, xs, track_y[(letter, net)], SIGN[letter])

        first = Device(unit, units[0], y)
        edge_gate = first.gates[0]
        bars.append(centre.gate_bar(first, [edge_gate, (-edge_gate[1], -edge_gate[0])],
                                    above=(row == 0)))
        for x in gates:
            centre.via("GatPoly", "Metal1", x, bars[-1])

    # one vbn plate over both bars
    centre.box("Metal1", edge_gate[0], bars[0] - CONTACT / 2, -edge_gate[0],
               bars[1] + CONTACT / 2)
    centre.label("Metal1", "vbn", 0, (bars[0] + bars[1]) / 2)


# ----------------------------------------------------------------------------
# Footer, enable buffer, M3 and clamp, one side
# ----------------------------------------------------------------------------

def side_devices(drawing, spines, footer_bottom, m3_bottom, tie_below, tie_above):
    """Drawn for side p. tie_below and tie_above are the tie edges."""
    sign = drawing.sign
    m3 = drawing.device("m3", -M3_GAP / 2 - drawing.width("m3"), m3_bottom)
    clamp = drawing.device("clamp", m3.left - CLAMP_GAP - drawing.width("clamp"),
                           m3.top - finger_width("clamp"))
    gate_y, in_y = m3_bottom + 1.5, m3_bottom + 4.5
    release_y, bias_y = m3_bottom - 1.2, m3_bottom - 2.0

    # M3, source in and drain gate
    for index, strip in enumerate(m3.strips):
        drawing.strip_via(strip, gate_y if index % 2 else in_y)
    spines.run(drawing, "gate", [m3.strips[1], m3.strips[-2]], gate_y)
    spines.run(drawing, "in", [m3.strips[0], m3.strips[-1]], in_y)

    # clamp, drain in and sources up to the tie
    drawing.strip_via(clamp.strips[1], in_y)
    for strip in (clamp.strips[0], clamp.strips[-1]):
        drawing.to_tie(strip, clamp.top, 1, tie_above - clamp.top)
    bar_y = drawing.gate_bar(clamp, clamp.gates, above=False)
    stub_x = centre_of(clamp.gates[0])
    drawing.via("GatPoly", "Metal1", stub_x, bar_y)
    drawing.vline("Metal1", stub_x, release_y, bar_y, width=GATE_WIDTH)
    drawing.via("Metal1", "Metal2", stub_x, release_y)

    # vb3 contacts on every M3 gate, the bar across the axis drawn once
    vb3_y = m3.bottom - BAR_GAP - BAR_HEIGHT / 2
    if sign > 0:
        drawing.gate_bar(m3, [m3.gates[0], (-m3.gates[0][1], -m3.gates[0][0])], above=False)
    for gate in m3.gates:
        drawing.via("GatPoly", "Metal1", centre_of(gate), vb3_y)

    # enable buffer, one column per inverter, the second nearer the footer
    buffer_width = drawing.width("buffer_p")
    second_x = clamp.left - BUFFER_GAP - buffer_width
    first_x = second_x - BUFFER_PITCH - buffer_width
    nmos_y = footer_bottom + finger_width("footer") - finger_width("buffer_n")
    inverters = []
    for x in (first_x, second_x):
        low = drawing.device("buffer_n", x, nmos_y)
        high = drawing.device("buffer_p", x, m3_bottom)
        drawing.box("GatPoly", low.gates[0][0], low.top, low.gates[0][1], high.bottom)
        drawing.via("GatPoly", "Metal1", centre_of(low.gates[0]), bias_y)
        drawing.to_tie(low.strips[0], low.bottom, -1, low.bottom - tie_below)
        drawing.to_tie(high.strips[0], high.top, 1, tie_above - high.top)
        drawing.vline("Metal1", low.strips[1], low.bottom, high.top, width=CONTACT)
        inverters.append((centre_of(low.gates[0]), low.strips[1]))
    (first_gate, first_drain), (second_gate, second_drain) = inverters
    drawing.box("ThickGateOx", first_x - TGO_BUFFER, low.bottom - TGO_Y,
                high.right + TGO_BUFFER, high.top + TGO_BUFFER)
    drawing.via("Metal1", "Metal2", first_gate, bias_y)
    drawing.box("Metal1", first_gate - 0.15, bias_y - 0.15, first_gate + 0.15, bias_y + 0.15)
    drawing.hline("Metal1", first_drain, second_gate, bias_y, width=CONTACT)

    # footer, sources down to the tie and drains to ib1s
    footer = drawing.device("footer", second_x + buffer_width + FOOTER_GAP, footer_bottom)
    ib1s_y = footer_bottom + finger_width("footer") / 2
    drains = []
    for index, strip in enumerate(footer.strips):
        if index % 2:
            drawing.strip_via(strip, ib1s_y)
            drains.append(strip)
        else:
            drawing.to_tie(strip, footer.bottom, -1, HV_TIE_GAP)
    spines.run(drawing, "ib1s", drains, ib1s_y)

    # footer gates to the second inverter
    bar_y = drawing.gate_bar(footer, footer.gates, above=True)
    for gate in footer.gates:
        drawing.via("GatPoly", "Metal1", centre_of(gate), bar_y)
    drawing.strap(second_drain, centre_of(footer.gates[-1]), bar_y)
    drawing.box("ThickGateOx", footer.left - TGO_X, footer.bottom - TGO_Y,
                footer.right + TGO_X, footer.top + TGO_Y)

    # lines across the axis, side p only
    if sign > 0:
        drawing.strap(centre_of(m3.gates[0]), -centre_of(m3.gates[0]), vb3_y)
        drawing.label("Metal1", "vb3", 0, vb3_y)
        drawing.hline("Metal2", stub_x, -stub_x, release_y, width=GATE_WIDTH)
        drawing.label("Metal2", "release", 0, release_y)
        drawing.hline("Metal2", first_gate, -first_gate, bias_y, width=GATE_WIDTH)
        drawing.label("Metal2", "bias_en", 0, bias_y)


# ----------------------------------------------------------------------------
# Loop capacitor, one side
# ----------------------------------------------------------------------------

def capacitor(drawing, spines, base, tie_y):
    """C1, top plate out on TopMetal1 to the gate spine, bottom plate to the tie."""
    left = -CAP_GAP / 2 - C1_SIDE
    drawing.place(drawing.pcell("cmim", {"w": um(C1_SIDE), "l": um(C1_SIDE)}), left, base)
    plate_y = base + C1_SIDE - 2.0
    gate_x = spines.x("gate")
    drawing.box("TopMetal1", gate_x - PLATE_STRAP / 2, plate_y - PLATE_STRAP / 2,
                left + 1.0, plate_y + PLATE_STRAP / 2)
    drawing.via("Metal3", "TopMetal1", gate_x, plate_y, 2, 2)
    spines.tap(drawing, "gate", plate_y, via=False)

    drawing.box("Metal5", left - MIM_ENCLOSURE, tie_y - 0.4,
                left + C1_SIDE + MIM_ENCLOSURE, base - MIM_ENCLOSURE)
    for step in range(6):
        drawing.via("Metal1", "Metal5", left + 3.0 + step * (C1_SIDE - 6.0) / 5, tie_y, 2, 2)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    centre = StageDrawing(layout, top)
    sides = (centre, centre.mirrored())

    # the top source has a tie on both edges, every other row on one
    for role in DEVICES:
        reach = finger_width(role) / (2 if role == "top" else 1) + BAR_TIE_GAP
        if reach > TIE_REACH:
            raise ValueError(f"{role} fingers are too wide for the ties of their row")

    # vertical plan, bottom up
    ties = [0.0]
    cap_base = TIE_HEIGHT + CAP_TIE_GAP + MIM_ENCLOSURE
    ties.append(cap_base + C1_SIDE + MIM_ENCLOSURE + CAP_TIE_GAP)
    sink_bottom = ties[1] + TIE_HEIGHT + TIE_GAP
    ties.append(sink_bottom + 2 * finger_width("sink") + SINK_CHANNEL + TIE_GAP)
    footer_bottom = ties[2] + TIE_HEIGHT + HV_TIE_GAP
    m3_bottom = footer_bottom + finger_width("footer") + ENABLE_GAP
    wells = [m3_bottom + finger_width("m3") + TIE_GAP]
    top_bottom = wells[0] + TIE_HEIGHT + TIE_GAP
    wells.append(top_bottom + finger_width("top") + BAR_TIE_GAP)

    inner = max(row_width(centre, "top", 1, len(TOP_PATTERN)) / 2,
                CAP_GAP / 2 + C1_SIDE + MIM_ENCLOSURE)
    spines = Spines(inner)
    for side in sides:
        capacitor(side, spines, cap_base, TIE_HEIGHT / 2)
    sink_array(sides, spines, sink_bottom)
    for side in sides:
        side_devices(side, spines, footer_bottom, m3_bottom, ties[2] + TIE_HEIGHT, wells[0])
    top_row(sides, spines, top_bottom)

    # ties across the full width, joined by Metal1 bars at each side
    edge = spines.edge
    for y in ties:
        centre.tie("ptap1", -edge - EDGE_BAR, y, edge + EDGE_BAR, y + TIE_HEIGHT)
    for y in wells:
        centre.tie("ntap1", -edge - EDGE_BAR, y, edge + EDGE_BAR, y + TIE_HEIGHT)
    for sign in (-1, 1):
        centre.box("Metal1", sign * edge, ties[0], sign * (edge + EDGE_BAR),
                   ties[-1] + TIE_HEIGHT)
        centre.box("Metal1", sign * edge, wells[0], sign * (edge + EDGE_BAR),
                   wells[-1] + TIE_HEIGHT)
    centre.box("NWell", -edge - EDGE_BAR - NWELL_MARGIN, m3_bottom - NWELL_MARGIN,
               edge + EDGE_BAR + NWELL_MARGIN, wells[-1] + TIE_HEIGHT + NWELL_MARGIN)
    centre.label("Metal1", "vss", 0, ties[0] + TIE_HEIGHT / 2)
    centre.label("Metal1", "vdd", 0, wells[-1] + TIE_HEIGHT / 2)

    spines.draw(centre)
    for name in SPINES:
        spines.label(centre, name)
    write(layout, path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: input_stage.py OUTPUT.gds")
    build(sys.argv[1])
