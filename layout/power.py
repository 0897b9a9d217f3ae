import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column import LAYERS as COLUMN_LAYERS, PITCH, TEXTS, VSS_LEFT, VSS_RIGHT, VSSA_TRUNK, VSSA_VIAS, Pen, center

LAYERS = dict(COLUMN_LAYERS, via4=(66, 0), metal5=(67, 0), mim=(36, 0), vmim=(129, 0),
              topvia1=(125, 0), topmetal1=(126, 0))
TEXTS = dict(TEXTS, metal5=(67, 25), topmetal1=(126, 25))

# metal2 tracks that the macro runs through the footer: the column's Q down to its pin and the
# latch's output up to the column's D, each with the metal2 space on both sides
THROUGH_TRACKS = ((1.49, 1.69), (1.965, 2.165))
TOP_CLEAR = 0.30

# cap_cmim plate and the rules around it
PLATE = 14.0
MIM_SPACE = 0.60
M5_ENCLOSURE = 0.60
TM1_TO_MIM = 0.60
VMIM = 0.42
VMIM_PITCH = 1.26
TM1_ENCLOSURE = 0.42
TM1_SPACE = 1.64
BUS = 2.40


def new_cell(layout, name):
    return layout.create_cell(name), {name: db.Region() for name in LAYERS}


def finish(layout, cell, regions):
    for name, region in regions.items():
        if not region.is_empty():
            cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())


def via_row(pen, layer, x1, x2, y, pitch=0.41):
    """Cuts centred at height y, as many as fit between x1 and x2 at the given pitch."""
    count = int((x2 - x1) / pitch + 1e-6) + 1
    start = round(((x1 + x2) / 2 - (count - 1) * pitch / 2) / 0.005) * 0.005
    for k in range(count):
        pen.cut(layer, start + k * pitch, y)


def keep_clear(regions, height):
    """Stops if the slice draws metal2 within the metal2 space of a through track, or a front-end
    layer or metal1 within TOP_CLEAR of its top edge, where the column's VSS bar and activ sit."""
    def hits(layer, box):
        return not (regions[layer] & db.Region(box.to_itype(0.001))).is_empty()

    for left, right in THROUGH_TRACKS:
        if hits("metal2", db.DBox(left - 0.21, 0.0, right + 0.21, height)):
            raise SystemExit(f"power: footer slice metal2 within 0.21 of the track x {left}..{right}")
    for layer in ("activ", "poly", "metal1"):
        if hits(layer, db.DBox(0.0, height - TOP_CLEAR, PITCH, height)):
            raise SystemExit(f"power: footer slice {layer} within {TOP_CLEAR} of its top edge")


def draw_footer_slice(layout):
    cell, regions = new_cell(layout, "footer_slice")
    pen = Pen(regions)
    height = 2.50

    # footer_on rail, and the poly leg from it to both gates
    rail = (0.30, 0.60)
    pen.box("metal1", 0.0, rail[0], PITCH, rail[1])
    leg = (0.405, 0.705)
    gates = ((1.16, 1.29), (1.67, 1.80))
    pen.box("poly", leg[0], rail[0], leg[1], gates[1][1])
    pen.cut("cont", center(leg), center(rail))

    # two fingers of 1.5 um, sources outside, drain between the gates
    activ = (0.775, 2.275)
    pen.box("activ", activ[0], 0.82, activ[1], 2.14)
    for low, high in gates:
        pen.box("poly", leg[0], low, activ[1] + 0.18, high)
    contacts = [1.015 + 0.34 * k for k in range(4)]
    rows = {"source": (0.97, 1.99), "drain": 1.48}
    for y in rows["source"] + (rows["drain"],):
        for x in contacts:
            pen.cut("cont", x, y)

    # sources on full-width metal1, down to both VSS edge tracks
    for y in rows["source"]:
        pen.box("metal1", 0.0, y - 0.15, PITCH, y + 0.15)
        for left, right in ((0.0, 0.315), (PITCH - 0.315, PITCH)):
            pen.box("metal2", left, y - 0.145, right, y + 0.145)
        for x in (0.215, PITCH - 0.215):
            pen.cut("via1", x, y)
    for span in (VSS_LEFT, VSS_RIGHT):
        pen.box("metal2", span[0], 0.0, span[1], height)

    # substrate tie under the upper source row, clear of the gates by pSD.j
    pen.box("activ", 2.605, 1.80, 2.945, 2.18)
    pen.box("psd", 2.575, 1.62, PITCH, 2.36)
    pen.cut("cont", 2.775, rows["source"][1])

    # drain up to the VSSA trunk
    y = rows["drain"]
    pen.box("metal1", 0.575, y - 0.105, contacts[-1] + 0.13, y + 0.105)
    for x in (0.72, 1.13):
        pen.cut("via1", x, y)
        pen.cut("via2", x, y)
    pen.box("metal2", 0.575, y - 0.145, 1.23, y + 0.145)
    pen.box("metal3", 0.575, y - 0.145, VSSA_VIAS[1] + 0.10, y + 0.145)
    for x in VSSA_VIAS:
        pen.cut("via3", x, y)
    pen.box("metal4", VSSA_TRUNK[0], y - 0.145, VSSA_TRUNK[1], height)

    keep_clear(regions, height)
    finish(layout, cell, regions)
    pins = {
        "FOOTER_ON": ("metal1", db.DBox(0.0, rail[0], PITCH, rail[1])),
        "VSS": ("metal2", db.DBox(VSS_LEFT[0], 0.0, VSS_LEFT[1], height)),
        "VSSA": ("metal4", db.DBox(VSSA_TRUNK[0], y - 0.145, VSSA_TRUNK[1], height)),
    }
    return cell, pins


def draw_footer_gate(layout):
    cell, regions = new_cell(layout, "footer_gate")
    pen = Pen(regions)
    width, height = 2.70, 3.40

    # gate columns, and the rows' inner edges with the gap between them
    pdc, ret = 0.80, 1.61
    clamp = ret + 0.54
    n_top, p_bottom = 1.00, 1.95
    low, high = n_top + 0.25, p_bottom - 0.25

    # NMOS: footer_on | PDC | stack | RET | VSS | clamp | VSSA
    contacts_n = {"footer_on": pdc - 0.47, "VSS": ret + 0.285, "VSSA": clamp + 0.255}
    y_n = n_top - 0.15
    pen.box("activ", contacts_n["footer_on"] - 0.15, n_top - 0.30, contacts_n["footer_on"] + 0.15, n_top)
    pen.box("activ", contacts_n["footer_on"] + 0.15, n_top - 0.15, contacts_n["VSS"] - 0.15, n_top)
    pen.box("activ", contacts_n["VSS"] - 0.15, n_top - 0.30, contacts_n["VSSA"] + 0.15, n_top)
    for x in contacts_n.values():
        pen.cut("cont", x, y_n)

    # PMOS: VDD | PDC | footer_on | RET | VDD
    contacts_p = {"left": pdc - 0.34, "footer_on": pdc + 0.34, "right": ret + 0.47}
    pen.box("activ", contacts_p["left"] - 0.15, p_bottom, contacts_p["footer_on"] + 0.15, p_bottom + 0.50)
    pen.box("activ", contacts_p["footer_on"] + 0.15, p_bottom, contacts_p["right"] - 0.15, p_bottom + 0.15)
    pen.box("activ", contacts_p["right"] - 0.15, p_bottom, contacts_p["right"] + 0.15, p_bottom + 0.30)
    pen.cut("cont", contacts_p["left"], p_bottom + 0.25)
    pen.cut("cont", contacts_p["footer_on"], p_bottom + 0.15)
    pen.cut("cont", contacts_p["right"], p_bottom + 0.15)

    # PDC: L 0.5 over the NMOS, 0.3 over the PMOS, pad high in the gap
    pen.box("poly", pdc - 0.25, n_top - 0.33, pdc + 0.25, n_top + 0.18)
    pen.box("poly", pdc - 0.15, n_top + 0.18, pdc + 0.15, p_bottom + 0.68)
    pen.box("poly", pdc - 0.21, high - 0.15, pdc + 0.09, high + 0.15)
    pen.cut("cont", pdc - 0.06, high)

    # RET: L 0.13 over the NMOS, 0.5 over the PMOS, pad low in the gap
    pen.box("poly", ret - 0.065, n_top - 0.33, ret + 0.065, p_bottom - 0.18)
    pen.box("poly", ret - 0.25, p_bottom - 0.18, ret + 0.25, p_bottom + 0.33)
    pen.box("poly", ret - 0.21, low - 0.15, ret + 0.09, low + 0.15)
    pen.cut("cont", ret - 0.06, low)

    # clamp, its gate pad shifted right, away from the VSS contact
    pen.box("poly", clamp - 0.065, n_top - 0.48, clamp + 0.065, low)
    pen.box("poly", clamp - 0.065, low - 0.15, clamp + 0.235, low + 0.15)
    pen.cut("cont", clamp + 0.085, low)

    # footer_on from the NMOS drain through the gap to the PMOS drain
    x_n, x_p = contacts_n["footer_on"], contacts_p["footer_on"]
    pen.box("metal1", x_n - 0.08, y_n - 0.13, x_n + 0.08, low + 0.105)
    pen.box("metal1", x_n - 0.08, low - 0.105, x_p + 0.08, low + 0.105)
    pen.box("metal1", x_p - 0.08, low - 0.105, x_p + 0.08, p_bottom + 0.28)
    pen.box("metal1", x_p - 0.105, p_bottom + 0.005, x_p + 0.105, p_bottom + 0.295)
    pen.cut("via1", x_p, p_bottom + 0.15)
    pen.box("metal2", x_p - 0.145, p_bottom + 0.05, width, p_bottom + 0.25)

    # input pads to the left edge
    pen.box("metal1", pdc - 0.21, high - 0.165, pdc + 0.07, high + 0.17)
    pen.cut("via1", pdc - 0.06, high)
    pen.box("metal2", 0.0, high - 0.10, pdc + 0.085, high + 0.10)
    pen.box("metal1", ret - 0.19, low - 0.145, ret + 0.07, low + 0.205)
    pen.cut("via1", ret - 0.06, low)
    pen.box("metal2", 0.0, low - 0.10, ret + 0.085, low + 0.10)

    # VSSA: clamp drain and gate, out to the right edge
    x = contacts_n["VSSA"]
    pen.box("metal1", x - 0.08, y_n - 0.13, x + 0.08, low + 0.18)
    pen.box("metal1", clamp - 0.045, low - 0.13, x + 0.08, low + 0.18)
    pen.cut("via1", clamp + 0.15, low)
    pen.box("metal2", clamp + 0.005, low - 0.145, width, low + 0.145)

    # VSS: NMOS source and substrate tie
    rail_vss = (0.0, 0.40)
    x = contacts_n["VSS"]
    pen.box("metal1", x - 0.08, rail_vss[1], x + 0.08, y_n + 0.13)
    pen.box("activ", 0.20, 0.07, width - 0.20, 0.37)
    pen.box("psd", 0.17, 0.04, width - 0.17, 0.40)
    via_row(pen, "cont", 0.35, width - 0.35, 0.22, pitch=0.36)

    # VDD: PMOS sources and well tie
    rail_vdd = (p_bottom + 0.80, p_bottom + 1.20)
    for name, y in (("left", p_bottom + 0.25), ("right", p_bottom + 0.15)):
        x = contacts_p[name]
        pen.box("metal1", x - 0.08, y - 0.13, x + 0.08, rail_vdd[0] + 0.05)
    pen.box("activ", 0.40, rail_vdd[0] + 0.05, 2.20, rail_vdd[1] - 0.05)
    via_row(pen, "cont", 0.55, 2.05, center(rail_vdd), pitch=0.36)
    pen.box("psd", 0.13, p_bottom - 0.30, 2.41, rail_vdd[0])
    pen.box("nwell", 0.0, p_bottom - 0.31, 2.54, height)

    for low_edge, high_edge in (rail_vss, rail_vdd):
        pen.box("metal1", 0.0, low_edge, width, high_edge)
        pen.box("metal2", 0.0, low_edge, width, high_edge)
        via_row(pen, "via1", 0.30, width - 0.30, center((low_edge, high_edge)))

    finish(layout, cell, regions)
    pins = {
        "PDC": ("metal2", db.DBox(0.0, high - 0.10, pdc + 0.085, high + 0.10)),
        "RET": ("metal2", db.DBox(0.0, low - 0.10, ret + 0.085, low + 0.10)),
        "FOOTER_ON": ("metal2", db.DBox(x_p - 0.145, p_bottom + 0.05, width, p_bottom + 0.25)),
        "VSSA": ("metal2", db.DBox(clamp + 0.005, low - 0.145, width, low + 0.145)),
        "VSS": ("metal2", db.DBox(0.0, rail_vss[0], width, rail_vss[1])),
        "VDD": ("metal2", db.DBox(0.0, rail_vdd[0], width, rail_vdd[1])),
    }
    return cell, pins


def device_row(pen, items, edge, down):
    """Activ of one row of gates and contacts along x, its inner edge at height edge.

    items holds ("c", x) for a contact and ("g", x, L, W) for a gate. A gate's band runs from
    contact centre to contact centre (or to the midpoint between two gates), and each contact
    gets a head 0.3 um tall for narrow gates.
    """
    def band(x1, x2, width):
        y1, y2 = (edge - width, edge) if down else (edge, edge + width)
        pen.box("activ", x1, y1, x2, y2)

    for index, item in enumerate(items):
        if item[0] == "c":
            band(item[1] - 0.15, item[1] + 0.15, 0.30)
            continue
        _, x, length, width = item
        left, right = items[index - 1], items[index + 1]
        low = min(left[1], x - length / 2 - 0.23) if left[0] == "c" else (left[1] + x) / 2
        high = max(right[1], x + length / 2 + 0.23) if right[0] == "c" else (right[1] + x) / 2
        band(low, high, width)


def draw_header(layout):
    cell, regions = new_cell(layout, "header")
    pen = Pen(regions)
    width = 8.25

    # rows: NMOS below the gap, PMOS above it, each with its inner edge at the gap
    n_top, p_bottom = 1.00, 3.54
    y_n, y_p = n_top - 0.15, p_bottom + 0.15

    # gate columns by their PMOS (MN10 alone has none), contacts by their net
    x = {"clk_b": 0.46, "MP1": 0.93, "source1": 1.40, "MP2": 1.715, "MP3": 2.115, "pd_n": 2.525,
         "MP6": 2.935, "MP5": 3.46, "source2": 3.93, "MP4": 4.215, "pdi": 4.625, "PDB": 5.135,
         "MP7": 5.545, "source3": 5.86, "MP8": 6.115, "PDC": 6.525, "header_gate": 7.035,
         "MP9": 7.445, "source4": 7.73, "MN10": 7.785, "source5": 8.07}

    # latch, PDB and PDC buffers, header gate driver. The latch's NMOS run mirrored, so that both
    # clocked inverters share their clock gates and only PD and pdi cross (MP2 over MN5, MP5 over MN2).
    p_row = [[("c", "clk_b"), ("g", "MP1", 0.50, 0.15), ("c", "source1"), ("g", "MP2", 0.25, 0.30),
              ("g", "MP3", 0.13, 0.30), ("c", "pd_n"), ("g", "MP6", 0.13, 0.15), ("g", "MP5", 0.50, 0.15),
              ("c", "source2"), ("g", "MP4", 0.13, 0.15), ("c", "pdi")],
             [("c", "PDB"), ("g", "MP7", 0.25, 0.60), ("c", "source3"), ("g", "MP8", 0.13, 0.30), ("c", "PDC")],
             [("c", "header_gate"), ("g", "MP9", 0.13, 0.15), ("c", "source4")]]
    n_row = [[("c", "clk_b"), ("g", "MP1", 0.13, 0.15), ("c", "source1"), ("g", "MP2", 0.13, 0.15),
              ("g", "MP3", 0.13, 0.15), ("c", "pd_n"), ("g", "MP6", 0.13, 0.15), ("g", "MP5", 0.13, 0.15),
              ("c", "source2"), ("g", "MP4", 0.13, 0.15), ("c", "pdi")],
             [("c", "PDB"), ("g", "MP7", 0.13, 0.15), ("c", "source3"), ("g", "MP8", 0.13, 0.30), ("c", "PDC")],
             [("c", "header_gate"), ("g", "MP9", 0.13, 0.15), ("g", "MN10", 0.13, 0.15), ("c", "source5")]]
    for rows, edge, down in ((p_row, p_bottom, False), (n_row, n_top, True)):
        for segment in rows:
            device_row(pen, [(item[0], x[item[1]]) + item[2:] for item in segment], edge, down)
    gates_p = {item[1]: item[2:] for segment in p_row for item in segment if item[0] == "g"}
    gates_n = {item[1]: item[2:] for segment in n_row for item in segment if item[0] == "g"}

    # gate poly: full length over the rows, 0.13 across the gap
    def gate_p(name, bottom):
        length, w = gates_p[name]
        pen.box("poly", x[name] - length / 2, p_bottom - 0.18, x[name] + length / 2, p_bottom + w + 0.18)
        pen.box("poly", x[name] - 0.065, bottom, x[name] + 0.065, p_bottom - 0.18)

    def gate_n(name, top):
        length, w = gates_n[name]
        pen.box("poly", x[name] - length / 2, n_top - w - 0.18, x[name] + length / 2, n_top + 0.18)
        pen.box("poly", x[name] - 0.065, n_top + 0.18, x[name] + 0.065, top)

    def pad(cx, cy):
        pen.box("poly", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
        pen.cut("cont", cx, cy)
        pen.box("metal1", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
        pen.cut("via1", cx, cy)

    # metal2 tracks across the gap, 0.3 um clear of both rows for the pads beside the contacts
    levels = [n_top + 0.30 + 0.48 * k for k in range(5)]
    track = dict(zip(("pdi", "clk_b", "CLK", "PD", "pd_n"), levels), PDC=levels[3], PDB=levels[4])

    # gate pads on their nets' tracks
    pads = {"MP1": "CLK", "MP3": "CLK", "MP6": "clk_b", "MP4": "pd_n", "MP7": "pdi", "MP8": "PDB", "MP9": "PDB"}
    for name, net in pads.items():
        gate_p(name, n_top + 0.18)
        gate_n(name, n_top + 0.18)
        pad(x[name], track[net])
    gate_p("MP2", track["PD"])
    pad(x["MP2"], track["PD"])
    gate_n("MP2", track["pdi"])
    pad(x["MP2"], track["pdi"])
    gate_n("MP5", track["PD"])
    pad(x["MP5"], track["PD"])

    # MP5's gate (pdi) has its pad above the PMOS row, reached over the row on metal2
    length, w = gates_p["MP5"]
    above = p_bottom + 0.40
    pen.box("poly", x["MP5"] - length / 2, p_bottom - 0.18, x["MP5"] + length / 2, above)
    pad(x["MP5"], above)

    # MN10 joins MN9's gate just above the NMOS row
    gate_n("MN10", n_top + 0.31)
    pen.box("poly", x["MP9"] - 0.065, n_top + 0.18, x["MN10"] + 0.065, n_top + 0.31)

    # contacts and their metal1: sources to the rails, drains across the gap
    rail_vss = (0.0, 0.40)
    rail_vdd = (p_bottom + 0.93, p_bottom + 1.33)
    for name in ("source1", "source2", "source3", "source4"):
        pen.cut("cont", x[name], y_p)
        pen.box("metal1", x[name] - 0.08, y_p - 0.13, x[name] + 0.08, rail_vdd[0])
    for name in ("source1", "source2", "source3", "source5"):
        pen.cut("cont", x[name], y_n)
        pen.box("metal1", x[name] - 0.08, rail_vss[1], x[name] + 0.08, y_n + 0.13)
    for name in ("clk_b", "pd_n", "pdi", "PDB", "PDC", "header_gate"):
        pen.cut("cont", x[name], y_p)
        pen.cut("cont", x[name], y_n)
        pen.box("metal1", x[name] - 0.08, y_n - 0.13, x[name] + 0.08, y_p + 0.13)
        if name in track:
            y = track[name]
            pen.box("metal1", x[name] - 0.105, y - 0.145, x[name] + 0.105, y + 0.145)
            pen.cut("via1", x[name], y)

    # tracks; the inputs leave at the left edge, the outputs at the right
    def wire(y, x1, x2):
        pen.box("metal2", x1, y - 0.10, x2, y + 0.10)

    wire(track["pdi"], x["MP2"] - 0.145, x["MP7"] + 0.145)
    wire(track["clk_b"], x["clk_b"] - 0.145, x["MP6"] + 0.145)
    wire(track["CLK"], 0.0, x["MP3"] + 0.145)
    wire(track["PD"], 0.0, x["MP5"] + 0.145)
    wire(track["PDC"], x["PDC"] - 0.145, width)
    wire(track["pd_n"], x["pd_n"] - 0.145, x["MP4"] + 0.145)
    wire(track["PDB"], x["PDB"] - 0.145, width)

    # pdi from its drain over the PMOS row to MP5
    pen.box("metal1", x["pdi"] - 0.105, y_p, x["pdi"] + 0.105, above + 0.145)
    pen.cut("via1", x["pdi"], above)
    wire(above, x["MP5"] - 0.145, x["pdi"] + 0.145)

    # header gate from the driver's drain over the VDD rail to the gate bar. The via sits high on
    # the drain, so that the metal2 clears the PDB track below it.
    gate = x["header_gate"]
    pen.box("metal1", gate - 0.105, p_bottom + 0.095, gate + 0.105, p_bottom + 0.385)
    pen.cut("via1", gate, p_bottom + 0.24)

    # MP10 in eight fingers of 1.125 um, sources down to the VDD rail, drains up to VDDP
    fingers, finger_w, finger_l = 8, 1.125, 0.14
    pitch = 0.52
    x0 = gate - fingers * pitch
    bottom = rail_vdd[1] + 0.28
    top = bottom + finger_w
    pen.box("activ", x0 - 0.15, bottom, x0 + fingers * pitch + 0.15, top)
    bar = (top + 0.18, top + 0.48)
    rail_vddp = (bar[1] + 0.22, bar[1] + 0.72)
    for k in range(fingers + 1):
        xs = x0 + k * pitch
        for j in range(3):
            pen.cut("cont", xs, bottom + 0.15 + 0.34 * j)
        if k % 2 == 0:
            pen.box("metal1", xs - 0.13, rail_vdd[1], xs + 0.13, bottom + 0.15 + 0.68 + 0.13)
        else:
            pen.box("metal1", xs - 0.13, bottom + 0.02, xs + 0.13, rail_vddp[0])
    for k in range(fingers):
        xg = x0 + (k + 0.5) * pitch
        pen.box("poly", xg - finger_l / 2, bottom - 0.18, xg + finger_l / 2, bar[0])
    pen.box("poly", x0 + 0.5 * pitch - finger_l / 2, bar[0], gate + 0.15, bar[1])
    pen.cut("cont", gate, center(bar))
    pen.box("metal1", gate - 0.15, bar[0], gate + 0.15, bar[1])
    pen.cut("via1", gate, center(bar))
    pen.box("metal2", gate - 0.10, p_bottom + 0.095, gate + 0.10, center(bar) + 0.145)

    # implants and well
    pen.box("psd", 0.13, p_bottom - 0.30, width - 0.19, p_bottom + 0.90)
    pen.box("psd", x0 - 0.33, bottom - 0.30, x0 + fingers * pitch + 0.33, top + 0.30)
    pen.box("nwell", 0.0, p_bottom - 0.31, width, rail_vddp[1])

    # ties under the rails
    pen.box("activ", 0.20, 0.07, width - 0.20, 0.37)
    pen.box("psd", 0.17, 0.04, width - 0.17, 0.40)
    via_row(pen, "cont", 0.35, width - 0.35, 0.22, pitch=0.36)
    pen.box("activ", 0.30, rail_vdd[0] + 0.05, width - 0.30, rail_vdd[1] - 0.05)
    via_row(pen, "cont", 0.45, width - 0.45, center(rail_vdd), pitch=0.36)

    # rails, each doubled on metal2 for its pin; the VDD strap stops short of the header gate
    vdd_end = gate - 0.45
    for low, high, end in ((*rail_vss, width), (*rail_vdd, vdd_end), (*rail_vddp, width)):
        pen.box("metal1", 0.0, low, width, high)
        pen.box("metal2", 0.0, low, end, high)
        via_row(pen, "via1", 0.30, end - 0.30, (low + high) / 2)

    finish(layout, cell, regions)
    pins = {
        "PD": ("metal2", db.DBox(0.0, track["PD"] - 0.10, 0.60, track["PD"] + 0.10)),
        "CLK": ("metal2", db.DBox(0.0, track["CLK"] - 0.10, 0.60, track["CLK"] + 0.10)),
        "PDC": ("metal2", db.DBox(width - 0.60, track["PDC"] - 0.10, width, track["PDC"] + 0.10)),
        "PDB": ("metal2", db.DBox(width - 0.60, track["PDB"] - 0.10, width, track["PDB"] + 0.10)),
        "VDDP": ("metal2", db.DBox(0.0, rail_vddp[0], width, rail_vddp[1])),
        "VDD": ("metal2", db.DBox(0.0, rail_vdd[0], vdd_end, rail_vdd[1])),
        "VSS": ("metal2", db.DBox(0.0, rail_vss[0], width, rail_vss[1])),
    }
    return cell, pins


def decap_size(count):
    """Width and height that draw_decap needs for count plates."""
    width = count * PLATE + (count - 1) * MIM_SPACE + 2 * M5_ENCLOSURE
    height = M5_ENCLOSURE + PLATE + bus_gap() + BUS
    return width, height


def via_count():
    return int((PLATE - 2 * (TM1_ENCLOSURE + (TM1_SPACE - MIM_SPACE) / 2) + VMIM_PITCH - VMIM) / VMIM_PITCH)


def plate_inset():
    """Inset of a plate's topmetal1 from its MIM edge."""
    span = via_count() * VMIM_PITCH - (VMIM_PITCH - VMIM)
    return (PLATE - span) / 2 - TM1_ENCLOSURE


def bus_gap():
    return max(TM1_TO_MIM, TM1_SPACE - plate_inset())


def draw_decap(layout, cell, box, count):
    """count cap_cmim plates of PLATE um in a row at the bottom of box, drawn into cell.

    The bottom plates share one metal5 sheet (VSS). Each top plate carries its own topmetal1,
    kept TM1.b apart from the next, and a finger joins it to a topmetal1 bus along the top of
    the box (VDDP), clear of the MIM by MIM.e, where the macro drops TopVia1 to metal5.
    Returns {net: (layer, DBox)} for the bus and the sheet.
    """
    width, height = decap_size(count)
    if box.width() < width - 1e-6 or box.height() < height - 1e-6:
        raise ValueError(f"decap: {count} plates need {width:.2f} x {height:.2f} um, got {box.width():.2f} x {box.height():.2f}")
    regions = {name: db.Region() for name in LAYERS}
    pen = Pen(regions)
    left = box.left + (box.width() - width) / 2
    bottom = box.bottom

    sheet = db.DBox(left, bottom, left + width, bottom + 2 * M5_ENCLOSURE + PLATE)
    pen.box("metal5", sheet.left, sheet.bottom, sheet.right, sheet.top)

    # vias at the kit's pitch, their array centred; the top metal encloses them by TV1.d, which
    # keeps neighbouring plates' top metal TM1.b apart
    vias = via_count()
    plate = plate_inset()
    inset = plate + TM1_ENCLOSURE
    mim_bottom = bottom + M5_ENCLOSURE
    bus = db.DBox(left, mim_bottom + PLATE + bus_gap(), left + width, mim_bottom + PLATE + bus_gap() + BUS)
    for k in range(count):
        x = left + M5_ENCLOSURE + k * (PLATE + MIM_SPACE)
        pen.box("mim", x, mim_bottom, x + PLATE, mim_bottom + PLATE)
        for i in range(vias):
            for j in range(vias):
                vx, vy = x + inset + i * VMIM_PITCH, mim_bottom + inset + j * VMIM_PITCH
                pen.box("vmim", vx, vy, vx + VMIM, vy + VMIM)
        pen.box("topmetal1", x + plate, mim_bottom + plate, x + PLATE - plate, mim_bottom + PLATE - plate)
        pen.box("topmetal1", x + PLATE / 2 - 2.0, mim_bottom + PLATE - plate, x + PLATE / 2 + 2.0, bus.top)
    pen.box("topmetal1", bus.left, bus.bottom, bus.right, bus.top)

    finish(layout, cell, regions)
    return {"VDDP": ("topmetal1", bus), "VSS": ("metal5", sheet)}


def label(layout, cell, name, pin):
    layer, box = pin
    cell.shapes(layout.layer(*TEXTS[layer])).insert(db.DText(name, box.center().x, box.center().y))


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def moved(pin, x, y):
    layer, box = pin
    return layer, box.moved(db.DVector(x, y))


def footer_wrapper(layout):
    """The footer gate left of eight abutted slices, joined as the macro joins them."""
    top, regions = new_cell(layout, "footer")
    pen = Pen(regions)
    gate, gate_pins = draw_footer_gate(layout)
    slice_cell, slice_pins = draw_footer_slice(layout)
    for k in range(8):
        place(top, slice_cell, k * PITCH, 0.0)
    gate_x, gate_y = -3.70, -1.00
    place(top, gate, gate_x, gate_y)
    pins = {name: moved(pin, gate_x, gate_y) for name, pin in gate_pins.items()}

    # footer_on down to the slices' rail
    rail = slice_pins["FOOTER_ON"][1]
    driver = pins["FOOTER_ON"][1]
    pen.box("metal2", driver.right, driver.bottom, -0.40, driver.top)
    pen.box("metal2", -0.70, rail.bottom, -0.40, driver.top)
    pen.cut("via1", -0.55, rail.center().y)
    pen.box("metal1", -0.75, rail.bottom, 0.0, rail.top)

    # VSS to the first slice's edge track
    ground = pins["VSS"][1]
    pen.box("metal2", ground.right, ground.bottom, VSS_LEFT[1], ground.top)
    pen.box("metal2", VSS_LEFT[0], ground.bottom, VSS_LEFT[1], 0.0)

    # VSSA up to a metal4 strap over the eight trunks
    clamp = pins["VSSA"][1]
    y = clamp.center().y
    pen.cut("via2", -1.20, y)
    pen.box("metal3", -1.40, y - 0.20, -1.00, y + 0.20)
    pen.cut("via3", -1.20, y)
    strap = db.DBox(-1.45, 1.90, 7 * PITCH + VSSA_TRUNK[1], 2.40)
    pen.box("metal4", -1.45, y - 0.25, -0.95, strap.top)
    pen.box("metal4", strap.left, strap.bottom, strap.right, strap.top)

    finish(layout, top, regions)
    for name in ("RET", "PDC", "VDD", "VSS"):
        label(layout, top, name, pins[name])
    label(layout, top, "VSSA", ("metal4", strap))
    return top


def header_wrapper(layout):
    """The header with its decap plates above it, strapped down as the macro will."""
    top, regions = new_cell(layout, "header")
    pen = Pen(regions)
    cell, pins = draw_header(layout)
    cell.name = "header_cell"
    place(top, cell, 0.0, 0.0)
    width, height = decap_size(3)
    plates = draw_decap(layout, top, db.DBox(0.0, 8.0, width, 8.0 + height), 3)

    def stack(x, y, low, high):
        pen.cut("via2", x, y)
        pen.box("metal3", x - 0.30, y - 0.20, x + 0.30, y + 0.20)
        pen.cut("via3", x, y)
        pen.box("metal4", x - 0.30, low, x + 0.30, high)

    # VSS up to the metal5 sheet
    ground = pins["VSS"][1]
    stack(1.30, ground.center().y, ground.bottom, plates["VSS"][1].bottom + 1.0)
    pen.box("via4", 1.205, plates["VSS"][1].bottom + 0.505, 1.395, plates["VSS"][1].bottom + 0.695)

    # VDDP up past the sheet to a metal5 island under the bus
    supply = pins["VDDP"][1]
    bus = plates["VDDP"][1]
    island = db.DBox(3.80, bus.bottom + 0.60, 4.80, bus.top - 0.60)
    stack(4.30, supply.center().y, supply.bottom, island.top)
    pen.box("metal5", island.left, island.bottom, island.right, island.top)
    pen.box("via4", 4.205, island.bottom + 0.105, 4.395, island.bottom + 0.295)
    pen.box("topvia1", 4.09, island.top - 0.52, 4.51, island.top - 0.10)

    finish(layout, top, regions)
    for name, pin in pins.items():
        label(layout, top, name, pin)
    return top


def write(cell, out):
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(out))
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.3f} x {box.height():.3f} um -> {out}")


def main(out):
    out = Path(out)
    layout = db.Layout()
    layout.dbu = 0.001
    write(footer_wrapper(layout), out / "footer.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    write(header_wrapper(layout), out / "header.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
