import sys
from pathlib import Path

import klayout.db as db

ACTIV, POLY, CONT, M1, PSD, VIA1, M2, VIA2, M3, NWELL = (
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0))
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

W = 3.05
TOP_CLEAR = 0.4

# Metal2 columns (centres) and the tracks that reach the top edge
C0, C1, C2, C3, C4, C5, C6 = 0.11, 0.54, 0.985, 1.525, 2.065, 2.51, 2.94
M2_VSS_L = (0.0, 0.22)
M2_BLB = (1.94, 2.19)
M2_VSS_R = (2.83, 3.05)
Q_PIN = 1.59

# abutted columns merge their edge tracks into one wide line, so the read buffer's VDD and VDDP tracks,
# which run its full height, keep the wide-metal space (M2.e) from them, and the bitline moves with VDD
VDD_TRACK = 0.56
VDDP_TRACK = 2.49
M2_BL = (0.88, 1.13)

# edge vias of abutted columns would face each other 0.03 apart, so the right one sits this far off
EDGE_SHIFT = 0.445

# the write driver's pull-down stacks, and its metal3 lines: WEN above the VSS line, so that the WEN
# stubs stay short beside the edge tracks
STACK_BOTTOM = 2.28
WEN_LINE = STACK_BOTTOM + 0.45
VSS_LINE = 1.95

# metal3 lines of the read buffer, centre heights
LINES = {"VDD": 0.725, "VDDP": 1.235, "PDC": 1.745, "LE": 2.255}


def nm(v):
    return int(round(v * 1000))


class Drawing:
    def __init__(self, cell, layout):
        self.cell = cell
        self.layout = layout
        self.idx = {}

    def li(self, layer):
        if layer not in self.idx:
            self.idx[layer] = self.layout.layer(*layer)
        return self.idx[layer]

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.li(layer)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.li(TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def cut(self, layer, x, y, s):
        self.box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def cont(self, x, y):
        self.cut(CONT, x, y, 0.16)

    def via1(self, x, y):
        self.cut(VIA1, x, y, 0.19)

    def via2(self, x, y):
        self.cut(VIA2, x, y, 0.19)

    # a Metal1 run from a contact at (x1, y) to a Via1 at (x2, y), with end caps
    def m1_to_via(self, x1, x2, y, reach=0.0):
        lo, hi = sorted((x1, x2))
        self.box(M1, lo - 0.145 - reach, y - 0.105, hi + 0.145, y + 0.105)
        self.via1(x2, y)

    # a contacted poly pad centred at (x, y)
    def poly_pad(self, x, y):
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cont(x, y)

    # Metal2 column c from y1 to y2
    def m2(self, c, y1, y2):
        self.box(M2, c - 0.1, y1, c + 0.1, y2)

    def vbar(self, layer, x, y1, y2, w=0.16):
        self.box(layer, x - w / 2, y1 - 0.13, x + w / 2, y2 + 0.13)

    def rail(self, name, y):
        self.box(M3, 0, y - 0.15, W, y + 0.15)
        self.label(M3, name, W / 2, y)

    # Via1 on both edge VSS tracks, with Metal1 reaching the edge so that neighbours merge; the right
    # one is left out where a full-width bar reaches the left one
    def vss_edges(self, y, right_shift=None):
        self.via1(C0, y)
        self.box(M1, 0, y - 0.145, 0.27, y + 0.145)
        self.box(M1, W - 0.27, y - 0.145, W, y + 0.145)
        if right_shift is not None:
            self.right_via(y, right_shift)

    def right_via(self, y, shift):
        self.via1(C6, y + shift)
        self.box(M1, W - 0.30, min(y, y + shift) - 0.145, W, max(y, y + shift) + 0.145)

    def vss_tracks(self, height):
        self.box(M2, M2_VSS_L[0], 0, M2_VSS_L[1], height)
        self.box(M2, M2_VSS_R[0], 0, M2_VSS_R[1], height)


def write_driver(layout):
    cell = layout.create_cell("write_driver")
    d = Drawing(cell, layout)

    # D inverter: PMOS in its own well at the bottom, NMOS above it
    p_bot, p_top = 0.46, 0.76
    n_bot = 1.40
    d.box(NWELL, 0.14, 0.15, 2.30, 1.07)
    d.box(PSD, 0.94, 0.16, 2.17, 1.06)
    d.box(ACTIV, 1.12, p_bot, 1.99, p_top)
    d.box(ACTIV, 1.12, n_bot, 1.42, n_bot + 0.30)
    d.box(ACTIV, 1.42, n_bot, 1.69, n_bot + 0.15)
    d.box(ACTIV, 1.69, n_bot, 1.99, n_bot + 0.30)
    d.box(POLY, 1.49, p_bot - 0.18, 1.62, n_bot + 0.33)
    d.box(POLY, 1.46, 0.90, 1.76, 1.20)
    d.cont(1.61, 1.05)
    d.box(M1, 1.53, 0.92, 2.21, 1.18)
    d.via1(C4, 1.05)
    yp, yn = 0.61, n_bot + 0.15
    for y in (yp, yn):
        d.cont(1.27, y)
    d.cont(1.84, yp)
    d.m1_to_via(1.84, VDDP_TRACK, yp)
    d.cont(1.84, yn)
    d.box(M1, 1.71, yn - 0.105, W, yn + 0.105)

    # well tie to VDD and substrate tie to VSS
    d.box(ACTIV, 0.38, p_bot, 0.80, p_top)
    d.cont(0.65, yp)
    d.m1_to_via(0.65, VDD_TRACK, yp, reach=0.05)
    d.box(ACTIV, 0.28, n_bot, 0.70, n_bot + 0.30)
    d.box(PSD, 0.22, n_bot - 0.03, 0.92, n_bot + 0.33)
    d.cont(0.55, yn)
    d.box(M1, 0, yn - 0.105, 0.68, yn + 0.105)
    d.vss_edges(yn, EDGE_SHIFT)

    # the two pull-down stacks, bitline contacts outside, shared VSS in the middle
    s = STACK_BOTTOM
    x0 = 0.435
    d.box(ACTIV, x0, s, 0.975, s + 0.6)
    d.box(ACTIV, 0.975, s, 2.075, s + 1.0)
    d.box(ACTIV, 2.075, s, W - x0, s + 0.6)
    gates = {"WEN1": 0.775, "DB": 1.205, "D": 1.715, "WEN2": 2.145}
    for name in ("WEN1", "WEN2"):
        d.box(POLY, gates[name], s - 0.18, gates[name] + 0.13, s + 0.67)
    for name in ("DB", "D"):
        d.box(POLY, gates[name], s - 0.37, gates[name] + 0.13, s + 1.18)
    d.poly_pad(0.755, s + 0.82)
    d.poly_pad(W - 0.755, s + 0.82)
    d.poly_pad(1.27, s - 0.22)
    d.poly_pad(1.78, s - 0.22)

    # DB strap from the inverter drains to the DB gate
    d.box(M1, 1.19, yp - 0.13, 1.35, s - 0.09)

    # D to its gate, on the D track
    d.m1_to_via(1.78, C4, s - 0.22)
    d.m2(C4, 0, s - 0.075)

    # bitlines
    d.cont(0.585, s + 0.30)
    d.m1_to_via(0.585, C2, s + 0.30)
    d.cont(W - 0.585, s + 0.30)
    d.m1_to_via(W - 0.585, C4, s + 0.30)

    # WEN pads to their Metal2 stubs
    d.m1_to_via(0.755, C1, s + 0.82)
    d.m1_to_via(W - 0.755, C5, s + 0.82)
    wen_y = WEN_LINE
    for c in (C1, C5):
        d.m2(c, wen_y - 0.23, s + 0.965)
        d.via2(c, wen_y)

    # middle VSS contact up to its stub
    d.cont(1.525, s + 0.45)
    d.box(M1, 1.42, s + 0.32, 1.63, s + 0.945)
    d.via1(C3, s + 0.80)
    vss_y = VSS_LINE
    d.m2(C3, vss_y - 0.23, s + 0.945)
    for c in (C0, C3):
        d.via2(c, vss_y)

    # supplies leave through the bottom edge on Metal2
    d.m2(VDD_TRACK, 0, yp + 0.15)
    d.m2(VDDP_TRACK, 0, yp + 0.15)

    height = s + 1.18 + TOP_CLEAR
    d.vss_tracks(height)
    d.box(M2, M2_BL[0], 0, M2_BL[1], height)
    d.box(M2, M2_BLB[0], s + 0.155, M2_BLB[1], height)
    d.box(M3, 0, wen_y - 0.15, W, wen_y + 0.15)
    d.box(M3, 0, vss_y - 0.15, W, vss_y + 0.15)
    return cell, height


def read_buffer(layout):
    cell = layout.create_cell("read_buffer")
    d = Drawing(cell, layout)
    height = 13.25

    # supplies and metal3 lines
    d.vss_tracks(height)
    d.box(M2, VDD_TRACK - 0.1, LINES["VDD"] - 0.145, VDD_TRACK + 0.1, height)
    d.box(M2, VDDP_TRACK - 0.1, LINES["VDDP"] - 0.145, VDDP_TRACK + 0.1, height)
    for name, y in LINES.items():
        d.rail(name, y)
    d.via2(VDD_TRACK, LINES["VDD"])
    d.via2(VDDP_TRACK, LINES["VDDP"])
    d.box(M1, 0, 0.10, W, 0.40)
    d.vss_edges(0.25)

    # row A, Q NOR
    d.box(ACTIV, 0.28, 0.90, 0.58, 1.20)
    d.box(ACTIV, 0.58, 1.05, 0.93, 1.20)
    d.box(ACTIV, 0.93, 0.30, 1.74, 1.20)
    d.box(ACTIV, 0.31, 1.965, 1.19, 2.965)
    d.box(ACTIV, 1.19, 1.965, 1.74, 2.765)
    d.box(POLY, 0.65, 0.87, 0.78, 1.745)
    d.box(POLY, 0.65, 1.745, 0.95, 3.145)
    d.poly_pad(0.80, 1.745)
    d.box(M1, 0.70, 1.60, 1.12, 1.90)
    d.via1(0.97, 1.745)
    d.box(M2, 0.87, 1.385, 1.07, 2.105)
    d.via2(0.97, 1.745)

    d.cont(0.43, 1.05)
    d.vbar(M1, 0.43, 0.25, 1.05)
    d.cont(1.59, 0.50)
    d.vbar(M1, 1.59, 0.25, 0.50)

    d.cont(1.08, 1.05)
    d.vbar(M1, 1.08, 1.05, 1.275)
    d.box(M1, 1.00, 1.195, 1.74, 1.405)
    d.cont(1.59, 2.115)
    d.vbar(M1, 1.59, 1.30, 2.115)
    d.via1(1.59, 1.30)
    d.m2(Q_PIN, 0, 1.445)

    d.cont(0.46, 2.40)
    d.box(M1, 0.38, 2.24, 0.69, 2.56)
    d.via1(VDD_TRACK, 2.40)

    # latch_b gate through rows A and B
    d.box(POLY, 1.27, 0.12, 1.40, 6.24)

    # lower well tie and VDDP rail
    d.box(ACTIV, 0.24, 3.30, 0.69, 3.60)
    d.cont(0.40, 3.45)
    d.box(M1, 0.24, 3.30, 0.69, 3.60)
    d.via1(VDD_TRACK, 3.45)
    d.box(M1, 1.54, 3.46, 2.66, 3.76)
    d.via1(VDDP_TRACK, 3.61)

    # row B, keeper and latch_b inverter
    yp, yn = 4.09, 6.06
    for base in (3.94, 5.91):
        d.box(ACTIV, 0.35, base, 0.65, base + 0.30)
        d.box(ACTIV, 0.65, base, 1.47, base + 0.15)
    d.box(ACTIV, 1.47, 3.94, 2.44, 4.94)
    d.box(ACTIV, 1.47, 5.91, 2.44, 6.36)
    for x in (0.50, 1.62, 2.29):
        d.cont(x, yp)
        d.cont(x, yn)
    d.box(POLY, 1.81, 3.76, 1.94, 6.54)

    # keeper clock pads
    d.box(POLY, 0.96, 3.76, 1.09, 4.66)
    d.poly_pad(0.94, 4.51)
    d.box(M1, 0.79, 4.405, 1.67, 4.615)
    d.box(POLY, 0.96, 5.73, 1.09, 6.45)
    d.poly_pad(0.94, 6.30)
    d.box(M1, 0.79, 6.14, 1.13, 6.46)
    d.via1(C2, 6.30)

    # the latch_b pad sits low and the latch pad high, so the cross-coupled runs pass
    d.box(POLY, 1.27, 5.01, 1.57, 5.31)
    d.cont(1.42, 5.16)
    d.box(M1, 1.29, 5.055, 2.37, 5.265)
    d.box(POLY, 1.64, 5.49, 1.94, 5.79)
    d.cont(1.79, 5.64)
    d.box(M1, 0.42, 5.535, 1.92, 5.745)
    d.vbar(M1, 2.29, yp, yn)

    # row B supplies
    d.vbar(M1, 1.62, 3.59, yp)
    d.vbar(M1, 1.62, yn, 7.08)

    # substrate tie and VSS rail
    d.box(ACTIV, 2.65, 6.89, 2.95, 7.31)
    d.box(PSD, 2.62, 6.80, W, 7.40)
    d.cont(2.80, 7.10)
    d.box(M1, 1.44, 6.95, W, 7.25)
    d.via1(C6, 7.10)

    # row C, clocked inverter
    d.box(ACTIV, 0.35, 6.85, 1.67, 7.35)
    d.box(ACTIV, 0.35, 8.27, 1.67, 8.57)
    for x, y in ((0.50, 7.10), (1.52, 7.10), (0.50, 8.42), (1.52, 8.42)):
        d.cont(x, y)
    d.box(POLY, 0.89, 6.67, 1.02, 7.72)
    d.box(POLY, 0.72, 7.42, 1.02, 7.72)
    d.cont(0.87, 7.57)
    d.box(M1, 0.79, 7.44, 1.67, 7.70)
    d.box(POLY, 0.89, 7.90, 1.02, 8.75)
    d.box(POLY, 0.72, 7.90, 1.02, 8.20)
    d.cont(0.87, 8.05)
    d.box(M1, 0.79, 7.90, 1.14, 8.20)
    d.via1(C2, 8.05)

    # latch
    d.vbar(M1, 0.50, yp, 8.42)

    # sense gate up to MPS
    d.box(POLY, 1.20, 6.67, 1.33, 10.09)
    d.box(POLY, 1.20, 9.79, 1.66, 10.09)
    d.cont(1.51, 9.94)

    # upper well tie and VDDP rail
    d.box(ACTIV, 0.24, 8.78, 0.56, 9.18)
    d.cont(0.40, 8.98)
    d.box(M1, 0.24, 8.83, 0.69, 9.13)
    d.via1(VDD_TRACK, 8.98)
    d.box(M1, 0.38, 9.31, 2.66, 9.61)
    d.via1(VDDP_TRACK, 9.46)
    d.vbar(M1, 1.52, 8.42, 9.48)

    # row D, LE and sense inverters
    d.box(ACTIV, 0.31, 10.16, 1.135, 10.46)
    d.box(ACTIV, 1.36, 10.16, 2.34, 11.16)
    for x1, x2 in ((0.28, 0.58), (0.85, 1.15), (1.36, 1.66), (2.04, 2.34)):
        d.box(ACTIV, x1, 11.80, x2, 12.10)
    d.box(ACTIV, 0.58, 11.80, 0.85, 11.95)
    d.box(ACTIV, 1.66, 11.80, 2.04, 11.95)
    for x in (0.46, 0.985, 1.51, 2.19):
        d.cont(x, 10.31)
    for x in (0.43, 1.00, 1.51, 2.19):
        d.cont(x, 11.95)
    d.box(POLY, 0.65, 9.98, 0.78, 12.57)
    d.box(POLY, 1.84, 9.98, 1.97, 13.01)

    d.vbar(M1, 0.46, 9.44, 10.31)
    d.vbar(M1, 2.19, 9.44, 10.31)
    d.box(M1, 0.88, 10.16, 1.10, 12.08)
    d.via1(C2, 10.31)
    d.vbar(M1, 1.51, 9.94, 11.95)
    d.box(M1, 0, 11.80, 0.56, 12.10)
    d.via1(C0, 11.95)
    d.box(M1, 2.06, 11.80, W, 12.10)
    d.right_via(11.95, -EDGE_SHIFT)

    # LE and BL pads
    d.box(POLY, 0.565, 12.27, 0.865, 12.57)
    d.cont(0.715, 12.42)
    d.box(M1, 0.635, 12.29, 1.67, 12.55)
    d.box(POLY, 1.755, 12.71, 2.055, 13.01)
    d.cont(1.905, 12.86)
    d.box(M1, 0.84, 12.73, 2.035, 12.99)
    d.via1(C2, 12.86)
    d.box(M2, M2_BL[0], 12.67, M2_BL[1], height)

    # le_b on metal2, LE on metal3
    d.m2(C2, 6.155, 10.455)
    for y in (4.51, 7.57, 12.42):
        d.via1(C3, y)
        d.m2(C3, y - 0.36, y + 0.36)
        d.via2(C3, y)
    d.box(M3, C3 - 0.1, LINES["LE"], C3 + 0.1, 12.565)

    # wells and implant
    d.box(NWELL, 0, 1.60, W, 5.40)
    d.box(NWELL, 0, 7.80, W, 11.48)
    d.box(PSD, 0.13, 1.60, 1.92, 3.145)
    d.box(PSD, 0.35, 3.145, 1.25, 3.265)
    d.box(PSD, 0.17, 3.635, 2.62, 5.40)
    d.box(PSD, 0.17, 7.80, 1.85, 8.75)
    d.box(PSD, 0.59, 8.75, 1.63, 8.87)
    d.box(PSD, 0.13, 9.80, 2.52, 11.48)
    return cell, height


def draw_periphery(layout):
    cell = layout.create_cell("column_bottom")
    d = Drawing(cell, layout)
    reader, reader_height = read_buffer(layout)
    writer, _ = write_driver(layout)
    cell.insert(db.CellInstArray(reader.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(writer.cell_index(), db.Trans(0, nm(reader_height))))

    # D runs past the read buffer to its pin. Keep the read buffer's own metal2 0.21 um clear
    # of this track, because the read buffer alone never draws it.
    d.m2(C4, 0, reader_height)
    d.label(M2, "D", C4, 0.1)
    d.label(M2, "Q", Q_PIN, 0.1)
    d.label(M3, "WEN", W / 2, reader_height + WEN_LINE)
    return cell


def label_write_driver(d, height):
    d.label(M2, "BL", sum(M2_BL) / 2, height - 0.1)
    d.label(M2, "BLB", sum(M2_BLB) / 2, height - 0.1)
    d.label(M2, "D", C4, 0.1)
    d.label(M2, "VDDP", VDDP_TRACK, 0.1)
    d.label(M2, "VDD", VDD_TRACK, 0.1)
    d.label(M2, "VSS", C0, height - 0.1)
    d.label(M3, "WEN", W / 2, WEN_LINE)


def label_read_buffer(d, height):
    d.label(M2, "BL", sum(M2_BL) / 2, height - 0.1)
    d.label(M2, "Q", Q_PIN, 0.1)
    d.label(M2, "VSS", C0, height - 0.1)


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, height = write_driver(layout)
    label_write_driver(Drawing(cell, layout), height)
    cell.write(str(out / "write_driver.gds"))
    rb, rb_height = read_buffer(layout)
    label_read_buffer(Drawing(rb, layout), rb_height)
    rb.write(str(out / "read_buffer.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
