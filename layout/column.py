import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
try:
    from periphery import draw_periphery
except ImportError:
    draw_periphery = None

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0),
}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}
CUTS = {"cont": 0.16, "via1": 0.19, "via2": 0.19, "via3": 0.19}
PORTS = [f"WL{k}" for k in range(16)] + "PCHB WEN LE D PDC Q VDDP VDD VDDA VSSA VSS".split()
PERIPHERY_PORTS = ("WEN", "LE", "D", "PDC", "Q")

PITCH = 3.05
HEIGHT = 1.66
WORDS = 16

# metal2 tracks, shared with the bottom periphery. The edge tracks carry VSSA over the array,
# because the cells keep their source tabs there and the bitlines their capacitance, and abutted
# columns then share a vertical VSSA mesh. The substrate ties reach VSS on metal3 and a metal4 strap.
VSS_LEFT = (0.0, 0.22)
BL = (0.86, 1.11)
VDDA = (1.40, 1.65)
BLB = (PITCH - BL[1], PITCH - BL[0])
VSS_RIGHT = (PITCH - VSS_LEFT[1], PITCH)

# array well stripe and its ends
WELL = (0.81, PITCH - 0.81)
WELL_END = 0.46
PSD_END = 0.33

# tie rows: the middle row's height, and the substrate strip in each well gap as a
# span from the nearest bitline row
MIDDLE_TIE = 1.20
GAP_TIE = (0.70, 1.00)
WELL_SPACE = 1.80

# vertical supply straps on metal4
STRAP_VDD = (0.30, 0.60)
STRAP_VDDP = (2.45, 2.75)
VSSA_TRUNK = (0.85, 1.65)
VSSA_VIAS = (1.03, 1.47)
VSS_STRAP = (1.89, 2.24)

# metal3 links from the VSSA tracks to the trunk, beyond the first and the last bitline row
VSSA_LINK = 0.33


def center(span):
    return (span[0] + span[1]) / 2


class Pen:
    """Draws boxes in um through a transformation into one region per layer."""

    def __init__(self, regions, trans=db.DTrans()):
        self.regions = regions
        self.trans = trans

    def moved(self, trans):
        return Pen(self.regions, self.trans * trans)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        self.regions[layer].insert(db.Box(
            round(shape.left * 1000), round(shape.bottom * 1000),
            round(shape.right * 1000), round(shape.top * 1000)))

    def cut(self, layer, x, y):
        half = CUTS[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)


def bitcell_half(pen):
    """Left half of the cell: NL and PL. The right half is this turned through 180 degrees."""
    h = HEIGHT

    # NL: access neck on the inner side, pull-down at full width
    pen.box("activ", 0.20, -0.15, 0.50, 0.15)
    pen.box("activ", 0.35, 0.15, 0.50, 0.65)
    pen.box("activ", 0.20, 0.65, 0.50, h + 0.15)

    # PL: pull-up neck on the outer side
    pen.box("activ", 1.12, 0.65, 1.42, 0.95)
    pen.box("activ", 1.12, 0.95, 1.27, h - 0.15)
    pen.box("activ", 1.12, h - 0.15, 1.42, h + 0.15)

    # word line gate and its pad
    pen.box("poly", 0.17, 0.22, 0.57, 0.40)
    pen.box("poly", 0.57, 0.22, 0.87, 0.54)
    pen.cut("cont", 0.72, 0.39)

    # QB gate: L 0.13 over NL, L 0.4 over PL, pad above PR
    pen.box("poly", 0.02, 1.02, 0.94, 1.15)
    pen.box("poly", 0.94, 1.02, 1.555, 1.42)
    pen.box("poly", 1.555, 1.08, 1.93, 1.38)
    pen.cut("cont", 1.78, 1.23)

    # diffusion contacts
    pen.cut("cont", 0.35, 0.0)
    pen.cut("cont", 0.35, 0.80)
    pen.cut("cont", 1.27, 0.80)
    pen.cut("cont", 0.35, h)
    pen.cut("cont", 1.27, h)

    # bitline
    pen.box("metal1", 0.22, -0.105, 1.13, 0.105)
    pen.cut("via1", center(BL), 0.0)

    # Q node down to the other inverter's gate pad
    pen.box("metal1", 0.22, 0.72, 1.35, 0.88)
    pen.box("metal1", 1.19, 0.30, 1.35, 0.93)

    # word line up to metal3
    pen.box("metal1", 0.395, 0.285, 0.85, 0.495)
    pen.cut("via1", 0.54, 0.39)
    pen.box("metal2", 0.43, 0.245, 0.65, h / 2 + 0.145)
    pen.cut("via2", 0.54, h / 2)

    # supplies, with the VSS via on a metal2 tab because metal1 stays 0.09 um off the edge
    pen.box("metal1", 0.09, h - 0.145, 0.48, h + 0.145)
    pen.cut("via1", 0.195, h)
    pen.box("metal2", 0.0, h - 0.145, 0.295, h + 0.145)
    pen.box("metal1", 1.14, h - 0.105, 1.67, h + 0.105)
    pen.cut("via1", center(VDDA), h)


def bitcell(pen):
    bitcell_half(pen)
    bitcell_half(pen.moved(db.DTrans(db.DTrans.R180, db.DVector(PITCH, HEIGHT))))
    pen.box("metal3", 0.0, HEIGHT / 2 - 0.12, PITCH, HEIGHT / 2 + 0.12)


def substrate_tie(pen, y, tab=0.315):
    """P+ strip on VSS centred at y, up to a metal3 line over it."""
    pen.box("activ", 0.105, y - 0.15, PITCH - 0.105, y + 0.15)
    pen.box("psd", 0.0, y - 0.18, PITCH, y + 0.18)
    pen.box("metal1", 0.0, y - 0.145, PITCH, y + 0.145)
    for x in (0.40, 0.95, 1.525, 2.10, 2.65):
        pen.cut("cont", x, y)
    edge_tabs(pen, y, tab)
    for x in edge_vias():
        pen.cut("via1", x, y)
        pen.cut("via2", x, y)
    pen.box("metal3", 0.115, y - 0.145, PITCH - 0.115, y + 0.145)


def edge_vias():
    return 0.215, PITCH - 0.215


def edge_tabs(pen, y, width=0.315):
    """Metal2 tabs off both edge tracks at height y, for vias.

    The vias sit on tabs off the tracks, 0.24 um apart across the column edge, because
    vias centred on the tracks would face the next column's at 0.03 um (V1.b, V2.b).
    """
    for left, right in ((0.0, width), (PITCH - width, PITCH)):
        pen.box("metal2", left, y - 0.145, right, y + 0.145)


def vssa_link(pen, y, row):
    """Metal3 from both VSSA tracks at height y to the trunk, beside the bitline row at height row.

    The right tab reaches the row's cell tab, because a notch between them would break the
    metal2 space.
    """
    edge_tabs(pen, y)
    pen.box("metal2", PITCH - 0.315, min(y, row) - 0.145, PITCH, max(y, row) + 0.145)
    for x in edge_vias():
        pen.cut("via2", x, y)
    pen.box("metal3", 0.115, y - 0.145, PITCH - 0.115, y + 0.145)
    for x in VSSA_VIAS:
        pen.cut("via3", x, y)


def middle_tie(pen):
    """Tie row between two bitline rows: P+ to VSS at the left, N+ to VDDA in the array well."""
    y = MIDDLE_TIE / 2

    # pSD of the side tie stays 0.33 um from the well stripe's pSD (pSD.b), so the
    # activ grows in height to reach the minimum area
    pen.box("activ", 0.105, y - 0.18, 0.45, y + 0.18)
    pen.box("psd", 0.0, 0.33, 0.48, MIDDLE_TIE - 0.33)
    pen.cut("cont", 0.30, y)

    # up to the VSS strap past the VSSA track. The right side has no tie, because a metal2 pad
    # there would come within 0.21 um of the cells' VSSA tabs, and the left tie alone keeps LU.b.
    pen.box("metal1", 0.105, y - 0.145, 0.685, y + 0.145)
    pen.cut("via1", 0.54, y)
    pen.box("metal2", 0.43, y - 0.33, 0.65, y + 0.33)
    pen.cut("via2", 0.54, y)
    pen.box("metal3", 0.43, y - 0.145, VSS_STRAP[1], y + 0.145)
    pen.cut("via3", center(VSS_STRAP), y)

    pen.box("activ", 1.05, y - 0.15, 2.00, y + 0.15)
    pen.cut("cont", 1.20, y)
    pen.cut("cont", 1.85, y)
    pen.box("metal1", 1.07, y - 0.105, 1.98, y + 0.105)
    pen.cut("via1", center(VDDA), y)


def precharge(pen):
    """Precharge pair, equalizer and the VDD well tie, above the array's top bitline row."""
    # the well on VDD, 1.8 um clear of the array's well on VDDA (NW.b1)
    bottom = WELL_END + WELL_SPACE
    pen.box("nwell", 0.0, bottom, PITCH, bottom + 2.14)
    pen.box("psd", 0.655, 2.27, 2.395, 3.79)

    # precharge pair, W 0.4: BL | PCHB | VDDP | PCHB | BLB
    pen.box("activ", 0.835, 2.57, 2.215, 2.97)
    for x in (center(BL), center(VDDA), center(BLB)):
        pen.cut("cont", x, 2.77)
    pen.box("poly", 1.19, 2.39, 1.32, 3.17)
    pen.box("poly", 1.73, 2.39, 1.86, 3.17)

    # equalizer, W 0.2 in a neck between contact heads
    pen.box("activ", 0.835, 3.24, 1.135, 3.54)
    pen.box("activ", 1.135, 3.29, 1.915, 3.49)
    pen.box("activ", 1.915, 3.24, 2.215, 3.54)
    pen.cut("cont", center(BL), 3.39)
    pen.cut("cont", center(BLB), 3.39)
    pen.box("poly", 1.46, 3.04, 1.59, 3.67)

    # gate bar and the PCHB pad beside the pair
    pen.box("poly", 0.465, 3.04, 1.86, 3.17)
    pen.box("poly", 0.465, 2.955, 0.765, 3.255)
    pen.cut("cont", 0.615, 3.105)

    # bitlines
    for track in (BL, BLB):
        x = center(track)
        pen.box("metal1", x - 0.105, 2.64, x + 0.105, 3.52)
        pen.cut("via1", x, 3.08)

    # VDDP source
    pen.box("metal1", 1.415, 2.305, 1.635, 2.90)
    pen.cut("via1", center(VDDA), 2.45)
    pen.box("metal2", 1.42, 2.305, 1.63, 3.00)
    pen.cut("via2", center(VDDA), 2.45)

    # PCHB
    pen.box("metal1", 0.435, 2.975, 0.695, 3.595)
    pen.cut("via1", 0.54, 3.45)
    pen.box("metal2", 0.43, 2.93, 0.65, 3.595)
    pen.cut("via2", 0.54, 3.45)

    # VDD well tie
    pen.box("activ", 0.40, 3.82, 2.65, 4.12)
    for x in (0.55, 1.05, 2.00, 2.50):
        pen.cut("cont", x, 3.97)
    pen.box("metal1", 0.42, 3.865, 2.63, 4.075)
    pen.cut("via1", center(VDDA), 3.97)
    pen.box("metal2", 1.42, 3.42, 1.63, 4.115)
    pen.cut("via2", center(VDDA), 3.97)

    # horizontal lines
    pen.box("metal3", 0.0, 2.30, PITCH, 2.60)
    pen.box("metal3", 0.0, 3.30, PITCH, 3.60)
    pen.box("metal3", 0.0, 3.82, PITCH, 4.12)
    return {"VDDP": 2.45, "PCHB": 3.45, "VDD": 3.97}


def label_points(layout, cell):
    """Every text below cell as (name, layer info, x um, y um)."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().dtext.transformed(shape.dtrans())
                found.append((text.string, info, text.x, text.y))
    return found


def periphery(layout):
    """The bottom periphery cell, its top edge and the top of its n-well, in um."""
    if draw_periphery is None:
        return None, 0.0, None
    cell = draw_periphery(layout)
    box = cell.dbbox()
    if cell.name != "column_bottom" or abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6 \
            or abs(box.width() - PITCH) > 1e-6:
        raise SystemExit(f"column: periphery cell {cell.name} spans {box}, not 0..{PITCH} from the origin")
    well = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["nwell"])))
    for layer in ("via3", "metal4"):
        if not db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).is_empty():
            raise SystemExit(f"column: periphery draws {layer}, where the supply straps run")
    well_top = well.bbox().top * layout.dbu if not well.is_empty() else None
    return cell, box.top, well_top


def line_center(layout, cell, name):
    """Centre height of the metal3 line that carries the periphery's label name."""
    metal3 = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["metal3"]))).merged()
    for string, info, x, y in label_points(layout, cell):
        if string == name and (info.layer, info.datatype) == TEXTS["metal3"]:
            point = db.Point(round(x * 1000), round(y * 1000))
            for polygon in metal3.each():
                if polygon.inside(point) or polygon.bbox().contains(point):
                    return polygon.bbox().center().y / 1000
    raise SystemExit(f"column: no metal3 line labelled {name} in the periphery")


def row_origins(bottom_top=None, bottom_well=None):
    """Bottom edge of each bitline row in um, word 15 lowest; the word line runs HEIGHT / 2 above it."""
    if bottom_top is None:
        _, bottom_top, bottom_well = periphery(db.Layout())

    # the array's first bitline row: clear of the periphery's well by NW.b1
    first = bottom_top + GAP_TIE[1] + 0.86
    if bottom_well is not None:
        first = max(first, bottom_well + WELL_SPACE + WELL_END)
    first = round(first * 200) / 200
    return [first + position * HEIGHT + (MIDDLE_TIE if position >= WORDS // 2 else 0.0) for position in range(WORDS)]


def strap(pen, span, low, high):
    """Metal4 strap between two metal3 lines at heights low and high."""
    x = center(span)
    pen.box("metal4", span[0], low - 0.145, span[1], high + 0.145)
    pen.cut("via3", x, low)
    pen.cut("via3", x, high)


def draw_column(layout):
    """The column cell, flat, with one label a port."""
    top = layout.create_cell("column")
    regions = {name: db.Region() for name in LAYERS}
    pen = Pen(regions)
    labels = []

    bottom, bottom_top, bottom_well = periphery(layout)
    if bottom is not None:
        top.insert(db.CellInstArray(bottom.cell_index(), db.Trans()))

    rows = row_origins(bottom_top, bottom_well)
    first = rows[0]
    for position, y in enumerate(rows):
        if position % 2:
            trans = db.DTrans(db.DTrans.M0, db.DVector(0.0, y + HEIGHT))
        else:
            trans = db.DTrans(db.DVector(0.0, y))
        bitcell(pen.moved(trans))
        labels.append((f"WL{WORDS - 1 - position}", "metal3", 0.12, y + HEIGHT / 2))
    last = rows[-1] + HEIGHT
    middle = rows[WORDS // 2 - 1] + HEIGHT

    # array well and pSD stripes; the pSD breaks at the middle tie's N+
    pen.box("nwell", WELL[0], first - WELL_END, WELL[1], last + WELL_END)
    pen.box("psd", WELL[0], first - PSD_END, WELL[1], middle + PSD_END)
    pen.box("psd", WELL[0], middle + MIDDLE_TIE - PSD_END, WELL[1], last + PSD_END)

    # ties; the top tie's tabs stand alone and grow to the minimum area
    bottom_tie = first - center(GAP_TIE)
    top_tie = last + center(GAP_TIE)
    middle_tie(pen.moved(db.DTrans(db.DVector(0.0, middle))))
    substrate_tie(pen, bottom_tie)
    substrate_tie(pen, top_tie, tab=0.50)

    # precharge
    lines = precharge(pen.moved(db.DTrans(db.DVector(0.0, last))))
    for name, y in lines.items():
        labels.append((name, "metal3", 0.12, last + y))

    # metal2 tracks: the edges on VSS from the periphery to the bottom tie, and on VSSA over the array
    start = bottom_top - 0.1 if bottom is not None else 0.0
    links = (first - VSSA_LINK, last + VSSA_LINK)
    for span in (VSS_LEFT, VSS_RIGHT):
        pen.box("metal2", span[0], start, span[1], bottom_tie + 0.145)
        pen.box("metal2", span[0], links[0] - 0.145, span[1], links[1] + 0.145)
    for span in (BL, BLB):
        pen.box("metal2", span[0], start, span[1], last + 3.225)
    pen.box("metal2", VDDA[0], first - 0.145, VDDA[1], last + 0.145)
    labels.append(("VSS", "metal2", center(VSS_LEFT), bottom_tie))
    labels.append(("VDDA", "metal2", center(VDDA), middle + MIDDLE_TIE / 2))

    # VSSA from both ends of the array down the trunk to the column's bottom edge, where the footer
    # joins it
    vssa_link(pen, links[0], first)
    vssa_link(pen, links[1], last)
    pen.box("metal4", VSSA_TRUNK[0], 0.0, VSSA_TRUNK[1], links[1] + 0.145)
    labels.append(("VSSA", "metal4", center(VSSA_TRUNK), 0.2))

    # VSS strap from the bottom tie up to the others
    pen.box("metal4", VSS_STRAP[0], bottom_tie - 0.145, VSS_STRAP[1], top_tie + 0.145)
    pen.cut("via3", center(VSS_STRAP), bottom_tie)
    pen.cut("via3", center(VSS_STRAP), top_tie)

    # VDD and VDDP reach the periphery's lines on metal4 straps
    if bottom is not None:
        strap(pen, STRAP_VDD, line_center(layout, bottom, "VDD"), last + lines["VDD"])
        strap(pen, STRAP_VDDP, line_center(layout, bottom, "VDDP"), last + lines["VDDP"])

    for name, region in regions.items():
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())

    # one label a port: the periphery keeps only the ports that it alone carries
    kept = {}
    for string, info, x, y in label_points(layout, top):
        if string in PERIPHERY_PORTS and string not in kept:
            kept[string] = (info, x, y)
    top.flatten(-1, True)
    for index in layout.layer_indexes():
        top.shapes(index).clear(db.Shapes.STexts)
    for string, (info, x, y) in kept.items():
        top.shapes(layout.layer(info)).insert(db.DText(string, x, y))
    for string, metal, x, y in labels:
        top.shapes(layout.layer(*TEXTS[metal])).insert(db.DText(string, x, y))

    missing = [name for name in PORTS if name not in kept and name not in {label[0] for label in labels}]
    if bottom is None:
        print(f"column: drawn without the bottom periphery, so {' '.join(missing)} have no label", file=sys.stderr)
    elif missing:
        raise SystemExit(f"column: no label for {' '.join(missing)}")

    return top


def main(out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_column(layout)
    box = top.dbbox()
    print(f"column: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds")
