"""Shapes for the LU.b and wide-line spacing cases, in um, as (layer, (x1, y1, x2, y2))."""

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def well(x1, y1, x2, y2, *inner):
    return [(NWELL, (x1, y1, x2, y2))] + [shape for part in inner for shape in part]


def pair(layer, width, space, run=5.0, other_width=None, x=0.0, y=60.0):
    other_width = width if other_width is None else other_width
    return [(layer, (x, y, x + run, y + width)),
            (layer, (x, y + width + space, x + run, y + width + space + other_width))]


# N+ 3.5 um from its tie, and two 1 um lines of Metal5 at 1 um (margin 0.76 um)
DEVICE = nplus(0, 0, 2, 1) + tie(0, -3.0, 2, -2.5)
WIDE = pair(METAL5, 1.0, 1.0, run=20.0, y=40.0)

# decoys: a P+ area inside NWell next to the N+ (no tie), N+ inside NWell far off (no latch-up area),
# two narrow Metal1 lines at 0.19 um and a 0.8 um stub at 0.19 um beside a wide line (no wide-line rule)
DECOYS = (well(-1, 3, 3, 8, tie(0, 4, 2, 5))
          + well(40, 0, 50, 10, nplus(42, 2, 44, 4))
          + pair(METAL1, 0.2, 0.19, y=80.0)
          + [(METAL1, (20, 80, 25, 80.5)), (METAL1, (20, 80.69, 20.8, 80.89))])

CASES = {
    # LU.b
    "tie_within": {"shapes": nplus(0, 0, 2, 1) + tie(0, -19.0, 2, -18.5) + WIDE,
                   "lu_b_um": 19.5, "wide_space_margin_um": 0.76},
    "tie_beyond": {"shapes": nplus(0, 0, 2, 1) + tie(0, -20.0, 2, -19.5) + WIDE,
                   "lu_b_um": 20.5, "wide_space_margin_um": 0.76},
    "tie_diagonal": {"shapes": nplus(0, 0, 1, 1) + tie(13, 13, 14, 14) + WIDE,
                     "lu_b_um": 18.385, "wide_space_margin_um": 0.76},
    "tie_decoys": {"shapes": nplus(0, 0, 2, 1) + tie(0, -15.0, 2, -14.5) + WIDE + DECOYS,
                   "lu_b_um": 15.5, "wide_space_margin_um": 0.76},
    "farther_second": {"shapes": tie(0, 0, 2, 0.5) + nplus(0, 5.5, 2, 6) + nplus(0, -15.5, 2, -15) + WIDE,
                       "lu_b_um": 15.5, "wide_space_margin_um": 0.76},
    "farther_first": {"shapes": nplus(0, -15.5, 2, -15) + nplus(0, 5.5, 2, 6) + tie(0, 0, 2, 0.5) + WIDE,
                      "lu_b_um": 15.5, "wide_space_margin_um": 0.76},

    # wide lines on Metal1 (0.22 um) and Metal2 (0.24 um), a narrow neighbour unless both are wide
    "metal1_under": {"shapes": DEVICE + WIDE + pair(METAL1, 0.5, 0.21, other_width=0.2),
                     "lu_b_um": 3.5, "wide_space_margin_um": -0.01},
    "metal1_over": {"shapes": DEVICE + WIDE + pair(METAL1, 0.5, 0.23, other_width=0.2) + DECOYS,
                    "lu_b_um": 3.5, "wide_space_margin_um": 0.01},
    "metal1_both_wide": {"shapes": DEVICE + WIDE + pair(METAL1, 0.5, 0.21),
                         "lu_b_um": 3.5, "wide_space_margin_um": -0.01},
    "metal2_under": {"shapes": DEVICE + WIDE + pair(METAL2, 0.5, 0.23, other_width=0.2),
                     "lu_b_um": 3.5, "wide_space_margin_um": -0.01},
    "metal2_over": {"shapes": DEVICE + WIDE + pair(METAL2, 0.5, 0.25, other_width=0.2),
                    "lu_b_um": 3.5, "wide_space_margin_um": 0.01},

    # width and run past 10 um (0.6 um)
    "metal1_ten_under": {"shapes": DEVICE + WIDE + pair(METAL1, 12.0, 0.59, run=12.0, other_width=0.5),
                         "lu_b_um": 3.5, "wide_space_margin_um": -0.01},
    "metal2_ten_under": {"shapes": DEVICE + WIDE + pair(METAL2, 12.0, 0.59, run=12.0, other_width=0.5),
                         "lu_b_um": 3.5, "wide_space_margin_um": -0.01},
    "metal2_ten_over": {"shapes": DEVICE + WIDE + pair(METAL2, 12.0, 0.61, run=12.0, other_width=0.5),
                        "lu_b_um": 3.5, "wide_space_margin_um": 0.01},
    "metal2_ten_short": {"shapes": DEVICE + WIDE + pair(METAL2, 12.0, 0.59, run=9.0, other_width=0.5),
                         "lu_b_um": 3.5, "wide_space_margin_um": 0.35},

    # TopMetal2 wider than 5 um over a run above 50 um (5 um)
    "topmetal2_under": {"shapes": DEVICE + WIDE + pair(TOPMETAL2, 6.0, 4.99, run=60.0, other_width=2.0, y=100.0),
                        "lu_b_um": 3.5, "wide_space_margin_um": -0.01},
}

# no figure can be measured: each must fail
FAILING = {
    "no_nplus": tie(0, 0, 2, 0.5) + WIDE,
    "no_tie": nplus(0, 0, 2, 1) + WIDE,
    "nplus_only_in_well": well(-1, -1, 3, 2, nplus(0, 0, 2, 1)) + tie(0, -3.0, 2, -2.5) + WIDE,
    "no_wide_line": DEVICE + pair(METAL1, 0.2, 0.3),
}
