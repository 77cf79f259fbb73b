# tonpump layout: the pump, its clock drivers and the park block, from the kit's PCells (SG13_dev)
#
#   $PYTHON_EXE layout/tonpump_layout.py build/layout          writes build/layout/CELL.gds for each cell
#   $PYTHON_EXE layout/tonpump_layout.py build/layout --png    and doc/layout_CELL.png (make layout-png)
#
# Units are um. Each cell is drawn into its own layout; ports are labelled on metal in the top cell, in the
# schematic's port order (ip/CELL.spice).
import os
import sys

KLAYOUT_PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT_DT = 25  # label datatype of each metal


# ---------------------------------------------------------------- drawing
class Drawing:
    """One top cell in its own layout, with the kit's PCells placed into it."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.variants = {}

    def layer(self, name, dt=None):
        ln, d = LAYERS[name]
        return self.ly.layer(ln, d if dt is None else dt)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, name, text, x, y):
        """A port: text on the metal's label datatype, over a shape of that metal drawn in the top cell."""
        self.top.shapes(self.layer(name, TEXT_DT)).insert(pya.DText(text, pya.DTrans(pya.DPoint(x, y))))

    def pcell(self, kind, params, x=0.0, y=0.0, rot=0, mirror=False):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.ly.create_cell(kind, "SG13_dev", params)
        cell = self.variants[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, mirror, pya.DVector(x, y))))
        return cell

    def via(self, bottom, top, x, y, cols=2, rows=2):
        """A via stack from metal `bottom` to metal `top`, centred on (x, y)."""
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": cols, "vn_rows": rows}, x, y)

    def ptap_ring(self, x1, y1, x2, y2, w=0.78, sides="lrtb"):
        """A p+ substrate ring (ptap1 pieces) whose inner edge is the box (x1, y1, x2, y2)."""
        h = y2 - y1 + (2 * w if "t" in sides else w)  # without a top, the sides end under a rail drawn apart
        if "l" in sides:
            self.pcell("ptap1", {"w": f"{w:.3f}u", "l": f"{h:.3f}u"}, x1 - w, y1 - w)
        if "r" in sides:
            self.pcell("ptap1", {"w": f"{w:.3f}u", "l": f"{h:.3f}u"}, x2, y1 - w)
        # top and bottom between the sides, turned by 90 degrees (their l along x)
        lx = x2 - x1
        if "b" in sides:
            self.pcell("ptap1", {"w": f"{w:.3f}u", "l": f"{lx:.3f}u"}, x2, y1 - w, rot=1)
        if "t" in sides:
            self.pcell("ptap1", {"w": f"{w:.3f}u", "l": f"{lx:.3f}u"}, x2, y2, rot=1)
        else:
            # Metal1 across each side's join to the rail above (their Metal1 ends leave a notch)
            for xs in ([x1 - w] if "l" in sides else []) + ([x2] if "r" in sides else []):
                self.box("Metal1", xs + 0.08, y2 - 0.4, xs + w - 0.08, y2 + 0.4)

    def write(self, path):
        opt = pya.SaveLayoutOptions()
        opt.write_context_info = False
        self.ly.write(path, opt)

    def png(self, path, width=900):
        view = pya.LayoutView()
        view.load_layout(self.gds_path, True)
        lyp = os.path.join(KLAYOUT_PY, "..", "tech", "sg13g2.lyp")
        if os.path.exists(lyp):
            view.load_layer_props(lyp)
        view.max_hier()
        view.zoom_fit()
        bb = self.top.dbbox()
        scale = width / max(bb.width(), bb.height(), 1e-3)  # the longer side is `width` pixels
        view.save_image(path, max(200, int(bb.width() * scale)), max(200, int(bb.height() * scale)))


# ---------------------------------------------------------------- tonpump_pump
# Diode tile (local origin at the pmos PCell's origin): 12 um x 0.15 um, one finger (ng = 1), vertical.
# Left strip = source (upstream node), right strip = drain, gate contact above the finger on the drain,
# ntap1 beside it on the drain: well = gate = drain = downstream node.
D_W, D_L = 12.0, 0.15
NTAP_X = 1.45                      # ntap1 Activ left edge
SRC_VIA = (0.15, -1.25)            # source via stack centre (Metal1 to TopMetal1)
DRN_VIA = (1.95, 13.35)            # drain via stack centre
RING_IN = (-1.0, -2.05, 3.35, 14.2)  # the ring's inner edge round the well and both stacks
RING_W = 0.78


def diode(d, x0, y0):
    """One pump diode at (x0, y0): returns the TopMetal1 boxes of its source and drain stacks."""
    d.pcell("pmos", {"w": f"{D_W}u", "l": f"{D_L}u", "ng": "1"}, x0, y0)
    # gate: poly up to a contacted pad, Metal1 over to the drain strip
    d.box("GatPoly", x0 + 0.34, y0 + 12.0, x0 + 0.49, y0 + 12.6)
    d.box("GatPoly", x0 + 0.265, y0 + 12.25, x0 + 0.565, y0 + 12.6)
    d.box("Cont", x0 + 0.335, y0 + 12.345, x0 + 0.495, y0 + 12.505)
    d.box("Metal1", x0 + 0.265, y0 + 12.29, x0 + NTAP_X + 0.92, y0 + 12.56)
    d.box("Metal1", x0 + 0.60, y0 + 11.9, x0 + 0.76, y0 + 12.56)
    # well tie on the drain, along the whole finger (LU.a)
    d.pcell("ntap1", {"w": "1u", "l": f"{D_W}u"}, x0 + NTAP_X, y0)
    d.box("Metal1", x0 + NTAP_X + 0.08, y0 + 11.9, x0 + NTAP_X + 0.92, y0 + DRN_VIA[1] + 0.31)
    d.box("NWell", x0 - 0.31, y0 - 0.31, x0 + NTAP_X + 1.24, y0 + 12.9)
    # source strip down to its stack
    d.box("Metal1", x0 + 0.07, y0 - 1.0, x0 + 0.23, y0 + 0.1)
    d.via("Metal1", "TopMetal1", x0 + SRC_VIA[0], y0 + SRC_VIA[1])
    d.via("Metal1", "TopMetal1", x0 + DRN_VIA[0], y0 + DRN_VIA[1])
    sx, sy = x0 + SRC_VIA[0], y0 + SRC_VIA[1]
    dx, dy = x0 + DRN_VIA[0], y0 + DRN_VIA[1]
    return (sx - 0.82, sy - 0.82, sx + 0.82, sy + 0.82), (dx - 0.82, dy - 0.82, dx + 0.82, dy + 0.82)


CAP = 44.72                        # 3 pF unit, 44.72 um square (1.5 fF/um2)
CAP_BB = 45.92                     # with the Metal5 enclosure
CAP_GAP = 6.0
CAP_PITCH = CAP_BB + CAP_GAP
PLATE = (0.31 + 0.6, 44.41 + 0.6)  # TopMetal1 top plate within a unit's box
TM_W = 2.0                         # TopMetal1 straps
BUS_W = 3.0                        # PHI1 (Metal5) and PHI2 (Metal4) buses


def draw_pump():
    d = Drawing("tonpump_pump")
    cap_x = [i * CAP_PITCH for i in range(5)]
    # flying caps: one row, one orientation; top plate = N1..N5, Metal5 bottom plate = PHI1 (1, 3, 5), PHI2 (2, 4)
    for x in cap_x:
        d.pcell("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, x + 0.6, 0.6)
    row_top = CAP_BB
    # diodes above the row: D0 left of C1, Dk above the gap between Ck and Ck+1, D5 right of C5
    y0 = row_top + 4.0 - (RING_IN[1] - RING_W)
    tiles = []
    for k in range(6):
        if k == 0:
            x0 = -CAP_GAP - RING_IN[2] - RING_W
        else:
            x0 = cap_x[k - 1] + PLATE[1] - 1.5 - SRC_VIA[0]
        tiles.append(x0)
    nets = ["VDD", "N1", "N2", "N3", "N4", "N5", "VOUT"]
    for k, x0 in enumerate(tiles):
        s, t = diode(d, x0, y0)
        ring = (x0 + RING_IN[0], y0 + RING_IN[1], x0 + RING_IN[2], y0 + RING_IN[3])
        d.ptap_ring(*ring, w=RING_W, sides="lrb")
        # source: straight down onto the upstream cap's plate (D0: the VDD pad)
        if k == 0:
            d.box("TopMetal1", s[0] - 1.0, s[1] - 3.0, s[2], s[3])
            d.label("TopMetal1", "VDD", s[0] - 0.2, s[1] - 2.0)
        else:
            d.box("TopMetal1", s[0], row_top - 2.0, s[0] + TM_W, s[3])
            d.box("TopMetal1", s[0], s[1], s[2], s[3])
        # drain: to the right past the ring, then down onto the downstream cap's plate (D5: the VOUT pad)
        xr = ring[2] + RING_W + 1.0 if k == 5 else cap_x[k] + PLATE[0] + 0.3
        d.box("TopMetal1", t[0], t[1], xr + TM_W, t[3])
        if k == 5:
            d.box("TopMetal1", xr, t[1], xr + TM_W, row_top - 2.0)
            d.label("TopMetal1", "VOUT", xr + 1.0, row_top)
        else:
            d.box("TopMetal1", xr, row_top - 2.0, xr + TM_W, t[3])
            d.label("TopMetal1", nets[k + 1], xr + 1.0, row_top)
    # VSS: one p+ rail along the top of every ring
    x_left = tiles[0] + RING_IN[0] - RING_W
    x_right = tiles[5] + RING_IN[2] + RING_W
    rail_y = y0 + RING_IN[3]
    d.pcell("ptap1", {"w": f"{RING_W:.3f}u", "l": f"{x_right - x_left:.3f}u"}, x_right, rail_y, rot=1)
    d.box("Metal1", x_left + 0.2, rail_y + 0.08, x_left + 3.0, rail_y + RING_W - 0.08)
    d.label("Metal1", "VSS", x_left + 1.0, rail_y + RING_W / 2)
    # clock buses below the row: PHI1 on Metal5 straight from caps 1, 3, 5; PHI2 on Metal4, from caps 2, 4
    # through a Metal4-Metal5 stack above the PHI1 bus
    phi1_y = -3.0 - BUS_W
    phi2_y = phi1_y - 3.0 - BUS_W
    bus_x1 = tiles[0] - 2.0
    bus_x2 = cap_x[4] + CAP_BB
    d.box("Metal5", bus_x1, phi1_y, bus_x2, phi1_y + BUS_W)
    d.box("Metal4", bus_x1, phi2_y, bus_x2, phi2_y + BUS_W)
    for i, x in enumerate(cap_x):
        xc = x + CAP_BB / 2
        if i % 2 == 0:
            d.box("Metal5", xc - 2.0, phi1_y + 1.0, xc + 2.0, 1.0)
        else:
            d.box("Metal5", xc - 2.0, -1.9, xc + 2.0, 1.0)
            d.via("Metal4", "Metal5", xc, -1.2, cols=8, rows=2)
            d.box("Metal4", xc - 2.0, phi2_y + 1.0, xc + 2.0, -0.8)
    d.label("Metal5", "PHI1", bus_x1 + 1.0, phi1_y + BUS_W / 2)
    d.label("Metal4", "PHI2", bus_x1 + 1.0, phi2_y + BUS_W / 2)
    return d


# ---------------------------------------------------------------- tonpump_clkdrv
# Two chains, B mirrored from A about the middle VSS bar, PHI1 above PHI2 as the pump's buses (PHI1 Metal5,
# PHI2 Metal4); inputs left, last stages and outputs right, towards the buses' ends.
# Per chain, from the middle bar out: NMOS, the ring's bar, n-well with PMOS, VDD tap rail.
# Columns: the inverters driving A1, A2, AN and AP, then the last stage (NMOS gate on AN, PMOS gate on AP).
# Gate and drain pads sit at the finger ends facing the ring's bar and cross it on Metal2.
CHAINS = (  # input, output, output metal, columns ((wn, l, ng), (wp, l, ng)) as in ip/tonpump_clkdrv.spice
    ("P1", "PHI1", "Metal5", (((0.3, 0.13, 1), (0.6, 0.13, 1)), ((0.6, 0.13, 1), (1.5, 0.13, 1)),
                              ((1.5, 0.13, 1), (0.3, 0.5, 1)), ((0.3, 3.0, 1), (3.0, 0.13, 1)),
                              ((16.0, 0.2, 4), (10.0, 0.2, 2)))),
    ("P2", "PHI2", "Metal4", (((0.3, 0.13, 1), (0.6, 0.13, 1)), ((0.6, 0.13, 1), (1.5, 0.13, 1)),
                              ((1.5, 0.13, 1), (0.3, 0.5, 1)), ((0.3, 3.0, 1), (3.0, 0.13, 1)),
                              ((10.8, 0.2, 4), (6.7, 0.2, 2)))),
)
COL_GAP = 1.0                      # between columns
BAR = 0.39                         # half the middle VSS bar
N_Y0 = BAR + 0.5                   # NMOS active above the bar
OUT_W = 0.6                        # last stage's drain and output line
V1_PITCH = 0.41                    # via column along a finger's drain


def fingers(l, ng):
    """A MOS PCell's strips (x of each S/D strip's centre, sources even) and its width, from its origin."""
    p = l + 0.38
    return [0.15 + k * p for k in range(ng + 1)], 0.68 + ng * l + (ng - 1) * 0.38


def draw_clkdrv():
    d = Drawing("tonpump_clkdrv")
    cols = CHAINS[0][3]
    x_col, x = [], 0.0
    for n, p in cols:
        x_col.append(x)
        wid = max(fingers(n[1], n[2])[1], fingers(p[1], p[2])[1])
        x = round(x + (int((wid + COL_GAP) / 0.05 + 0.999) * 0.05), 3)
    x_last = x_col[-1]
    wid_last = max(fingers(cols[-1][0][1], cols[-1][0][2])[1], fingers(cols[-1][1][1], cols[-1][1][2])[1])
    x1, x2 = x_col[0] - 0.9, round(x_last + wid_last + 0.9, 3)  # the ring's inner edge in x
    x_vss = x1 - RING_W                            # VSS strap over the ring's left side
    x_vdd = x_vss - 1.0 - 1.5                      # VDD strap, 1.5 um wide
    x_out = x2 + RING_W + 1.2                      # output stack centre
    ring_y = {}
    for chain, (inp, out, metal, cols) in enumerate(CHAINS):
        s = 1 if chain == 0 else -1                # chain B is chain A mirrored about y = 0

        def box(layer, xa, ya, xb, yb):
            d.box(layer, xa, s * ya, xb, s * yb)

        def via(cut, lo, hi, x, y, hw=0.145):
            box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(lo, x - hw, y - 0.145, x + hw, y + 0.145)
            box(hi, x - hw, y - 0.145, x + hw, y + 0.145)

        def via1(x, y, hw=0.145):
            via("Via1", "Metal1", "Metal2", x, y, hw)

        def via2(x, y):
            via("Via2", "Metal2", "Metal3", x, y)

        def rail(kind, xa, xb, y, w):
            """A horizontal tap rail from xa to xb, its local y from y to y + w."""
            d.pcell(kind, {"w": f"{w:.3f}u", "l": f"{xb - xa:.3f}u"}, xb, min(s * y, s * (y + w)), rot=1)

        wn_max = max(n[0] / n[2] for n, p in cols)  # finger lengths
        wp_max = max(p[0] / p[2] for n, p in cols)
        y_bar = N_Y0 + wn_max + 0.57 + 0.35        # ring bar between NMOS and n-well
        y_well = y_bar + RING_W + 0.3
        p_y0 = y_well + 0.91                       # PMOS active, gate pads below it
        y_tap = p_y0 + wp_max + 0.7                # VDD tap rail (ntap1, 1 um wide: NBL.a)
        y_jmp = y_bar + RING_W / 2                 # Metal2 from each drain to the next gate
        ring_y[chain] = y_bar
        box("NWell", x_vdd - 0.6, y_well, x2 + RING_W + 0.3, y_tap + 1.3)
        rail("ntap1", x_vdd - 0.3, x2 + RING_W, y_tap, 1.0)
        d.via("Metal1", "Metal3", x_vdd + 0.75, s * (y_tap + 0.5), cols=3, rows=2)

        def mos(kind, x, w, l, ng):
            """One MOS at column x, sources to their rail: returns its drains' x and its pads' row."""
            wf = round(w / ng, 3)
            strips, _ = fingers(l, ng)
            if kind == "nmos":
                y0, y_end, t = N_Y0, N_Y0 + wf, 1
            else:
                y0, y_end, t = p_y0, p_y0, -1
            d.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": f"{ng}"}, x, s * y0, mirror=s < 0)
            y_far = y0 + wf if kind == "pmos" else y0
            for xs in strips[0::2]:               # sources: NMOS down to the middle bar, PMOS up to the tap
                if kind == "nmos":
                    box("Metal1", x + xs - 0.08, 0.0, x + xs + 0.08, N_Y0 + 0.2)
                else:
                    box("Metal1", x + xs - 0.08, p_y0 + wf - 0.2, x + xs + 0.08, y_tap + 0.5)
            # gate: each finger's poly to one bar, contacted left of the first finger
            for j in range(ng):
                xg = x + 0.34 + j * (l + 0.38)
                box("GatPoly", xg, y_end, xg + l, y_end + t * 0.55)
            box("GatPoly", x - 0.15, y_end + t * 0.25, x + 0.34 + (ng - 1) * (l + 0.38) + l, y_end + t * 0.55)
            box("Cont", x - 0.08, y_end + t * 0.32, x + 0.08, y_end + t * 0.48)
            box("Metal1", x - 0.16, y_end + t * 0.23, x + 0.16, y_end + t * 0.57)
            via1(x, y_end + t * 0.40)
            drains = [x + xs for xs in strips[1::2]]
            if ng == 1:                           # one drain: its pad beside the gate's
                xd = drains[0]
                box("Metal1", xd - 0.08, y_end - t * 0.2, xd + 0.08, y_end + t * 0.57)
                via1(xd, y_end + t * 0.40)
            else:                                 # drains on Metal2 along each finger, joined by one bar
                nv = int((wf - 0.3 + 0.22) / V1_PITCH)
                yv0 = y0 + (wf - (nv - 1) * V1_PITCH) / 2
                for xd in drains:
                    box("Metal1", xd - 0.145, y0, xd + 0.145, y0 + wf)
                    for k in range(nv):
                        box("Via1", xd - 0.095, yv0 + k * V1_PITCH - 0.095, xd + 0.095, yv0 + k * V1_PITCH + 0.095)
                    box("Metal2", xd - 0.145, y_far, xd + 0.145, y_end + t * 0.545)
                box("Metal2", drains[0] - 0.145, y_end + t * 0.255, drains[-1] + 0.145, y_end + t * 0.545)
            return drains, y_end + t * 0.40

        lines = []                                 # per column: gate x, drain line x, pad rows
        for i, ((wn, ln, ngn), (wp, lp, ngp)) in enumerate(cols):
            x = x_col[i]
            dn, yn = mos("nmos", x, wn, ln, ngn)
            dp, yp = mos("pmos", x, wp, lp, ngp)
            last = i == len(cols) - 1
            if last:                               # the output line from the NMOS drains to the PMOS drain
                xl = dn[0]
                box("Metal2", xl - OUT_W / 2, yn - 0.145, xl + OUT_W / 2, yp + 0.145)
            else:                                  # gate and drain lines across the bar
                xl = max(dn[0], dp[0])
                box("Metal2", x - 0.145, yn - 0.145, x + 0.145, yp + 0.145)
                box("Metal2", xl - 0.145, yn - 0.145, xl + 0.145, yp + 0.145)
                box("Metal2", dn[0] - 0.145, yn - 0.145, xl + 0.145, yn + 0.145)
                box("Metal2", dp[0] - 0.145, yp - 0.145, xl + 0.145, yp + 0.145)
            lines.append((x, xl, yn, yp))
        # input from the left edge; columns 1 to 3 in a row on Metal2 over the bar
        box("Metal2", x_vdd - 0.6, y_jmp - 0.2, x_col[0] + 0.145, y_jmp + 0.2)
        d.label("Metal2", inp, x_vdd - 0.3, s * y_jmp)
        for i in (0, 1):
            box("Metal2", lines[i][1], y_jmp - 0.2, lines[i + 1][0], y_jmp + 0.2)
        # column 4's gate with column 3's on Metal3 (over column 3's drain line)
        via2(lines[2][0], y_jmp)
        via2(lines[3][0], y_jmp)
        box("Metal3", lines[2][0] - 0.145, y_jmp - 0.145, lines[3][0] + 0.145, y_jmp + 0.145)
        # AN: column 3's drain to the last NMOS gate on Metal3, over column 4
        x5, _, yn5, yp5 = lines[4]
        via2(lines[2][1], yn5)
        via2(x5, yn5)
        box("Metal2", x5 - 0.4, yn5 - 0.145, x5, yn5 + 0.145)  # the gate pad's Metal2 up to M2.d's area
        box("Metal3", lines[2][1] - 0.145, yn5 - 0.145, x5 + 0.145, yn5 + 0.145)
        # AP: column 4's drain to the last PMOS gate on Metal2, along the PMOS pad row
        box("Metal2", lines[3][1] - 0.145, yp5 - 0.145, x5 + 0.145, yp5 + 0.145)
        # output to the right edge, up to the pump's bus metal
        box("Metal2", lines[4][1], y_jmp - OUT_W / 2, x_out, y_jmp + OUT_W / 2)
        d.via("Metal2", metal, x_out, s * y_jmp, cols=3, rows=3)
        box(metal, x_out - 0.555, y_jmp - 1.5, x_out + 2.0, y_jmp + 1.5)
        d.label(metal, out, x_out + 1.0, s * y_jmp)
    # VSS: one p+ ring round both chains' NMOS, with the middle bar that takes their sources
    y_lo, y_hi = -ring_y[1], ring_y[0]
    d.ptap_ring(x1, y_lo, x2, y_hi, w=RING_W)
    d.pcell("ptap1", {"w": f"{2 * BAR:.3f}u", "l": f"{x2 - x1:.3f}u"}, x2, -BAR, rot=1)
    for yc in (y_lo - RING_W / 2, 0.0, y_hi + RING_W / 2):  # Metal1 across each bar's joins to the sides
        d.box("Metal1", x1 - RING_W + 0.14, yc - 0.25, x1 + 0.3, yc + 0.25)
        d.box("Metal1", x2 - 0.3, yc - 0.25, x2 + RING_W - 0.14, yc + 0.25)
    # supply straps on Metal3, 1.5 um, full height: VDD to both tap rails, VSS over the ring's left side
    bb = d.top.dbbox()
    d.box("Metal3", x_vdd, bb.bottom, x_vdd + 1.5, bb.top)
    d.box("Metal3", x_vss + RING_W / 2 - 0.75, bb.bottom, x_vss + RING_W / 2 + 0.75, bb.top)
    for yc in (y_lo / 2, 0.0, y_hi / 2):  # clear of the inputs' Metal2 over the bars
        d.via("Metal1", "Metal3", x_vss + RING_W / 2, yc, cols=1, rows=3)
    d.label("Metal3", "VDD", x_vdd + 0.75, 0.0)
    d.label("Metal3", "VSS", x_vss + RING_W / 2, 0.0)
    return d


# ---------------------------------------------------------------- tonpump_park
# Units are um. Upper part: one n-well on VOUT (MP1, MPARK, MFEED, MP2 from left to right, the VOUT tap along
# its bottom, the gate tracks PG and FG on Metal2 above), inside a VSS p+ ring. Lower part, below the ring:
# MN1 under the PG drop on the left, the lv inverter (its own n-well on VDD) in the middle, MN2 under the FG
# drop on the right. The shifter's halves (MP1 MN1, MP2 MN2) are mirror images about the block's middle.
LAYERS.setdefault("ThickGateOx", (44, 0))

PK_W, PK_L, PK_NG = 16.0, 0.4, 2   # MPARK: two 8 um fingers, VDD on the middle strip only (R10's emitter)
FD_W, FD_L = 4.0, 0.4              # MFEED: one finger
LD_W, LD_L = 0.3, 1.5              # MP1, MP2
PD_W, PD_L = 2.0, 0.45             # MN1, MN2
VIA = 0.29                         # a 1 x 1 via stack's Metal1 width
PG_Y, FG_Y = 9.1, 10.0             # gate tracks (Metal2 centres)
TRK = 0.4                          # track width
TAP_Y = -1.9                       # VOUT tap's Activ bottom
DROP_Y = -0.6                      # via row under the switches (VDD, STRTOP)
X_MP1, X_PK, X_FD, X_MP2 = 1.0, 4.2, 7.06, 11.32   # MP2's x is its mirrored right edge
X_PG, X_FG = 0.2, 12.12            # PG and FG drops (Metal2 centres), mirrored about x = 6.16
WELL = (0.38, -2.52, 11.94, 8.62)  # VOUT n-well and ThickGateOx: 0.62 round the tap (NW.e1)
PK_RING_IN = (-0.62, -3.52, 12.94, 10.6)
PK_RING_W = 0.78
MN_Y = -7.28                       # MN1, MN2 Activ bottom, 1 um under the ring
PARK_Y = -7.62                     # PARK (Metal3) and the MN gate contacts
INV_Y = -6.38                      # lv nmos Activ bottom


def gate_contact(d, x, y, poly_w=0.3):
    """A contacted GatPoly pad centred on (x, y), with a 1 x 1 Metal1 landing."""
    d.box("GatPoly", x - poly_w / 2, y - 0.15, x + poly_w / 2, y + 0.15)
    d.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    d.box("Metal1", x - 0.13, y - 0.11, x + 0.13, y + 0.11)


def via13(d, x, y):
    """A Metal1 to Metal3 stack on a gate, with Metal1 and Metal2 pads of the least area (M1.d, M2.d)."""
    d.box("Metal1", x - 0.18, y - 0.15, x + 0.18, y + 0.15)
    d.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.via("Metal1", "Metal3", x, y, cols=1, rows=1)


def vline(d, layer, x, y1, y2, w=VIA):
    d.box(layer, x - w / 2, y1, x + w / 2, y2)


def hline(d, layer, x1, x2, y, w=TRK):
    d.box(layer, x1, y - w / 2, x2, y + w / 2)


def mx(x0, x):
    """x in a cell mirrored about its right edge x0 (MP2, MN2)."""
    return x0 - x


def draw_park():
    d = Drawing("tonpump_park")

    # ---- the VOUT well: MP1, MPARK, MFEED, MP2 ----
    d.pcell("pmosHV", {"w": f"{LD_W}u", "l": f"{LD_L}u", "ng": "1"}, X_MP1, 0.0)
    d.pcell("pmosHV", {"w": f"{PK_W}u", "l": f"{PK_L}u", "ng": str(PK_NG)}, X_PK, 0.0)
    d.pcell("pmosHV", {"w": f"{FD_W}u", "l": f"{FD_L}u", "ng": "1"}, X_FD, 0.0)
    d.pcell("pmosHV", {"w": f"{LD_W}u", "l": f"{LD_L}u", "ng": "1"}, X_MP2, 0.0, rot=2, mirror=True)
    d.box("NWell", *WELL)
    d.box("ThickGateOx", *WELL)
    # VOUT tap along the bottom: its Metal1 is the VOUT bus
    tap_l = (X_MP2 - 0.02) - X_MP1
    d.pcell("ntap1", {"w": "1u", "l": f"{tap_l:.3f}u"}, X_MP2 - 0.02, TAP_Y, rot=1)
    d.box("Metal1", X_MP1, TAP_Y + 0.08, X_MP2 - 0.02, TAP_Y + 0.92)
    bus_mid = TAP_Y + 0.5
    # VOUT strips down to the bus: MP1, MPARK outer, MFEED source, MP2
    for xs in (X_MP1 + 0.15, X_PK + 0.15, X_PK + 1.71, X_FD + 0.15, mx(X_MP2, 0.15)):
        d.box("Metal1", xs - 0.08, bus_mid, xs + 0.08, 0.1)
    # MPARK's middle strip (VDD) and MFEED's drain (STRTOP) to Metal2 under the well
    for xs in (X_PK + 0.93, X_FD + 0.93):
        d.box("Metal1", xs - 0.08, DROP_Y, xs + 0.08, 0.1)
        d.via("Metal1", "Metal2", xs, DROP_Y, cols=1, rows=1)
    # MPARK gates: one poly bar over both finger ends, contacted in the middle, up to PG
    d.box("GatPoly", X_PK + 0.34, 8.18, X_PK + 1.52, 8.48)
    gate_contact(d, X_PK + 0.93, 8.33)
    vline(d, "Metal1", X_PK + 0.93, 8.22, PG_Y + 0.11)
    d.via("Metal1", "Metal2", X_PK + 0.93, PG_Y, cols=1, rows=1)
    # MFEED gate: pad on the finger's end, up to FG
    d.box("GatPoly", X_FD + 0.39, 4.1, X_FD + 0.69, 4.5)
    gate_contact(d, X_FD + 0.54, 4.33)
    vline(d, "Metal1", X_FD + 0.54, 4.22, FG_Y + 0.11)
    d.via("Metal1", "Metal2", X_FD + 0.54, FG_Y, cols=1, rows=1)
    # shifter loads: gate pads above the channel, drains up to their own track, gates up to the other
    for x0, sgn, own, other in ((X_MP1, 1, PG_Y, FG_Y), (X_MP2, -1, FG_Y, PG_Y)):
        xg = x0 + sgn * 1.09
        xd = x0 + sgn * 2.03
        d.box("GatPoly", xg - 0.15, 0.4, xg + 0.15, 0.8)
        gate_contact(d, xg, 0.65)
        vline(d, "Metal1", xg, 0.54, other + 0.11)
        d.via("Metal1", "Metal2", xg, other, cols=1, rows=1)
        vline(d, "Metal1", xd, 0.0, own + 0.11)
        d.via("Metal1", "Metal2", xd, own, cols=1, rows=1)
    # gate tracks: PG from its drop on the left to MP2's gate, FG from MP1's gate to its drop on the right
    hline(d, "Metal2", X_PG - TRK / 2, mx(X_MP2, 1.09) + 0.15, PG_Y)
    hline(d, "Metal2", X_MP1 + 1.09 - 0.15, X_FG + TRK / 2, FG_Y)

    # ---- the guard ring round the well ----
    d.ptap_ring(*PK_RING_IN, w=PK_RING_W)
    # Metal1 over the ring's corners (its pieces' Metal1 stop short there)
    x1, y1, x2, y2 = PK_RING_IN
    for xc in (x1 - PK_RING_W, x2 - 0.5):
        for yc in (y1 - PK_RING_W, y2 - 0.5):
            d.box("Metal1", xc, yc, xc + PK_RING_W + 0.5, yc + PK_RING_W + 0.5)
    d.label("Metal1", "VSS", x1 - PK_RING_W / 2, (y1 + y2) / 2)
    d.label("Metal1", "VOUT", X_PK + 3.0, bus_mid)

    # ---- drops through the ring: PG and FG to the pull-downs, VDD to the inverter, STRTOP ----
    mn_top = MN_Y + PD_W
    vline(d, "Metal2", X_PG, mn_top + 0.3, PG_Y + TRK / 2, w=TRK)
    vline(d, "Metal2", X_FG, mn_top + 0.3, FG_Y + TRK / 2, w=TRK)
    vline(d, "Metal2", X_FD + 0.93, -2.8, DROP_Y + 0.1, w=TRK)
    d.label("Metal2", "STRTOP", X_FD + 0.93, -2.6)
    # VDD: down from MPARK's middle strip, over to the inverter's pmos source
    vdd_x = X_PK + 0.93
    inv_x = 4.0                    # lv nmos origin; lv pmos at inv_x + 2
    vdd_y = INV_Y + 1.35
    vline(d, "Metal2", vdd_x, vdd_y - TRK / 2, DROP_Y + 0.1, w=TRK)
    hline(d, "Metal2", vdd_x - TRK / 2, inv_x + 2.73 + 0.2, vdd_y)
    d.label("Metal2", "VDD", vdd_x, -2.6)

    # ---- pull-downs MN1 (left) and MN2 (right, mirrored), drains under the drops ----
    for xd, sgn, mir in ((X_PG, 1, False), (X_FG, -1, True)):
        x0 = xd - sgn * 0.98
        d.pcell("nmosHV", {"w": f"{PD_W}u", "l": f"{PD_L}u", "ng": "1"}, x0, MN_Y, rot=2 if mir else 0, mirror=mir)
        xs = x0 + sgn * 0.15
        xg = x0 + sgn * 0.565
        d.box("ThickGateOx", min(x0 - sgn * 0.27, x0 + sgn * 1.4), MN_Y - 0.9,
              max(x0 - sgn * 0.27, x0 + sgn * 1.4), mn_top + 0.52)
        # drain up to a via under the drop
        d.box("Metal1", xd - 0.08, mn_top - 0.1, xd + 0.08, mn_top + 0.4)
        d.via("Metal1", "Metal2", xd, mn_top + 0.4, cols=1, rows=1)
        # source up into the ring
        d.box("Metal1", xs - 0.08, mn_top - 0.1, xs + 0.08, y1 - PK_RING_W + 0.4)
        # gate pad below, to PARK or PARKB on Metal3
        d.box("GatPoly", xg - 0.225, PARK_Y - 0.16, xg + 0.225, MN_Y)
        gate_contact(d, xg, PARK_Y, poly_w=0.45)
        via13(d, xg, PARK_Y)

    # ---- lv inverter PARK -> PARKB at VDD: nmos, then pmos in its own VDD well with its tap ----
    n_y = INV_Y                    # nmos Activ bottom; everything below is relative to it
    p_y = n_y - 0.1
    d.pcell("nmos", {"w": "0.3u", "l": "0.2u", "ng": "1"}, inv_x, n_y)
    d.pcell("pmos", {"w": "0.5u", "l": "0.2u", "ng": "1"}, inv_x + 2.0, p_y)
    d.pcell("ntap1", {"w": "1u", "l": "1.5u"}, inv_x + 3.4, n_y - 0.6)
    d.box("NWell", inv_x + 1.69, n_y - 0.84, inv_x + 4.64, n_y + 1.14)
    # common gate: both fingers down to one contacted bar, then to PARK on Metal3
    g_y = n_y - 0.5
    d.box("GatPoly", inv_x + 0.34, g_y - 0.15, inv_x + 0.54, n_y)
    d.box("GatPoly", inv_x + 2.34, g_y - 0.15, inv_x + 2.54, p_y)
    d.box("GatPoly", inv_x + 0.34, g_y - 0.15, inv_x + 2.54, g_y + 0.15)
    gate_contact(d, inv_x + 1.3, g_y)
    via13(d, inv_x + 1.3, g_y)
    # nmos source up into the ring; drains joined above: PARKB
    o_y = n_y + 0.6
    d.box("Metal1", inv_x + 0.07, n_y, inv_x + 0.23, y1 - PK_RING_W + 0.4)
    d.box("Metal1", inv_x + 0.65, n_y, inv_x + 0.81, o_y + 0.1)
    d.box("Metal1", inv_x + 2.07, p_y, inv_x + 2.23, o_y + 0.1)
    d.box("Metal1", inv_x + 0.65, o_y - 0.1, inv_x + 2.23, o_y + 0.1)
    via13(d, inv_x + 1.5, o_y)
    # pmos source and tap to VDD
    d.box("Metal1", inv_x + 2.65, p_y, inv_x + 2.81, vdd_y)
    d.box("Metal1", inv_x + 2.65, n_y + 0.1, inv_x + 3.48, n_y + 0.3)
    d.via("Metal1", "Metal2", inv_x + 2.73, vdd_y, cols=1, rows=1)
    # PARK: from the left, MN1's gate, to the inverter's gate; PARKB: over to MN2's gate
    xg1 = X_PG - 0.98 + 0.565
    xg2 = X_FG + 0.98 - 0.565
    hline(d, "Metal3", xg1 - 1.0, inv_x + 1.45, PARK_Y, w=0.3)
    vline(d, "Metal3", inv_x + 1.3, PARK_Y - 0.15, g_y + 0.1, w=0.3)
    d.label("Metal3", "PARK", xg1 - 0.8, PARK_Y)
    hline(d, "Metal3", inv_x + 1.35, xg2 + 0.15, o_y, w=0.3)
    vline(d, "Metal3", xg2, PARK_Y - 0.1, o_y + 0.15, w=0.3)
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
