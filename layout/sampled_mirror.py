# ============================================================================
# sampled_mirror.py  layout of the drawn sampled mirror core
# ============================================================================

import sys

import klayout.db as db

from draw import (BAR_GAP, BAR_HEIGHT, CONTACT, GATE_WIDTH, MIM_ENCLOSURE,
                  MN_HUGE_SPACE, MN_WIDE_SPACE, TGO_X, TGO_Y, TIE_HEIGHT,
                  TIE_REACH, VIA_PAD, Device, RoleDrawing, Spines, centre_of,
                  um, write)

CELL = "sampled_mirror"

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One row per device of the netlist, alike on both sides. W is the total width.
#  role           PCell     W (um)  L (um)  fingers
DEVICES = {
    "memory":      ("nmos",    80.0,  2.0,    8),
    "footer":      ("nmosHV",  64.0,  0.45,   8),
    "switch":      ("nmos",     4.0,  0.13,   1),
    "replica":     ("pmos",    36.0,  0.3,    6),
    "sink":        ("nmos",    24.0,  2.0,    6),
    "sink_footer": ("nmosHV",  24.0,  0.45,   3),
}
HOLD_CAP = 26.0         # cap_cmim side, um

# ----------------------------------------------------------------------------
# Rules kept by construction
# ----------------------------------------------------------------------------
# LU.b, M1.e, Mn.e, Mn.f and MIM.c are named in draw.py. Every device row
# here has a substrate tie along its outer edge.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
TRACK_PITCH    = 1.25   # eight lines over a 10 um finger
TRACK_MARGIN   = 0.65   # first line from the Activ edge
GATE_PITCH     = 0.80
GATE_OFFSET    = 1.20   # first gate line above the lower row
FOOTER_PITCH   = 2.00
SPINE_PITCH    = VIA_PAD + 2 * MN_WIDE_SPACE
SPINE_START    = 1.50   # widest row to the first spine
UNIT_GAP       = 0.80   # between memory islands
TIE_GAP        = 1.00   # thin-oxide row to its tie
HV_TIE_GAP     = 1.20   # thick-oxide row to its tie
FOOTER_CHANNEL = 2.00
REPLICA_GAP    = 1.50   # memory tie to the replica row
PMOS_GAP       = 2.00   # between the two replicas at the axis
NWELL_MARGIN   = 0.50
NWELL_SPACE    = 1.00   # n-well to N+ Activ
SINK_GAP       = 1.00
SWITCH_INSET   = 1.00   # switch Activ inside the widest row
CAP_GAP        = 2 * MIM_ENCLOSURE + 2 * MN_HUGE_SPACE
CAP_TIE_GAP    = 1.20   # bottom plate to the tie under it
EDGE_GAP       = 1.20   # last spine to the Metal1 vss bar
EDGE_BAR       = 1.00

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------
# Units are two fingers. Row 0 reads ABCD ABCD and row 1 the reverse, so all
# four devices share the array centre and side n mirrors side p. Row 1 is then
# row 0 with the sides exchanged, and so are its tracks. A track order that
# reads the same with the sides exchanged and reversed gives each net the
# neighbours of its partner, and each net one run near the tie and one near
# the channel. Sources take the edge tracks, which keeps the drains off the
# gate bars along the channel.
#  letter  memory (drain, gate, source)            footer drain
ARRAY = {
    "A": (("drain_p", "gate_p", "src1p"), "src1p"),
    "B": (("c_p",     "hold_p", "src2p"), "src2p"),
    "C": (("c_n",     "hold_n", "src2n"), "src2n"),
    "D": (("drain_n", "gate_n", "src1n"), "src1n"),
}
ROW_ORDER     = "ABCD"
MEMORY_TRACKS = ("src2p", "src1p", "drain_p", "c_p",
                 "c_n", "drain_n", "src1n", "src2n")
FOOTER_TRACKS = ("src1p", "src2p", "src2n", "src1n")
GATE_TRACKS   = ("gate_p", "shield", "hold_p", "hold_n", "shield", "gate_n")
MEMORY_CHANNEL = 2 * GATE_OFFSET + (len(GATE_TRACKS) - 1) * GATE_PITCH

# Metal3 spines, side p left of the array and side n right, innermost first
# with enable, static in operation, between the gate and hold spines
SPINES = ("src2", "src1", "c", "drain", "gate", "enable", "hold")


def finger_width(role):
    return DEVICES[role][1] / DEVICES[role][3]


def side_of(net):
    """Spine and side (-1 for p, +1 for n) of an array net."""
    if net.startswith("src"):
        return net[:-1], -1 if net.endswith("p") else 1
    name, side = net.split("_")
    return name, -1 if side == "p" else 1


def other_side(net):
    """The same net of the other side."""
    name, sign = side_of(net)
    joint = "" if net.startswith("src") else "_"
    return name + joint + ("n" if sign < 0 else "p")


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class CoreDrawing(RoleDrawing):
    """Drawing with the devices of the table above by role."""

    devices = DEVICES


# ----------------------------------------------------------------------------
# Memory array
# ----------------------------------------------------------------------------

def row_pattern(role, row):
    units, rest = divmod(DEVICES[role][3], 4)
    if rest:
        raise ValueError(f"{role} needs a multiple of 4 fingers for the array")
    pattern = ROW_ORDER * units
    return pattern if row == 0 else pattern[::-1]


def row_tracks(tracks, row):
    """Row 1 holds the units of row 0 with the sides exchanged, so its tracks too."""
    return tracks if row == 0 else tuple(other_side(net) for net in tracks)


def memory_width(drawing):
    columns = len(row_pattern("memory", 0))
    return (2 * drawing.width("memory", 1) + columns * drawing.width("memory", 2)
            + (columns + 1) * UNIT_GAP)


def memory_array(drawing, spines, bottom):
    finger = finger_width("memory")
    unit, dummy = drawing.role_cell("memory", 2), drawing.role_cell("memory", 1)
    unit_width, dummy_width = drawing.width("memory", 2), drawing.width("memory", 1)
    left = -memory_width(drawing) / 2
    rows = (bottom, bottom + finger + MEMORY_CHANNEL)
    channel_y = [bottom + finger + GATE_OFFSET + i * GATE_PITCH for i in range(len(GATE_TRACKS))]
    gate_y = {net: y for net, y in zip(GATE_TRACKS, channel_y) if net != "shield"}
    gate_runs = {net: [] for net in gate_y}

    # vss shields keep the hold lines off the gate lines, tied at the edge bars
    for net, y in zip(GATE_TRACKS, channel_y):
        if net == "shield":
            drawing.hline("Metal2", -spines.edge - EDGE_BAR / 2, spines.edge + EDGE_BAR / 2, y,
                          width=GATE_WIDTH)
            for sign in (-1, 1):
                drawing.via("Metal1", "Metal2", sign * (spines.edge + EDGE_BAR / 2), y)

    for row, y in enumerate(rows):
        toward = -1 if row == 0 else 1
        edge = y if row == 0 else y + finger
        track_y = {net: edge - toward * (TRACK_MARGIN + i * TRACK_PITCH)
                   for i, net in enumerate(row_tracks(MEMORY_TRACKS, row))}
        runs = {net: [] for net in MEMORY_TRACKS}

        # dummies, every terminal to the tie
        for x in (left, -left - dummy_width):
            drawing.place(dummy, x, y)
            part = Device(dummy, x, y)
            bar_y = drawing.gate_bar(part, part.gates, above=(row == 1))
            drawing.via("GatPoly", "Metal1", centre_of(part.gates[0]), bar_y)
            drawing.box("Metal1", part.strips[0] - CONTACT / 2, edge - toward * 0.2,
                        part.strips[-1] + CONTACT / 2, edge + toward * (TIE_GAP + 0.1))

        # units, drain in the middle
        for column, letter in enumerate(row_pattern("memory", row)):
            (drain, gate, source), _ = ARRAY[letter]
            x = left + dummy_width + UNIT_GAP + column * (unit_width + UNIT_GAP)
            drawing.place(unit, x, y)
            part = Device(unit, x, y)
            for index, strip in enumerate(part.strips):
                net = drain if index % 2 else source
                drawing.strip_via(strip, track_y[net])
                runs[net].append(strip)

            # gate stub on the finger toward the side's own spines, so side n
            # mirrors side p. Each column holds one unit of each side, so the
            # stubs of the two rows never meet in the channel.
            _, sign = side_of(gate)
            gate_runs[gate].append(drawing.gate_stub(part, row == 0, sign, gate_y[gate]))

        for net, xs in runs.items():
            spines.run(net, xs, track_y[net])

    for net, xs in gate_runs.items():
        spines.run(net, xs, gate_y[net], width=GATE_WIDTH)
    return rows[1] + finger


# ----------------------------------------------------------------------------
# Footer array
# ----------------------------------------------------------------------------

def footer_array(drawing, spines, bottom):
    """Two shared-diffusion rows, sources on vss, a dummy finger at each end."""
    finger = finger_width("footer")
    fingers = 2 * len(row_pattern("footer", 0)) + 2
    row_cell = drawing.role_cell("footer", fingers)
    left = -Device(row_cell, 0, 0).right / 2
    rows = (bottom, bottom + finger + FOOTER_CHANNEL)
    bars = []

    for row, y in enumerate(rows):
        pattern = row_pattern("footer", row)
        toward = -1 if row == 0 else 1
        edge = y if row == 0 else y + finger
        track_y = {net: edge - toward * (FOOTER_PITCH / 2 + i * FOOTER_PITCH)
                   for i, net in enumerate(row_tracks(FOOTER_TRACKS, row))}
        runs = {net: [] for net in FOOTER_TRACKS}
        drawing.place(row_cell, left, y)
        part = Device(row_cell, left, y)

        for index, strip in enumerate(part.strips):
            if index % 2 == 0 and 0 < index < fingers:
                net = ARRAY[pattern[index // 2 - 1]][1]
                drawing.strip_via(strip, track_y[net])
                runs[net].append(strip)
            else:
                drawing.to_tie(strip, edge, toward, HV_TIE_GAP)
        for net, xs in runs.items():
            spines.run(net, xs, track_y[net])

        # enable gates on a bar toward the channel
        active = part.gates[1:-1]
        bars.append(drawing.gate_bar(part, active, above=(row == 0)))
        for gate in active:
            drawing.via("GatPoly", "Metal1", centre_of(gate), bars[-1])

        # dummy gates to vss through the outer strip
        for gate, strip in ((part.gates[0], part.strips[0]), (part.gates[-1], part.strips[-1])):
            contact_y = edge + toward * (BAR_GAP + BAR_HEIGHT / 2 + 0.1)
            drawing.box("GatPoly", gate[0], edge, gate[1], edge + toward * 0.6)
            drawing.via("GatPoly", "Metal1", centre_of(gate), contact_y)
            drawing.box("Metal1", min(centre_of(gate), strip) - 0.13, contact_y - CONTACT / 2,
                        max(centre_of(gate), strip) + 0.13, contact_y + CONTACT / 2)

    # one enable plate over both bars, out to both enable spines
    x1, x2 = part.gates[1][0], part.gates[-2][1]
    drawing.box("Metal1", x1, bars[0] - CONTACT / 2, x2, bars[1] + CONTACT / 2)
    drawing.box("ThickGateOx", left - TGO_X, rows[0] - TGO_Y, -left + TGO_X,
                rows[1] + finger + TGO_Y)
    middle = (bars[0] + bars[1]) / 2
    for sign, x in ((-1, x1 + VIA_PAD), (1, x2 - VIA_PAD)):
        drawing.via("Metal1", "Metal2", x, middle, 2, 2)
        drawing.hline("Metal2", x, spines.x("enable", sign), middle)
        spines.tap("enable", sign, middle)
    return rows[1] + finger


# ----------------------------------------------------------------------------
# Replica row, one side
# ----------------------------------------------------------------------------

def replica_width(drawing):
    """Half width of the replica row, axis to the sink footer's oxide."""
    return (PMOS_GAP / 2 + drawing.width("replica") + NWELL_MARGIN + NWELL_SPACE
            + drawing.width("sink") + SINK_GAP + drawing.width("sink_footer") + TGO_X)


def replica_row(drawing, spines, base):
    """Replica, sink and sink footer, drawn for side p. Returns the row top."""
    sign = drawing.sign
    side = "_p" if sign > 0 else "_n"
    replica = drawing.device("replica", -PMOS_GAP / 2 - drawing.width("replica"), base)
    sink_right = replica.left - NWELL_MARGIN - NWELL_SPACE
    sink = drawing.device("sink", sink_right - drawing.width("sink"), base)
    footer = drawing.device("sink_footer",
                            sink.left - SINK_GAP - drawing.width("sink_footer"), base)
    ibrs_y, x_out_y, c_y = base + 1.0, base + 3.0, base + 4.4

    # sink footer, drains to ibrs and sources down to the tie
    for index, strip in enumerate(footer.strips):
        if index % 2 == 0:
            drawing.strip_via(strip, ibrs_y)
        else:
            drawing.box("Metal1", strip - CONTACT / 2, base - REPLICA_GAP - 0.1,
                        strip + CONTACT / 2, base + 0.2)
    drawing.box("ThickGateOx", footer.left - TGO_X, footer.bottom - TGO_Y,
                footer.right + TGO_X, footer.top + TGO_Y)

    # sink, sources at the ends as in the netlist
    for index, strip in enumerate(sink.strips):
        drawing.strip_via(strip, ibrs_y if index % 2 == 0 else x_out_y)
    drawing.hline("Metal2", footer.strips[0], sink.strips[-1], ibrs_y)

    # replica, source c and drain x_out
    for index, strip in enumerate(replica.strips):
        drawing.strip_via(strip, c_y if index % 2 == 0 else x_out_y)
    drawing.hline("Metal2", sink.strips[1], replica.strips[-1], x_out_y)
    drawing.hline("Metal2", replica.strips[0], replica.strips[-1], c_y)
    drawing.label("Metal2", "x_out" + side, (sink.strips[-1] + replica.strips[0]) / 2, x_out_y)

    # c from its spine on Metal3, over the sink
    drawing.hline("Metal3", spines.x("c", -1), replica.strips[0], c_y)
    drawing.via("Metal2", "Metal3", replica.strips[0], c_y, 1, 2)
    spines.tap("c", -sign, c_y, via=False)

    # sink gates to vbn, one Metal2 line across the axis above the n-well
    vbn_y = base + 7.6
    bar_y = drawing.gate_bar(sink, sink.gates, above=True)
    stub_x = centre_of(sink.gates[-1])
    drawing.via("GatPoly", "Metal1", stub_x, bar_y)
    drawing.vline("Metal1", stub_x, bar_y, vbn_y, width=GATE_WIDTH)
    drawing.via("Metal1", "Metal2", stub_x, vbn_y)

    # sink footer gates to its enable spine
    bar_y = drawing.gate_plate(footer, footer.gates, above=True)
    drawing.via("Metal1", "Metal2", footer.gates[0][0] + 0.2, bar_y)
    drawing.hline("Metal2", footer.gates[0][0] + 0.2, spines.x("enable", -1), bar_y,
                  width=GATE_WIDTH)
    spines.tap("enable", -sign, bar_y)

    # lines across the axis, the vb3 bar and the shared n-well, side p only
    if sign > 0:
        drawing.hline("Metal2", stub_x, -stub_x, vbn_y, width=GATE_WIDTH)
        drawing.label("Metal2", "vbn", 0, vbn_y)
        first = replica.gates[0]
        bar_y = drawing.gate_bar(replica, [first, (-first[1], -first[0])], above=False)
        drawing.via("GatPoly", "Metal1", 0, bar_y, 2, 1)
        drawing.label("Metal1", "vb3", 0, bar_y)
        tap_y = replica.top + 0.6
        drawing.tie("ntap1", replica.left, tap_y, -replica.left, tap_y + TIE_HEIGHT)
        drawing.box("NWell", replica.left - NWELL_MARGIN, replica.bottom - NWELL_MARGIN,
                    -replica.left + NWELL_MARGIN, tap_y + TIE_HEIGHT + NWELL_MARGIN)
        drawing.label("Metal1", "vdd", 0, tap_y + TIE_HEIGHT / 2)
    return footer.top + TGO_Y


# ----------------------------------------------------------------------------
# Switch and hold capacitor, one side
# ----------------------------------------------------------------------------

def switch_and_capacitor(drawing, spines, base, cap_base):
    """Drawn for side p. Returns the bottom of the tie under the capacitor."""
    sign = drawing.sign
    switch = drawing.device("switch", -spines.inner + SWITCH_INSET, base)
    outer, inner = switch.strips[0], switch.strips[-1]
    gate_y, hold_y = base + 1.0, base + 3.0
    drawing.strip_via(outer, gate_y)
    drawing.strip_via(inner, hold_y)
    drawing.hline("Metal2", outer, spines.x("gate", -1), gate_y)
    drawing.hline("Metal2", inner, spines.x("hold", -1), hold_y)
    spines.tap("gate", -sign, gate_y)
    spines.tap("hold", -sign, hold_y)

    # track, one Metal2 line joining both switch gates
    bar_y = drawing.gate_bar(switch, switch.gates, above=True)
    centre = centre_of(switch.gates[0])
    drawing.via("GatPoly", "Metal1", centre, bar_y)
    drawing.via("Metal1", "Metal2", centre, bar_y)
    drawing.box("Metal1", centre - 0.3, bar_y - 0.105, centre + 0.3, bar_y + 0.105)   # M1.d
    if sign > 0:
        drawing.hline("Metal2", centre, -centre, bar_y, width=GATE_WIDTH)
        drawing.label("Metal2", "track", 0, bar_y)

    # hold capacitor, top plate out on TopMetal1 to the hold spine
    left = -CAP_GAP / 2 - HOLD_CAP
    drawing.place(drawing.pcell("cmim", {"w": um(HOLD_CAP), "l": um(HOLD_CAP)}), left, cap_base)
    plate_y = cap_base + 2.0
    hold_x = spines.x("hold", -1)
    drawing.box("TopMetal1", hold_x - 1.05, plate_y - 1.0, left + 1.0, plate_y + 1.0)
    drawing.via("Metal3", "TopMetal1", hold_x, plate_y, 2, 2)
    spines.tap("hold", -sign, plate_y, via=False)

    # bottom plate down to the tie
    tie_y = cap_base - MIM_ENCLOSURE - CAP_TIE_GAP - TIE_HEIGHT / 2
    drawing.box("Metal5", left - MIM_ENCLOSURE, tie_y - 0.4,
                left + HOLD_CAP + MIM_ENCLOSURE, cap_base - MIM_ENCLOSURE)
    for step in range(4):
        drawing.via("Metal1", "Metal5", left + 3.0 + step * (HOLD_CAP - 6.0) / 3, tie_y, 2, 2)
    return tie_y - TIE_HEIGHT / 2


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    centre = CoreDrawing(layout, top)
    sides = (centre, centre.mirrored())

    for role in DEVICES:
        if finger_width(role) + HV_TIE_GAP > TIE_REACH:
            raise ValueError(f"{role} fingers are too wide for one tie per row")

    # vertical plan, bottom up
    ties = [0.0]
    footer_bottom = ties[0] + TIE_HEIGHT + HV_TIE_GAP
    ties.append(footer_bottom + 2 * finger_width("footer") + FOOTER_CHANNEL + HV_TIE_GAP)
    memory_bottom = ties[1] + TIE_HEIGHT + TIE_GAP
    ties.append(memory_bottom + 2 * finger_width("memory") + MEMORY_CHANNEL + TIE_GAP)
    replica_bottom = ties[2] + TIE_HEIGHT + REPLICA_GAP

    spines = Spines(centre, max(memory_width(centre) / 2, replica_width(centre)), SPINES,
                    SPINE_START, SPINE_PITCH, EDGE_GAP, side_of)
    footer_array(centre, spines, footer_bottom)
    memory_array(centre, spines, memory_bottom)
    replica_top = max(replica_row(side, spines, replica_bottom) for side in sides)

    ties.append(replica_top + 1.0)
    switch_bottom = ties[3] + TIE_HEIGHT + TIE_GAP
    cap_base = switch_bottom + finger_width("switch") + 4.0
    ties.append(min(switch_and_capacitor(side, spines, switch_bottom, cap_base)
                    for side in sides))

    # ties across the full width, joined by a Metal1 bar at each side
    edge = spines.edge
    for y in ties:
        centre.tie("ptap1", -edge - EDGE_BAR, y, edge + EDGE_BAR, y + TIE_HEIGHT)
    for sign in (-1, 1):
        centre.box("Metal1", sign * edge, ties[0], sign * (edge + EDGE_BAR),
                   ties[-1] + TIE_HEIGHT)
    centre.label("Metal1", "vss", 0, ties[0] + TIE_HEIGHT / 2)

    spines.draw()
    for name in ("drain", "gate", "c", "hold"):
        spines.label(name, -1, name + "_p")
        spines.label(name, 1, name + "_n")
    spines.label("enable", -1, "enable")
    write(layout, path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: sampled_mirror.py OUTPUT.gds")
    build(sys.argv[1])
