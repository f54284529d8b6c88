# ============================================================================
# draw.py  drawing primitives shared by the layout scripts
# ============================================================================
#
# Boxes, labels, the kit's PCells and via stacks, placed in the coordinates of
# side p and mirrored about the vertical axis for side n. Each leaf's
# placement and wiring stay in its own script.

import os
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON,
                os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Rules kept by construction
# ----------------------------------------------------------------------------
# Every device row has a substrate tie along its outer edge, so no N+ area
# lies farther from a tie than one finger width plus the tie gap.
TIE_REACH     = 20.0    # LU.b
M1_WIDE_SPACE = 0.22    # M1.e, Metal1 over 0.3 wide
MN_WIDE_SPACE = 0.24    # Mn.e, Metal2 to Metal5 over 0.39 wide
MN_HUGE_SPACE = 0.60    # Mn.f, Metal5 plates over 10 wide and long
MIM_ENCLOSURE = 0.60    # MIM.c, Metal5 around the MIM

# ----------------------------------------------------------------------------
# Common dimensions
# ----------------------------------------------------------------------------
GRID        = 0.005
CONTACT     = 0.16
VIA_PAD     = 0.70      # 2 x 2 via_stack pad
TRACK_WIDTH = 0.50      # Metal2 and Metal3 lines
GATE_WIDTH  = 0.29      # narrow gate lines and stubs
TIE_HEIGHT  = 1.00      # ptap1 and ntap1, ntap1 also for NBL.a
BAR_HEIGHT  = 0.40
BAR_GAP     = M1_WIDE_SPACE + CONTACT / 2 - BAR_HEIGHT / 2
TGO_X       = 0.27      # ThickGateOx beyond Activ, as the PCell draws it
TGO_Y       = 0.52

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
          "Metal4": (50, 25)}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def um(value):
    return f"{snap(value):g}u"


def centre_of(gate):
    return (gate[0] + gate[1]) / 2


class Device:
    """Activ box, strip centres and gates of a PCell placed at x, y."""

    def __init__(self, cell, x, y):
        def boxes(layer):
            index = cell.layout().find_layer(*LAYERS[layer])
            return sorted({(s.dbox.left, s.dbox.right, s.dbox.bottom, s.dbox.top)
                           for s in cell.shapes(index).each() if s.is_box()})

        activ = max(boxes("Activ"), key=lambda b: (b[1] - b[0]) * (b[3] - b[2]))
        self.left, self.right = x + activ[0], x + activ[1]
        self.bottom, self.top = y + activ[2], y + activ[3]
        self.strips = sorted({round(x + (b[0] + b[1]) / 2, 4) for b in boxes("Metal1")})
        self.gates = sorted({(round(x + b[0], 4), round(x + b[1], 4))
                             for b in boxes("GatPoly")})


class Drawing:
    """Shapes given in side p coordinates. Sign -1 draws the mirror image."""

    def __init__(self, layout, top, sign=1, cache=None):
        self.layout = layout
        self.top = top
        self.sign = sign
        self.cache = {} if cache is None else cache

    def mirrored(self):
        return type(self)(self.layout, self.top, -self.sign, self.cache)

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((self.sign * x1, self.sign * x2))
        ya, yb = sorted((y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(snap(xa), snap(ya), snap(xb), snap(yb)))

    def hline(self, layer, x1, x2, y, width=TRACK_WIDTH):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=TRACK_WIDTH):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(
            db.DText(text, db.DTrans(db.DVector(snap(self.sign * x), snap(y)))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def mos(self, kind, width, length, fingers):
        """MOS PCell of total width W, as the netlist gives it."""
        return self.pcell(kind, {"w": um(width), "l": um(length), "ng": str(fingers)})

    def place(self, cell, x, y):
        if self.sign > 0:
            trans = db.DTrans(db.DVector(snap(x), snap(y)))
        else:
            trans = db.DTrans(db.DTrans.M90, db.DVector(snap(-x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def put(self, cell, x, y):
        """Place a cell and return its Device."""
        self.place(cell, x, y)
        return Device(cell, x, y)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        cell = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                        "vn_columns": columns, "vn_rows": rows,
                                        "vt1_columns": columns, "vt1_rows": rows})
        self.top.insert(db.DCellInstArray(
            cell.cell_index(), db.DTrans(db.DVector(snap(self.sign * x), snap(y)))))

    def strip_via(self, x, y):
        self.via("Metal1", "Metal2", x, y, 1, 2)

    def tie(self, kind, x1, y1, x2, y2):
        cell = self.pcell(kind, {"w": um(abs(x2 - x1)), "l": um(y2 - y1)})
        left = min(self.sign * x1, self.sign * x2)
        self.top.insert(db.DCellInstArray(
            cell.cell_index(), db.DTrans(db.DVector(snap(left), snap(y1)))))

    def gate_bar(self, device, gates, above):
        """Poly bar joining gates beyond one Activ edge, returns its centre."""
        y = device.top + BAR_GAP if above else device.bottom - BAR_GAP - BAR_HEIGHT
        self.box("GatPoly", gates[0][0], y, gates[-1][1], y + BAR_HEIGHT)
        return y + BAR_HEIGHT / 2

    def to_tie(self, strip, edge, toward, gap):
        """Metal1 from a strip end across the gap into the tie."""
        self.box("Metal1", strip - CONTACT / 2, edge - toward * 0.2,
                 strip + CONTACT / 2, edge + toward * (gap + 0.1))

    def gate_plate(self, device, gates, above):
        """Poly bar with a contact on every gate and Metal1 along it."""
        y = self.gate_bar(device, gates, above)
        for gate in gates:
            self.via("GatPoly", "Metal1", centre_of(gate), y)
        if len(gates) > 1:
            self.box("Metal1", gates[0][0], y - CONTACT / 2, gates[-1][1], y + CONTACT / 2)
        return y

    def gate_stub(self, part, above, sign, line_y):
        """Gate bar, and a Metal1 stub from the finger toward the side's own
        spines (sign -1 for side p) to a Metal2 gate line. Returns its x."""
        bar_y = self.gate_bar(part, part.gates, above)
        stub_x = centre_of(part.gates[0] if sign < 0 else part.gates[-1])
        self.via("GatPoly", "Metal1", stub_x, bar_y)
        self.vline("Metal1", stub_x, bar_y, line_y, width=GATE_WIDTH)
        self.via("Metal1", "Metal2", stub_x, line_y)
        return stub_x


def write(layout, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


class RoleDrawing(Drawing):
    """Drawing with a script's device table by role.

    A subclass sets devices to rows of (PCell, total W in um, L in um,
    fingers).
    """

    devices = {}

    def finger(self, role):
        return self.devices[role][1] / self.devices[role][3]

    def role_cell(self, role, fingers=None):
        kind, _, length, count = self.devices[role]
        fingers = fingers or count
        return self.mos(kind, self.finger(role) * fingers, length, fingers)

    def width(self, role, fingers=None):
        return Device(self.role_cell(role, fingers), 0, 0).right

    def device(self, role, x, y, fingers=None):
        return self.put(self.role_cell(role, fingers), x, y)


class Spines:
    """Metal3 risers beside an array, side p left and side n right, drawn
    once every tap is known. side_of gives a net's spine and side."""

    def __init__(self, drawing, inner, names, start, pitch, edge_gap, side_of):
        self.drawing = drawing
        self.inner = inner
        self.names = names
        self.start = start
        self.pitch = pitch
        self.edge_gap = edge_gap
        self.side_of = side_of
        self.taps = {}

    def x(self, name, sign):
        return sign * (self.inner + self.start + self.names.index(name) * self.pitch)

    @property
    def outer(self):
        return self.inner + self.start + (len(self.names) - 1) * self.pitch

    @property
    def edge(self):
        """Inner side of the Metal1 vss bars."""
        return self.outer + self.edge_gap

    def tap(self, name, sign, y, via=True):
        self.taps.setdefault((name, sign), []).append(y)
        if via:
            self.drawing.via("Metal2", "Metal3", self.x(name, sign), y, 2, 2)

    def run(self, net, xs, y, width=TRACK_WIDTH):
        """Metal2 line from its taps out to the spine of its side."""
        name, sign = self.side_of(net)
        end = self.x(name, sign)
        self.drawing.hline("Metal2", min(xs + [end]), max(xs + [end]), y, width)
        self.tap(name, sign, y)

    def draw(self):
        """Both spines of a pair span the taps of both sides, so they match."""
        for (name, sign) in self.taps:
            ys = self.taps.get((name, -1), []) + self.taps.get((name, 1), [])
            self.drawing.vline("Metal3", self.x(name, sign), min(ys) - VIA_PAD / 2,
                               max(ys) + VIA_PAD / 2)

    def label(self, name, sign, text):
        self.drawing.label("Metal3", text, self.x(name, sign), max(self.taps[(name, sign)]))
