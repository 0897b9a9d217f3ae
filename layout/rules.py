import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

DECKS = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
LAYERS = ("activ", "psd", "nwell", "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")

# figure prefix, layer, rule name in the kit's values
SPACINGS = (
    ("m1_e", "metal1", "M1_e"),
    ("m1_f", "metal1", "M1_f"),
    ("m2_e", "metal2", "Mn_e"),
    ("m2_f", "metal2", "Mn_f"),
    ("m3_e", "metal3", "Mn_e"),
    ("m3_f", "metal3", "Mn_f"),
    ("m4_e", "metal4", "Mn_e"),
    ("m4_f", "metal4", "Mn_f"),
    ("m5_e", "metal5", "Mn_e"),
    ("m5_f", "metal5", "Mn_f"),
    ("tm2_br", "topmetal2", "TM2_bR"),
)

DISC_POINTS = 128


class RuleError(Exception):
    pass


def read_layers(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read layer definitions {path}: {error}")
    found = dict(
        (name, (int(layer), int(datatype)))
        for name, layer, datatype in re.findall(
            r"^\s*(\w+)_drw\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", text, re.M
        )
    )
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise RuleError(f"no layer definition for {', '.join(missing)} in {path}")
    return {name: found[name] for name in LAYERS}


def read_values(path):
    try:
        values = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleError(f"cannot read rule values {path}: {error}")
    names = ["LU_b"]
    for _, _, rule in SPACINGS:
        names += [rule, rule + "_w", rule + "_cr"]
    missing = [name for name in names if name not in values]
    if missing:
        raise RuleError(f"no value for {', '.join(dict.fromkeys(missing))} in {path}")
    try:
        return {name: float(values[name]) for name in names}
    except (TypeError, ValueError) as error:
        raise RuleError(f"unreadable rule value in {path}: {error}")


def load(gds, top):
    if not Path(gds).is_file():
        raise RuleError(f"no such file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}")
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"no top cell {top} in {gds}")
    return layout, cell


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
        for k in range(DISC_POINTS)
    ]
    return db.Polygon(points)


def tie_distance(nplus, ties, limit):
    """Farthest N+ point from a tie and the N+ areas past the limit, in database units."""
    if nplus.is_empty():
        return 0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    # the disc is inscribed in the circle, so the figure errs long by at most 0.03%
    def uncovered(radius):
        return nplus - ties.minkowski_sum(disc(radius)).merged()

    violations = nplus.interacting(uncovered(limit)).count()

    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 2:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return high, violations


def wide_space(metal, value, width, run):
    """Smallest space beside metal wider than width over a run above run, and the spaces below value.

    Spaces up to twice the rule's value are searched. Every argument is in database units.
    """
    half = width // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0
    pairs = metal.separation_check(
        wide, 2 * value, metrics=db.Region.Projection, min_projection=run + 1
    )
    spaces = [pair.distance() for pair in pairs.each()]
    if not spaces:
        return None, 0
    return min(spaces), sum(1 for space in spaces if space < value)


def measure(gds, top, layers, values):
    layout, cell = load(gds, top)
    dbu = layout.dbu
    shapes = {name: region(layout, cell, number) for name, number in layers.items()}

    def units(length):
        return round(length / dbu)

    figures = []

    # LU.b: N+ Activ outside NWell against P+ Activ outside NWell
    activ, psd, nwell = shapes["activ"], shapes["psd"], shapes["nwell"]
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    distance, violations = tie_distance(nplus, ties, units(values["LU_b"]))
    figures.append(("lu_b_distance_um", distance * dbu))
    figures.append(("lu_b_violations", violations))
    failed = violations

    # space beside wide metal
    for prefix, layer, rule in SPACINGS:
        space, violations = wide_space(
            shapes[layer],
            units(values[rule]),
            units(values[rule + "_w"]),
            units(values[rule + "_cr"]),
        )
        if space is not None:
            figures.append((f"{prefix}_space_um", space * dbu))
        figures.append((f"{prefix}_violations", violations))
        failed += violations
    return figures, failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and the space beside wide metal, measured on a GDS against the kit's rule values"
    )
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--layers", help="the kit's layers_def.drc (default: under $PDK_ROOT)")
    parser.add_argument("--values", help="the kit's sg13g2_tech_default.json (default: under $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        if not (arguments.layers and arguments.values) and not os.environ.get("PDK_ROOT"):
            raise RuleError("PDK_ROOT is not set")
        decks = Path(os.environ.get("PDK_ROOT", "")) / DECKS
        layers = read_layers(arguments.layers or decks / "layers_def.drc")
        values = read_values(arguments.values or decks / "sg13g2_tech_default.json")
        figures, failed = measure(arguments.gds, arguments.top, layers, values)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    if failed:
        print(f"rules: {failed} violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
