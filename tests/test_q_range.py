import dataclasses

import pytest

from lorgyrotank import model, q_range

from test_model import PAPER_C2, PAPER_CT, PAPER_LOAD, ideal


def corner(g_base=0.5e-3, c_1_mim=0.34e-12):
    side = ideal(4e-3, 4e-3, 0.45e-12, PAPER_C2, 1 / 0.6e-3, PAPER_CT, 0.3e-3)
    pairs = {code: (side, dataclasses.replace(side, g_x=0.31e-3)) for code in (0, 31)}
    found = model.Corner(pairs, {code: pairs[0] for code in range(8)}, PAPER_LOAD)
    found.parts = {side: {"g_base": g_base, "c_1_mim": c_1_mim} for side in "pn"}
    return found


def test_redrawn_scales_only_the_base_and_c1():
    drawn = q_range.redrawn(corner(), q_range.BASE_NOW * 2, 1.5)
    plus, minus = drawn.pair(0, 7)
    assert plus.g_f == pytest.approx(0.6e-3 - 0.5e-3 / 2)
    assert plus.c_1 == pytest.approx(0.45e-12 + 0.5 * 0.34e-12)
    assert minus.g_x == 0.31e-3 and plus.gm1 == 4e-3


def test_drawn_design_is_left_as_it_is():
    drawn = q_range.redrawn(corner(), q_range.BASE_NOW, 1.0)
    assert drawn.pair(31, 3) == corner().pair(31, 3)
