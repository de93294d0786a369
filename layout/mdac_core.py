import os
import sys
from pathlib import Path

import klayout.db as db

sys.modules["pya"] = db
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/mdac_core.gds"
PNG = ROOT / "doc/mdac_core_layout.png"

# SIZES (um)
UNIT_CAP = 5.6                  # cap_cmim unit edge
COMPENSATION_CAP = 2.3          # injection compensation cap edge
AMP_LENGTH = 0.2
AMP_FINGERS = 6
AMP_NMOS_FINGER = 4.0           # finger width
AMP_PMOS_FINGER = 7.0
INPUT_SWITCH = (18.0, 0.13, 3)  # total width, length, fingers
BIAS_SWITCH = (24.0, 0.13, 6)
RESET_SWITCH = (24.0, 0.13, 6)

# ARRAY
CAP_GAP = 2.0                   # MIM to MIM; 0.8 between bottom plates keeps plate to vout coupling down
PITCH = UNIT_CAP + CAP_GAP
COLUMNS, ROWS = 12, 6           # 4 x 10 core inside a ring of dummies
RING = 2.4                      # dummy ring beyond the outer MIM edges
STRAP_OFFSET = 1.5              # bottom-plate straps, below (plate) and above (vout) a row's centre
STRAP_WIDTH = 0.4               # narrow, since each passes under the other net's units

# Core pattern of side p by row and by column counted from the axis: Cs to the plate, Cf to
# the output. The NMOS gate takes the two middle rows and the PMOS gate the outer ones, so each
# row's top plates are one net and both gate groups are centred on the array's middle.
GATE_OF_ROW = {1: "pgate", 2: "ngate", 3: "ngate", 4: "pgate"}
FEEDBACK_UNITS = {(1, 1), (1, 3), (4, 2), (3, 1), (3, 3), (2, 2)}

# Metal tracks left of the array (side p), as distances from the ring's outer edge
PLATE_TRACK = 1.5
OUTPUT_TRACK = 3.0
NGATE_TRACK = 6.0
PGATE_TRACK = 10.5
P1B_TRACK = 13.0
VCM_TRACK = 14.5
VDD_TRACK = 16.0
SHIELD_TRACKS = (4.5, 8.25, 11.75)  # vss on both sides of each gate track
DEVICE_EDGE = 18.0              # right edge of the transistor column
TRACK = 1.0                     # Metal3 track width
DEVICE_GAP = 2.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1", "tm1": "tv2"}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mdac_core")
        self.cells = {}
        self.mirror = False

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        if self.mirror:
            x1, x2 = -x2, -x1
        corners = [round(snap(v) * 1000) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
        self.top.shapes(self.layer(name)).insert(db.Box(*corners))

    def label(self, metal, text, x, y):
        number, _ = LAYERS[metal]
        x = -x if self.mirror else x
        self.top.shapes(self.layout.layer(number, 25)).insert(
            db.Text(text, db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        if self.mirror:
            trans = db.Trans(db.Trans.M90, db.Vector(round(-snap(x) * 1000), round(snap(y) * 1000)))
        else:
            trans = db.Trans(db.Vector(round(snap(x) * 1000), round(snap(y) * 1000)))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def shapes(self, cell, name):
        boxes = {tuple(round(v / 1000, 3) for v in (s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top))
                 for s in cell.shapes(self.layer(name)).each()}
        return sorted(boxes)

    def via(self, lower, x, y, columns=1, rows=1):
        """A via array between metal lower and the next one up, centred on (x, y), with its pads."""
        upper = METALS[METALS.index(lower) + 1]
        cut, space, pads = {
            "m5": (0.42, 0.42, (0.7, 1.9)),
            "tm1": (0.9, 1.06, (1.9, 2.0)),
        }.get(lower, (0.19, 0.22, (0.6, 0.6)))
        width = columns * cut + (columns - 1) * space
        height = rows * cut + (rows - 1) * space
        for i in range(columns):
            for j in range(rows):
                left = x - width / 2 + i * (cut + space)
                bottom = y - height / 2 + j * (cut + space)
                self.box(VIAS[lower], left, bottom, left + cut, bottom + cut)
        for metal, pad in zip((lower, upper), pads):
            self.box(metal, x - max(pad, width + 0.1) / 2, y - max(pad, height + 0.1) / 2,
                     x + max(pad, width + 0.1) / 2, y + max(pad, height + 0.1) / 2)

    def stack(self, lower, upper, x, y):
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y)


def column_x(column):
    return (column - (COLUMNS - 1) / 2) * PITCH


def row_y(row):
    return row * PITCH


def draw_array(drawing):
    """Both halves of the unit array; side n is side p mirrored about the axis."""
    unit = drawing.pcell("cmim", w=f"{UNIT_CAP}u", l=f"{UNIT_CAP}u")
    half = UNIT_CAP / 2
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = column_x(column), row_y(row)
            drawing.place(unit, x - half, y - half)
            if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
                # Dummy: its top plate leaves the MIM outwards and drops onto its own bottom plate
                if column in (0, COLUMNS - 1):
                    out = -1 if column == 0 else 1
                    drawing.box("tm1", x, y - 0.82, x + out * (half + 2.0), y + 0.82)
                    drawing.box("tv1", x + out * (half + 1.09), y - 0.21, x + out * (half + 1.51), y + 0.21)
                else:
                    out = -1 if row == 0 else 1
                    drawing.box("tm1", x - 0.82, y, x + 0.82, y + out * (half + 2.0))
                    drawing.box("tv1", x - 0.21, y + out * (half + 1.09), x + 0.21, y + out * (half + 1.51))

    # dummy ring bottom plates, all vss
    left, right = column_x(0) - half - RING, column_x(COLUMNS - 1) + half + RING
    bottom, top = row_y(0) - half - RING, row_y(ROWS - 1) + half + RING
    inner = CAP_GAP - 0.6
    core_left, core_right = column_x(1) - half - inner, column_x(COLUMNS - 2) + half + inner
    core_bottom, core_top = row_y(1) - half - inner, row_y(ROWS - 2) + half + inner
    drawing.box("m5", left, bottom, right, core_bottom)
    drawing.box("m5", left, core_top, right, top)
    drawing.box("m5", left, core_bottom, core_left, core_top)
    drawing.box("m5", core_right, core_bottom, right, core_top)
    return left, bottom


def draw_side(drawing, ring_left, names):
    """Core straps, tracks, devices and labels of one side, drawn as side p."""
    x0 = ring_left
    half = UNIT_CAP / 2
    inner_end = column_x(COLUMNS // 2 - 1) + half
    track = {net: x0 - offset for net, offset in (
        ("plate", PLATE_TRACK), ("vout", OUTPUT_TRACK), ("ngate", NGATE_TRACK), ("pgate", PGATE_TRACK),
        ("p1b", P1B_TRACK), ("vcm", VCM_TRACK), ("vdd", VDD_TRACK))}

    # BOTTOM PLATE STRAPS
    for row in GATE_OF_ROW:
        y = row_y(row)
        for net, dy in (("plate", -STRAP_OFFSET), ("vout", STRAP_OFFSET)):
            drawing.box("m4", track[net] - TRACK / 2, y + dy - STRAP_WIDTH / 2, inner_end, y + dy + STRAP_WIDTH / 2)
            drawing.via("m3", track[net], y + dy, 2, 2)
        for k in range(COLUMNS // 2 - 1):
            x = column_x(COLUMNS // 2 - 1 - k)
            dy = STRAP_OFFSET if (row, k) in FEEDBACK_UNITS else -STRAP_OFFSET
            drawing.via("m4", x, y + dy, 3, 1)

    # TOP PLATE STRAPS
    for row, gate in GATE_OF_ROW.items():
        y = row_y(row)
        drawing.box("tm2", track[gate] - 1.0, y - 1.0, column_x(COLUMNS // 2 - 1) + 1.0, y + 1.0)
        for k in range(COLUMNS // 2 - 1):
            drawing.box("tv2", column_x(COLUMNS // 2 - 1 - k) - 0.45, y - 0.45,
                        column_x(COLUMNS // 2 - 1 - k) + 0.45, y + 0.45)

    # GATE TRUNKS AND COMPENSATION CAPS
    # The NMOS gate trunk fits between the PMOS gate straps of rows 1 and 4, which pass it on
    # TopMetal2. Each trunk drops to Metal3 at its lower end.
    compensation = drawing.pcell("cmim", w=f"{COMPENSATION_CAP}u", l=f"{COMPENSATION_CAP}u")
    cap_y = row_y(3) - 0.3
    spans = {"ngate": (row_y(2), row_y(3)), "pgate": (row_y(1), row_y(4))}
    for gate, (low, high) in spans.items():
        x = track[gate]
        drawing.box("tm2", x - 1.0, low - 1.0, x + 1.0, high + 1.0)
        drawing.stack("m3", "tm2", x, low)
        drawing.place(compensation, x - COMPENSATION_CAP / 2, cap_y - COMPENSATION_CAP / 2)
        drawing.box("tm1", x - 1.0, cap_y - 1.0, x + 1.0, cap_y + 1.0)
        drawing.box("tv2", x - 0.45, cap_y - 0.45, x + 0.45, cap_y + 0.45)
    cap_half = COMPENSATION_CAP / 2 + 0.6
    drawing.box("m5", track["p1b"] - 1.0, cap_y - cap_half, track["ngate"] + cap_half, cap_y + cap_half)
    drawing.stack("m3", "m5", track["p1b"], cap_y)

    # TRANSISTORS
    # Each device: gate on a Metal1 bar above, source on a Metal1 bar below, drain on a Metal2
    # bar across the middle; a Metal2 stub takes each routed terminal right to its track.
    amp_n = ("nmos", AMP_NMOS_FINGER * AMP_FINGERS, AMP_LENGTH, AMP_FINGERS)
    amp_p = ("pmos", AMP_PMOS_FINGER * AMP_FINGERS, AMP_LENGTH, AMP_FINGERS)
    devices = [  # device, gate, drain, source
        (amp_p, "pgate", "vout", "vdd"),
        (amp_n, "ngate", "vout", "vss"),
        (("nmos", *BIAS_SWITCH), names["gbn"], "ngate", names["bn"]),
        (("nmos", *BIAS_SWITCH), names["gbp"], "pgate", names["bp"]),
        (("nmos", *RESET_SWITCH), names["grst"], "vout", "vcm"),
        (("nmos", *INPUT_SWITCH), names["gin"], names["vin"], "plate"),
    ]
    cells = [drawing.pcell(kind, w=f"{snap(width)}u", l=f"{length}u", ng=fingers)
             for (kind, width, length, fingers), *_ in devices]
    edge = x0 - DEVICE_EDGE
    tap_x = edge - max(drawing.shapes(cell, "m1")[-1][2] for cell in cells) - 4.0
    y = row_y(ROWS - 1) + half
    reach = {net: [] for net in track}
    for row in GATE_OF_ROW:
        reach["plate"].append(row_y(row) - STRAP_OFFSET)
        reach["vout"].append(row_y(row) + STRAP_OFFSET)
    reach["ngate"].append(spans["ngate"][0])
    reach["pgate"].append(spans["pgate"][0])
    reach["p1b"].append(cap_y)
    for cell, ((kind, width, length, fingers), gate, drain, source) in zip(cells, devices):
        strips = drawing.shapes(cell, "m1")
        poly = drawing.shapes(cell, "poly")
        finger = width / fingers
        device_width = strips[-1][2] + 0.07
        x = edge - device_width
        y -= finger + 0.6
        drawing.place(cell, x, y)

        # gate
        gate_y = y + finger + 0.37
        drawing.box("poly", x + poly[0][0], y + finger + 0.18, x + poly[-1][2], y + finger + 0.56)
        count = max(1, int((poly[-1][2] - poly[0][0] - 0.1) / 0.36))
        start = x + (poly[0][0] + poly[-1][2]) / 2 - (count - 1) * 0.18
        for i in range(count):
            drawing.box("cont", start + i * 0.36 - 0.08, gate_y - 0.08, start + i * 0.36 + 0.08, gate_y + 0.08)
        drawing.box("m1", x + poly[0][0] - 0.05, gate_y - 0.13, x + poly[-1][2] + 0.05, gate_y + 0.13)

        # source and drain strips
        drains = strips[1::2]
        sources = strips[0::2]
        for left, _, right, _ in sources:
            drawing.box("m1", x + left, y - 0.55, x + right, y + 0.1)
        source_y = y - 0.4
        drawing.box("m1", x + sources[0][0], source_y - 0.15, x + sources[-1][2], source_y + 0.15)
        drain_y = y + finger / 2
        for left, _, right, _ in drains:
            middle = x + (left + right) / 2
            drawing.box("m1", middle - 0.145, drain_y - 0.25, middle + 0.145, drain_y + 0.25)
            drawing.box("v1", middle - 0.095, drain_y - 0.095, middle + 0.095, drain_y + 0.095)
        drain_left = x + (drains[0][0] + drains[0][2]) / 2 - 0.25
        drain_right = x + (drains[-1][0] + drains[-1][2]) / 2 + 0.25

        # terminals to tracks, or labels for the ports that end here
        via_x = x + device_width + 0.5
        for net, level, terminal_y, terminal_left, terminal_right in (
                (gate, "m1", gate_y, x + poly[0][0], x + poly[-1][2]),
                (drain, "m2", drain_y, drain_left, drain_right),
                (source, "m1", source_y, x + sources[0][0], x + sources[-1][2])):
            if net in track:
                if level == "m1":
                    drawing.box("m1", terminal_right - 0.1, terminal_y - 0.15, via_x, terminal_y + 0.15)
                    drawing.via("m1", via_x, terminal_y)
                drawing.box("m2", terminal_left if level == "m2" else via_x, terminal_y - 0.25,
                            track[net] + 0.3, terminal_y + 0.25)
                drawing.via("m2", track[net], terminal_y)
                reach[net].append(terminal_y)
            elif net == "vss":
                drawing.box("m1", tap_x + 0.5, terminal_y - 0.15, x + sources[-1][2], terminal_y + 0.15)
            else:
                if level == "m2":
                    drawing.box("m2", terminal_left, terminal_y - 0.25, drain_right, terminal_y + 0.25)
                drawing.label(level, names.get(net, net), terminal_left + 0.2, terminal_y)

        # bulk
        if kind == "pmos":
            # n-well tie drawn by hand: the ntap1 PCell's own buried layer trips NBL.a here
            drawing.box("activ", x - 2.0, source_y - 0.75, x - 1.0, source_y + 0.75)
            for i in range(2):
                for j in range(4):
                    cx, cy = x - 1.67 + i * 0.34, source_y - 0.51 + j * 0.34
                    drawing.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
            drawing.box("m1", x - 1.9, source_y - 0.65, x - 1.1, source_y + 0.65)
            drawing.box("nwell", x - 2.3, y - 1.5, x + device_width + 0.31, y + finger + 0.9)
            drawing.box("m1", x - 1.5, source_y - 0.15, x + sources[0][2], source_y + 0.15)
        y -= DEVICE_GAP

    # substrate tie along the transistor column
    bottom = y - 1.0
    height = row_y(ROWS - 1) + half - bottom
    drawing.place(drawing.pcell("ptap1", w="1u", l=f"{snap(height)}u"), tap_x, bottom)
    for net in ("plate", "vout", "ngate", "pgate"):
        drawing.label("m3", names[net], track[net], min(reach[net]))
    return track, reach, tap_x, bottom


def draw_buses(drawing, track, reach, tap_x, tap_bottom, ring_left, ring_bottom):
    """vss, vdd, vcm and p1b below everything, joining both sides, and the tracks down to them."""
    low = min(tap_bottom, ring_bottom)
    buses = {"vss": low - 2.0, "vdd": low - 3.5, "vcm": low - 5.0, "p1b": low - 6.5}
    for net, y in buses.items():
        end = tap_x + 0.5 if net == "vss" else track[net]
        drawing.box("m4", end - 0.5, y - 0.5, -end + 0.5, y + 0.5)
        drawing.label("m4", net, 0.0, y)
    for side in (False, True):
        drawing.mirror = side
        for net, ys in reach.items():
            if net in buses:
                ys = ys + [buses[net]]
                drawing.via("m3", track[net], buses[net], 2, 2)
            drawing.box("m3", track[net] - TRACK / 2, min(ys) - 0.3, track[net] + TRACK / 2, max(ys) + 0.3)
        top = max(max(reach["ngate"]), max(reach["pgate"])) + 1.0
        for offset in SHIELD_TRACKS:
            x = ring_left - offset
            drawing.box("m3", x - 0.25, buses["vss"] - 0.3, x + 0.25, top)
            drawing.via("m3", x, buses["vss"])
        drawing.box("m1", tap_x, buses["vss"] - 0.4, tap_x + 1.0, tap_bottom + 1.0)
        drawing.stack("m1", "m4", tap_x + 0.5, buses["vss"])
    drawing.mirror = False
    drawing.box("m5", -3.0, buses["vss"] - 0.5, 3.0, ring_bottom + 0.5)
    for x in (-2.0, -1.0, 0.0, 1.0, 2.0):
        drawing.box("v4", x - 0.095, buses["vss"] - 0.095, x + 0.095, buses["vss"] + 0.095)


def plot():
    """Writes the committed picture of the layout from the GDS just built."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(KIT.parent / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 1200, 560)
    print(f"wrote {PNG.relative_to(ROOT)}")


def main():
    drawing = Drawing()
    ring_left, ring_bottom = draw_array(drawing)
    for side, suffix in ((False, "p"), (True, "n")):
        drawing.mirror = side
        names = {"plate": f"plate{suffix}", "vout": f"vout{suffix}", "ngate": f"ngate{suffix}",
                 "pgate": f"pgate{suffix}", "gbn": f"gbn{suffix}", "gbp": f"gbp{suffix}",
                 "bn": f"bn{suffix}", "bp": f"bp{suffix}", "grst": f"grst{suffix}",
                 "gin": f"gin{suffix}", "vin": f"vin{suffix}", "vdd": "vdd", "vcm": "vcm", "p1b": "p1b"}
        track, reach, tap_x, tap_bottom = draw_side(drawing, ring_left, names)
    drawing.mirror = False
    draw_buses(drawing, track, reach, tap_x, tap_bottom, ring_left, ring_bottom)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(GDS))
    box = drawing.top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")
    if "--plot" in sys.argv[1:]:
        plot()


if __name__ == "__main__":
    main()
