import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column import HEIGHT, PITCH, STRAP_VDD, VDDA, VSS_STRAP, VSSA_TRUNK, WORDS, center, draw_column, row_origins
from control import draw_control, draw_input_latch
from decoder import draw_decoder
from power import decap_size, draw_decap, draw_footer_gate, draw_footer_slice, draw_header

LAYERS = {
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXTS = {"metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25), "topmetal1": (126, 25)}
LEF_NAMES = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
             "topmetal1": "TopMetal1"}
CUT = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1"]

COLUMNS = 8
ARRAY_WIDTH = COLUMNS * PITCH
BITS = COLUMNS

# the array's ground and supply joins over the array: VDDA on metal3 at the rows' supply edges, out to a
# metal4 strap right of the last column; metal5 lines join the columns' VSSA trunks, VDD and VSS straps
VDDA_STRAP = (ARRAY_WIDTH + 0.45, ARRAY_WIDTH + 1.25)
RIGHT_EDGE = ARRAY_WIDTH + 1.70

# power stripes on TopMetal1, vertical as the kit's TopMetal1 runs, over the columns from the bottom edge to
# the top; the decap's plates take TopMetal1 over the left part
STRIPES = (("VDD", 1.55), ("VSS", 5.75), ("VDDA", 9.95), ("VDD", 14.15), ("VSS", 18.35), ("VDDA", 22.55))
STRIPE_WIDTH = 2.0

# metal5 lines over the array that the stripes and straps land on, and that join the VSSA trunks
MESH = (("VSS", 21.0), ("VDD", 24.0), ("VSSA", 27.0), ("VDDA", 30.0),
        ("VSS", 35.5), ("VDD", 38.5), ("VSSA", 41.5), ("VDDA", 44.5))
MESH_WIDTH = 1.0


# the kit's drawing grid in database units
GRID = 5

# a wire's end past the centre of its last via: half the cut and the endcap enclosure
END = 0.145


def um(value):
    return round(value * 1000)


class Pen:
    """Boxes in um, one region per layer, merged when the cell is finished."""

    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.regions[layer].insert(db.Box(*(GRID * round(um(value) / GRID) for value in (x1, y1, x2, y2))))

    def cut(self, layer, x, y):
        x, y = (GRID * round(um(value) / GRID) / 1000 for value in (x, y))
        half = CUT[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, x, y, low, high, pad=(0.10, 0.36)):
        """A stack of vias from metal low to metal high at (x, y), with pads (half width, half height) on the
        metals between, tall by default so that neighbours 0.41 apart keep their space."""
        first, last = STACK.index(low), STACK.index(high)
        for index in range(first + 1, last, 2):
            self.cut(STACK[index], x, y)
        for index in range(first + 2, last, 2):
            self.box(STACK[index], x - pad[0], y - pad[1], x + pad[0], y + pad[1])

    def horizontal(self, layer, x1, x2, y, width=0.20):
        """A wire from x1 to x2, its ends past both via centres by the endcap."""
        self.box(layer, min(x1, x2) - END, y - width / 2, max(x1, x2) + END, y + width / 2)

    def vertical(self, layer, x, y1, y2, width=0.20):
        self.box(layer, x - width / 2, min(y1, y2) - END, x + width / 2, max(y1, y2) + END)

    def label(self, name, layer, x, y):
        self.labels.append((name, layer, x, y))

    def finish(self, layout, cell):
        for name, region in self.regions.items():
            cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        for name, layer, x, y in self.labels:
            cell.shapes(layout.layer(*TEXTS[layer])).insert(db.DText(name, x, y))


def strip_texts(layout, cell):
    """Labels of a leaf would name its nets in the flattened macro and short equal names across copies."""
    for child in [cell.cell_index(), *cell.called_cells()]:
        for index in layout.layer_indexes():
            layout.cell(child).shapes(index).clear(db.Shapes.STexts)


def supply_edges(rows):
    """Heights of the row edges where two mirrored cells share their supplies, away from the array's ends."""
    return [rows[position] + HEIGHT for position in range(0, WORDS, 2)]


def array(layout, top, pen):
    column = draw_column(layout)
    strip_texts(layout, column)
    for bit in range(COLUMNS):
        top.insert(db.CellInstArray(column.cell_index(), db.Trans(um(bit * PITCH), 0)))
    rows = row_origins()

    # VDDA out to its strap
    edges = supply_edges(rows)
    for y in edges:
        pen.box("metal3", 0.0, y - 0.15, VDDA_STRAP[1], y + 0.15)
        for bit in range(COLUMNS):
            pen.cut("via2", bit * PITCH + center(VDDA), y)
        pen.cut("via3", center(VDDA_STRAP), y)
    pen.box("metal4", VDDA_STRAP[0], edges[0] - 0.3, VDDA_STRAP[1], edges[-1] + 0.3)
    return column.dbbox().top


class Placed:
    """A leaf placed in the core: its pins moved by the same transformation."""

    def __init__(self, top, cell, pins, trans):
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.pins = {name: (layer, box.transformed(trans)) for name, (layer, box) in pins.items()}
        self.box = cell.dbbox().transformed(trans)

    def x(self, name):
        return self.pins[name][1].center().x

    def y(self, name):
        return self.pins[name][1].center().y

    def __getitem__(self, name):
        return self.pins[name][1]


def place(layout, top, drawn, x, y, orient=db.DTrans.R0):
    """Place a drawn (cell, pins) turned by orient, its bounding box's lower left corner at (x, y)."""
    cell, pins = drawn
    strip_texts(layout, cell)
    turn = db.DTrans(orient)
    box = cell.dbbox().transformed(turn)
    return Placed(top, cell, pins, db.DTrans(x - box.left, y - box.bottom) * turn)


def mesh(pen, bottom, top):
    """Metal5 lines over the array on each column's strap of their net, and the stripes on their lines."""
    straps = {"VDD": [center(STRAP_VDD)], "VSS": [center(VSS_STRAP)], "VSSA": [center(VSSA_TRUNK) - 0.21, center(VSSA_TRUNK) + 0.21]}
    for net, y in MESH:
        pen.box("metal5", 0.0, y - MESH_WIDTH / 2, VDDA_STRAP[1], y + MESH_WIDTH / 2)
        if net == "VDDA":
            pen.via(center(VDDA_STRAP), y, "metal4", "metal5")
        else:
            for bit in range(COLUMNS):
                for x in straps[net]:
                    pen.cut("via4", bit * PITCH + x, y)
        for name, x in STRIPES:
            if name == net:
                pen.cut("topvia1", x, y)
    stripes = []
    for name, x in STRIPES:
        stripe = db.DBox(x - STRIPE_WIDTH / 2, bottom, x + STRIPE_WIDTH / 2, top)
        pen.box("topmetal1", stripe.left, stripe.bottom, stripe.right, stripe.top)
        stripes.append((name, stripe))
    return stripes


def lef(path, name, size, pins, obstructions):
    """LEF abstract: pins as given, obstructions over every other metal."""
    width, height = size
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {name}", "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for pin in pins:
        lines += [f"  PIN {pin['name']}", f"    DIRECTION {pin['direction']} ;", f"    USE {pin['use']} ;"]
        if pin["use"] in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, box in pin["shapes"]:
            lines += [f"      LAYER {LEF_NAMES[layer]} ;",
                      f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
        lines += ["    END", f"  END {pin['name']}"]
    lines.append("  OBS")
    for layer, boxes in obstructions:
        lines.append(f"    LAYER {LEF_NAMES[layer]} ;")
        lines += [f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;" for box in boxes]
    lines += ["  END", f"END {name}", "END LIBRARY", ""]
    Path(path).write_text("\n".join(lines))


# the bottom band: a footer slice under each column, then a row of input latches whose D inputs are
# pins; the address latches are mirrored so that each one's QB lies left of its Q, as the
# predecoders take them
LATCH_GAP = 0.30
LEFT_LATCHES = ("A3", "A2", "A1", "A0", "CE", "WE")
MIRRORED = ("A3", "A2", "A1", "A0")

# the control block turned over left of the header, clear of the address lines, its top edge just below
# the decoder's pins, and the header turned on its side; the footer's gate sits right of the array at the
# height of the PDC line
CONTROL_LEFT = -17.36
CONTROL_TOP = 16.48
HEADER_AT = (-7.89, 7.70)
FOOTER_GATE_AT = (25.05, 0.045)
PIN_HEIGHT = 0.50


def bottom_band(layout, top, pen):
    """Footer slices and the latch row, with the D and Q tracks through them and the pins."""
    slice_cell, slice_pins = draw_footer_slice(layout)
    slice_height = slice_cell.dbbox().height()
    slices = [place(layout, top, (slice_cell, slice_pins), bit * PITCH, -slice_height) for bit in range(BITS)]
    latch_cell, latch_pins = draw_input_latch(layout)
    latch_top = -slice_height - LATCH_GAP
    bottom = latch_top - latch_cell.dbbox().height()
    latches = {}
    for index, name in enumerate(LEFT_LATCHES):
        orient = db.DTrans.M90 if name in MIRRORED else db.DTrans.R0
        latches[name] = place(layout, top, (latch_cell, latch_pins), (index - len(LEFT_LATCHES)) * PITCH, bottom, orient)
    for bit in range(BITS):
        latches[f"D{bit}"] = place(layout, top, (latch_cell, latch_pins), bit * PITCH, bottom)

    # each column's D from its latch, and its Q down to the pin
    pins = {}
    for bit in range(BITS):
        latch = latches[f"D{bit}"]
        output = latch["Q"]
        pen.box("metal2", output.left, output.top, output.right, 0.0)
        x = bit * PITCH + 1.59
        pen.box("metal2", x - 0.10, bottom, x + 0.10, 0.0)
        pins[f"Q{bit}"] = ("metal2", db.DBox(x - 0.25, bottom, x + 0.25, bottom + PIN_HEIGHT))
        pins[f"D{bit}"] = latch.pins["D"]
        pen.box("metal2", *box_of(pins[f"Q{bit}"]))
    for name in LEFT_LATCHES:
        pins[name] = latches[name].pins["D"]
    return slices, latches, pins, bottom, latch_top


# metal3 tracks of the channel between the latch row and the control block, each shared by jogs that do
# not overlap
TRACKS = {
    "A3B": -2.35, "A2": -2.35, "A0": -2.35, "PD": -2.35,
    "A3": -1.85, "A1": -1.85, "PDB": -1.85, "CLK": -1.85,
    "A2B": -1.35, "CLKE": -1.35,
    "A1B": -0.85, "CE": -0.85,
    "A0B": -0.35,
    "WEN": 0.15,
    "WE": 0.65,
    "LATGB": 1.15,
}

# column periphery lines that the left part and the footer's gate join, by centre height
LINES = {"VDD": 0.725, "VDDP": 1.235, "PDC": 1.745, "LE": 2.255, "VSS": 15.20, "WEN": 15.98, "PCHB": 50.18}
PIN_VIA = 17.10
GB_TAP = 0.40
JOG_LEAST = 0.75

# CLK rises to the control block's top edge at x CLK_RISER and turns along y CLK_JOG; the through
# track of a latch lies THROUGH from its left edge
CLK_RISER = -2.40
CLK_JOG = 16.33
THROUGH = 1.59
PIN_WIDTH = 0.50
PIN_SPACE = 0.21

# supply lines of the left part, and the decap: three stacks of one plate each up the left part, over
# the periphery and clear of the bitlines, their buses carried right to BUS_END
VDD_LINE = 14.00
DECAP_LEFT = -18.80
DECAP_MARGIN = 0.10
DECAP_GAP = 1.10
BUS_END = -1.10
VSS_TRUNK = -4.60
BOTTOM_VSS = -5.70
COLUMN_VDDP = -1.80
CONTROL_VDDP = -18.50

# the footer's gate: where its wires run, right of the array
FOOTER_HEIGHT = 2.50
GATE_VDD = 25.30
LATCH_VDDP = 24.725
FOOTER_ON_X = 26.90
VSSA_X = 27.48
RET_X = 26.30
LINE_HALF = 0.15


def line(pen, name, x1, x2):
    """A column periphery line carried on past its edge."""
    pen.box("metal3", x1, LINES[name] - LINE_HALF, x2, LINES[name] + LINE_HALF)


def jog(pen, name, x1, x2):
    """A track's jog, at least long enough for the metal3 area rule."""
    grow = max(0.0, (JOG_LEAST - abs(x2 - x1) - 2 * END) / 2)
    pen.horizontal("metal3", min(x1, x2) - grow, max(x1, x2) + grow, TRACKS[name])


def wiring(pen, decoder, control, header, gate, latches, pins, sheet):
    # address lines: each latch output up to its track, across, and up to the predecoder
    for bit in range(4):
        for name, side in ((f"A{bit}", "Q"), (f"A{bit}B", "QB")):
            start = latches[f"A{bit}"][side]
            x1, x2, y = start.center().x, decoder.x(name), TRACKS[name]
            pen.vertical("metal2", x1, start.top - 0.1, y)
            pen.via(x1, y, "metal2", "metal3")
            jog(pen, name, x1, x2)
            pen.via(x2, y, "metal3", "metal4")
            pen.vertical("metal4", x2, y, PIN_VIA)
            pen.via(x2, PIN_VIA, "metal2", "metal4")

    # CE and WE from their latches to the control block's bottom edge
    for name in ("CE", "WE"):
        start = latches[name]["Q"]
        x1, x2, y = start.center().x, control.x(name), TRACKS[name]
        pen.vertical("metal2", x1, start.top - 0.1, y)
        pen.via(x1, y, "metal2", "metal3")
        jog(pen, name, x1, x2)
        pen.via(x2, y, "metal2", "metal3")
        pen.vertical("metal2", x2, y, control[name].bottom + 0.1)

    # CLKE from the control block's bottom edge to the row drivers
    x1, x2, y = control.x("CLKE"), decoder.x("CLKE"), TRACKS["CLKE"]
    pen.vertical("metal2", x1, control["CLKE"].bottom + 0.1, y)
    pen.via(x1, y, "metal2", "metal3")
    jog(pen, "CLKE", x1, x2)
    pen.via(x2, y, "metal3", "metal4")
    pen.vertical("metal4", x2, y, PIN_VIA)
    pen.via(x2, PIN_VIA, "metal2", "metal4")

    # WEN down from the control block, across and up the array's edge to the write drivers' line
    x1, x2, y = control.x("WEN"), -0.30, TRACKS["WEN"]
    pen.vertical("metal2", x1, control["WEN"].bottom + 0.1, y)
    pen.via(x1, y, "metal2", "metal3")
    jog(pen, "WEN", x1, x2)
    pen.via(x2, y, "metal3", "metal4")
    pen.vertical("metal4", x2, y, LINES["WEN"])
    pen.via(x2, LINES["WEN"], "metal3", "metal4")
    line(pen, "WEN", x2 - END, 0.0)

    # LE onto the read buffers' line, carried left under the control block
    x = control.x("LE")
    pen.vertical("metal2", x, control["LE"].bottom + 0.1, LINES["LE"])
    pen.via(x, LINES["LE"], "metal2", "metal3")
    line(pen, "LE", x - END, 0.0)

    # PCHB up the decoder to the precharge line at the array's top
    x, y = control.x("PCHB"), control.y("PCHB")
    pen.via(x, y, "metal2", "metal4")
    pen.vertical("metal4", x, y, LINES["PCHB"])
    pen.via(x, LINES["PCHB"], "metal3", "metal4")
    line(pen, "PCHB", x - END, 0.0)

    # LATG down onto the latches' metal3 rail; LATGB down to a track and over to the row's left end,
    # where the latches' metal1 rail is carried out to a tap, because it is too thin for a via inside
    x, y = control.x("LATG"), control.y("LATG")
    rail = latches["A0"]["G"].center().y
    pen.via(x, y, "metal2", "metal4")
    pen.vertical("metal4", x, y, rail)
    pen.via(x, rail, "metal3", "metal4")
    x, y = control.x("LATGB"), control.y("LATGB")
    rail = latches["A3"]["GB"]
    tap = rail.left - GB_TAP
    pen.box("metal1", tap - 0.20, rail.center().y - 0.15, rail.left, rail.center().y + 0.15)
    rail = rail.center().y
    pen.via(x, y, "metal2", "metal4")
    pen.vertical("metal4", x, y, TRACKS["LATGB"])
    pen.via(x, TRACKS["LATGB"], "metal3", "metal4")
    jog(pen, "LATGB", x, tap)
    pen.via(tap, TRACKS["LATGB"], "metal3", "metal4")
    pen.vertical("metal4", tap, TRACKS["LATGB"], rail)
    pen.via(tap, rail, "metal1", "metal4", pad=(0.135, 0.30))

    # PDB from the header's top edge down to its track and over to the control block's bottom edge
    x1, y1 = header.x("PDB"), header["PDB"].bottom + 0.10
    x2, y = control.x("PDB"), TRACKS["PDB"]
    pen.via(x1, y1, "metal2", "metal4")
    pen.vertical("metal4", x1, y1, y)
    pen.via(x1, y, "metal3", "metal4")
    jog(pen, "PDB", x1, x2)
    pen.via(x2, y, "metal2", "metal3")
    pen.vertical("metal2", x2, y, control["PDB"].bottom + 0.1)

    # PDC: the row drivers' clamps and the column lines, and from there the footer's gate
    x = decoder.x("PDC")
    pen.via(x, PIN_VIA, "metal2", "metal4")
    pen.vertical("metal4", x, PIN_VIA, LINES["PDC"])
    pen.via(x, LINES["PDC"], "metal3", "metal4")
    line(pen, "PDC", x - END, 0.0)
    x1, y = header.x("PDC"), header.y("PDC")
    pen.via(x1, y, "metal2", "metal3")
    pen.horizontal("metal3", x1, x, y)
    pen.via(x, y, "metal3", "metal4")

    # PD and CLK: pins at the bottom edge, up the latches' through tracks to the channel and on to the
    # header's bottom edge; CLK also up to the control block's top edge
    for name, latch in (("PD", "CE"), ("CLK", "WE")):
        x1 = latches[latch].box.left + THROUGH
        x2, y = header.x(name), TRACKS[name]
        pins[name] = ("metal2", db.DBox(x1 - PIN_WIDTH / 2, latches[latch].box.bottom, x1 + PIN_WIDTH / 2,
                                        latches[latch].box.bottom + PIN_HEIGHT))
        pen.box("metal2", *box_of(pins[name]))
        pen.box("metal2", x1 - 0.10, latches[latch].box.bottom, x1 + 0.10, y + END)
        pen.via(x1, y, "metal2", "metal3")
        jog(pen, name, x1, x2)
        pen.via(x2, y, "metal2", "metal3")
        pen.vertical("metal2", x2, y, header[name].bottom + 0.1)
    x, y = CLK_RISER, CLK_JOG
    pen.via(x, TRACKS["CLK"], "metal3", "metal4")
    pen.vertical("metal4", x, TRACKS["CLK"], y)
    pen.via(x, y, "metal3", "metal4")
    pen.box("metal3", control.x("CLK") - 0.10, y - 0.145, x + END, y + 0.145)
    pen.via(control.x("CLK"), y, "metal2", "metal3", pad=(0.10, 0.145))

    supplies(pen, decoder, control, header, sheet)
    footer_gate(pen, gate, latches, pins)
    return pins


def decaps(layout, top, pen, bottom):
    """The header's plates in three stacks up the left part, each as (bus, sheet); a metal4 trunk joins
    the sheets to VSS."""
    width, height = decap_size(1)
    found = []
    for index in range(3):
        low = bottom + DECAP_MARGIN + index * (height + DECAP_GAP)
        plates = draw_decap(layout, top, db.DBox(DECAP_LEFT, low, DECAP_LEFT + width, low + height), 1)
        bus, sheet = plates["VDDP"][1], plates["VSS"][1]
        pen.box("topmetal1", bus.right, bus.bottom, BUS_END, bus.top)
        pen.cut("via4", VSS_TRUNK, sheet.center().y)
        found.append((bus, sheet))
    pen.vertical("metal4", VSS_TRUNK, found[0][1].center().y, found[-1][1].center().y, width=0.30)

    # the first sheet out to the VSS stripes over the latch row
    sheet = found[0][1]
    right = max(x for net, x in STRIPES if net == "VSS") + STRIPE_WIDTH / 2
    pen.box("metal5", sheet.right - 0.5, BOTTOM_VSS - 0.5, right, BOTTOM_VSS + 0.5)
    for net, x in STRIPES:
        if net == "VSS":
            pen.cut("topvia1", x, BOTTOM_VSS)
    return found


def island(pen, decap, x1, x2, up=None):
    """Metal5 under a decap's bus, 0.65 clear of its sheet, with TopVia1 up to the bus at up (default the
    middle); returns the height for via4."""
    bus, sheet = decap
    low = sheet.top + 0.65
    pen.box("metal5", x1, low, x2, low + 1.40)
    pen.cut("topvia1", (x1 + x2) / 2 if up is None else up, low + 1.05)
    return low + 0.30


def vddp(pen, decaps, decoder, control, header):
    """VDDP: the header's strip, the decoder and the control block up to the first decap's bus, and a metal4
    trunk from the column lines up the array's edge to every bus."""
    first = decaps[0]
    x = header.x("VDDP")
    y = island(pen, first, x - 0.35, decoder.x("VDDP") + 0.35)
    pen.via(x, y, "metal2", "metal5", pad=(0.20, 0.20))
    x = decoder.x("VDDP")
    pen.via(x, PIN_VIA, "metal2", "metal4")
    pen.vertical("metal4", x, PIN_VIA, y)
    pen.cut("via4", x, y)

    # the control block's strip lies under the address lines, so it turns out past them on metal3
    x, x2 = control.x("VDDP"), CONTROL_VDDP
    y = island(pen, first, x2 - 0.20, x2 + 0.90, up=x2 + 0.55)
    pen.via(x, y, "metal2", "metal3", pad=(0.10, 0.145))
    pen.horizontal("metal3", x, x2, y)
    pen.via(x2, y, "metal3", "metal5", pad=(0.20, 0.20))

    # from the column lines up the array's edge to every bus
    x = COLUMN_VDDP
    for decap in decaps:
        top = island(pen, decap, x - 0.35, x + 0.35)
        pen.cut("via4", x, top)
    pen.vertical("metal4", x, LINES["VDDP"], top, width=0.30)
    pen.via(x, LINES["VDDP"], "metal3", "metal4", pad=(0.20, 0.145))
    line(pen, "VDDP", x - 0.2, 0.0)


def supplies(pen, decoder, control, header, sheet):
    # VDD: one metal3 line over the control block and the header to the first column's VDD strap
    y = VDD_LINE
    pen.horizontal("metal3", control.x("VDD"), center(STRAP_VDD), y)
    pen.via(control.x("VDD"), y, "metal2", "metal3", pad=(0.10, 0.145))
    pen.via(header.x("VDD"), y, "metal2", "metal3", pad=(0.10, 0.145))
    pen.via(center(STRAP_VDD), y, "metal3", "metal4", pad=(0.10, 0.145))
    x = decoder.x("VDD")
    pen.via(x, PIN_VIA, "metal2", "metal4")
    pen.vertical("metal4", x, PIN_VIA, y)
    pen.via(x, y, "metal3", "metal4", pad=(0.10, 0.145))

    # VSS: the decoder and the control block down to the first decap's sheet, the header from the write
    # drivers' line
    x, y = decoder.x("VSS"), sheet.top - 0.30
    pen.via(x, PIN_VIA, "metal2", "metal4")
    pen.vertical("metal4", x, PIN_VIA, y)
    pen.cut("via4", x, y)
    x, y = control.x("VSS"), control["VSS"].center().y
    pen.via(x, y, "metal2", "metal5", pad=(0.20, 0.20))
    x = header.x("VSS")
    line(pen, "VSS", x - END, 0.0)
    pen.via(x, LINES["VSS"], "metal2", "metal3", pad=(0.10, 0.145))


def footer_gate(pen, gate, latches, pins):
    """The footer's gate right of the array: PDC and VDD from the column lines, VSS onto the last column's
    edge track, its output down onto the slices' gate rail, the clamp up to the VSSA mesh, and RET from its
    pin. The latch row's VDD, VDDP and VSS rails are tapped at the same end."""
    right = ARRAY_WIDTH
    line(pen, "PDC", right, gate.x("PDC") + 0.3)
    pen.via(gate.x("PDC") + 0.2, LINES["PDC"], "metal2", "metal3", pad=(0.10, 0.145))

    vss = gate["VSS"]
    pen.box("metal2", right, vss.bottom, vss.left, vss.top)
    rail = latches["D7"]["VSS"]
    pen.box("metal1", right, rail.bottom, right + 0.35, rail.top)
    pen.cut("via1", right + 0.175, rail.center().y)
    pen.box("metal2", right, rail.bottom - 0.055, right + 0.35, -FOOTER_HEIGHT + 0.30)

    x = GATE_VDD
    rail = latches["D7"]["VDD"]
    line(pen, "VDD", right, x + 0.15)
    pen.box("metal1", right, rail.bottom, x + 0.20, rail.top)
    pen.via(x, gate.y("VDD"), "metal2", "metal4")
    pen.vertical("metal4", x, gate.y("VDD"), rail.center().y)
    pen.via(x, LINES["VDD"], "metal3", "metal4", pad=(0.10, 0.145))
    pen.via(x, rail.center().y, "metal1", "metal4", pad=(0.36, 0.10))

    x = LATCH_VDDP
    rail = latches["D7"]["VDDP"]
    line(pen, "VDDP", right, x + 0.15)
    pen.box("metal1", right, rail.bottom, x + 0.175, rail.bottom + 0.29)
    y = rail.bottom + 0.145
    pen.via(x, y, "metal1", "metal4", pad=(0.36, 0.10))
    pen.vertical("metal4", x, y, LINES["VDDP"])
    pen.via(x, LINES["VDDP"], "metal3", "metal4", pad=(0.10, 0.145))

    x, y = FOOTER_ON_X, gate.y("FOOTER_ON")
    rail = -FOOTER_HEIGHT + 0.45
    pen.box("metal1", right, rail - 0.15, x + 0.20, rail + 0.15)
    pen.via(x, y, "metal2", "metal4")
    pen.vertical("metal4", x, y, rail)
    pen.via(x, rail, "metal1", "metal4")

    x, y = VSSA_X, gate.y("VSSA")
    mesh_line = next(height for net, height in MESH if net == "VSSA")
    pen.via(x, y, "metal2", "metal4")
    pen.vertical("metal4", x, y, mesh_line)
    pen.cut("via4", x, mesh_line)
    pen.box("metal5", VDDA_STRAP[1], mesh_line - MESH_WIDTH / 2, x + 0.25, mesh_line + MESH_WIDTH / 2)

    x = RET_X
    bottom = latches["D7"].box.bottom
    pins["RET"] = ("metal2", db.DBox(x - PIN_WIDTH / 2, bottom, x + PIN_WIDTH / 2, bottom + PIN_HEIGHT))
    pen.box("metal2", *box_of(pins["RET"]))
    y = bottom + PIN_HEIGHT / 2
    pen.cut("via2", x, y)
    pen.vertical("metal3", x, y, gate.y("RET"))
    pen.via(x, gate.y("RET"), "metal2", "metal3", pad=(0.10, 0.145))


def box_of(pin):
    box = pin[1]
    return box.left, box.bottom, box.right, box.top


def core(layout):
    top = layout.create_cell("tisram_core")
    pen = Pen()
    column_top = array(layout, top, pen)
    slices, latches, pins, bottom, latch_top = bottom_band(layout, top, pen)
    decoder_cell, decoder_pins = draw_decoder(layout)
    strip_texts(layout, decoder_cell)
    decoder = Placed(top, decoder_cell, decoder_pins, db.DTrans())
    drawn = draw_control(layout)
    control = place(layout, top, drawn, CONTROL_LEFT, CONTROL_TOP - drawn[0].dbbox().height(), db.DTrans.M90)
    header = place(layout, top, draw_header(layout), *HEADER_AT, db.DTrans.R90)
    gate = place(layout, top, draw_footer_gate(layout), *FOOTER_GATE_AT)
    plates = decaps(layout, top, pen, bottom)
    wiring(pen, decoder, control, header, gate, latches, pins, plates[0][1])
    vddp(pen, plates, decoder, control, header)
    stripes = mesh(pen, bottom, column_top)
    pen.finish(layout, top)
    if "--pins" in sys.argv:
        for name, placed in (("decoder", decoder), ("control", control), ("header", header), ("gate", gate),
                             *((f"latch {key}", value) for key, value in latches.items() if not key.startswith("D"))):
            for pin, (layer, box) in placed.pins.items():
                if not pin.startswith("WL"):
                    print(f"{name:10s} {pin:10s} {layer:7s} {box.left:8.3f} {box.bottom:8.3f} {box.right:8.3f} {box.top:8.3f}")
    return top, pins, stripes


DIRECTIONS = {"Q": "OUTPUT"}
POWER = {"VDD": "POWER", "VDDA": "POWER", "VSS": "GROUND"}


def obstructions(layout, cell, pins):
    """Per metal, the macro's outline less each pin of that metal and a space around it, as rectangles;
    TopMetal1 only where it is drawn and no pin."""
    found = []
    outline = db.Region(cell.bbox())
    for layer in ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"):
        own = db.Region()
        for pin in pins:
            for pin_layer, box in pin["shapes"]:
                if pin_layer == layer:
                    own.insert(box.to_itype(layout.dbu))
        if layer == "topmetal1":
            drawn = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
            region = drawn - own
        else:
            region = outline - own.sized(um(PIN_SPACE))
        if region.is_empty():
            continue
        boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        found.append((layer, boxes))
    return found


def main(folder):
    folder = Path(folder)
    layout = db.Layout()
    layout.dbu = 0.001
    core_cell, pins, stripes = core(layout)

    top = layout.create_cell("tisram")
    box = core_cell.dbbox()
    shift = db.DVector(-box.left, -box.bottom)
    top.insert(db.DCellInstArray(core_cell.cell_index(), db.DTrans(shift)))

    # every port labelled on its own metal in the top cell, and the LEF's pins
    lef_pins = []
    for name in sorted(pins):
        layer, pin = pins[name]
        pin = pin.moved(shift)
        top.shapes(layout.layer(*TEXTS[layer])).insert(db.DText(name, pin.center().x, pin.center().y))
        lef_pins.append({"name": name, "direction": DIRECTIONS.get(name[0], "INPUT"), "use": "SIGNAL", "shapes": [(layer, pin)]})
    for name in POWER:
        shapes = [("topmetal1", stripe.moved(shift)) for net, stripe in stripes if net == name]
        top.shapes(layout.layer(*TEXTS["topmetal1"])).insert(db.DText(name, shapes[0][1].center().x, shapes[0][1].center().y))
        lef_pins.append({"name": name, "direction": "INOUT", "use": POWER[name], "shapes": shapes})

    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "tisram.gds"))
    size = (box.width(), box.height())
    lef(folder / "tisram.lef", "tisram", size, lef_pins, obstructions(layout, top, lef_pins))
    print(f"tisram: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
