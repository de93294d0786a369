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
AMP_LENGTH = 0.3             # as spice/classab_amp.spice
AMP_FINGERS = 6
AMP_NMOS_FINGER = 4.0           # finger width
AMP_PMOS_FINGER = 7.0
INPUT_SWITCH = (18.0, 0.13, 3)  # total width, length, fingers
BIAS_SWITCH = (24.0, 0.13, 6)
RESET_SWITCH = (24.0, 0.13, 6)

# ARRAY
CAP_GAP = 2.0                   # MIM to MIM, so 0.8 between bottom plates
PITCH = UNIT_CAP + CAP_GAP
COLUMNS, ROWS = 12, 6           # 4 x 10 core inside a ring of dummies
RING = 2.4                      # dummy ring beyond the outer MIM edges
PLATE_EDGE = 0.6                # bottom plate beyond the MIM
VIA_OFFSET = 1.5                # Via4 from a unit's centre towards its exit
SPUR_WIDTH = 0.4                # Metal4 from a unit to its collector or exit

# Core pattern of side p by row and by column counted from the axis: Cs to the plate, Cf to
# the output. The NMOS gate takes the two middle rows and the PMOS gate the outer ones, so each
# row's top plates are one net and both gate groups are centred on the array's middle.
# Bottom plates of one net that touch are joined on Metal5. Two plates 0.8 um apart couple
# about 0.44 fF, so the six Cf units form one island (nine edges against Cs) that still
# reaches both gate groups' middle columns; it leaves through the bottom dummy row and the
# plate units through the top one, so no bottom-plate wire passes under a unit of the other net.
GATE_OF_ROW = {1: "pgate", 2: "ngate", 3: "ngate", 4: "pgate"}
FEEDBACK_UNITS = {(1, 2), (1, 3), (4, 2), (2, 2), (2, 3), (3, 2)}
OUTPUT_EXIT = 3                 # column of the row-1 Cf unit that takes the output down

# Metal tracks left of the array (side p), as distances from the ring's outer edge
PLATE_TRACK = 1.5
NGATE_TRACK = 6.0
PGATE_TRACK = 10.5
P1B_TRACK = 14.0
DEVICE_EDGE = 16.5              # right edge of the switch column
TRACK = 1.0                     # Metal3 track width
GATE_RUN = 1.3                  # NMOS gate run above the PMOS gate bar, under the amplifiers' row

# Amplifier row under the array (side p): PMOS, NMOS and reset switch from the outside in
AMP_DROP = 2.5                  # ring's lower edge to the gate bars
AMP_START = 2.6                 # NMOS gate track to the PMOS device
AMP_GAP = 2.5
BUS_GAP = 1.5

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


def unit_x(k):
    """Centre of the side-p core column k counted from the axis."""
    return column_x(COLUMNS // 2 - 1 - k)


def bottom_net(row, k):
    return "vout" if (row, k) in FEEDBACK_UNITS else "plate"


def draw_device(drawing, cell, spec, x, y):
    """One MOS PCell with its gate bar, source bar and drain pads; returns the terminals."""
    kind, width, length, fingers = spec
    strips = drawing.shapes(cell, "m1")
    poly = drawing.shapes(cell, "poly")
    finger = width / fingers
    device_width = strips[-1][2] + 0.07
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
    drawing.box("m2", drain_left, drain_y - 0.25, drain_right, drain_y + 0.25)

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
    return {
        "width": device_width, "finger": finger,
        "gate": (gate_y, x + poly[0][0], x + poly[-1][2]),
        "drain": (drain_y, drain_left, drain_right),
        "source": (source_y, x + sources[0][0], x + sources[-1][2]),
    }


def draw_side(drawing, ring_left, ring_bottom, names):
    """Core wiring, tracks, switches and amplifiers of one side, drawn as side p."""
    x0 = ring_left
    half = UNIT_CAP / 2
    plate_half = half + PLATE_EDGE
    track = {net: x0 - offset for net, offset in (
        ("plate", PLATE_TRACK), ("ngate", NGATE_TRACK), ("pgate", PGATE_TRACK), ("p1b", P1B_TRACK))}
    reach = {net: [] for net in track}
    sides = COLUMNS // 2 - 1

    # BOTTOM PLATES
    # Touching plates of one net are filled across their gap on Metal5
    for row in GATE_OF_ROW:
        for k in range(sides):
            x, y = unit_x(k), row_y(row)
            if k + 1 < sides and bottom_net(row, k + 1) == bottom_net(row, k):
                drawing.box("m5", x - PITCH + plate_half, y - plate_half, x - plate_half, y + plate_half)
            if row + 1 in GATE_OF_ROW and bottom_net(row + 1, k) == bottom_net(row, k):
                drawing.box("m5", x - plate_half, y + plate_half, x + plate_half, y + PITCH - plate_half)

    # plate collector under the top dummy row, one spur to each plate unit of row 4
    top_row = max(GATE_OF_ROW)
    collector_y = row_y(top_row + 1)
    spurs = [k for k in range(sides) if bottom_net(top_row, k) == "plate"]
    for k in spurs:
        x = unit_x(k)
        drawing.box("m4", x - SPUR_WIDTH / 2, row_y(top_row) + VIA_OFFSET, x + SPUR_WIDTH / 2, collector_y)
        drawing.via("m4", x, row_y(top_row) + VIA_OFFSET, 3, 1)
    drawing.box("m4", track["plate"] - TRACK / 2, collector_y - SPUR_WIDTH / 2,
                unit_x(min(spurs)) + SPUR_WIDTH / 2, collector_y + SPUR_WIDTH / 2)
    drawing.via("m3", track["plate"], collector_y, 2, 2)
    reach["plate"].append(collector_y)

    # TOP PLATE STRAPS
    for row, gate in GATE_OF_ROW.items():
        y = row_y(row)
        drawing.box("tm2", track[gate] - 1.0, y - 1.0, unit_x(0) + 1.0, y + 1.0)
        for k in range(sides):
            drawing.box("tv2", unit_x(k) - 0.45, y - 0.45, unit_x(k) + 0.45, y + 0.45)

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
        reach[gate].append(low)
        drawing.place(compensation, x - COMPENSATION_CAP / 2, cap_y - COMPENSATION_CAP / 2)
        drawing.box("tm1", x - 1.0, cap_y - 1.0, x + 1.0, cap_y + 1.0)
        drawing.box("tv2", x - 0.45, cap_y - 0.45, x + 0.45, cap_y + 0.45)
    cap_half = COMPENSATION_CAP / 2 + 0.6
    drawing.box("m5", track["p1b"] - 1.0, cap_y - cap_half, track["ngate"] + cap_half, cap_y + cap_half)
    drawing.stack("m3", "m5", track["p1b"], cap_y)
    reach["p1b"].append(cap_y)

    # SWITCH COLUMN
    # Input switch at the top beside the plate collector, each gate-bias switch just under
    # its trunk's lower end so that the gate tracks only run down to the amplifiers
    edge = x0 - DEVICE_EDGE
    column = [  # device, gate, drain, source, lower edge
        (("nmos", *INPUT_SWITCH), names["gin"], names["vin"], "plate", None),
        (("nmos", *BIAS_SWITCH), names["gbn"], "ngate", names["bn"], spans["ngate"][0] - 4.0),
        (("nmos", *BIAS_SWITCH), names["gbp"], "pgate", names["bp"], spans["pgate"][0] - 4.0),
    ]
    cells = [drawing.pcell(kind, w=f"{snap(width)}u", l=f"{length}u", ng=fingers)
             for (kind, width, length, fingers), *_ in column]
    widths = [drawing.shapes(cell, "m1")[-1][2] + 0.07 for cell in cells]
    tap_x = edge - max(widths) - 4.0
    tap_bottom = None
    for cell, width, (spec, gate, drain, source, y) in zip(cells, widths, column):
        finger = spec[1] / spec[3]
        if y is None:
            y = row_y(ROWS - 1) + half - finger - 0.6
        x = edge - width
        terminals = draw_device(drawing, cell, spec, x, y)
        tap_bottom = y - 1.5
        via_x = x + width + 0.5
        for net, level in ((gate, "m1"), (drain, "m2"), (source, "m1")):
            terminal = "gate" if net == gate else "drain" if net == drain else "source"
            terminal_y, left, right = terminals[terminal]
            if net in track:
                if level == "m1":
                    drawing.box("m1", right - 0.1, terminal_y - 0.15, via_x, terminal_y + 0.15)
                    drawing.via("m1", via_x, terminal_y)
                drawing.box("m2", left if level == "m2" else via_x, terminal_y - 0.25,
                            track[net] + 0.3, terminal_y + 0.25)
                drawing.via("m2", track[net], terminal_y)
                reach[net].append(terminal_y)
            else:
                drawing.label(level, net, left + 0.2, terminal_y)
    top = row_y(ROWS - 1) + half
    drawing.place(drawing.pcell("ptap1", w="1u", l=f"{snap(top - tap_bottom)}u"), tap_x, tap_bottom)

    # AMPLIFIER ROW
    # Gate bars level just under the ring. The PMOS gate comes straight in from the left; the
    # NMOS gate runs above the PMOS device, so the gate tracks never cross the output.
    gate_y = ring_bottom - AMP_DROP
    amp_n = ("nmos", AMP_NMOS_FINGER * AMP_FINGERS, AMP_LENGTH, AMP_FINGERS)
    amp_p = ("pmos", AMP_PMOS_FINGER * AMP_FINGERS, AMP_LENGTH, AMP_FINGERS)
    reset = ("nmos", *RESET_SWITCH)
    x = track["ngate"] + AMP_START
    amps = {}
    for name, spec in (("amp_p", amp_p), ("amp_n", amp_n), ("reset", reset)):
        kind, width, length, fingers = spec
        cell = drawing.pcell(kind, w=f"{snap(width)}u", l=f"{length}u", ng=fingers)
        finger = width / fingers
        amps[name] = draw_device(drawing, cell, spec, x, gate_y - 0.37 - finger)
        amps[name]["x"] = x
        x += amps[name]["width"] + AMP_GAP

    # gates
    _, left, right = amps["amp_p"]["gate"]
    drawing.box("m2", track["pgate"] - 0.3, gate_y - 0.25, left + 0.6, gate_y + 0.25)
    drawing.via("m1", left + 0.3, gate_y + 0.17)
    drawing.via("m2", track["pgate"], gate_y)
    reach["pgate"].append(gate_y)
    run_y = gate_y + GATE_RUN
    _, left, right = amps["amp_n"]["gate"]
    drawing.box("m2", track["ngate"] - 0.3, run_y - 0.25, left + 0.55, run_y + 0.25)
    drawing.box("m2", left + 0.05, gate_y, left + 0.55, run_y)
    drawing.via("m1", left + 0.3, gate_y + 0.17)
    drawing.via("m2", track["ngate"], run_y)
    reach["ngate"].append(run_y)
    _, left, right = amps["reset"]["gate"]
    drawing.label("m1", names["grst"], left + 0.2, gate_y)

    # output: drains joined on Metal2, then up through the bottom dummy row on Metal4
    exit_x = unit_x(OUTPUT_EXIT)
    output_y = amps["amp_n"]["drain"][0]
    p_y, _, p_right = amps["amp_p"]["drain"]
    jog = p_right + (amps["amp_n"]["x"] - p_right) / 2
    drawing.box("m2", p_right - 0.1, p_y - 0.25, jog + 0.25, p_y + 0.25)
    drawing.box("m2", jog - 0.25, p_y - 0.25, jog + 0.25, output_y + 0.25)
    drawing.box("m2", jog - 0.25, output_y - 0.25, exit_x + 0.3, output_y + 0.25)
    drawing.stack("m2", "m4", exit_x, output_y)
    exit_y = row_y(1) - VIA_OFFSET
    drawing.box("m4", exit_x - SPUR_WIDTH / 2, output_y, exit_x + SPUR_WIDTH / 2, exit_y)
    drawing.via("m4", exit_x, exit_y, 3, 1)
    drawing.label("m2", names["vout"], amps["amp_n"]["drain"][1] + 0.2, output_y)

    # substrate tie under the NMOS devices, joined to the NMOS source
    n_x = amps["amp_n"]["x"]
    source_y, left, right = amps["amp_n"]["source"]
    tap_top = source_y - 1.0
    tap_width = amps["reset"]["x"] + amps["reset"]["width"] + 0.3 - (n_x - 0.3)
    drawing.place(drawing.pcell("ptap1", w=f"{snap(tap_width)}u", l="1u"), n_x - 0.3, tap_top - 1.0)
    drawing.box("m1", left, tap_top - 0.5, left + 0.4, source_y)

    # tracks
    for net, ys in reach.items():
        drawing.box("m3", track[net] - TRACK / 2, min(ys) - 0.3, track[net] + TRACK / 2, max(ys) + 0.3)
    for net in ("plate", "ngate", "pgate"):
        drawing.label("m3", names[net], track[net], min(reach[net]))

    sources = {
        "vdd": amps["amp_p"]["source"], "vss": amps["amp_n"]["source"], "vcm": amps["reset"]["source"]}
    low = min(tap_top - 1.0, amps["amp_p"]["source"][0] - 1.6)
    return {"track": track, "p1b_top": cap_y, "tap_x": tap_x, "tap_bottom": tap_bottom, "sources": sources, "low": low}


def draw_buses(drawing, side, ring_bottom):
    """vss, vdd, vcm and p1b under everything, joining both sides, and the drops to them."""
    low = side["low"]
    buses = {"vss": low - BUS_GAP, "vdd": low - 2 * BUS_GAP, "vcm": low - 3 * BUS_GAP, "p1b": low - 4 * BUS_GAP}
    ends = {"vss": side["tap_x"] + 0.5, "p1b": side["track"]["p1b"]}
    for net in ("vdd", "vcm"):
        ends[net] = side["sources"][net][1] + 0.5
    for net, y in buses.items():
        drawing.box("m4", ends[net] - 0.5, y - 0.5, -ends[net] + 0.5, y + 0.5)
        drawing.label("m4", net, 0.0, y)
    for mirror in (False, True):
        drawing.mirror = mirror
        x = side["track"]["p1b"]
        drawing.box("m3", x - TRACK / 2, buses["p1b"] - 0.3, x + TRACK / 2, side["p1b_top"])
        drawing.via("m3", x, buses["p1b"], 2, 2)
        for net, (y, left, right) in side["sources"].items():
            # via pads hang below the source bar, clear of the drain strips
            x, y = left + 0.5, y - 0.2
            drawing.stack("m1", "m3", x, y)
            drawing.box("m3", x - 0.3, buses[net] - 0.3, x + 0.3, y)
            drawing.via("m3", x, buses[net])
        drawing.box("m1", side["tap_x"], buses["vss"] - 0.4, side["tap_x"] + 1.0, side["tap_bottom"] + 1.0)
        drawing.stack("m1", "m4", side["tap_x"] + 0.5, buses["vss"])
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
    for mirror, suffix in ((False, "p"), (True, "n")):
        drawing.mirror = mirror
        names = {"plate": f"plate{suffix}", "vout": f"vout{suffix}", "ngate": f"ngate{suffix}",
                 "pgate": f"pgate{suffix}", "gbn": f"gbn{suffix}", "gbp": f"gbp{suffix}",
                 "bn": f"bn{suffix}", "bp": f"bp{suffix}", "grst": f"grst{suffix}",
                 "gin": f"gin{suffix}", "vin": f"vin{suffix}"}
        side = draw_side(drawing, ring_left, ring_bottom, names)
    drawing.mirror = False
    draw_buses(drawing, side, ring_bottom)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(GDS))
    box = drawing.top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")
    if "--plot" in sys.argv[1:]:
        plot()


if __name__ == "__main__":
    main()
