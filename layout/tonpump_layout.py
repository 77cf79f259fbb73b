# tonpump layout: the pump, its clock drivers and the park block, from the kit's PCells (SG13_dev)
#
#   $PYTHON_EXE layout/tonpump_layout.py build/layout          writes build/layout/CELL.gds for each cell
#   $PYTHON_EXE layout/tonpump_layout.py build/layout --png    and doc/layout_CELL.png (make layout-png)
#
# Units are um. Each cell is drawn into its own layout; ports are labelled on metal in the top cell, in the
# schematic's port order (ip/CELL.spice).
import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                              "python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]
import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_DATATYPE = 25  # label datatype of each metal


# ---------------------------------------------------------------- drawing
class Drawing:
    """One top cell in its own layout, with the kit's PCells placed into it."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def layer(self, name, datatype=None):
        number, d = LAYERS[name]
        return self.layout.layer(number, d if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, name, text, x, y):
        """A port: text on the metal's label datatype, over a shape of that metal drawn in the top cell."""
        self.top.shapes(self.layer(name, LABEL_DATATYPE)).insert(pya.DText(text, pya.DTrans(pya.DPoint(x, y))))

    def pcell(self, kind, params, x=0.0, y=0.0, rot=0, mirror=False):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", params)
        cell = self.variants[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, mirror, pya.DVector(x, y))))
        return cell

    def via(self, bottom, top, x, y, columns=2, rows=2):
        """A via stack from metal `bottom` to metal `top`, centred on (x, y)."""
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y)

    def ptap_ring(self, x1, y1, x2, y2, width=0.78, sides="lrtb"):
        """A p+ substrate ring (ptap1 pieces) whose inner edge is the box (x1, y1, x2, y2)."""
        # without a top, the sides end under a rail drawn apart
        height = y2 - y1 + (2 * width if "t" in sides else width)
        if "l" in sides:
            self.pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}, x1 - width, y1 - width)
        if "r" in sides:
            self.pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}, x2, y1 - width)
        # top and bottom between the sides, turned by 90 degrees (their l along x)
        length = x2 - x1
        if "b" in sides:
            self.pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, x2, y1 - width, rot=1)
        if "t" in sides:
            self.pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, x2, y2, rot=1)
        else:
            # Metal1 across each side's join to the rail above (their Metal1 ends leave a notch)
            for x_side in ([x1 - width] if "l" in sides else []) + ([x2] if "r" in sides else []):
                self.box("Metal1", x_side + 0.08, y2 - 0.4, x_side + width - 0.08, y2 + 0.4)

    def write(self, path):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)

    def png(self, path, width=900):
        view = pya.LayoutView()
        view.load_layout(self.gds_path, True)
        properties = os.path.join(KLAYOUT_PYTHON, "..", "tech", "sg13g2.lyp")
        if os.path.exists(properties):
            view.load_layer_props(properties)
        view.max_hier()
        view.zoom_fit()
        bounds = self.top.dbbox()
        scale = width / max(bounds.width(), bounds.height(), 1e-3)  # the longer side is `width` pixels
        view.save_image(path, max(200, int(bounds.width() * scale)), max(200, int(bounds.height() * scale)))


# ---------------------------------------------------------------- tonpump_pump
# Diode tile (local origin at the pmos PCell's origin): 12 um x 0.15 um, one finger (ng = 1), vertical.
# Left strip = source (upstream node), right strip = drain, gate contact above the finger on the drain,
# ntap1 beside it on the drain: well = gate = drain = downstream node.
DIODE_WIDTH, DIODE_LENGTH = 12.0, 0.15
WELL_TAP_X = 1.45                       # ntap1 Activ left edge
SOURCE_VIA = (0.15, -1.25)              # source via stack centre (Metal1 to TopMetal1)
DRAIN_VIA = (1.95, 13.35)               # drain via stack centre
RING_INNER = (-1.0, -2.05, 3.35, 14.2)  # the ring's inner edge round the well and both stacks
RING_WIDTH = 0.78


def diode(d, x0, y0):
    """One pump diode at (x0, y0): returns the TopMetal1 boxes of its source and drain stacks."""
    d.pcell("pmos", {"w": f"{DIODE_WIDTH}u", "l": f"{DIODE_LENGTH}u", "ng": "1"}, x0, y0)
    # gate: poly up to a contacted pad, Metal1 over to the drain strip
    d.box("GatPoly", x0 + 0.34, y0 + 12.0, x0 + 0.49, y0 + 12.6)
    d.box("GatPoly", x0 + 0.265, y0 + 12.25, x0 + 0.565, y0 + 12.6)
    d.box("Cont", x0 + 0.335, y0 + 12.345, x0 + 0.495, y0 + 12.505)
    d.box("Metal1", x0 + 0.265, y0 + 12.29, x0 + WELL_TAP_X + 0.92, y0 + 12.56)
    d.box("Metal1", x0 + 0.60, y0 + 11.9, x0 + 0.76, y0 + 12.56)
    # well tie on the drain, along the whole finger (LU.a)
    d.pcell("ntap1", {"w": "1u", "l": f"{DIODE_WIDTH}u"}, x0 + WELL_TAP_X, y0)
    d.box("Metal1", x0 + WELL_TAP_X + 0.08, y0 + 11.9, x0 + WELL_TAP_X + 0.92, y0 + DRAIN_VIA[1] + 0.31)
    d.box("NWell", x0 - 0.31, y0 - 0.31, x0 + WELL_TAP_X + 1.24, y0 + 12.9)
    # source strip down to its stack
    d.box("Metal1", x0 + 0.07, y0 - 1.0, x0 + 0.23, y0 + 0.1)
    d.via("Metal1", "TopMetal1", x0 + SOURCE_VIA[0], y0 + SOURCE_VIA[1])
    d.via("Metal1", "TopMetal1", x0 + DRAIN_VIA[0], y0 + DRAIN_VIA[1])
    source_x, source_y = x0 + SOURCE_VIA[0], y0 + SOURCE_VIA[1]
    drain_x, drain_y = x0 + DRAIN_VIA[0], y0 + DRAIN_VIA[1]
    return ((source_x - 0.82, source_y - 0.82, source_x + 0.82, source_y + 0.82),
            (drain_x - 0.82, drain_y - 0.82, drain_x + 0.82, drain_y + 0.82))


CAP_SIDE = 44.72  # 3 pF unit, 44.72 um square (1.5 fF/um2)
CAP_BOX = 45.92   # with the Metal5 enclosure
CAP_GAP = 6.0
CAP_PITCH = CAP_BOX + CAP_GAP
TOP_PLATE = (0.31 + 0.6, 44.41 + 0.6)  # TopMetal1 top plate within a unit's box
STRAP_WIDTH = 2.0                      # TopMetal1 straps
BUS_WIDTH = 3.0                        # PHI1 (Metal5) and PHI2 (Metal4) buses


def draw_pump():
    d = Drawing("tonpump_pump")
    cap_x = [i * CAP_PITCH for i in range(5)]
    # flying caps: one row, one orientation; top plate = N1..N5, Metal5 bottom plate = PHI1 (1, 3, 5), PHI2 (2, 4)
    for x in cap_x:
        d.pcell("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, x + 0.6, 0.6)
    row_top = CAP_BOX
    # diodes above the row: D0 left of C1, Dk above the gap between Ck and Ck+1, D5 right of C5
    y0 = row_top + 4.0 - (RING_INNER[1] - RING_WIDTH)
    tiles = []
    for k in range(6):
        if k == 0:
            x0 = -CAP_GAP - RING_INNER[2] - RING_WIDTH
        else:
            x0 = cap_x[k - 1] + TOP_PLATE[1] - 1.5 - SOURCE_VIA[0]
        tiles.append(x0)
    nets = ["VDD", "N1", "N2", "N3", "N4", "N5", "VOUT"]
    for k, x0 in enumerate(tiles):
        source, drain = diode(d, x0, y0)
        ring = (x0 + RING_INNER[0], y0 + RING_INNER[1], x0 + RING_INNER[2], y0 + RING_INNER[3])
        d.ptap_ring(*ring, width=RING_WIDTH, sides="lrb")
        # source: straight down onto the upstream cap's plate (D0: the VDD pad)
        if k == 0:
            d.box("TopMetal1", source[0] - 1.0, source[1] - 3.0, source[2], source[3])
            d.label("TopMetal1", "VDD", source[0] - 0.2, source[1] - 2.0)
        else:
            d.box("TopMetal1", source[0], row_top - 2.0, source[0] + STRAP_WIDTH, source[3])
            d.box("TopMetal1", source[0], source[1], source[2], source[3])
        # drain: to the right past the ring, then down onto the downstream cap's plate (D5: the VOUT pad)
        x_right = ring[2] + RING_WIDTH + 1.0 if k == 5 else cap_x[k] + TOP_PLATE[0] + 0.3
        d.box("TopMetal1", drain[0], drain[1], x_right + STRAP_WIDTH, drain[3])
        if k == 5:
            d.box("TopMetal1", x_right, drain[1], x_right + STRAP_WIDTH, row_top - 2.0)
            d.label("TopMetal1", "VOUT", x_right + 1.0, row_top)
        else:
            d.box("TopMetal1", x_right, row_top - 2.0, x_right + STRAP_WIDTH, drain[3])
            d.label("TopMetal1", nets[k + 1], x_right + 1.0, row_top)
    # VSS: one p+ rail along the top of every ring
    x_left = tiles[0] + RING_INNER[0] - RING_WIDTH
    x_right = tiles[5] + RING_INNER[2] + RING_WIDTH
    rail_y = y0 + RING_INNER[3]
    d.pcell("ptap1", {"w": f"{RING_WIDTH:.3f}u", "l": f"{x_right - x_left:.3f}u"}, x_right, rail_y, rot=1)
    d.box("Metal1", x_left + 0.2, rail_y + 0.08, x_left + 3.0, rail_y + RING_WIDTH - 0.08)
    d.label("Metal1", "VSS", x_left + 1.0, rail_y + RING_WIDTH / 2)
    # clock buses below the row: PHI1 on Metal5 straight from caps 1, 3, 5; PHI2 on Metal4, from caps 2, 4
    # through a Metal4-Metal5 stack above the PHI1 bus
    phi1_y = -3.0 - BUS_WIDTH
    phi2_y = phi1_y - 3.0 - BUS_WIDTH
    bus_x1 = tiles[0] - 2.0
    bus_x2 = cap_x[4] + CAP_BOX
    d.box("Metal5", bus_x1, phi1_y, bus_x2, phi1_y + BUS_WIDTH)
    d.box("Metal4", bus_x1, phi2_y, bus_x2, phi2_y + BUS_WIDTH)
    for i, x in enumerate(cap_x):
        x_centre = x + CAP_BOX / 2
        if i % 2 == 0:
            d.box("Metal5", x_centre - 2.0, phi1_y + 1.0, x_centre + 2.0, 1.0)
        else:
            d.box("Metal5", x_centre - 2.0, -1.9, x_centre + 2.0, 1.0)
            d.via("Metal4", "Metal5", x_centre, -1.2, columns=8, rows=2)
            d.box("Metal4", x_centre - 2.0, phi2_y + 1.0, x_centre + 2.0, -0.8)
    d.label("Metal5", "PHI1", bus_x1 + 1.0, phi1_y + BUS_WIDTH / 2)
    d.label("Metal4", "PHI2", bus_x1 + 1.0, phi2_y + BUS_WIDTH / 2)
    return d


# ---------------------------------------------------------------- tonpump_clkdrv
# Two chains, B mirrored from A about the middle VSS bar, PHI1 above PHI2 as the pump's buses (PHI1 Metal5,
# PHI2 Metal4); inputs left, last stages and outputs right, towards the buses' ends.
# Per chain, from the middle bar out: NMOS, the ring's bar, n-well with PMOS, VDD tap rail.
# Columns: the inverters driving A1, A2, AN and AP, then the last stage (NMOS gate on AN, PMOS gate on AP).
# Gate and drain pads sit at the finger ends facing the ring's bar and cross it on Metal2.
CHAINS = (  # input, output, output metal, columns ((w, l, ng) nmos, (w, l, ng) pmos) as in ip/tonpump_clkdrv.spice
    ("P1", "PHI1", "Metal5", (((0.3, 0.13, 1), (0.6, 0.13, 1)), ((0.6, 0.13, 1), (1.5, 0.13, 1)),
                              ((1.5, 0.13, 1), (0.3, 0.5, 1)), ((0.3, 3.0, 1), (3.0, 0.13, 1)),
                              ((16.0, 0.2, 4), (10.0, 0.2, 2)))),
    ("P2", "PHI2", "Metal4", (((0.3, 0.13, 1), (0.6, 0.13, 1)), ((0.6, 0.13, 1), (1.5, 0.13, 1)),
                              ((1.5, 0.13, 1), (0.3, 0.5, 1)), ((0.3, 3.0, 1), (3.0, 0.13, 1)),
                              ((10.8, 0.2, 4), (6.7, 0.2, 2)))),
)
COLUMN_GAP = 1.0         # between columns
HALF_BAR = 0.39          # half the middle VSS bar
NMOS_Y = HALF_BAR + 0.5  # NMOS active above the bar
OUTPUT_WIDTH = 0.6       # last stage's drain and output line
VIA1_PITCH = 0.41        # via column along a finger's drain


def finger_strips(length, fingers):
    """A MOS PCell's strips (x of each S/D strip's centre, sources even) and its width, from its origin."""
    pitch = length + 0.38
    return [0.15 + k * pitch for k in range(fingers + 1)], 0.68 + fingers * length + (fingers - 1) * 0.38


def draw_clkdrv():
    d = Drawing("tonpump_clkdrv")
    columns = CHAINS[0][3]
    column_x, x = [], 0.0
    for n, p in columns:
        column_x.append(x)
        span = max(finger_strips(n[1], n[2])[1], finger_strips(p[1], p[2])[1])
        x = round(x + (int((span + COLUMN_GAP) / 0.05 + 0.999) * 0.05), 3)
    x_last = column_x[-1]
    last_nmos, last_pmos = columns[-1]
    last_span = max(finger_strips(last_nmos[1], last_nmos[2])[1], finger_strips(last_pmos[1], last_pmos[2])[1])
    x1, x2 = column_x[0] - 0.9, round(x_last + last_span + 0.9, 3)  # the ring's inner edge in x
    x_vss = x1 - RING_WIDTH                                         # VSS strap over the ring's left side
    x_vdd = x_vss - 1.0 - 1.5                                       # VDD strap, 1.5 um wide
    x_out = x2 + RING_WIDTH + 1.2                                   # output stack centre
    ring_y = {}
    for chain, (input_net, output_net, metal, columns) in enumerate(CHAINS):
        side = 1 if chain == 0 else -1                # chain B is chain A mirrored about y = 0

        def box(layer, xa, ya, xb, yb):
            d.box(layer, xa, side * ya, xb, side * yb)

        def via(cut, lower, upper, x, y, half_width=0.145):
            box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(lower, x - half_width, y - 0.145, x + half_width, y + 0.145)
            box(upper, x - half_width, y - 0.145, x + half_width, y + 0.145)

        def via1(x, y, half_width=0.145):
            via("Via1", "Metal1", "Metal2", x, y, half_width)

        def via2(x, y):
            via("Via2", "Metal2", "Metal3", x, y)

        def rail(kind, xa, xb, y, w):
            """A horizontal tap rail from xa to xb, its local y from y to y + w."""
            d.pcell(kind, {"w": f"{w:.3f}u", "l": f"{xb - xa:.3f}u"}, xb, min(side * y, side * (y + w)), rot=1)

        nmos_finger_max = max(n[0] / n[2] for n, p in columns)  # finger lengths
        pmos_finger_max = max(p[0] / p[2] for n, p in columns)
        y_bar = NMOS_Y + nmos_finger_max + 0.57 + 0.35        # ring bar between NMOS and n-well
        y_well = y_bar + RING_WIDTH + 0.3
        p_y0 = y_well + 0.91                  # PMOS active, gate pads below it
        y_tap = p_y0 + pmos_finger_max + 0.7  # VDD tap rail (ntap1, 1 um wide: NBL.a)
        y_jumper = y_bar + RING_WIDTH / 2     # Metal2 from each drain to the next gate
        ring_y[chain] = y_bar
        box("NWell", x_vdd - 0.6, y_well, x2 + RING_WIDTH + 0.3, y_tap + 1.3)
        rail("ntap1", x_vdd - 0.3, x2 + RING_WIDTH, y_tap, 1.0)
        d.via("Metal1", "Metal3", x_vdd + 0.75, side * (y_tap + 0.5), columns=3, rows=2)

        def mos(kind, x, w, l, fingers):
            """One MOS at column x, sources to their rail: returns its drains' x and its pads' row."""
            finger = round(w / fingers, 3)
            strips, _ = finger_strips(l, fingers)
            if kind == "nmos":
                y0, y_end, toward = NMOS_Y, NMOS_Y + finger, 1
            else:
                y0, y_end, toward = p_y0, p_y0, -1
            d.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": f"{fingers}"}, x, side * y0, mirror=side < 0)
            y_far = y0 + finger if kind == "pmos" else y0
            for x_strip in strips[0::2]:               # sources: NMOS down to the middle bar, PMOS up to the tap
                if kind == "nmos":
                    box("Metal1", x + x_strip - 0.08, 0.0, x + x_strip + 0.08, NMOS_Y + 0.2)
                else:
                    box("Metal1", x + x_strip - 0.08, p_y0 + finger - 0.2, x + x_strip + 0.08, y_tap + 0.5)
            # gate: each finger's poly to one bar, contacted left of the first finger
            for j in range(fingers):
                x_gate = x + 0.34 + j * (l + 0.38)
                box("GatPoly", x_gate, y_end, x_gate + l, y_end + toward * 0.55)
            x_bar_end = x + 0.34 + (fingers - 1) * (l + 0.38) + l
            box("GatPoly", x - 0.15, y_end + toward * 0.25, x_bar_end, y_end + toward * 0.55)
            box("Cont", x - 0.08, y_end + toward * 0.32, x + 0.08, y_end + toward * 0.48)
            box("Metal1", x - 0.16, y_end + toward * 0.23, x + 0.16, y_end + toward * 0.57)
            via1(x, y_end + toward * 0.40)
            drains = [x + x_strip for x_strip in strips[1::2]]
            if fingers == 1:                           # one drain: its pad beside the gate's
                x_drain = drains[0]
                box("Metal1", x_drain - 0.08, y_end - toward * 0.2, x_drain + 0.08, y_end + toward * 0.57)
                via1(x_drain, y_end + toward * 0.40)
            else:                                 # drains on Metal2 along each finger, joined by one bar
                via_count = int((finger - 0.3 + 0.22) / VIA1_PITCH)
                via_y0 = y0 + (finger - (via_count - 1) * VIA1_PITCH) / 2
                for x_drain in drains:
                    box("Metal1", x_drain - 0.145, y0, x_drain + 0.145, y0 + finger)
                    for k in range(via_count):
                        y_via = via_y0 + k * VIA1_PITCH
                        box("Via1", x_drain - 0.095, y_via - 0.095, x_drain + 0.095, y_via + 0.095)
                    box("Metal2", x_drain - 0.145, y_far, x_drain + 0.145, y_end + toward * 0.545)
                box("Metal2", drains[0] - 0.145, y_end + toward * 0.255, drains[-1] + 0.145, y_end + toward * 0.545)
            return drains, y_end + toward * 0.40

        lines = []                                 # per column: gate x, drain line x, pad rows
        for i, ((nmos_width, nmos_length, nmos_fingers), (pmos_width, pmos_length, pmos_fingers)) in enumerate(columns):
            x = column_x[i]
            nmos_drains, y_nmos_pad = mos("nmos", x, nmos_width, nmos_length, nmos_fingers)
            pmos_drains, y_pmos_pad = mos("pmos", x, pmos_width, pmos_length, pmos_fingers)
            last = i == len(columns) - 1
            if last:                               # the output line from the NMOS drains to the PMOS drain
                x_line = nmos_drains[0]
                box("Metal2", x_line - OUTPUT_WIDTH / 2, y_nmos_pad - 0.145, x_line + OUTPUT_WIDTH / 2,
                    y_pmos_pad + 0.145)
            else:                                  # gate and drain lines across the bar
                x_line = max(nmos_drains[0], pmos_drains[0])
                box("Metal2", x - 0.145, y_nmos_pad - 0.145, x + 0.145, y_pmos_pad + 0.145)
                box("Metal2", x_line - 0.145, y_nmos_pad - 0.145, x_line + 0.145, y_pmos_pad + 0.145)
                box("Metal2", nmos_drains[0] - 0.145, y_nmos_pad - 0.145, x_line + 0.145, y_nmos_pad + 0.145)
                box("Metal2", pmos_drains[0] - 0.145, y_pmos_pad - 0.145, x_line + 0.145, y_pmos_pad + 0.145)
            lines.append((x, x_line, y_nmos_pad, y_pmos_pad))
        # input from the left edge; columns 1 to 3 in a row on Metal2 over the bar
        box("Metal2", x_vdd - 0.6, y_jumper - 0.2, column_x[0] + 0.145, y_jumper + 0.2)
        d.label("Metal2", input_net, x_vdd - 0.3, side * y_jumper)
        for i in (0, 1):
            box("Metal2", lines[i][1], y_jumper - 0.2, lines[i + 1][0], y_jumper + 0.2)
        # column 4's gate with column 3's on Metal3 (over column 3's drain line)
        via2(lines[2][0], y_jumper)
        via2(lines[3][0], y_jumper)
        box("Metal3", lines[2][0] - 0.145, y_jumper - 0.145, lines[3][0] + 0.145, y_jumper + 0.145)
        # AN: column 3's drain to the last NMOS gate on Metal3, over column 4
        x_last_gate, _, y_last_nmos_pad, y_last_pmos_pad = lines[4]
        via2(lines[2][1], y_last_nmos_pad)
        via2(x_last_gate, y_last_nmos_pad)
        # the gate pad's Metal2 up to M2.d's area
        box("Metal2", x_last_gate - 0.4, y_last_nmos_pad - 0.145, x_last_gate, y_last_nmos_pad + 0.145)
        box("Metal3", lines[2][1] - 0.145, y_last_nmos_pad - 0.145, x_last_gate + 0.145, y_last_nmos_pad + 0.145)
        # AP: column 4's drain to the last PMOS gate on Metal2, along the PMOS pad row
        box("Metal2", lines[3][1] - 0.145, y_last_pmos_pad - 0.145, x_last_gate + 0.145, y_last_pmos_pad + 0.145)
        # output to the right edge, up to the pump's bus metal
        box("Metal2", lines[4][1], y_jumper - OUTPUT_WIDTH / 2, x_out, y_jumper + OUTPUT_WIDTH / 2)
        d.via("Metal2", metal, x_out, side * y_jumper, columns=3, rows=3)
        box(metal, x_out - 0.555, y_jumper - 1.5, x_out + 2.0, y_jumper + 1.5)
        d.label(metal, output_net, x_out + 1.0, side * y_jumper)
    # VSS: one p+ ring round both chains' NMOS, with the middle bar that takes their sources
    y_low, y_high = -ring_y[1], ring_y[0]
    d.ptap_ring(x1, y_low, x2, y_high, width=RING_WIDTH)
    d.pcell("ptap1", {"w": f"{2 * HALF_BAR:.3f}u", "l": f"{x2 - x1:.3f}u"}, x2, -HALF_BAR, rot=1)
    # Metal1 across each bar's joins to the sides
    for y_centre in (y_low - RING_WIDTH / 2, 0.0, y_high + RING_WIDTH / 2):
        d.box("Metal1", x1 - RING_WIDTH + 0.14, y_centre - 0.25, x1 + 0.3, y_centre + 0.25)
        d.box("Metal1", x2 - 0.3, y_centre - 0.25, x2 + RING_WIDTH - 0.14, y_centre + 0.25)
    # supply straps on Metal3, 1.5 um, full height: VDD to both tap rails, VSS over the ring's left side
    bounds = d.top.dbbox()
    d.box("Metal3", x_vdd, bounds.bottom, x_vdd + 1.5, bounds.top)
    d.box("Metal3", x_vss + RING_WIDTH / 2 - 0.75, bounds.bottom, x_vss + RING_WIDTH / 2 + 0.75, bounds.top)
    for y_centre in (y_low / 2, 0.0, y_high / 2):  # clear of the inputs' Metal2 over the bars
        d.via("Metal1", "Metal3", x_vss + RING_WIDTH / 2, y_centre, columns=1, rows=3)
    d.label("Metal3", "VDD", x_vdd + 0.75, 0.0)
    d.label("Metal3", "VSS", x_vss + RING_WIDTH / 2, 0.0)
    return d


# ---------------------------------------------------------------- tonpump_park
# Upper part: one n-well on VOUT (MP1, MPARK, MFEED, MP2 from left to right, the VOUT tap along its bottom, the
# gate tracks PG and FG on Metal2 above), inside a VSS p+ ring. Lower part, below the ring: MN1 under the PG drop
# on the left, the lv inverter (its own n-well on VDD) in the middle, MN2 under the FG drop on the right. The
# shifter's halves (MP1 MN1, MP2 MN2) are mirror images about the block's middle.
# Every hv device whose gate or drain sees VOUT is at the qualified drawn length of the SG13G2 Process
# Specification (sections 2.4, 2.5): 0.5 um for the PMOS, 0.6 um for the NMOS.
LAYERS.setdefault("ThickGateOx", (44, 0))

PARK_WIDTH, PARK_LENGTH, PARK_FINGERS = 16.0, 0.5, 2  # MPARK: two 8 um fingers, VDD on the middle strip (R10)
FEED_WIDTH, FEED_LENGTH = 5.0, 0.5                    # MFEED: one finger
LOAD_WIDTH, LOAD_LENGTH = 0.3, 1.5                    # MP1, MP2
PULLDOWN_WIDTH, PULLDOWN_LENGTH = 2.6, 0.6            # MN1, MN2
VIA_WIDTH = 0.29                                      # a 1 x 1 via stack's Metal1 width
PARK_GATE_Y, FEED_GATE_Y = 9.1, 10.0                  # gate tracks PG and FG (Metal2 centres)
TRACK_WIDTH = 0.4
TAP_Y = -1.9                                              # VOUT tap's Activ bottom
DROP_Y = -0.6                                             # via row under the switches (VDD, STRTOP)
LOAD1_X, PARK_X, FEED_X, LOAD2_X = 1.0, 4.2, 7.26, 11.32  # MP2's x is its mirrored right edge
PARK_GATE_DROP_X, FEED_GATE_DROP_X = 0.2, 12.12           # PG and FG drops (Metal2 centres), mirrored about x = 6.16
WELL_BOX = (0.38, -2.52, 11.94, 8.62)                     # VOUT n-well and ThickGateOx: 0.62 round the tap (NW.e1)
PARK_RING_INNER = (-0.62, -3.52, 12.94, 10.6)
PARK_RING_WIDTH = 0.78
PULLDOWN_TOP = -5.28                        # MN1, MN2 Activ top, 1 um under the ring
PULLDOWN_Y = PULLDOWN_TOP - PULLDOWN_WIDTH  # their Activ bottom
PARK_LINE_Y = PULLDOWN_Y - 0.34             # PARK (Metal3) and the pull-downs' gate contacts
INVERTER_Y = -6.38                          # lv nmos Activ bottom
INVERTER_X = 4.0                            # lv nmos origin; lv pmos 2 um to the right


def gate_contact(d, x, y, poly_width=0.3):
    """A contacted GatPoly pad centred on (x, y), with a 1 x 1 Metal1 landing."""
    d.box("GatPoly", x - poly_width / 2, y - 0.15, x + poly_width / 2, y + 0.15)
    d.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    d.box("Metal1", x - 0.13, y - 0.11, x + 0.13, y + 0.11)


def via_metal1_metal3(d, x, y):
    """A Metal1 to Metal3 stack on a gate, with Metal1 and Metal2 pads of the least area (M1.d, M2.d)."""
    d.box("Metal1", x - 0.18, y - 0.15, x + 0.18, y + 0.15)
    d.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.via("Metal1", "Metal3", x, y, columns=1, rows=1)


def vertical(d, layer, x, y1, y2, width=VIA_WIDTH):
    d.box(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(d, layer, x1, x2, y, width=TRACK_WIDTH):
    d.box(layer, x1, y - width / 2, x2, y + width / 2)


def mirrored(x0, x):
    """x in a cell mirrored about its right edge x0 (MP2, MN2)."""
    return x0 - x


def draw_park():
    d = Drawing("tonpump_park")
    park_strips, _ = finger_strips(PARK_LENGTH, PARK_FINGERS)           # VOUT, VDD, VOUT
    feed_strips, _ = finger_strips(FEED_LENGTH, 1)                      # VOUT, STRTOP
    load_strips, _ = finger_strips(LOAD_LENGTH, 1)                      # VOUT, drain
    pulldown_strips, pulldown_span = finger_strips(PULLDOWN_LENGTH, 1)  # VSS, drain

    # ---- the VOUT well: MP1, MPARK, MFEED, MP2 ----
    d.pcell("pmosHV", {"w": f"{LOAD_WIDTH}u", "l": f"{LOAD_LENGTH}u", "ng": "1"}, LOAD1_X, 0.0)
    d.pcell("pmosHV", {"w": f"{PARK_WIDTH}u", "l": f"{PARK_LENGTH}u", "ng": str(PARK_FINGERS)}, PARK_X, 0.0)
    d.pcell("pmosHV", {"w": f"{FEED_WIDTH}u", "l": f"{FEED_LENGTH}u", "ng": "1"}, FEED_X, 0.0)
    d.pcell("pmosHV", {"w": f"{LOAD_WIDTH}u", "l": f"{LOAD_LENGTH}u", "ng": "1"}, LOAD2_X, 0.0, rot=2, mirror=True)
    d.box("NWell", *WELL_BOX)
    d.box("ThickGateOx", *WELL_BOX)
    # VOUT tap along the bottom: its Metal1 is the VOUT bus
    tap_length = (LOAD2_X - 0.02) - LOAD1_X
    d.pcell("ntap1", {"w": "1u", "l": f"{tap_length:.3f}u"}, LOAD2_X - 0.02, TAP_Y, rot=1)
    d.box("Metal1", LOAD1_X, TAP_Y + 0.08, LOAD2_X - 0.02, TAP_Y + 0.92)
    bus_middle = TAP_Y + 0.5
    # VOUT strips down to the bus: MP1, MPARK's outer two, MFEED's source, MP2
    for xs in (LOAD1_X + load_strips[0], PARK_X + park_strips[0], PARK_X + park_strips[2],
               FEED_X + feed_strips[0], mirrored(LOAD2_X, load_strips[0])):
        d.box("Metal1", xs - 0.08, bus_middle, xs + 0.08, 0.1)
    # MPARK's middle strip (VDD) and MFEED's drain (STRTOP) to Metal2 under the well
    vdd_x = PARK_X + park_strips[1]
    strtop_x = FEED_X + feed_strips[1]
    for xs in (vdd_x, strtop_x):
        d.box("Metal1", xs - 0.08, DROP_Y, xs + 0.08, 0.1)
        d.via("Metal1", "Metal2", xs, DROP_Y, columns=1, rows=1)
    # MPARK gates: one poly bar over both finger ends, contacted over the middle strip, up to PG
    d.box("GatPoly", PARK_X + 0.34, 8.18, PARK_X + park_strips[2] - 0.19, 8.48)
    gate_contact(d, vdd_x, 8.33)
    vertical(d, "Metal1", vdd_x, 8.22, PARK_GATE_Y + 0.11)
    d.via("Metal1", "Metal2", vdd_x, PARK_GATE_Y, columns=1, rows=1)
    # MFEED gate: pad on the finger's end, up to FG
    feed_gate_x = FEED_X + 0.34 + FEED_LENGTH / 2
    d.box("GatPoly", feed_gate_x - 0.15, FEED_WIDTH + 0.1, feed_gate_x + 0.15, FEED_WIDTH + 0.5)
    gate_contact(d, feed_gate_x, FEED_WIDTH + 0.33)
    vertical(d, "Metal1", feed_gate_x, FEED_WIDTH + 0.22, FEED_GATE_Y + 0.11)
    d.via("Metal1", "Metal2", feed_gate_x, FEED_GATE_Y, columns=1, rows=1)
    # shifter loads: gate pads above the channel, drains up to their own track, gates up to the other
    load_gate = 0.34 + LOAD_LENGTH / 2
    for x0, sign, own, other in ((LOAD1_X, 1, PARK_GATE_Y, FEED_GATE_Y), (LOAD2_X, -1, FEED_GATE_Y, PARK_GATE_Y)):
        xg = x0 + sign * load_gate
        xd = x0 + sign * load_strips[1]
        d.box("GatPoly", xg - 0.15, 0.4, xg + 0.15, 0.8)
        gate_contact(d, xg, 0.65)
        vertical(d, "Metal1", xg, 0.54, other + 0.11)
        d.via("Metal1", "Metal2", xg, other, columns=1, rows=1)
        vertical(d, "Metal1", xd, 0.0, own + 0.11)
        d.via("Metal1", "Metal2", xd, own, columns=1, rows=1)
    # gate tracks: PG from its drop on the left to MP2's gate, FG from MP1's gate to its drop on the right
    horizontal(d, "Metal2", PARK_GATE_DROP_X - TRACK_WIDTH / 2, mirrored(LOAD2_X, load_gate) + 0.15, PARK_GATE_Y)
    horizontal(d, "Metal2", LOAD1_X + load_gate - 0.15, FEED_GATE_DROP_X + TRACK_WIDTH / 2, FEED_GATE_Y)

    # ---- the guard ring round the well ----
    d.ptap_ring(*PARK_RING_INNER, width=PARK_RING_WIDTH)
    # Metal1 over the ring's corners (its pieces' Metal1 stop short there)
    x1, y1, x2, y2 = PARK_RING_INNER
    for xc in (x1 - PARK_RING_WIDTH, x2 - 0.5):
        for yc in (y1 - PARK_RING_WIDTH, y2 - 0.5):
            d.box("Metal1", xc, yc, xc + PARK_RING_WIDTH + 0.5, yc + PARK_RING_WIDTH + 0.5)
    d.label("Metal1", "VSS", x1 - PARK_RING_WIDTH / 2, (y1 + y2) / 2)
    d.label("Metal1", "VOUT", PARK_X + 3.0, bus_middle)

    # ---- drops through the ring: PG and FG to the pull-downs, VDD to the inverter, STRTOP ----
    vertical(d, "Metal2", PARK_GATE_DROP_X, PULLDOWN_TOP + 0.3, PARK_GATE_Y + TRACK_WIDTH / 2, width=TRACK_WIDTH)
    vertical(d, "Metal2", FEED_GATE_DROP_X, PULLDOWN_TOP + 0.3, FEED_GATE_Y + TRACK_WIDTH / 2, width=TRACK_WIDTH)
    vertical(d, "Metal2", strtop_x, -2.8, DROP_Y + 0.1, width=TRACK_WIDTH)
    d.label("Metal2", "STRTOP", strtop_x, -2.6)
    # VDD: down from MPARK's middle strip, over to the inverter's pmos source
    vdd_y = INVERTER_Y + 1.35
    vertical(d, "Metal2", vdd_x, vdd_y - TRACK_WIDTH / 2, DROP_Y + 0.1, width=TRACK_WIDTH)
    horizontal(d, "Metal2", vdd_x - TRACK_WIDTH / 2, INVERTER_X + 2.73 + 0.2, vdd_y)
    d.label("Metal2", "VDD", vdd_x, -2.6)

    # ---- pull-downs MN1 (left) and MN2 (right, mirrored), drains under the drops ----
    pulldown_gates = []
    for xd, sign, mirror in ((PARK_GATE_DROP_X, 1, False), (FEED_GATE_DROP_X, -1, True)):
        x0 = xd - sign * pulldown_strips[1]
        d.pcell("nmosHV", {"w": f"{PULLDOWN_WIDTH}u", "l": f"{PULLDOWN_LENGTH}u", "ng": "1"}, x0, PULLDOWN_Y,
                rot=2 if mirror else 0, mirror=mirror)
        xs = x0 + sign * pulldown_strips[0]
        xg = x0 + sign * (0.34 + PULLDOWN_LENGTH / 2)
        pulldown_gates.append(xg)
        d.box("ThickGateOx", min(x0 - sign * 0.27, x0 + sign * (pulldown_span + 0.27)), PULLDOWN_Y - 0.9,
              max(x0 - sign * 0.27, x0 + sign * (pulldown_span + 0.27)), PULLDOWN_TOP + 0.52)
        # drain up to a via under the drop
        d.box("Metal1", xd - 0.08, PULLDOWN_TOP - 0.1, xd + 0.08, PULLDOWN_TOP + 0.4)
        d.via("Metal1", "Metal2", xd, PULLDOWN_TOP + 0.4, columns=1, rows=1)
        # source up into the ring
        d.box("Metal1", xs - 0.08, PULLDOWN_TOP - 0.1, xs + 0.08, y1 - PARK_RING_WIDTH + 0.4)
        # gate pad below, to PARK or PARKB on Metal3
        d.box("GatPoly", xg - 0.225, PARK_LINE_Y - 0.16, xg + 0.225, PULLDOWN_Y)
        gate_contact(d, xg, PARK_LINE_Y, poly_width=0.45)
        via_metal1_metal3(d, xg, PARK_LINE_Y)

    # ---- lv inverter PARK -> PARKB at VDD: nmos, then pmos in its own VDD well with its tap ----
    x0, n_y = INVERTER_X, INVERTER_Y   # nmos origin and Activ bottom; everything below is relative to them
    p_y = n_y - 0.1
    d.pcell("nmos", {"w": "0.3u", "l": "0.2u", "ng": "1"}, x0, n_y)
    d.pcell("pmos", {"w": "0.5u", "l": "0.2u", "ng": "1"}, x0 + 2.0, p_y)
    d.pcell("ntap1", {"w": "1u", "l": "1.5u"}, x0 + 3.4, n_y - 0.6)
    d.box("NWell", x0 + 1.69, n_y - 0.84, x0 + 4.64, n_y + 1.14)
    # common gate: both fingers down to one contacted bar, then to PARK on Metal3
    gate_y = n_y - 0.5
    d.box("GatPoly", x0 + 0.34, gate_y - 0.15, x0 + 0.54, n_y)
    d.box("GatPoly", x0 + 2.34, gate_y - 0.15, x0 + 2.54, p_y)
    d.box("GatPoly", x0 + 0.34, gate_y - 0.15, x0 + 2.54, gate_y + 0.15)
    gate_contact(d, x0 + 1.3, gate_y)
    via_metal1_metal3(d, x0 + 1.3, gate_y)
    # nmos source up into the ring; drains joined above: PARKB
    out_y = n_y + 0.6
    d.box("Metal1", x0 + 0.07, n_y, x0 + 0.23, y1 - PARK_RING_WIDTH + 0.4)
    d.box("Metal1", x0 + 0.65, n_y, x0 + 0.81, out_y + 0.1)
    d.box("Metal1", x0 + 2.07, p_y, x0 + 2.23, out_y + 0.1)
    d.box("Metal1", x0 + 0.65, out_y - 0.1, x0 + 2.23, out_y + 0.1)
    via_metal1_metal3(d, x0 + 1.5, out_y)
    # pmos source and tap to VDD
    d.box("Metal1", x0 + 2.65, p_y, x0 + 2.81, vdd_y)
    d.box("Metal1", x0 + 2.65, n_y + 0.1, x0 + 3.48, n_y + 0.3)
    d.via("Metal1", "Metal2", x0 + 2.73, vdd_y, columns=1, rows=1)
    # PARK: from the left, MN1's gate, to the inverter's gate; PARKB: over to MN2's gate
    gate1, gate2 = pulldown_gates
    horizontal(d, "Metal3", gate1 - 1.0, x0 + 1.45, PARK_LINE_Y, width=0.3)
    vertical(d, "Metal3", x0 + 1.3, PARK_LINE_Y - 0.15, gate_y + 0.1, width=0.3)
    d.label("Metal3", "PARK", gate1 - 0.8, PARK_LINE_Y)
    horizontal(d, "Metal3", x0 + 1.35, gate2 + 0.15, out_y, width=0.3)
    vertical(d, "Metal3", gate2, PARK_LINE_Y - 0.1, out_y + 0.15, width=0.3)
    return d


# ---------------------------------------------------------------- main
def main(out, png=False):
    os.makedirs(out, exist_ok=True)
    for draw in (draw_pump, draw_clkdrv, draw_park):
        d = draw()
        name = d.top.name
        d.gds_path = os.path.join(out, name + ".gds")
        d.write(d.gds_path)
        bb = d.top.dbbox()
        print(f"{name}: {bb.width():.2f} x {bb.height():.2f} um -> {d.gds_path}")
        if png:
            d.png(os.path.join(ROOT, "doc", "layout_" + name.replace("tonpump_", "") + ".png"))


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if a != "--png"]
    main(args[0] if args else "build/layout", png="--png" in sys.argv[1:])
