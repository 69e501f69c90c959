"""Small layouts for the rules script tests"""

# Each case is written as a GDS2 text file, which KLayout reads like GDS, with boxes in um.
# The files beside this script are its output: python3 tests/cases/rules/generate.py

from pathlib import Path

HERE = Path(__file__).resolve().parent
DBU_PER_UM = 1000

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def tie(x, y):
    """Contacted p+ substrate tie, 1 um square, lower left corner at x, y."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_active(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def pair(layer, width, length, space, x=0.0, y=0.0):
    """Two vertical lines of one width side by side over their whole length."""
    return [(layer, x, y, x + width, y + length),
            (layer, x + width + space, y, x + 2 * width + space, y + length)]


CASES = {
    "clean": tie(0, 0) + n_active(3, 0, 5, 1)
    + pair(METAL1, 0.5, 5, 0.25, x=0, y=10) + pair(METAL2, 0.5, 5, 0.3, x=0, y=20)
    + pair(METAL3, 12, 12, 0.7, x=0, y=30) + pair(TOPMETAL2, 6, 60, 5.5, x=40, y=0),
    "tie_far": tie(0, 0) + n_active(26, 0, 28, 1),
    "tie_at_limit": tie(0, 0) + n_active(15, 0, 21, 1),
    "tie_past_limit": tie(0, 0) + n_active(15, 0, 21.05, 1),
    "tie_worst_second": tie(0, 0) + n_active(21, 0, 23, 1) + n_active(0, 28, 1, 31),
    "tie_worst_first": tie(0, 0) + n_active(0, 28, 1, 31) + n_active(21, 0, 23, 1),
    "tie_in_well": tie(0, 0) + [(NWELL, 48, -2, 54, 3)] + n_active(50, 0, 52, 1),
    "tie_missing": n_active(0, 0, 2, 1),
    "tie_uncontacted": [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1)] + n_active(3, 0, 5, 1),
    "metal1_wide": pair(METAL1, 0.4, 2, 0.2),
    "metal1_narrow": pair(METAL1, 0.3, 5, 0.2),
    "metal1_short_run": pair(METAL1, 0.4, 1.0, 0.2),
    "metal1_worst_second": pair(METAL1, 0.4, 2, 0.21) + pair(METAL1, 0.4, 2, 0.19, x=5),
    "metal1_worst_first": pair(METAL1, 0.4, 2, 0.19) + pair(METAL1, 0.4, 2, 0.21, x=5),
    "metal1_notch": [(METAL1, 0, 0, 1.2, 0.5), (METAL1, 0, 0, 0.5, 3), (METAL1, 0.7, 0, 1.2, 3)],
    "metal2_wide": pair(METAL2, 0.5, 3, 0.23),
    "metal3_wide10": pair(METAL3, 12, 12, 0.5),
    "metal3_wide10_short_run": pair(METAL3, 12, 9, 0.5),
    "topmetal2_wide": pair(TOPMETAL2, 6, 60, 4),
    "topmetal2_short_run": pair(TOPMETAL2, 6, 50, 4),
}


def boundary(layer, x1, y1, x2, y2):
    points = [(x1, y1), (x1, y2), (x2, y2), (x2, y1), (x1, y1)]
    xy = "\n".join(f"{round(x * DBU_PER_UM)}: {round(y * DBU_PER_UM)}" for x, y in points)
    return f"BOUNDARY\nLAYER {layer[0]}\nDATATYPE {layer[1]}\nXY {xy}\nENDEL\n"


def gds_text(name, boxes):
    body = "".join(boundary(layer, *corners) for layer, *corners in boxes)
    return (f"HEADER 600\nBGNLIB\nLIBNAME {name}\nUNITS 0.001 1e-09\n\n"
            f"BGNSTR\nSTRNAME {name}\n\n{body}ENDSTR\nENDLIB\n")


def main():
    for name, boxes in CASES.items():
        (HERE / f"{name}.txt").write_text(gds_text(name, boxes))
        print(f"wrote {name}.txt")

    # Two top cells, and a file that is no layout at all
    two = gds_text("first", tie(0, 0)).replace("ENDLIB\n", "") + \
        "BGNSTR\nSTRNAME second\n\n" + boundary(ACTIV, 0, 0, 1, 1) + "ENDSTR\nENDLIB\n"
    (HERE / "two_top_cells.txt").write_text(two)
    (HERE / "unreadable.gds").write_text("this is not a layout\n")
    print("wrote two_top_cells.txt and unreadable.gds")


if __name__ == "__main__":
    main()
