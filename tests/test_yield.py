import math

import pytest

from lorgyrotank import benches


def row(f0, q, gu):
    return {"f0": f0, "q": q, "gu": gu}


def test_margins_over_the_samples_spread():
    nominal = row(436.17e6, 13.0, 0.18e-3)
    samples = [row(434e6, 12.0, 0.16e-3), row(438.34e6, 14.0, 0.20e-3)]
    found = benches.margins(nominal, samples)
    spread = math.sqrt(2) * 2.17e6 / 434e6
    assert found["f0"] == pytest.approx((0.005, spread, 0.005 / spread))
    assert found["q_min"] == pytest.approx((5.0, math.sqrt(2), 5 / math.sqrt(2)))
    assert found["q_max"] == pytest.approx((7.0, math.sqrt(2), 7 / math.sqrt(2)))
    assert found["gu"] == pytest.approx((0.08e-3, math.sqrt(2) * 0.02e-3, 0.08 / (math.sqrt(2) * 0.02)))


def test_a_margin_already_missed_is_negative():
    found = benches.margins(row(434e6, 7.0, 0.09e-3), [row(434e6, 6.5, 0.08e-3), row(434e6, 7.5, 0.10e-3)])
    assert found["q_min"][0] == pytest.approx(-1.0) and found["q_min"][2] < 0
    assert found["gu"][2] == pytest.approx(-0.01 / (math.sqrt(2) * 0.01))
