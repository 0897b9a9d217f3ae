import argparse

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity, from the bottom up
LAYERS = [
    ("NWell", (31, 0), "#e8d9a8", 0.6),
    ("pSD", (14, 0), "#f2b8c6", 0.35),
    ("Activ", (1, 0), "#3a9a3a", 0.8),
    ("GatPoly", (5, 0), "#d33030", 0.8),
    ("Metal1", (8, 0), "#3060d0", 0.45),
    ("Metal2", (10, 0), "#8040c0", 0.45),
    ("Metal3", (30, 0), "#20a0a0", 0.35),
    ("Metal4", (50, 0), "#c07020", 0.45),
    ("Metal5", (67, 0), "#909090", 0.25),
    ("MIM", (36, 0), "#f0e040", 0.20),
    ("TopMetal1", (126, 0), "#a03060", 0.15),
]


def outlines(layout, cell, number, turned):
    """Merged polygons of one layer as point lists in um, turned on their side if turned."""
    index = layout.find_layer(*number)
    if index is None:
        return []
    width = cell.dbbox().right
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    shapes = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            if turned:
                points = [(point.y * layout.dbu, width - point.x * layout.dbu) for point in part.each_point()]
            else:
                points = [(point.x * layout.dbu, point.y * layout.dbu) for point in part.each_point()]
            shapes.append(points)
    return shapes


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell's main layers into a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--dpi", type=int, default=110)
    parser.add_argument("--upright", action="store_true", help="draw the cell as it stands, for a block")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    cell = layout.cell(arguments.cell)
    if cell is None:
        raise SystemExit(f"{arguments.gds} holds no cell {arguments.cell}")
    box = cell.dbbox()
    turned = not arguments.upright

    if turned:
        figure, axes = plt.subplots(figsize=(14, 14 * box.width() / box.height() + 0.9))
    else:
        figure, axes = plt.subplots(figsize=(8, 8 * box.height() / box.width()))
    for name, number, colour, alpha in LAYERS:
        shapes = outlines(layout, cell, number, turned)
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_aspect("equal")
    if turned:
        axes.set_xlim(box.bottom, box.top)
        axes.set_ylim(0.0, box.width())
        axes.set_xlabel("height along the bitlines (um), precharge at the right")
        axes.set_yticks([0.0, box.width()])
        axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.6), ncol=len(LAYERS), frameon=False, fontsize=8)
    else:
        axes.set_xlim(box.left, box.right)
        axes.set_ylim(box.bottom, box.top)
        axes.set_xlabel("um")
        axes.set_ylabel("um")
        axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.07), ncol=6, frameon=False, fontsize=8)
    figure.savefig(arguments.png, dpi=arguments.dpi, bbox_inches="tight")


if __name__ == "__main__":
    main()
