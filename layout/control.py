import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column import LAYERS, PITCH, TEXTS, Pen

# the macro runs the column's Q down through the latches on metal2 here
Q_PASS = (1.28, 1.90)

# latch pins on metal2
LATCH_D = (0.35, 0.85)
LATCH_Q = (1.965, 2.165)
LATCH_QB = (2.45, 2.65)

# latch columns, shared by both strips
GATE_L = 0.13
LATCH_GATES = {"D": 0.65, "A": 0.96, "B": 1.50, "Q": 1.81, "QB": 2.24}
LATCH_STRIP = (0.31, 2.71)
LATCH_NECK = (1.43, 2.01)
LATCH_CONTACTS = {"supply": 0.46, "node": 1.28, "out": 2.56}
LATCH_TAB = (1.87, 2.17)

# widths of the wide P and N devices, each one finger
LATCH_P_WIDTH = 0.90
LATCH_N_WIDTH = 0.60


def gate(pen, name, y1, y2):
    x = LATCH_GATES[name]
    pen.box("poly", x, y1, x + GATE_L, y2)


def poly_pad(pen, x1, y, contact_x):
    pen.box("poly", x1, y - 0.15, x1 + 0.30, y + 0.15)
    pen.cut("cont", contact_x, y)


def draw_input_latch(layout):
    cell = layout.create_cell("input_latch")
    regions = {name: db.Region() for name in LAYERS}
    pen = Pen(regions)
    left, right = LATCH_STRIP
    wide_end, wide_start = LATCH_NECK

    # heights from the bottom up
    p_bottom = 0.88
    p_top = p_bottom + LATCH_P_WIDTH
    p_mid = p_bottom + LATCH_P_WIDTH / 2
    # two contacts a P column, the lower one high enough for its metal1 to clear the VDDP rail
    p_contacts = (p_bottom + 0.25, p_top - 0.225)
    rows = [p_top + 0.22]
    rows.append(rows[0] + 0.385)
    rows.append(rows[1] + 0.48)
    rows.append(rows[2] + 0.47)
    n_bottom = rows[3] + 0.22
    n_top = n_bottom + LATCH_N_WIDTH
    n_mid = n_bottom + LATCH_N_WIDTH / 2
    height = n_top + 0.615

    # VDD well, tie and rails
    pen.box("nwell", 0.0, 0.0, PITCH, p_top + 0.31)
    pen.box("activ", 0.24, 0.24, 1.60, 0.54)
    for x in (0.40, 0.75, 1.10, 1.45):
        pen.cut("cont", x, 0.39)
    pen.box("metal1", 0.0, 0.17, PITCH, 0.47)
    pen.box("metal1", 0.0, 0.65, PITCH, 0.82)

    # P strip. Put the VDDP contact between MP4 and MP3 in a tab under MP4's poly end: inline, it
    # makes the strip 0.02 um too long for the well's 0.31 um margins at the cell edges.
    pen.box("activ", left, p_bottom, wide_end, p_top)
    pen.box("activ", wide_end, p_top - 0.15, wide_start, p_top)
    pen.box("activ", wide_start, p_bottom, right, p_top)
    pen.box("activ", LATCH_TAB[0], p_bottom - 0.30, LATCH_TAB[1], p_bottom)
    pen.box("psd", 0.0, p_bottom - 0.30, PITCH, p_top + 0.30)
    pen.box("psd", LATCH_TAB[0] - 0.18, p_bottom - 0.48, LATCH_TAB[1] + 0.18, p_bottom - 0.30)
    for x in LATCH_CONTACTS.values():
        for y in p_contacts:
            pen.cut("cont", x, y)
        pen.box("metal1", x - 0.08, p_contacts[0] - 0.13, x + 0.08, p_contacts[1] + 0.13)
    pen.cut("cont", LATCH_TAB[0] + 0.15, p_bottom - 0.15)

    # N strip, the P strip mirrored
    pen.box("activ", left, n_bottom, wide_end, n_top)
    pen.box("activ", wide_end, n_bottom, wide_start, n_bottom + 0.15)
    pen.box("activ", wide_start, n_bottom, right, n_top)
    pen.box("activ", wide_start, n_top, LATCH_TAB[1], n_top + 0.10)
    pen.box("activ", LATCH_TAB[0], n_top + 0.10, LATCH_TAB[1], n_top + 0.40)
    for x in LATCH_CONTACTS.values():
        pen.cut("cont", x, n_mid)
    pen.cut("cont", LATCH_TAB[0] + 0.15, n_top + 0.25)

    # VSS rail and substrate tie
    pen.box("metal1", 0.0, n_top + 0.17, PITCH, n_top + 0.47)
    pen.box("activ", 2.65, n_top + 0.21, 2.95, n_top + 0.51)
    pen.box("activ", 2.42, n_top + 0.33, 2.65, n_top + 0.51)
    pen.cut("cont", 2.80, n_top + 0.36)
    pen.box("psd", 2.62, n_top + 0.18, PITCH, height)
    pen.box("psd", 2.37, n_top + 0.30, 2.62, height)

    # gates; A carries GB in P and G in N, B carries G in P and GB in N
    p_end, n_end = p_bottom - 0.18, n_top + 0.18
    p_neck_end, n_neck_end = p_top - 0.33, n_bottom + 0.33
    gate(pen, "D", p_end, n_end)
    gate(pen, "Q", p_neck_end, n_neck_end)
    gate(pen, "A", p_end, rows[1])
    gate(pen, "A", rows[2], n_end)
    gate(pen, "B", p_neck_end, rows[2] + 0.065)
    gate(pen, "B", rows[3], n_neck_end)
    qb = LATCH_GATES["QB"]
    gate(pen, "QB", p_end, rows[0])
    pen.box("poly", qb + 0.17, rows[0], qb + 0.30, rows[3] + 0.065)
    pen.box("poly", qb, rows[3] - 0.065, qb + 0.30, rows[3] + 0.065)
    gate(pen, "QB", rows[3] - 0.065, n_end)

    # supply contacts
    supply = LATCH_CONTACTS["supply"]
    pen.box("metal1", supply - 0.08, 0.65, supply + 0.08, p_contacts[0])
    pen.box("metal1", supply - 0.08, n_mid - 0.13, supply + 0.08, n_top + 0.17)

    # QB through a metal2 column beside the keep-out
    node = LATCH_CONTACTS["node"]
    via_x = Q_PASS[0] - 0.105
    for y in (p_mid, n_mid):
        pen.box("metal1", via_x - 0.145, y - 0.105, node + 0.22, y + 0.105)
        pen.cut("via1", via_x, y)
    pen.box("metal2", via_x - 0.10, p_mid - 0.145, via_x + 0.10, n_mid + 0.145)
    pen.cut("via1", via_x, rows[0])
    poly_pad(pen, qb, rows[0], qb + 0.15)
    qb_track = sum(LATCH_QB) / 2
    pen.box("metal1", via_x - 0.145, rows[0] - 0.105, qb_track + 0.145, rows[0] + 0.105)
    pen.cut("via1", qb_track, rows[0])
    pen.box("metal2", LATCH_QB[0], rows[0] - 0.145, LATCH_QB[1], height)

    # Q ends and gate to the Q track
    out = LATCH_CONTACTS["out"]
    q_track = sum(LATCH_Q) / 2
    for y in (p_mid, n_mid):
        pen.box("metal1", q_track - 0.145, y - 0.105, out + 0.13, y + 0.105)
        pen.cut("via1", q_track, y)
    poly_pad(pen, LATCH_GATES["Q"], rows[2], LATCH_GATES["Q"] + 0.15)
    pen.box("metal1", LATCH_GATES["Q"] + 0.02, rows[2] - 0.13, q_track + 0.145, rows[2] + 0.13)
    pen.cut("via1", q_track, rows[2])
    pen.box("metal2", LATCH_Q[0], p_mid - 0.145, LATCH_Q[1], height)

    # D pin to its gate
    d_via = 0.70
    poly_pad(pen, LATCH_GATES["D"] - 0.17, rows[0], LATCH_GATES["D"] - 0.02)
    pen.box("metal1", 0.40, rows[0] - 0.105, d_via + 0.145, rows[0] + 0.105)
    pen.cut("via1", d_via, rows[0])
    pen.box("metal2", LATCH_D[0], 0.0, LATCH_D[1], 0.50)
    pen.box("metal2", d_via - 0.10, 0.50, d_via + 0.10, rows[0] + 0.145)

    # GB rail and its two pads
    a_x = LATCH_GATES["A"]
    b_x = LATCH_GATES["B"]
    pen.box("metal1", 0.0, rows[1] - 0.10, PITCH, rows[1] + 0.10)
    poly_pad(pen, a_x, rows[1], a_x + 0.15)
    poly_pad(pen, b_x - 0.17, rows[3], b_x - 0.02)
    pen.box("metal1", b_x - 0.10, rows[1], b_x + 0.06, rows[3] + 0.08)
    pen.box("metal1", b_x - 0.15, rows[3] - 0.08, b_x + 0.11, rows[3] + 0.08)

    # G rail, gate jog from A to B
    poly_pad(pen, a_x, rows[2], a_x + 0.15)
    pen.box("poly", a_x + 0.30, rows[2] - 0.065, b_x + GATE_L, rows[2] + 0.065)
    pen.box("metal1", 0.105, rows[2] - 0.145, a_x + 0.23, rows[2] + 0.145)
    pen.cut("via1", 0.255, rows[2])
    pen.box("metal2", 0.105, rows[2] - 0.10, 0.405, rows[2] + 0.39)
    pen.cut("via2", 0.255, rows[2] + 0.28)
    g_rail = rows[2] + 0.28
    pen.box("metal3", 0.0, g_rail - 0.15, PITCH, g_rail + 0.15)

    for name, region in regions.items():
        cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())

    def box(y1, y2, x1=0.0, x2=PITCH):
        return db.DBox(x1, y1, x2, y2)

    pins = {
        "D": ("metal2", box(0.0, 0.50, *LATCH_D)),
        "Q": ("metal2", box(height - 0.50, height, *LATCH_Q)),
        "QB": ("metal2", box(height - 0.50, height, *LATCH_QB)),
        "G": ("metal3", box(g_rail - 0.15, g_rail + 0.15)),
        "GB": ("metal1", box(rows[1] - 0.10, rows[1] + 0.10)),
        "VDD": ("metal1", box(0.17, 0.47)),
        "VDDP": ("metal1", box(0.65, 0.82)),
        "VSS": ("metal1", box(n_top + 0.17, n_top + 0.47)),
    }
    return cell, pins


# control rows, in each row's own frame: N strip low, P strip high, metal1 link levels between
N_EDGE = 0.31
LEVEL_PITCH = 0.39
LEVEL_MARGIN = 0.28
CONTACT_PITCH = 0.34


def gate_item(net, p=None, n=None):
    """A gate column: net, and (W, L) of its P and N devices."""
    return {"kind": "gate", "net": net, "p": p, "n": n}


def sd_item(p=None, n=None):
    """A diffusion column: the net of its P and N side, '-' for an uncontacted node."""
    return {"kind": "sd", "p": p, "n": n}


class Row:
    def __init__(self, pen, y, n_width, p_width, levels, flip=False):
        self.n_top = N_EDGE + n_width
        self.levels = [self.n_top + LEVEL_MARGIN + LEVEL_PITCH * k for k in range(levels)]
        self.p_top = self.levels[-1] + LEVEL_MARGIN + p_width
        self.height = self.p_top + N_EDGE
        trans = db.DTrans(db.DTrans.M0, db.DVector(0.0, y + self.height)) if flip else db.DTrans(db.DVector(0.0, y))
        self.pen = pen.moved(trans)
        self.trans = trans
        self.p_bottom = self.levels[-1] + LEVEL_MARGIN

    def strip(self, side, width):
        return (self.n_top - width, self.n_top) if side == "n" else (self.p_bottom, self.p_bottom + width)

    def level(self, k):
        return self.levels[k]

    def global_y(self, y):
        return (self.trans * db.DPoint(0.0, y)).y

    def rail(self, side):
        return 0.0 if side == "n" else self.height


def column_length(items, k):
    item = items[k]
    if item["kind"] == "gate":
        return max(dev[1] for dev in (item["p"], item["n"]) if dev)
    left = items[k - 1] if k > 0 else None
    right = items[k + 1] if k + 1 < len(items) else None
    need = 0.0
    for side in ("p", "n"):
        net = item[side]
        widths = [g[side][0] if g and g[side] else None for g in (left, right)]
        if net is None or all(w is None for w in widths):
            continue
        if net == "-":
            need = max(need, 0.18 if widths[0] == widths[1] else 0.30)
            continue
        offsets = [0.07 if w is None else (0.14 if w < 0.30 else 0.11) for w in widths]
        need = max(need, offsets[0] + 0.16 + offsets[1])
    return need


def draw_group(row, x0, items):
    """Draws one group of columns from x0 and returns each column's span."""
    pen = row.pen
    spans = []
    x = x0
    for k in range(len(items)):
        length = column_length(items, k)
        spans.append((round(x, 3), round(x + length, 3)))
        x += length

    for k, item in enumerate(items):
        x1, x2 = spans[k]
        if item["kind"] == "gate":
            draw_gate(row, item, x1, x2)
            continue
        left = items[k - 1] if k > 0 else None
        right = items[k + 1] if k + 1 < len(items) else None
        for side in ("p", "n"):
            net = item[side]
            if net is None:
                continue
            widths = [g[side][0] if g and g[side] else 0.0 for g in (left, right)]
            contacted = net != "-"
            height = max(widths + ([0.30] if contacted else []))
            y1, y2 = row.strip(side, height)
            inner = (x1 + (0.07 if 0.0 < widths[0] < height else 0.0),
                     x2 - (0.07 if 0.0 < widths[1] < height else 0.0))
            pen.box("activ", inner[0], y1, inner[1], y2)
            for w, xa, xb in ((widths[0], x1, inner[0]), (widths[1], inner[1], x2)):
                if w and xb > xa:
                    ya, yb = row.strip(side, w)
                    pen.box("activ", xa, ya, xb, yb)
            if contacted:
                draw_contacts(row, item, side, net, (x1, x2), widths, y1, y2)
    return spans


def draw_gate(row, item, x1, x2):
    pen = row.pen
    center = (x1 + x2) / 2
    ends = []
    for side in ("n", "p"):
        dev = item[side]
        if not dev:
            continue
        width, length = dev
        y1, y2 = row.strip(side, width)
        pen.box("activ", x1, y1, x2, y2)
        pen.box("poly", center - length / 2, y1 - 0.18, center + length / 2, y2 + 0.18)
        ends.append(y2 + 0.18 if side == "n" else y1 - 0.18)
    item["x"] = center
    item["channel"] = min(dev[1] for dev in (item["p"], item["n"]) if dev)
    if len(ends) == 2:
        half = item["channel"] / 2
        pen.box("poly", center - half, ends[0] - 0.13, center + half, ends[1] + 0.13)


def draw_contacts(row, item, side, net, span, widths, y1, y2):
    pen = row.pen
    offsets = [0.07 if w == 0.0 else (0.14 if w < 0.30 else 0.11) for w in widths]
    x = span[0] + offsets[0] + 0.08
    reach = max([0.30] + [w for w in widths if w])
    if all(widths):
        reach = max(0.30, min(widths))
    count = max(1, int((reach - 0.30) / CONTACT_PITCH + 1e-6) + 1)
    ys = [y2 - 0.15 - CONTACT_PITCH * i for i in range(count)] if side == "n" else \
        [y1 + 0.15 + CONTACT_PITCH * i for i in range(count)]
    for y in ys:
        pen.cut("cont", x, y)
    if side == "n":
        low, high = min(ys) - 0.13, max(ys) + 0.145
        low = min(low, high - 0.43)
    else:
        low, high = min(ys) - 0.145, max(ys) + 0.13
        high = max(high, low + 0.43)
    if net in ("VSS", "VDDP"):
        rail = row.rail(side)
        low, high = min(low, rail), max(high, rail)
    pen.box("metal1", x - 0.105, low, x + 0.105, high)
    item.setdefault("x", {})[side] = x
    item.setdefault("inner", {})[side] = ys[0]


def control_rows():
    """Device groups of the three rows, left to right; tags name the columns that the wiring uses."""
    def g(net, p, n, tag=None):
        item = gate_item(net, p, n)
        item["tag"] = tag
        return item

    def d(p, n, tag=None):
        item = sd_item(p, n)
        item["tag"] = tag
        return item

    short = GATE_L
    row1 = [
        [d("enable", "enable", "enable"), g("enable_b", (0.30, short), (0.30, short), "enable_b_in"),
         d("VDDP", "VSS", "pdb_via"), g("PDB", (0.15, short), (0.30, short), "pdb"), d("enable_b", "-", "enable_b_p"),
         g("CE", (0.15, short), (0.30, short), "ce"), d("VDDP", "enable_b", "enable_b_n")],
        [d("VDDP", "wen_b", "wen_b_n"), g("CLKE", (0.60, short), (0.60, short), "wen_clke"),
         d("wen_b", "-", "wen_b_p"), g("WE", (0.30, short), (0.60, short), "wen_we"), d("VDDP", "VSS", "clke_via"),
         g("wen_b", (1.00, short), (0.50, short), "wen_in1"), d("WEN", "WEN", "wen"),
         g("wen_b", (1.00, short), (0.50, short), "wen_in2"), d("VDDP", "VSS", "we_via")],
        [d("web", "web", "web"), g("WE", (0.15, short), (0.15, short), "web_in"), d("VDDP", "VSS"),
         g("web", (0.30, short), (0.60, short), "le_web"), d("le_b", "-", "le_b_p"),
         g("CLKE", (0.60, short), (0.60, short), "le_clke"), d("VDDP", "le_b", "le_b_n")],
        [d("VDDP", "VSS"), g("le_b", (1.20, short), (0.60, short), "le_in"), d("LE", "LE", "le")],
    ]
    row2 = [
        [d("VDDP", "VSS", "enable_via"), g("clke_b", (1.50, short), (0.75, short), "clke_in1"), d("CLKE", "CLKE", "clke"),
         g("clke_b", (1.50, short), (0.75, short), "clke_in2"), d("VDDP", "VSS"),
         g("enable", (0.30, short), (1.20, short), "clke_enable"), d("clke_b", "-", "clke_b_p"),
         g("CLK", (0.60, short), (1.20, short), "clke_clk"), d("VDDP", "clke_b", "clke_b_n")],
        [d("delay1", "delay1", "delay1"), g("CLK", (0.30, short), (0.15, short), "delay1_in"),
         d("VDDP", "VSS"), g("delay1", (0.30, short), (0.15, 0.60), "delay2_in"),
         d("delay2", "delay2", "delay2")],
        [d("delay3", "delay3", "delay3"), g("delay2", (0.15, 0.60), (0.30, short), "delay3_in"),
         d("VDDP", "VSS"), g("delay3", (0.15, 0.45), (0.30, short), "delay4_in"),
         d("clock_delayed", "clock_delayed", "clock_delayed")],
    ]
    pchb = []
    for finger in range(4):
        pchb += [d("PCHB", "PCHB", "pchb") if finger % 2 else d("VDDP", "VSS"),
                 g("precharge", (1.50, short), (0.375, short), "pchb_in")]
    row3 = [
        [d("VDDP", None), g("LATG", (1.80, short), None, "latgb_in"), d("LATGB", "LATGB", "latgb"),
         g("LATG", (1.80, short), (1.00, short), "latgb_in"), d("VDDP", "VSS")],
        [d("LATG", "VSS", "latg_p"), g("PCHB", (1.80, short), (0.30, short), "latg_pchb"), d("-", "LATG", "latg_n"),
         g("CLK", (1.80, short), (1.00, short), "latg_clk")] + pchb + [d("VDDP", "VSS")],
        [d("VDDP", "VSS"), g("CLK", (0.80, short), (1.00, short), "precharge_clk1"), d("-", "precharge", "precharge_n1"),
         g("clock_delayed", (0.80, short), (0.30, short), "precharge_delayed"), d("precharge", "VSS", "precharge_p"),
         g("CLK", None, (1.00, short), "precharge_clk2"), d(None, "precharge", "precharge_n2")],
    ]
    return row1, row2, row3


def tagged(row):
    found = {}
    for group in row.groups:
        for item in group:
            if item.get("tag"):
                found.setdefault(item["tag"], []).append(item)
    return {tag: items if len(items) > 1 else items[0] for tag, items in found.items()}


def landing(pen, x, y):
    """Via1 between metal2 and a metal1 link at (x, y)."""
    pen.box("metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    pen.cut("via1", x, y)


def clk_landing(row, x):
    """Via1 at the left end of a link, with the metal1 ending flush beside the VSS column."""
    y = row.level(0)
    row.pen.box("metal1", x - 0.105, y - 0.145, x + 0.145, y + 0.145)
    row.pen.cut("via1", x, y)


def pad(row, gate, k, x=None):
    """Contacted poly pad of a gate on level k, moved sideways to x if given."""
    pen = row.pen
    y = row.level(k)
    center = gate["x"]
    x = center if x is None else x
    half = gate["channel"] / 2
    pen.box("poly", min(x - 0.15, center - half), y - 0.15, max(x + 0.15, center + half), y + 0.15)
    if not gate["p"]:
        end = row.n_top + 0.18
        pen.box("poly", center - half, end - 0.13, center + half, y)
    if not gate["n"]:
        end = row.p_bottom - 0.18
        pen.box("poly", center - half, y, center + half, end + 0.13)
    pen.cut("cont", x, y)
    pen.box("metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    return x


def link(row, k, x1, x2):
    y = row.level(k)
    row.pen.box("metal1", min(x1, x2) - 0.145, y - 0.105, max(x1, x2) + 0.145, y + 0.105)


def riser(row, item, side, k):
    """Metal2 from a drain's channel-side contact to level k."""
    pen = row.pen
    x, y = item["x"][side], item["inner"][side]
    pen.cut("via1", x, y)
    level = row.level(k)
    low, high = min(y, level) - 0.145, max(y, level) + 0.145
    if high - low < 0.73:
        if y < level:
            low = high - 0.73
        else:
            high = low + 0.73
    pen.box("metal2", x - 0.10, low, x + 0.10, high)
    landing(pen, x, level)
    return x


def wire(row, item, side, k):
    """Metal1 from a drain's channel-side contact to level k."""
    x, y = item["x"][side], item["inner"][side]
    level = row.level(k)
    row.pen.box("metal1", x - 0.105, min(y, level) - 0.105, x + 0.105, max(y, level) + 0.105)
    return x


def output(row, item, k=None):
    """Metal2 from the N contact to the P contact of an inverter's output column, with a link via on k."""
    pen = row.pen
    xs = (item["x"]["n"], item["x"]["p"])
    ys = (item["inner"]["n"], item["inner"]["p"])
    for x, y in zip(xs, ys):
        pen.cut("via1", x, y)
    x = xs[0]
    pen.box("metal2", min(xs) - 0.10, min(ys) - 0.145, max(xs) + 0.10, max(ys) + 0.145)
    if k is not None:
        landing(pen, x, row.level(k))
    return x


def draw_control(layout):
    cell = layout.create_cell("control")
    regions = {name: db.Region() for name in LAYERS}
    pen = Pen(regions)
    width = 8.85
    groups = control_rows()
    shapes = ((0.60, 1.20, False), (1.20, 1.50, True), (1.00, 1.80, False))
    # the LATGB inverter's outer P finger starts row 3 further left, under the CLK riser
    starts = (0.90, 0.90, 0.39)
    gaps = ((0.21, 0.21, 0.21), (0.21, 0.21), (0.21, 0.21))
    rows = []
    y = 0.15
    for items, (n_width, p_width, flip), spacing, start in zip(groups, shapes, gaps, starts):
        row = Row(pen, y, n_width, p_width, 3, flip)
        row.start = start
        x = start
        row.groups = items
        for k, group in enumerate(items):
            spans = draw_group(row, x, group)
            x = spans[-1][1] + (spacing[k] if k < len(spacing) else 0.0)
        row.end = spans[-1][1]
        row.y = y
        rows.append(row)
        y += row.height
    height = y + 0.15
    rails = [row.y for row in rows] + [y]
    one, two, three = rows
    low, mid, high = (tagged(row) for row in rows)

    # row 1
    output(one, low["enable"])
    wire(one, low["enable_b_p"], "p", 2)
    wire(one, low["enable_b_n"], "n", 2)
    pad(one, low["enable_b_in"], 2)
    link(one, 2, low["enable_b_in"]["x"], low["enable_b_n"]["x"]["n"])
    pdb = low["pdb_via"]["x"]["n"]
    pdb_pad = pad(one, low["pdb"], 1, low["pdb"]["x"] - 0.065)
    link(one, 1, pdb, pdb_pad)
    landing(one.pen, pdb, one.level(1))
    ce = pad(one, low["ce"], 0, low["ce"]["x"] - 0.175)
    landing(one.pen, ce, one.level(0))
    link(one, 0, ce - 0.16, ce)
    wire(one, low["wen_b_n"], "n", 1)
    wire(one, low["wen_b_p"], "p", 1)
    pad(one, low["wen_in1"], 1)
    pad(one, low["wen_in2"], 1)
    link(one, 1, low["wen_b_n"]["x"]["n"], low["wen_in2"]["x"])
    pad(one, low["wen_we"], 0)
    pad(one, low["web_in"], 0)
    link(one, 0, low["wen_we"]["x"], low["web_in"]["x"])
    we = low["we_via"]["x"]["n"]
    landing(one.pen, we, one.level(0))
    output(one, low["wen"])
    output(one, low["web"], 1)
    pad(one, low["le_web"], 1)
    link(one, 1, low["web"]["x"]["n"], low["le_web"]["x"])
    riser(one, low["le_b_p"], "p", 0)
    wire(one, low["le_b_n"], "n", 0)
    pad(one, low["le_in"], 0)
    link(one, 0, low["le_b_p"]["x"]["p"], low["le_in"]["x"])
    output(one, low["le"])
    clke_pads = [pad(one, low["wen_clke"], 2, low["wen_clke"]["x"] - 0.175),
                 pad(one, low["le_clke"], 2, low["le_clke"]["x"] + 0.175)]
    for x in clke_pads:
        landing(one.pen, x, one.level(2))
        link(one, 2, x - 0.14, x)

    # row 2
    output(two, mid["clke"])
    riser(two, mid["clke_b_p"], "p", 2)
    riser(two, mid["clke_b_n"], "n", 2)
    for tag in ("clke_in1", "clke_in2"):
        pad(two, mid[tag], 2)
    link(two, 2, mid["clke_in1"]["x"], mid["clke_b_n"]["x"]["n"])
    enable = mid["enable_via"]["x"]["p"]
    pad(two, mid["clke_enable"], 1)
    link(two, 1, enable, mid["clke_enable"]["x"])
    landing(two.pen, enable, two.level(1))
    clk = 0.60
    pad(two, mid["clke_clk"], 0)
    pad(two, mid["delay1_in"], 0)
    link(two, 0, clk + 0.04, mid["delay1_in"]["x"])
    clk_landing(two, clk)
    for source, load, k in (("delay1", "delay2_in", 1), ("delay2", "delay3_in", 0), ("delay3", "delay4_in", 2)):
        output(two, mid[source], k)
        pad(two, mid[load], k)
        link(two, k, mid[source]["x"]["n"], mid[load]["x"])
    output(two, mid["clock_delayed"])

    # row 3
    output(three, high["latgb"])
    riser(three, high["latg_p"], "p", 2)
    riser(three, high["latg_n"], "n", 2)
    for gate in high["latgb_in"]:
        pad(three, gate, 2)
    link(three, 2, high["latgb_in"][0]["x"], high["latg_n"]["x"]["n"])
    for item in high["pchb"]:
        output(three, item, 1)
    pad(three, high["latg_pchb"], 1)
    link(three, 1, high["latg_pchb"]["x"], high["pchb"][-1]["x"]["n"])
    for tag in ("latg_clk", "precharge_clk1", "precharge_clk2"):
        pad(three, high[tag], 0)
    link(three, 0, clk + 0.04, high["precharge_clk2"]["x"])
    clk_landing(three, clk)
    for tag, side in (("precharge_n1", "n"), ("precharge_p", "p"), ("precharge_n2", "n")):
        riser(three, high[tag], side, 2)
    for gate in high["pchb_in"]:
        pad(three, gate, 2)
    link(three, 2, high["pchb_in"][0]["x"], high["precharge_n2"]["x"]["n"])
    cd = mid["clock_delayed"]["x"]["n"]
    pad(three, high["precharge_delayed"], 1)
    link(three, 1, high["precharge_delayed"]["x"], cd)
    landing(three.pen, cd, three.level(1))

    # metal2 between rows
    def span(x, y1, y2):
        pen.box("metal2", x - 0.10, min(y1, y2) - 0.145, x + 0.10, max(y1, y2) + 0.145)

    span(low["enable"]["x"]["n"], one.global_y(one.level(0)), two.global_y(two.level(1)))
    clke = mid["clke"]["x"]["n"]
    run = one.global_y(one.p_bottom + 0.73)
    span(clke, two.global_y(two.level(2)), run)
    pen.box("metal2", clke - 0.10, run - 0.10, clke_pads[1] + 0.10, run + 0.10)
    span(clke_pads[0], run, one.global_y(one.level(2)))
    span(clke_pads[1], run, one.global_y(one.level(2)))
    clke_pin = low["clke_via"]["x"]["n"]
    span(clke_pin, run, 0.145)
    span(clk, three.global_y(three.level(0)), height - 0.145)
    span(clk, two.global_y(two.level(0)), three.global_y(three.level(0)))
    span(cd, two.global_y(mid["clock_delayed"]["inner"]["n"]), three.global_y(three.level(1)))

    # pins to the edges
    pins = {}
    bottom_pins = {"PDB": (pdb, one.global_y(one.level(1))), "CE": (ce, one.global_y(one.level(0))),
              "WE": (we, one.global_y(one.level(0))), "CLKE": (clke_pin, run),
              "WEN": (low["wen"]["x"]["n"], one.global_y(low["wen"]["inner"]["n"])),
              "LE": (low["le"]["x"]["n"], one.global_y(low["le"]["inner"]["n"]))}
    for name, (x, y_top) in bottom_pins.items():
        span(x, 0.145, y_top)
        pins[name] = ("metal2", db.DBox(x - 0.10, 0.0, x + 0.10, 0.40))
    top_pins = {"CLK": clk, "LATGB": high["latgb"]["x"]["p"], "LATG": high["latg_p"]["x"]["p"],
           "PCHB": high["pchb"][-1]["x"]["p"]}
    for name, x in top_pins.items():
        if name != "CLK":
            item = {"LATGB": high["latgb"], "LATG": high["latg_p"], "PCHB": high["pchb"][-1]}[name]
            span(x, three.global_y(item["inner"]["p"]), height - 0.145)
        pins[name] = ("metal2", db.DBox(x - 0.10, height - 0.40, x + 0.10, height))

    # supply rails, joined at the left for VSS and at the right for VDDP
    pen.box("metal1", 0.0, rails[0] - 0.15, width, rails[0] + 0.15)
    pen.box("metal1", 0.48, rails[1] - 0.15, width, rails[1] + 0.15)
    pen.box("metal1", 0.0, rails[2] - 0.15, width - 0.48, rails[2] + 0.15)
    pen.box("metal1", 0.0, rails[3] - 0.15, width, rails[3] + 0.15)
    pen.box("metal1", 0.0, 0.0, 0.30, rails[2] + 0.15)
    pen.box("metal1", width - 0.30, rails[1] - 0.15, width, height)

    # wells, implant and ties
    for row in rows:
        row.pen.box("psd", row.start - 0.18, row.p_bottom - 0.30, row.end + 0.18, row.height)
    well_1 = one.global_y(one.p_bottom - N_EDGE)
    well_2 = two.global_y(two.p_bottom - N_EDGE)
    well_3 = three.global_y(three.p_bottom - N_EDGE)
    pen.box("nwell", 0.0, well_1, width, well_2)
    pen.box("nwell", 0.0, well_3, width, height)
    for y_tie in (rails[0] + 0.105, rails[2]):
        pen.box("activ", 0.105, y_tie - 0.15, 0.555, y_tie + 0.15)
        pen.box("psd", 0.075, max(0.0, y_tie - 0.30), 0.585, y_tie + 0.30)
        pen.cut("cont", 0.255, y_tie)
        pen.box("metal1", 0.0, y_tie - 0.13, 0.335, y_tie + 0.13)
    strap = (width - 0.80, width - 0.51)
    vdd_ties = (rails[1] + 0.80, three.global_y(three.p_bottom + 0.60))
    for y_tie in vdd_ties:
        pen.box("activ", strap[0] - 0.005, y_tie - 0.225, strap[1] + 0.005, y_tie + 0.225)
        pen.cut("cont", sum(strap) / 2, y_tie)
        pen.box("metal1", strap[0], y_tie - 0.225, strap[1], y_tie + 0.225)
        pen.cut("via1", sum(strap) / 2, y_tie)
    pen.box("metal2", strap[0], vdd_ties[0] - 0.15, strap[1], height)
    pen.box("metal1", 0.0, 0.0, 0.65, 3.30)
    pen.box("metal2", 0.0, 0.0, 0.65, 3.30)
    for k in range(int((3.30 - 0.30) / 0.41) + 1):
        for x in (0.12, 0.53):
            pen.cut("via1", x, 0.15 + 0.41 * k)
    pen.box("metal2", width - 0.30, rails[1] - 0.15, width, height)
    for k in range(int((height - rails[1]) / 0.41) + 1):
        pen.cut("via1", width - 0.15, rails[1] + 0.41 * k)
    pins["VSS"] = ("metal2", db.DBox(0.0, 0.0, 0.65, 3.30))
    pins["VDD"] = ("metal2", db.DBox(strap[0], height - 1.0, strap[1], height))
    pins["VDDP"] = ("metal2", db.DBox(width - 0.30, rails[1] - 0.15, width, height))

    for name, region in regions.items():
        cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    return cell, pins


def labelled(layout, name, cell, pins):
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for port, (metal, box) in pins.items():
        top.shapes(layout.layer(*TEXTS[metal])).insert(db.DText(port, box.center().x, box.center().y))
    return top


def write_test(out_dir, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw(layout)
    top = labelled(layout, name + "_test", cell, pins)
    top.flatten(-1, True)
    top.name = name
    box = top.dbbox()
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um")
    layout.write(str(Path(out_dir) / f"{name}.gds"))


def main(out_dir):
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    write_test(out_dir, "input_latch", draw_input_latch)
    write_test(out_dir, "control", draw_control)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
