import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# each case: boxes by layer, then the figures that layout/rules.py must print (None: not printed)
CASES = {}


def case(name, boxes, **expected):
    CASES[name] = (boxes, expected)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def lines(layer, wide, narrow, space, run):
    return [(layer, (0, 0, wide, run)), (layer, (wide + space, 0, wide + space + narrow, run))]


# LU.b
case("lu_pass", tie(0, 0) + [(ACTIV, (3, 0, 20.5, 1))], lu_b_distance_um=19.5, lu_b_violations=0)
case("lu_fail", tie(0, 0) + [(ACTIV, (3, 0, 21.5, 1))], lu_b_distance_um=20.5, lu_b_violations=1)
case("lu_diagonal", tie(0, 0) + [(ACTIV, (15, 15, 15.5, 15.5))],
     lu_b_distance_um=14.5 * 2 ** 0.5, lu_b_violations=1)
case("lu_two_areas", tie(0, 0) + [(ACTIV, (3, 0, 11, 1)), (ACTIV, (-19.5, 0, -2, 1))],
     lu_b_distance_um=19.5, lu_b_violations=0)
case("lu_two_areas_swapped", tie(0, 0) + [(ACTIV, (3, 0, 20.5, 1)), (ACTIV, (-10, 0, -2, 1))],
     lu_b_distance_um=19.5, lu_b_violations=0)
case("lu_well_tie_exempt",
     tie(0, 0) + [(ACTIV, (3, 0, 6, 1)), (NWELL, (40, -1, 44, 2)), (ACTIV, (41, 0, 43, 1))],
     lu_b_distance_um=5.0, lu_b_violations=0)
case("lu_pmos_not_a_tie",
     tie(0, 0) + [(NWELL, (28, -1, 32, 2)), (ACTIV, (29, 0, 31, 1)), (PSD, (28.5, -0.5, 31.5, 1.5)),
                  (ACTIV, (34, 0, 35, 1))],
     lu_b_distance_um=34.0, lu_b_violations=1)

# Metal1 beside a line wider than 0.3 um over a run above 1 um
case("m1_pass", lines(METAL[1], 0.35, 0.2, 0.23, 2), m1_e_space_um=0.23, m1_e_violations=0)
case("m1_fail", lines(METAL[1], 0.35, 0.2, 0.21, 2), m1_e_space_um=0.21, m1_e_violations=1)
case("m1_narrow", lines(METAL[1], 0.25, 0.2, 0.21, 2), m1_e_space_um=None, m1_e_violations=0)
case("m1_short_run",
     [(METAL[1], (0, 0, 0.35, 2)), (METAL[1], (0.56, 0.5, 0.76, 1.4))],
     m1_e_space_um=None, m1_e_violations=0)
case("m1_two_spaces",
     [(METAL[1], (0, 0, 0.35, 2)), (METAL[1], (0.58, 0, 0.78, 2)), (METAL[1], (-0.41, 0, -0.21, 2))],
     m1_e_space_um=0.21, m1_e_violations=1)
case("m1_two_spaces_swapped",
     [(METAL[1], (0, 0, 0.35, 2)), (METAL[1], (0.56, 0, 0.76, 2)), (METAL[1], (-0.43, 0, -0.23, 2))],
     m1_e_space_um=0.21, m1_e_violations=1)

# Metal1 beside a line over 10 um wide and long
case("m1_very_wide_fail", lines(METAL[1], 10.5, 0.2, 0.5, 11),
     m1_f_space_um=0.5, m1_f_violations=1, m1_e_violations=0)
case("m1_very_wide_pass", lines(METAL[1], 10.5, 0.2, 0.62, 11),
     m1_f_space_um=0.62, m1_f_violations=0, m1_e_violations=0)

# Metal2 to Metal5 beside a line wider than 0.39 um
case("m2_pass", lines(METAL[2], 0.45, 0.2, 0.25, 2), m2_e_space_um=0.25, m2_e_violations=0)
case("m2_fail", lines(METAL[2], 0.45, 0.2, 0.23, 2), m2_e_space_um=0.23, m2_e_violations=1)
case("m2_narrow", lines(METAL[2], 0.35, 0.2, 0.23, 2), m2_e_space_um=None, m2_e_violations=0)
case("m3_fail", lines(METAL[3], 0.45, 0.2, 0.23, 2), m3_e_space_um=0.23, m3_e_violations=1)
case("m4_fail", lines(METAL[4], 0.45, 0.2, 0.23, 2), m4_e_space_um=0.23, m4_e_violations=1)
case("m5_fail", lines(METAL[5], 0.45, 0.2, 0.23, 2), m5_e_space_um=0.23, m5_e_violations=1)
case("m5_pass", lines(METAL[5], 0.45, 0.2, 0.25, 2), m5_e_space_um=0.25, m5_e_violations=0)

# TopMetal2 beside a line wider than 5 um over a run above 50 um
case("tm2_pass", [(TOPMETAL2, (0, 0, 5.5, 55)), (TOPMETAL2, (10.6, 0, 12.6, 55))],
     tm2_br_space_um=5.1, tm2_br_violations=0)
case("tm2_fail", [(TOPMETAL2, (0, 0, 5.5, 55)), (TOPMETAL2, (10.4, 0, 12.4, 55))],
     tm2_br_space_um=4.9, tm2_br_violations=1)


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (boxes, _) in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("top")
        for (layer, datatype), box in boxes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    write(sys.argv[1])
