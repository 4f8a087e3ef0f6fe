import dataclasses
import math

import numpy as np
import pytest

from lorgyrotank import logic, model

OMEGA = 2 * math.pi * 434e6

# design point of Table I and Table II of "Noise and Dynamic Range of CMOS Degenerated Active Inductor Resonators"
# (passively compensated resonator): C1, C2, Rf and the tank capacitance, its f0 and its unloaded Q
PAPER_C1, PAPER_C2, PAPER_RF, PAPER_CT = 0.18e-12, 0.4e-12, 2.8e3, 1.42e-12
PAPER_F0, PAPER_Q0 = 434e6, 31.0


def ideal(gm1, gm2, c_1, c_2, r_f, c_t, g_x=0.0):
    """The reference's gyrator: no coupling capacitance, no loss at Y or Z."""
    g_f = 1 / r_f if r_f else 1e3  # a kilosiemens stands in for a short
    return model.Side(gm1=gm1, ratio=1.0, gm2=gm2, g_x=g_x, c_t=c_t, c_xz=0.0, c_zx=0.0, c_xy=0.0, g_y=0.0, c_2=c_2,
                      g_f=g_f, c_f=0.0, g_z=0.0, c_1=c_1)


def paper_point(c_1=PAPER_C1):
    """gm1 = gm2 from equation (7) for the quoted f0, and the loss that leaves the quoted unloaded Q: with L rising as
    (1 + x^2), the tank's susceptance slope is that of a (1 + (1 + 3 x^2) / (1 + x^2)) / 2 times Ct."""
    x = OMEGA / model.pole(PAPER_C1, PAPER_C2, PAPER_RF)
    inductance = 1 / (OMEGA**2 * PAPER_CT)
    gm = math.sqrt((PAPER_C1 + PAPER_C2) * (1 + x**2) / inductance)
    slope = (1 + (1 + 3 * x**2) / (1 + x**2)) / 2
    loss = slope * OMEGA * PAPER_CT / PAPER_Q0 - gm - model.negative_conductance(gm, gm, PAPER_C1, PAPER_C2, PAPER_RF, OMEGA)
    return ideal(gm, gm, c_1, PAPER_C2, PAPER_RF, PAPER_CT, g_x=loss)


def within_paper(side):
    """The bound: the natural frequency within 0.5 % of the quoted f0, and the Q read from the -3 dB points within
    10 % of the quoted one (the slope factor holds only near f0, and the conductance itself moves with frequency)."""
    f0 = model.natural_frequency(side, side, model.NO_LOAD)
    q = model.tank(side, side, model.NO_LOAD)["q"]
    return abs(f0 / PAPER_F0 - 1) <= 0.005 and abs(q / PAPER_Q0 - 1) <= 0.10


def test_plain_gyrator_without_rf():
    gm1, gm2, c_1, c_2 = 4e-3, 5e-3, 0.45e-12, 0.15e-12
    side = ideal(gm1, gm2, c_1, c_2, 0.0, 0.0)
    susceptance = model.input_admittance(side, OMEGA).imag
    assert -1 / (OMEGA * susceptance) == pytest.approx((c_1 + c_2) / (gm1 * gm2), rel=1e-4)
    assert model.inductance(gm1, gm2, c_1, c_2, 0.0, OMEGA) == pytest.approx((c_1 + c_2) / (gm1 * gm2))
    assert model.negative_conductance(gm1, gm2, c_1, c_2, 0.0, OMEGA) == 0.0


def test_nodal_admittance_follows_equation_7():
    gm1, gm2, c_1, c_2, r_f = 4.3e-3, 4.3e-3, 0.45e-12, 0.15e-12, 2.1e3
    side = ideal(gm1, gm2, c_1, c_2, r_f, 0.0)
    admittance = model.input_admittance(side, OMEGA)
    assert admittance.real - gm2 == pytest.approx(model.negative_conductance(gm1, gm2, c_1, c_2, r_f, OMEGA), rel=1e-9)
    assert -1 / (OMEGA * admittance.imag) == pytest.approx(model.inductance(gm1, gm2, c_1, c_2, r_f, OMEGA), rel=1e-9)


def test_nodal_matrix_matches_input_admittance():
    """The noise's six-node matrix and the input admittance write the same equations: with Y and Z eliminated,
    each side's block gives the admittance at X."""
    side = dataclasses.replace(paper_point(), ratio=0.9 - 0.1j, c_xz=0.1e-12, c_zx=0.11e-12, c_xy=3e-15, g_y=30e-6,
                               c_f=0.5e-15, g_z=0.3e-6)
    matrix = model._nodal(side, side, model.NO_LOAD, OMEGA)[:3, :3]
    reduced = matrix[0, 0] - matrix[0, 1:] @ np.linalg.solve(matrix[1:, 1:], matrix[1:, 0])
    assert reduced == pytest.approx(model.input_admittance(side, OMEGA), rel=1e-9)


def test_equation_8():
    gm, c_1, c_2, r_f = 4e-3, 0.3e-12, 0.2e-12, 2e3
    omega_h = model.pole(c_1, c_2, r_f)
    assert model.negative_conductance(gm, gm, c_1, c_2, r_f, OMEGA) == pytest.approx(
        -1 / (omega_h * model.inductance(gm, gm, c_1, c_2, r_f, OMEGA)))


def test_paper_design_point():
    side = paper_point()
    assert model.natural_frequency(side, side, model.NO_LOAD) == pytest.approx(PAPER_F0, rel=1e-4)
    found = model.tank(side, side, model.NO_LOAD)
    assert found["f0"] == pytest.approx(PAPER_F0, rel=0.01)
    assert found["q"] == pytest.approx(PAPER_Q0, rel=0.10)


def test_doubled_c1_leaves_the_bound():
    assert within_paper(paper_point())
    assert not within_paper(paper_point(c_1=2 * PAPER_C1))


@pytest.mark.parametrize("swap", [{"ratio": -1.0}, {"g_f": -1 / PAPER_RF}], ids=["m1_drive", "rf"])
def test_swapped_sign_leaves_the_bound(swap):
    """A sign slip in M1's drive or in Rf either misses the bound or leaves no resonance to read: both catch it."""
    swapped = dataclasses.replace(paper_point(), **swap)
    try:
        caught = not within_paper(swapped)
    except (model.ModelError, model.MeasureError):
        caught = True
    assert caught


def test_loaded_tank_has_lower_q():
    side = paper_point()
    unloaded = model.tank(side, side, model.NO_LOAD)
    loaded = model.tank(side, side, model.Load(1 / 5e3))
    assert loaded["q"] < unloaded["q"] / 2
    assert loaded["f0"] == pytest.approx(unloaded["f0"], rel=0.01)


def test_missing_parameter_fails():
    values = dataclasses.asdict(paper_point())
    del values["c_1"]
    with pytest.raises(model.ModelError, match="c_1"):
        model.Side.from_mapping(values)


@pytest.mark.parametrize("bad", ["0.4p", None, math.nan, math.inf, True])
def test_non_numeric_parameter_fails(bad):
    values = dataclasses.asdict(paper_point())
    values["c_1"] = bad
    with pytest.raises(model.ModelError):
        model.Side.from_mapping(values)


def test_unknown_parameter_fails():
    values = dataclasses.asdict(paper_point()) | {"c_3": 1e-12}
    with pytest.raises(model.ModelError, match="c_3"):
        model.Side.from_mapping(values)


def test_noise_of_a_resistor_alone():
    """With no gyrator, the load alone: kT/C of the differential capacitance within its own bandwidth."""
    side = dataclasses.replace(ideal(0.0, 0.0, 1e-12, 1e-12, 1e3, 1e-12), gm1=0.0, g_x=0.0)
    load = model.Load(1e-3)
    freq = np.array([1e6])
    density = model.noise_density(side, side, load, freq, temp=27.0)
    four_kt = 4 * model.BOLTZMANN * 300.15
    # at low frequency the resistor's own noise current sees the load alone, and Rf adds nothing across Y-Z
    # because both ends move together
    assert density[0] == pytest.approx(four_kt / 1e-3, rel=0.02)


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    tables = {"tt": [400e6 + 5e6 * code for code in range(32)]}
    model.write_table(tables, path)
    assert logic.read_table(path) == {"tt": [round(value) for value in tables["tt"]]}


def test_trim_on_model_rows():
    side = paper_point()
    corner = model.Corner({0: (side, side), 31: (side.scaled(gm1=1.3, gm2=1.3), side.scaled(gm1=1.3, gm2=1.3))},
                          {q: (side.scaled(g_f=1 + 0.05 * (q - 3)),) * 2 for q in range(8)}, model.Load(1 / 5e3))
    rows = corner.table(f0_codes=range(0, 32, 4))
    best = model.trim(rows)
    assert best["f0_code"] in range(0, 32, 4)
    assert all("reason" in row or row["f0"] > 0 for row in rows)
