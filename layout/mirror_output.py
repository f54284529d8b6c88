# ============================================================================
# mirror_output.py  layout of the mirror output leaf
# ============================================================================

import sys

import klayout.db as db

from draw import (CONTACT, GATE_WIDTH, MIM_ENCLOSURE, MN_HUGE_SPACE,
                  MN_WIDE_SPACE, TIE_HEIGHT, TIE_REACH, VIA_PAD, Device, Drawing,
                  Spines, centre_of, um, write)

CELL = "mirror_output"

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Units of the matched arrays are two fingers, dummies one. W is per unit.
#  role        PCell     W (um)  L (um)  fingers
UNITS = {
    "load":     ("pmos",    20.0,  1.0,    2),     # M4 and M5, 4 units a device
    "sink":     ("nmos",     8.0,  2.0,    2),     # J_sub, 11 units a side
    "trim":     ("pmos",    40.0,  2.0,    2),     # trim source, 2 units a side
}
FOOTER    = ("nmosHV", 88.0, 0.45, 11)             # J_sub footer, one a side
BUF_P     = ("pmosHV",  1.0, 0.45,  1)
BUF_N     = ("nmosHV",  0.5, 0.45,  1)
PULL_UP   = ("pmos",    1.0, 0.13,  1)
LOOP_CAP  = 20.0                                   # C_X cap_cmim side, um

# ----------------------------------------------------------------------------
# Array plans
# ----------------------------------------------------------------------------
# The load array is the core's memory array: ABCD ABCD over DCBA DCBA puts
# M4p, M5p, M5n and M4n about one centre, and side n mirrors side p. The
# sinks of the two sides alternate with an odd count in each row, so row 1,
# the mirror image of row 0, brings both centroids onto the array centre.
# The trim units read p n n p about the centre.
#  letter  (drain, gate)
LOAD = {"A": ("c_p", "x_in_p"), "B": ("out_p", "x_in_p"),
        "C": ("out_n", "x_in_n"), "D": ("c_n", "x_in_n")}
LOAD_ROWS  = ("ABCDABCD", "DCBADCBA")
SINK_ROWS  = ("pnpnpnpnpnp", "npnpnpnpnpn")
TRIM_ROW   = "pnnp"

# Metal2 lines over each row, from the row's tie inward. Row 1 is row 0 with
# the sides exchanged, and so are its lines.
LOAD_TRACKS = ("c_p", "out_p", "out_n", "c_n")
SINK_TRACKS = ("jssp", "out_p", "out_n", "jssn")
TRIM_TRACKS = ("out_p", "out_n")

# Metal3 spines, side p left and side n right, innermost first
SPINES = ("jss", "out", "c", "x_in")

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
UNIT_GAP       = 0.80   # between islands
TIE_GAP        = 1.00   # thin-oxide row to its tie
HV_TIE_GAP     = 1.20   # thick-oxide row to its tie
LOAD_PITCH     = 2.50   # four lines over a 10 um finger
LOAD_MARGIN    = 1.25
SINK_PITCH     = 0.90   # four lines over a 4 um finger
SINK_MARGIN    = 0.50
TRIM_MARGIN    = 3.00
TRIM_PITCH     = 4.00
SINK_CHANNEL   = 2.00
GATE_OFFSET    = 1.20   # first gate line above load row 0
GATE_PITCH     = 0.80
LOAD_CHANNEL   = 2 * GATE_OFFSET + GATE_PITCH
TRIM_BAR_GAP   = 1.50   # trim gate line to the tie above
FOOTER_GAP     = 4.00   # between the two footers at the axis
NWELL_MARGIN   = 0.50   # n-well around its taps and devices
NWELL_SPACE    = 1.00   # n-well to the nearest substrate tie
SPINE_START    = 1.50   # widest row to the first spine
SPINE_PITCH    = VIA_PAD + 2 * MN_WIDE_SPACE
EDGE_GAP       = 1.20   # last spine to the Metal1 vss bar
EDGE_BAR       = 1.00
VDD_BAR        = 1.00   # Metal1 joining the n-well taps at each side
CAP_TIE_GAP    = 2.00   # tie below the capacitors to their Metal5
STRAP          = 2.00   # Metal5 straps to the bottom plates
TOP_PAD        = 2.10   # TopMetal1 pad of a via stack, the width of the x_in strap
CLUSTER_ROW    = 2.40   # buffer NMOS row to its PMOS row
PULL_UP_X      = 6.00   # pull-up Activ from the axis
CAP_GAP        = max(2 * PULL_UP_X + 4.0, 2 * MIM_ENCLOSURE + MN_HUGE_SPACE)


def side_of(net):
    """Spine and side (-1 for p, +1 for n) of a net."""
    if net.startswith("jss"):
        return "jss", -1 if net.endswith("p") else 1
    name, side = net.rsplit("_", 1)
    return name, -1 if side == "p" else 1


def other_side(net):
    name, sign = side_of(net)
    if name == "jss":
        return "jss" + ("n" if sign < 0 else "p")
    return name + ("_n" if sign < 0 else "_p")


def pad(drawing, layer, x, y, width=0.60, height=0.25):
    """Landing of a lone via, large enough for M1.d and M2.d."""
    drawing.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def mos(drawing, spec, fingers=None):
    kind, width, length, count = spec
    fingers = fingers or count
    return drawing.mos(kind, width * fingers / count, length, fingers)


# ----------------------------------------------------------------------------
# Rows of islands
# ----------------------------------------------------------------------------

def row_width(drawing, role, count):
    unit = Device(mos(drawing, UNITS[role]), 0, 0).right
    dummy = Device(mos(drawing, UNITS[role], 1), 0, 0).right
    return 2 * dummy + count * unit + (count + 1) * UNIT_GAP


def island_row(drawing, role, pattern, y, toward):
    """Units of a pattern between two dummies tied to the row's tie."""
    unit, dummy = mos(drawing, UNITS[role]), mos(drawing, UNITS[role], 1)
    unit_width = Device(unit, 0, 0).right
    dummy_width = Device(dummy, 0, 0).right
    left = -row_width(drawing, role, len(pattern)) / 2
    edge = y if toward < 0 else Device(unit, 0, y).top

    for x in (left, -left - dummy_width):
        part = drawing.put(dummy, x, y)
        bar_y = drawing.gate_bar(part, part.gates, above=(toward > 0))
        drawing.via("GatPoly", "Metal1", centre_of(part.gates[0]), bar_y)
        drawing.box("Metal1", part.strips[0] - CONTACT / 2, edge - toward * 0.2,
                    part.strips[-1] + CONTACT / 2, edge + toward * (TIE_GAP + 0.1))

    units = []
    for column, letter in enumerate(pattern):
        x = left + dummy_width + UNIT_GAP + column * (unit_width + UNIT_GAP)
        units.append((letter, drawing.put(unit, x, y)))
    return units


def sources_to_tie(drawing, part, edge, toward, gap=TIE_GAP):
    """Outer strips of a two-finger unit down to its tie on Metal1."""
    for strip in (part.strips[0], part.strips[-1]):
        drawing.to_tie(strip, edge, toward, gap)


def track_rows(tracks, row):
    return tracks if row == 0 else tuple(other_side(net) for net in tracks)


# ----------------------------------------------------------------------------
# Footers
# ----------------------------------------------------------------------------

def footer(drawing, spines, bottom):
    """Side p footer: sources up to the tie, drains to jss, gates below."""
    cell = mos(drawing, FOOTER)
    width = Device(cell, 0, 0).right
    part = drawing.put(cell, -FOOTER_GAP / 2 - width, bottom)
    jss_y = bottom + FOOTER[1] / FOOTER[3] / 2
    drains = []
    for index, strip in enumerate(part.strips):
        if index % 2:
            drawing.strip_via(strip, jss_y)
            drains.append(strip)
        else:
            drawing.to_tie(strip, part.top, 1, HV_TIE_GAP)
    drawing.hline("Metal2", spines.x("jss", -1), drains[-1], jss_y)
    spines.tap("jss", -drawing.sign, jss_y)

    # enable gates on one Metal1 line below the row, on to the axis
    bar_y = drawing.gate_plate(part, part.gates, above=False)
    drawing.via("Metal1", "Metal2", part.gates[-1][1] - 0.2, bar_y)
    drawing.hline("Metal2", part.gates[-1][1] - 0.2, 0, bar_y, width=GATE_WIDTH)
    return part.top, bar_y


# ----------------------------------------------------------------------------
# J_sub sinks
# ----------------------------------------------------------------------------

def sink_array(drawing, spines, bottom):
    """Two rows of J_sub units, sources and drains to their spines."""
    finger = UNITS["sink"][1] / UNITS["sink"][3]
    rows = (bottom, bottom + finger + SINK_CHANNEL)
    bars = []
    for row, y in enumerate(rows):
        toward = -1 if row == 0 else 1
        edge = y if row == 0 else y + finger
        track_y = {net: edge - toward * (SINK_MARGIN + i * SINK_PITCH)
                   for i, net in enumerate(track_rows(SINK_TRACKS, row))}
        runs = {net: [] for net in SINK_TRACKS}
        for letter, part in island_row(drawing, "sink", SINK_ROWS[row], y, toward):
            source, drain = ("jssp", "out_p") if letter == "p" else ("jssn", "out_n")
            for index, strip in enumerate(part.strips):
                net = drain if index % 2 else source
                drawing.strip_via(strip, track_y[net])
                runs[net].append(strip)
            bar_y = drawing.gate_plate(part, part.gates, above=(row == 0))
            bars.append((part.gates[0][0], part.gates[-1][1], bar_y))
        for net, xs in runs.items():
            spines.run(net, xs, track_y[net])

    # one vbn plate over the channel joins every sink gate
    low = min(bar[2] for bar in bars)
    high = max(bar[2] for bar in bars)
    left = min(bar[0] for bar in bars)
    drawing.box("Metal1", left, low - CONTACT / 2, -left, high + CONTACT / 2)
    drawing.label("Metal1", "vbn", 0, (low + high) / 2)
    return rows[1] + finger


# ----------------------------------------------------------------------------
# Loads M4 and M5
# ----------------------------------------------------------------------------

def load_array(drawing, spines, bottom):
    """Two rows of load units in the n-well, sources to the n-well taps."""
    finger = UNITS["load"][1] / UNITS["load"][3]
    rows = (bottom, bottom + finger + LOAD_CHANNEL)
    gate_y = {"x_in_p": rows[0] + finger + GATE_OFFSET,
              "x_in_n": rows[0] + finger + GATE_OFFSET + GATE_PITCH}
    gate_runs = {net: [] for net in gate_y}
    for row, y in enumerate(rows):
        toward = -1 if row == 0 else 1
        edge = y if row == 0 else y + finger
        track_y = {net: edge - toward * (LOAD_MARGIN + i * LOAD_PITCH)
                   for i, net in enumerate(track_rows(LOAD_TRACKS, row))}
        runs = {net: [] for net in LOAD_TRACKS}
        for letter, part in island_row(drawing, "load", LOAD_ROWS[row], y, toward):
            drain, gate = LOAD[letter]
            drawing.strip_via(part.strips[1], track_y[drain])
            runs[drain].append(part.strips[1])
            sources_to_tie(drawing, part, edge, toward)

            _, sign = side_of(gate)
            gate_runs[gate].append(drawing.gate_stub(part, row == 0, sign, gate_y[gate]))
        for net, xs in runs.items():
            spines.run(net, xs, track_y[net])
    for net, xs in gate_runs.items():
        spines.run(net, xs, gate_y[net], width=GATE_WIDTH)
    return rows[1] + finger


# ----------------------------------------------------------------------------
# Trim sources
# ----------------------------------------------------------------------------

def trim_row(drawing, spines, bottom):
    """One row of trim units, sources to the tap below, gates above."""
    finger = UNITS["trim"][1] / UNITS["trim"][3]
    track_y = {net: bottom + TRIM_MARGIN + i * TRIM_PITCH
               for i, net in enumerate(TRIM_TRACKS)}
    runs = {net: [] for net in TRIM_TRACKS}
    bars = []
    for letter, part in island_row(drawing, "trim", TRIM_ROW, bottom, -1):
        drain = "out_" + letter
        drawing.strip_via(part.strips[1], track_y[drain])
        runs[drain].append(part.strips[1])
        sources_to_tie(drawing, part, bottom, -1)
        bar_y = drawing.gate_plate(part, part.gates, above=True)
        bars.append((part.gates[0][0], part.gates[-1][1], bar_y))
    for net, xs in runs.items():
        spines.run(net, xs, track_y[net])
    left = min(bar[0] for bar in bars)
    drawing.box("Metal1", left, bars[0][2] - CONTACT / 2, -left, bars[0][2] + CONTACT / 2)
    drawing.label("Metal1", "trim", 0, bars[0][2])
    return bottom + finger, bars[0][2]


# ----------------------------------------------------------------------------
# Enable buffer and pull-ups
# ----------------------------------------------------------------------------

def inverter(drawing, x, y_n, y_p, gate_net=None):
    """NMOS below, PMOS above, gates joined by poly. Returns the drain x."""
    low = drawing.put(mos(drawing, BUF_N), x, y_n)
    high = drawing.put(mos(drawing, BUF_P), x, y_p)
    gate = low.gates[0]
    drawing.box("GatPoly", gate[0], low.top, gate[1], high.bottom)
    middle = (low.top + high.bottom) / 2
    drawing.via("GatPoly", "Metal1", centre_of(gate), middle)

    # sources out to the ties, drains joined
    drawing.box("Metal1", low.strips[0] - CONTACT / 2, low.bottom - HV_TIE_GAP - 0.1,
                low.strips[0] + CONTACT / 2, low.top)
    drawing.box("Metal1", high.strips[0] - CONTACT / 2, high.bottom,
                high.strips[0] + CONTACT / 2, high.top + TIE_GAP + 0.1)
    drawing.box("Metal1", low.strips[1] - CONTACT / 2, low.bottom,
                low.strips[1] + CONTACT / 2, high.top)
    return low.strips[1], centre_of(gate), middle


def cluster(drawing, spines, tie_top, enable_x):
    """Enable buffer at the axis and one pull-up a side above the caps' tie."""
    y_n = tie_top + HV_TIE_GAP
    y_p = y_n + Device(mos(drawing, BUF_N), 0, 0).top + CLUSTER_ROW
    first = Device(mos(drawing, BUF_N), 0, 0)
    x1 = enable_x - 3.0 - first.strips[1]
    x2 = enable_x - first.strips[1]
    out_b, gate_1, middle = inverter(drawing, x1, y_n, y_p)
    out, gate_2, _ = inverter(drawing, x2, y_n, y_p)
    drawing.label("Metal1", "bias_en", gate_1, middle)
    pad(drawing, "Metal1", gate_1, middle, width=0.26, height=0.40)

    # enable_b on Metal1 across to the second gate
    drawing.box("Metal1", out_b, middle - CONTACT / 2, gate_2, middle + CONTACT / 2)

    # thick oxide and n-well over the buffer
    high_top = y_p + BUF_P[1]
    drawing.box("ThickGateOx", x1 - 0.7, y_n - 0.6, x2 + 1.8, high_top + 0.7)
    return out, y_n, y_p, high_top


def pull_up(drawing, spines, y, enable_y):
    """Side p pull-up on x_in, gate on the enable line, source to the tap."""
    part = drawing.put(mos(drawing, PULL_UP), -PULL_UP_X - 0.81, y)
    drawing.box("Metal1", part.strips[-1] - CONTACT / 2, part.bottom,
                part.strips[-1] + CONTACT / 2, part.top + TIE_GAP + 0.1)
    bar_y = drawing.gate_bar(part, part.gates, above=False)
    drawing.via("GatPoly", "Metal1", centre_of(part.gates[0]), bar_y)
    drawing.via("Metal1", "Metal2", centre_of(part.gates[0]), bar_y)
    pad(drawing, "Metal1", centre_of(part.gates[0]), bar_y, height=0.21)
    drawing.vline("Metal2", centre_of(part.gates[0]), bar_y, enable_y, width=GATE_WIDTH)
    drawing.strip_via(part.strips[0], y + 0.5)
    drawing.hline("Metal2", spines.x("x_in", -1), part.strips[0], y + 0.5, width=GATE_WIDTH)
    spines.tap("x_in", -drawing.sign, y + 0.5)
    return part


# ----------------------------------------------------------------------------
# Loop capacitors
# ----------------------------------------------------------------------------

def loop_cap(drawing, spines, base, vdd_y):
    """Side p C_X, top plate to x_in on TopMetal1, bottom plate to vdd.

    The bottom plate takes vdd, so its capacitance to the substrate does not
    load the gate, which must follow vdd.
    """
    left = -CAP_GAP / 2 - LOOP_CAP
    drawing.place(drawing.pcell("cmim", {"w": um(LOOP_CAP), "l": um(LOOP_CAP)}), left, base)
    x_in = spines.x("x_in", -1)
    plate_y = base + LOOP_CAP / 2
    drawing.box("TopMetal1", x_in - TOP_PAD / 2, plate_y - TOP_PAD / 2, left + 1.0,
                plate_y + TOP_PAD / 2)
    drawing.via("Metal3", "TopMetal1", x_in, plate_y, 2, 2)
    spines.tap("x_in", -drawing.sign, plate_y, via=False)

    # bottom plate strap down to the n-well's vdd bar
    strap_x = left + LOOP_CAP / 2
    drawing.vline("Metal5", strap_x, vdd_y - STRAP / 2, base, width=STRAP)
    drawing.via("Metal1", "Metal5", strap_x, vdd_y, 2, 2)
    return base + LOOP_CAP + MIM_ENCLOSURE


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    centre = Drawing(layout, top)
    sides = (centre, centre.mirrored())

    # the trim row has a tap above and below, the other rows one each
    for role, (_, width, _, fingers) in UNITS.items():
        reach = width / fingers / (2 if role == "trim" else 1) + TIE_GAP
        if reach > TIE_REACH:
            raise ValueError(f"{role} fingers are too wide for the ties of their row")

    inner = max(row_width(centre, "sink", len(SINK_ROWS[0])),
                row_width(centre, "load", len(LOAD_ROWS[0])),
                row_width(centre, "trim", len(TRIM_ROW))) / 2
    spines = Spines(centre, inner, SPINES, SPINE_START, SPINE_PITCH, EDGE_GAP, side_of)

    # footers and sinks
    ties = [0.0]
    footer_bottom = TIE_HEIGHT + HV_TIE_GAP + 0.8
    footer_top, enable_y = max(footer(side, spines, footer_bottom) for side in sides)
    ties.append(footer_top + HV_TIE_GAP)
    sink_top = sink_array(centre, spines, ties[-1] + TIE_HEIGHT + TIE_GAP)
    ties.append(sink_top + TIE_GAP)

    # n-well band: tap, loads, tap, trim, tap
    well_bottom = ties[-1] + TIE_HEIGHT + NWELL_SPACE
    taps = [well_bottom + NWELL_MARGIN]
    load_top = load_array(centre, spines, taps[0] + TIE_HEIGHT + TIE_GAP)
    taps.append(load_top + TIE_GAP)
    trim_top, trim_bar = trim_row(centre, spines, taps[-1] + TIE_HEIGHT + TIE_GAP)
    taps.append(trim_bar + TRIM_BAR_GAP)
    well_top = taps[-1] + TIE_HEIGHT + NWELL_MARGIN
    well_half = inner + NWELL_MARGIN
    for y in taps:
        centre.tie("ntap1", -well_half + NWELL_MARGIN, y, well_half - NWELL_MARGIN,
                   y + TIE_HEIGHT)
    centre.box("NWell", -well_half, well_bottom, well_half, well_top)
    for sign in (-1, 1):
        centre.box("Metal1", sign * (well_half - NWELL_MARGIN - VDD_BAR), taps[0],
                   sign * (well_half - NWELL_MARGIN), taps[-1] + TIE_HEIGHT)
    centre.label("Metal1", "vdd", 0, taps[0] + TIE_HEIGHT / 2)
    ties.append(well_top + NWELL_SPACE)

    # enable buffer, pull-ups and loop capacitors above the last tie
    out, y_n, y_p, high_top = cluster(centre, spines, ties[-1] + TIE_HEIGHT, 0.0)
    buffer_tap = high_top + TIE_GAP
    cluster_half = PULL_UP_X + 1.5
    centre.tie("ntap1", -cluster_half, buffer_tap, cluster_half, buffer_tap + TIE_HEIGHT)
    centre.box("NWell", -cluster_half - NWELL_MARGIN, y_p - 0.7,
               cluster_half + NWELL_MARGIN, buffer_tap + TIE_HEIGHT + NWELL_MARGIN)
    enable_line = y_n - HV_TIE_GAP / 2 + TIE_HEIGHT / 2
    for side in sides:
        pull_up(side, spines, y_p, enable_line)
    centre.hline("Metal2", -PULL_UP_X - 0.5, PULL_UP_X + 0.5, enable_line, width=GATE_WIDTH)
    vdd_y = taps[-1] + TIE_HEIGHT / 2
    cap_base = ties[-1] + TIE_HEIGHT + CAP_TIE_GAP
    for side in sides:
        loop_cap(side, spines, cap_base, vdd_y)
    centre.hline("Metal5", -CAP_GAP / 2 - LOOP_CAP / 2, CAP_GAP / 2 + LOOP_CAP / 2,
                 buffer_tap + TIE_HEIGHT / 2, width=STRAP)
    centre.via("Metal1", "Metal5", 0, buffer_tap + TIE_HEIGHT / 2, 2, 2)

    # enable on Metal3 along the axis, buffer output down to the footers
    centre.via("Metal1", "Metal3", out, (y_n + y_p) / 2 + 0.6)
    pad(centre, "Metal2", out, (y_n + y_p) / 2 + 0.6)
    centre.vline("Metal3", out, enable_y, (y_n + y_p) / 2 + 0.6)
    centre.via("Metal2", "Metal3", out, enable_y)
    centre.via("Metal2", "Metal3", out, enable_line)
    centre.label("Metal3", "enable", out, enable_y + 1.0)

    # ptap rows across the full width, joined by a Metal1 bar at each side
    edge = spines.edge
    for y in ties:
        centre.tie("ptap1", -edge - EDGE_BAR, y, edge + EDGE_BAR, y + TIE_HEIGHT)
    for sign in (-1, 1):
        centre.box("Metal1", sign * edge, ties[0], sign * (edge + EDGE_BAR),
                   ties[-1] + TIE_HEIGHT)
    centre.label("Metal1", "vss", 0, ties[0] + TIE_HEIGHT / 2)

    spines.draw()
    for name in ("c", "out", "x_in"):
        spines.label(name, -1, name + "_p")
        spines.label(name, 1, name + "_n")
    spines.label("jss", -1, "jssp")
    spines.label("jss", 1, "jssn")
    write(layout, path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mirror_output.py OUTPUT.gds")
    build(sys.argv[1])
