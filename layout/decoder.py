import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column import HEIGHT, LAYERS, TEXTS, WORDS, Pen, row_origins

# a slot, two bitline rows tall, holds the inner driver of its lower row and the outer driver of its upper
# row, so both columns share rails, wells and the tie gap; odd slots are mirrored, and the outer column is
# mirrored about x so that both columns reach the tracks between them
SLOT = 2 * HEIGHT
BOTTOM = 16.8
SLOTS = WORDS // 2

# cell columns: contacts c0..c5 and the gates between them. Contacts stay 0.14 um off a gate, so that a
# gate beside a taller contact head keeps its poly 0.07 um off that head's Activ (Gat.d).
CONTACTS = (0.0, 0.57, 1.14, 1.71, 2.28, 2.85)
GATES = {"CLKE": 0.285, "PA": 0.855, "PB": 1.425, "WLB": 1.995, "PDC": 2.565}

# cell heights from the rail, in a slot that is not mirrored
N_BOTTOM = 0.30
STACK_TOP = 0.90
WELL_EDGE = 1.21
P_BOTTOM = 1.52
GAP_LINE = 1.21
VDDP_LINK = (1.98, 2.19)
GATE_ROWS = {"PA": 2.475, "PB": 2.90, "CLKE": SLOT}
NOR_GATES = {"X": (0.285, 2.475), "Y": (0.855, 2.90)}
ROW = 0.21

# the inverter's gate pad sits left of its gate, clear of the WL strap
WLB_PAD = GATES["WLB"] - 0.175

# metal3 height of a predecoder output; in a mirrored slot the gap line lies too near the outer word line
NOR_OUT = {False: GAP_LINE, True: 1.52}
WL_LOW = HEIGHT / 2
WL_HIGH = SLOT - HEIGHT / 2

# columns in the macro's frame: the inner column's well stays 1.0 um left of the array
INNER = -3.75
OUTER = -8.23
NOR = OUTER - 4.5

# metal2 tracks of the bundle, centre and width; LOW1 and LOW3 feed the inner column, LOW0 and LOW2
# the outer one, and the HIGH track is one stub a well, as each well's four drivers share one HIGH line
BUNDLE = {
    "LOW3": (-4.20, 0.2), "LOW1": (-4.61, 0.2), "HIGH": (-5.02, 0.2), "CLKE": (-5.43, 0.2),
    "VDD": (-5.89, 0.3), "VSS": (-6.40, 0.3), "VDDP": (-6.91, 0.3), "LOW2": (-7.37, 0.2), "LOW0": (-7.78, 0.2),
}
PDC_TRACK = 2.75

# predecoder tracks left of its gates, spread and with each bit's true and complement lines apart, because
# the latch that drives them switches both at once and their coupling slowed it past its setup time
ADDRESS_PITCH = 0.62
PREDECODER = {"VDDP": (NOR - 0.45, 0.3)}
for index, name in enumerate(("A0", "A1", "A2", "A3", "A0B", "A1B", "A2B", "A3B")):
    PREDECODER[name] = (NOR - 0.91 - ADDRESS_PITCH * index, 0.2)
LEFT = NOR - 0.91 - ADDRESS_PITCH * 7 - 0.25
RIGHT = INNER + 3.0

# the tie gap's substrate tie, and the heights of the joins below the first slot
TIE = 0.30
VDDP_JOIN = -0.435
PDC_JOIN = -0.825
PORTS = ["A0", "A0B", "A1", "A1B", "A2", "A2B", "A3", "A3B", "CLKE", "PDC"] + [f"WL{k}" for k in range(WORDS)] \
    + ["VDDP", "VDD", "VSS"]


def cell_trans(x, bottom, flip_x, flip_y):
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
            (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[flip_x, flip_y]
    return db.DTrans(code, db.DVector(x, bottom + (SLOT if flip_y else 0.0)))


def contact_pad(pen, x, y):
    """Contacted poly pad."""
    pen.box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    pen.cut("cont", x, y)


def gate_row(pen, x, y):
    """Metal1 from a gate contact at (x, y) to the cell's left edge."""
    pen.box("metal1", -0.2, y - ROW / 2, x + 0.13, y + ROW / 2)


def row_driver(pen, wl):
    """nand3 of PA, PB and CLKE, the word line inverter and the clamp; word line via stack at height wl."""
    c0, c1, c2, c3, c4, c5 = CONTACTS

    # nmos: CLKE, PA, PB in series from wlb to VSS, then MN_WL and the clamp on the WL drain
    pen.box("activ", c0 - 0.15, N_BOTTOM, c3 + 0.15, STACK_TOP)
    pen.box("activ", c3 + 0.15, N_BOTTOM, c4 + 0.15, N_BOTTOM + 0.5)
    pen.box("activ", c4 + 0.15, N_BOTTOM, c5 - 0.15, N_BOTTOM + 0.15)
    pen.box("activ", c5 - 0.15, N_BOTTOM, c5 + 0.15, N_BOTTOM + 0.30)

    # pmos: CLKE 0.4, PA and PB 0.15 on necks, MP_WL 1.0
    pen.box("activ", c0 - 0.15, P_BOTTOM, c1 + 0.15, P_BOTTOM + 0.4)
    pen.box("activ", c1 + 0.15, P_BOTTOM, c2 - 0.15, P_BOTTOM + 0.15)
    pen.box("activ", c2 - 0.15, P_BOTTOM, c2 + 0.15, P_BOTTOM + 0.30)
    pen.box("activ", c2 + 0.15, P_BOTTOM, c3 - 0.15, P_BOTTOM + 0.15)
    pen.box("activ", c3 - 0.15, P_BOTTOM, c4 + 0.15, P_BOTTOM + 1.0)
    pen.box("psd", c0 - 0.33, WELL_EDGE, c4 + 0.33, P_BOTTOM + 1.30)

    # gates; CLKE runs on into the mirrored neighbour, whose contact is the same
    bottom = N_BOTTOM - 0.18
    for name in ("CLKE", "PA", "PB"):
        x = GATES[name]
        pen.box("poly", x - 0.065, bottom, x + 0.065, GATE_ROWS[name])
        contact_pad(pen, x, GATE_ROWS[name])
        gate_row(pen, x, GATE_ROWS[name])
    x = GATES["WLB"]
    pen.box("poly", x - 0.065, bottom, x + 0.065, P_BOTTOM + 1.18)
    contact_pad(pen, WLB_PAD, GAP_LINE)
    x = GATES["PDC"]
    pen.box("poly", x - 0.065, bottom, x + 0.065, GAP_LINE + 0.15)
    contact_pad(pen, PDC_TRACK, GAP_LINE)

    # wlb: both c0 contacts, c2 of the pmos and the inverter's gate
    pen.cut("cont", c0, 0.75)
    pen.cut("cont", c0, P_BOTTOM + 0.15)
    pen.box("metal1", c0 - 0.08, 0.62, c0 + 0.08, P_BOTTOM + 0.28)
    pen.cut("cont", c2, P_BOTTOM + 0.15)
    pen.box("metal1", c2 - 0.08, GAP_LINE - 0.08, c2 + 0.08, P_BOTTOM + 0.28)
    pen.box("metal1", c0 - 0.08, GAP_LINE - 0.08, WLB_PAD + 0.13, GAP_LINE + 0.08)

    # VDDP: c1 and c3 of the pmos, out along the link
    pen.cut("cont", c1, P_BOTTOM + 0.15)
    pen.box("metal1", c1 - 0.08, P_BOTTOM + 0.02, c1 + 0.08, VDDP_LINK[1])
    for y in (0.15, 0.49, 0.83):
        pen.cut("cont", c3, P_BOTTOM + y)
        pen.cut("cont", c4, P_BOTTOM + y)
    pen.box("metal1", c3 - 0.08, P_BOTTOM + 0.02, c3 + 0.08, P_BOTTOM + 0.96)
    pen.box("metal1", -0.2, VDDP_LINK[0], c3 + 0.08, VDDP_LINK[1])

    # VSS: c3 and c5 down to the rail
    for x in (c3, c5):
        pen.cut("cont", x, 0.45)
        pen.box("metal1", x - 0.08, 0.0, x + 0.08, 0.58)
    pen.box("metal1", -0.2, -0.15, c5 + 0.15, 0.15)

    # WL: the c4 strap and its stack to metal3
    pen.cut("cont", c4, 0.48)
    pen.box("metal1", c4 - 0.08, 0.35, c4 + 0.08, P_BOTTOM + 0.96)
    pen.box("metal1", c4 - 0.105, wl - 0.145, c4 + 0.105, wl + 0.145)
    pen.cut("via1", c4, wl)
    pen.box("metal2", c4 - 0.1, wl - 0.37, c4 + 0.1, wl + 0.37)
    pen.cut("via2", c4, wl)

    # PDC: the clamp's gate pad up to its track
    pen.box("metal1", PDC_TRACK - 0.13, GAP_LINE - 0.21, PDC_TRACK + 0.13, GAP_LINE + 0.21)
    pen.cut("via1", PDC_TRACK, GAP_LINE)


def nor_gate(pen, out):
    """Predecoder nor2: X on g1 next to VDDP, Y on g2; output via stack at height out."""
    c0, c1, c2 = CONTACTS[:3]
    bottom = N_BOTTOM + 0.05
    middle = P_BOTTOM + 0.30

    # nmos 0.3 in parallel, pmos 0.6 in series
    pen.box("activ", c0 - 0.15, bottom, c2 + 0.15, bottom + 0.30)
    for x in (c0, c1, c2):
        pen.cut("cont", x, bottom + 0.15)
    pen.box("activ", c0 - 0.15, P_BOTTOM, c2 + 0.15, P_BOTTOM + 0.60)
    pen.box("psd", c0 - 0.33, WELL_EDGE, c2 + 0.33, P_BOTTOM + 0.90)

    for x, y in NOR_GATES.values():
        pen.box("poly", x - 0.065, bottom - 0.18, x + 0.065, y)
        contact_pad(pen, x, y)
        gate_row(pen, x, y)

    # VSS
    for x in (c0, c2):
        pen.box("metal1", x - 0.08, 0.0, x + 0.08, bottom + 0.28)
    pen.box("metal1", -0.2, -0.15, c2 + 0.15, 0.15)

    # VDDP out along the link
    pen.cut("cont", c0, middle)
    pen.box("metal1", c0 - 0.08, middle - 0.13, c0 + 0.08, VDDP_LINK[1])
    pen.box("metal1", -0.2, VDDP_LINK[0], c0 + 0.08, VDDP_LINK[1])

    # output: c1 of the nmos and c2 of the pmos, up to metal3
    pen.box("metal1", c1 - 0.08, bottom + 0.02, c1 + 0.08, GAP_LINE + 0.105)
    pen.cut("cont", c2, middle)
    pen.box("metal1", c2 - 0.08, GAP_LINE - 0.105, c2 + 0.08, middle + 0.13)
    pen.box("metal1", c1 - 0.08, GAP_LINE - 0.105, c2 + 0.08, GAP_LINE + 0.105)
    x = NOR_GATES["Y"][0]
    pen.cut("via1", x, GAP_LINE)
    low, high = sorted((GAP_LINE, out))
    pen.box("metal2", x - 0.1, low - 0.145, x + 0.1, max(high + 0.145, low + 0.595))
    pen.cut("via2", x, out)


class Tracks:
    """Vertical metal2 tracks, each drawn from its lowest via to its highest; a (name, index) key is a stub."""

    def __init__(self, pen, positions):
        self.pen = pen
        self.positions = positions
        self.spans = {}

    def x(self, key):
        return self.positions[key[0] if isinstance(key, tuple) else key][0]

    def via(self, key, y, cut="via1"):
        self.pen.cut(cut, self.x(key), y)
        self.reach(key, y)

    def reach(self, key, y):
        low, high = self.spans.get(key, (y, y))
        self.spans[key] = (min(low, y), max(high, y))

    def draw(self, from_bottom):
        for key, (low, high) in self.spans.items():
            width = self.positions[key[0] if isinstance(key, tuple) else key][1]
            low = BOTTOM + 0.145 if key in from_bottom else low
            self.pen.box("metal2", self.x(key) - width / 2, low - 0.145, self.x(key) + width / 2, high + 0.145)


def draw_decoder(layout):
    top = layout.create_cell("decoder")
    regions = {name: db.Region() for name in LAYERS}
    pen = Pen(regions)
    rows = row_origins()
    slots = rows[0::2]

    bundle = Tracks(pen, BUNDLE)
    predecoder = Tracks(pen, PREDECODER)
    pdc = Tracks(pen, {"inner": (INNER + PDC_TRACK, 0.2), "outer": (OUTER - PDC_TRACK, 0.2)})
    pins = {}

    for slot, bottom in enumerate(slots):
        mirrored = slot % 2 == 1

        def height(y):
            return bottom + (SLOT - y if mirrored else y)

        # drivers: the inner one drives the slot's lower row, the outer one its upper row
        row_driver(pen.moved(cell_trans(INNER, bottom, False, mirrored)), WL_HIGH if mirrored else WL_LOW)
        row_driver(pen.moved(cell_trans(OUTER, bottom, True, mirrored)), WL_LOW if mirrored else WL_HIGH)
        for position, start in ((2 * slot, INNER + CONTACTS[4]), (2 * slot + 1, OUTER - CONTACTS[4])):
            y = rows[position] + HEIGHT / 2
            pen.box("metal3", start - 0.145, y - 0.12, 0.0, y + 0.12)
            pins[f"WL{WORDS - 1 - position}"] = ("metal3", db.DBox(-0.4, y - 0.12, 0.0, y + 0.12))
        pdc.reach("inner", height(GAP_LINE))
        pdc.reach("outer", height(GAP_LINE))

        # word of each driver: inner 15 - 2 slot, outer 14 - 2 slot
        inner_low = f"LOW{(15 - 2 * slot) % 4}"
        outer_low = f"LOW{(14 - 2 * slot) % 4}"
        high = ("HIGH", slot // 2)

        # gate rows into the bundle
        y = height(GATE_ROWS["PA"])
        pen.box("metal1", BUNDLE[inner_low][0] - 0.145, y - ROW / 2, INNER, y + ROW / 2)
        pen.box("metal1", OUTER, y - ROW / 2, BUNDLE[outer_low][0] + 0.145, y + ROW / 2)
        bundle.via(inner_low, y)
        bundle.via(outer_low, y)
        for name, track in (("PB", high), ("CLKE", "CLKE")):
            y = height(GATE_ROWS[name])
            pen.box("metal1", OUTER - GATES[name], y - ROW / 2, INNER + GATES[name], y + ROW / 2)
            bundle.via(track, y)
        y = height(sum(VDDP_LINK) / 2)
        pen.box("metal1", OUTER - CONTACTS[3], y - ROW / 2, INNER + CONTACTS[3], y + ROW / 2)
        bundle.via("VDDP", y)

        # rail, and a well tie in the bundle for each shared well
        y = height(0.0)
        pen.box("metal1", LEFT, y - 0.15, RIGHT, y + 0.15)
        bundle.via("VSS", y)
        if not mirrored:
            x = BUNDLE["VDD"][0]
            y = height(GATE_ROWS["PA"])
            pen.box("activ", x - 0.2, y - 0.18, x + 0.2, y + 0.18)
            pen.cut("cont", x, y)
            pen.box("metal1", x - 0.185, y - 0.105, x + 0.185, y + 0.14)
            bundle.via("VDD", y)
            pen.box("nwell", NOR - 0.46, bottom + WELL_EDGE, INNER + CONTACTS[4] + 0.46, bottom + 2 * SLOT - WELL_EDGE)

        # predecoder gate: HIGH(3 - k) in slot 2k, LOW(k) in slot 2k + 1, on the tracks of its address bits
        if mirrored:
            index = slot // 2
            bits, target = ("A1", "A0"), f"LOW{index}"
        else:
            index = 3 - slot // 2
            bits, target = ("A3", "A2"), high
        x_bit = bits[0] + ("B" if index >= 2 else "")
        y_bit = bits[1] + ("B" if index % 2 else "")
        out = NOR_OUT[mirrored]
        nor_gate(pen.moved(cell_trans(NOR, bottom, False, mirrored)), out)
        for name, gate in ((x_bit, "X"), (y_bit, "Y")):
            y = height(NOR_GATES[gate][1])
            pen.box("metal1", PREDECODER[name][0] - 0.145, y - ROW / 2, NOR, y + ROW / 2)
            predecoder.via(name, y)
        y = height(sum(VDDP_LINK) / 2)
        pen.box("metal1", PREDECODER["VDDP"][0] - 0.145, y - 0.105, NOR, y + 0.105)
        predecoder.via("VDDP", y)
        y = height(out)
        pen.box("metal3", NOR + NOR_GATES["Y"][0] - 0.145, y - 0.12, bundle.x(target) + 0.145, y + 0.12)
        bundle.via(target, y, "via2")

    # tie gap: both rails and a substrate tie between them in one metal1 block
    low, high = slots[SLOTS // 2 - 1] + SLOT, slots[SLOTS // 2]
    middle = (low + high) / 2
    pen.box("metal1", LEFT, low - 0.15, RIGHT, high + 0.15)
    pen.box("activ", LEFT + 0.1, middle - TIE / 2, RIGHT - 0.1, middle + TIE / 2)
    pen.box("psd", LEFT - 0.08, middle - TIE / 2 - 0.18, RIGHT + 0.08, middle + TIE / 2 + 0.18)
    x = LEFT + 0.35
    while x < RIGHT - 0.25:
        pen.cut("cont", round(x, 3), middle)
        x += 0.6

    # joins below the first slot: the predecoder's VDDP, and the outer column's PDC to the inner one
    y = slots[0] + VDDP_JOIN
    pen.box("metal1", PREDECODER["VDDP"][0] - 0.15, y - 0.105, BUNDLE["VDDP"][0] + 0.15, y + 0.105)
    predecoder.via("VDDP", y)
    bundle.via("VDDP", y)
    y = slots[0] + PDC_JOIN
    pen.box("metal1", OUTER - PDC_TRACK - 0.145, y - 0.105, INNER + PDC_TRACK + 0.145, y + 0.105)
    pdc.via("outer", y)
    pdc.via("inner", y)

    # pins at the bottom edge
    stubs = {name: PREDECODER[name] for name in PREDECODER if name != "VDDP"}
    stubs.update({name: BUNDLE[name] for name in ("CLKE", "VDDP", "VDD", "VSS")})
    stubs["PDC"] = pdc.positions["inner"]
    for name, (x, width) in stubs.items():
        pins[name] = ("metal2", db.DBox(x - width / 2, BOTTOM, x + width / 2, BOTTOM + 0.6))
    bundle.draw({"CLKE", "VDDP", "VDD", "VSS"})
    predecoder.draw({name for name in PREDECODER if name != "VDDP"})
    pdc.draw({"inner"})

    for name, region in regions.items():
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    return top, pins


def main(out):
    layout = db.Layout()
    layout.dbu = 0.001
    core, pins = draw_decoder(layout)
    core.name = "decoder_core"

    # the test wrapper takes the schematic's name and labels every port
    wrapper = layout.create_cell("decoder")
    wrapper.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    for name in PORTS:
        layer, box = pins[name]
        wrapper.shapes(layout.layer(*TEXTS[layer])).insert(db.DText(name, box.center().x, box.center().y))

    box = core.dbbox()
    print(f"decoder: x {box.left:.3f} .. {box.right:.3f}, y {box.bottom:.3f} .. {box.top:.3f} um")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/decoder.gds")
