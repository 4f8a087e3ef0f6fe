import dataclasses
import math

import numpy as np
import pytest

from lorgyrotank import logic, model

OMEGA = 2 * math.pi * 434e6
KT = model.BOLTZMANN * 300.15

# Table I of "Noise and Dynamic Range of CMOS Degenerated Active Inductor Resonators" (passively compensated
# resonator): C1, C2, Rf and the tank capacitance. Its f0 and unloaded Q (Table II, Spectre) are stated as the
# inputs that set gm and the loss; the loaded Q with 5 kOhm and the loaded noise are the answers
PAPER_C1, PAPER_C2, PAPER_RF, PAPER_CT = 0.18e-12, 0.4e-12, 2.8e3, 1.42e-12
PAPER_F0, PAPER_Q0 = 434e6, 31.0
PAPER_Q_LOADED = (12.2, 12.0)          # Eldo, Spectre
PAPER_NOISE_LOADED = (244e-6, 249e-6)  # Vrms, 400 to 500 MHz
PAPER_LOAD = model.Load(1 / 5e3)
GAMMA = 1.0  # stated input: the paper quotes no value for its devices


def ideal(gm1, gm2, c_1, c_2, r_f, c_t, g_x=0.0, gamma=GAMMA):
    """The reference's gyrator: no coupling capacitance, no cascode, no loss at Y or Z."""
    g_f = 1 / r_f if r_f else 1e3  # a kilosiemens stands in for a short
    return model.Side(gm1=gm1, ratio=1.0, g_ls=0.0, c_ls=0.0, gm2=gm2, g_x=g_x, c_t=c_t, c_xz=0.0, c_zx=0.0, c_xy=0.0,
                      g_1=0.0, gm_c=0.0, g_c=0.0, c_w=0.0, c_gd1=0.0, c_wy=0.0, c_yw=0.0, g_y=0.0, c_2=c_2, g_f=g_f, c_f=0.0, g_z=0.0, c_1=c_1,
                      gamma=gamma)


def slope_factor(x):
    """The tank's susceptance slope over that of Ct, since L rises as (1 + x^2) with frequency."""
    return (1 + (1 + 3 * x**2) / (1 + x**2)) / 2


def bisect(function, low, high, target, steps=60):
    """function rises with its argument."""
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < target else (low, middle)
    return (low + high) / 2


def paper_point(c_1=PAPER_C1):
    """gm1 = gm2 for a natural frequency at the quoted f0, then the loss at X that leaves the quoted unloaded Q read
    from the -3 dB points."""
    def natural(gm):
        side = ideal(gm, gm, PAPER_C1, PAPER_C2, PAPER_RF, PAPER_CT)
        return model.natural_frequency(side, side, model.NO_LOAD)

    gm = bisect(natural, 1e-3, 10e-3, PAPER_F0)

    def damping(g_x):
        side = ideal(gm, gm, PAPER_C1, PAPER_C2, PAPER_RF, PAPER_CT, g_x)
        return -model.tank(side, side, model.NO_LOAD)["q"]

    g_x = bisect(damping, 0.3e-3, 1.0e-3, -PAPER_Q0)
    return ideal(gm, gm, c_1, PAPER_C2, PAPER_RF, PAPER_CT, g_x)


def within_paper(side):
    """The natural frequency within 0.5 % of the quoted f0, and the unloaded Q within 10 % of the quoted one."""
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
    """The noise's eight-node matrix and the input admittance write the same equations: with W, Y and Z eliminated,
    each side's block gives the admittance at X."""
    side = dataclasses.replace(paper_point(), ratio=0.9 - 0.1j, g_ls=60e-6, c_ls=2.9e-12, c_xz=0.1e-12, c_zx=0.09e-12,
                               c_xy=3e-15, g_1=40e-6, gm_c=4e-3, g_c=0.3e-3, c_w=0.35e-12, c_gd1=60e-15, c_wy=1e-15,
                               c_yw=-30e-15, g_y=30e-6, c_f=0.5e-15, g_z=0.3e-6)
    matrix = model._nodal(side, side, model.NO_LOAD, np.array([OMEGA]))[0, :4, :4]
    reduced = matrix[0, 0] - matrix[0, 1:] @ np.linalg.solve(matrix[1:, 1:], matrix[1:, 0])
    assert reduced == pytest.approx(model.input_admittance(side, OMEGA), rel=1e-9)


def test_ideal_cascode_passes_m1_through():
    """A cascode with a vast gm and no capacitance at its source leaves the gyrator as it was; a real one turns
    M1's current by the pole at its source, and that rotation costs conductance at X."""
    side = paper_point()
    stiff = dataclasses.replace(side, gm_c=1e3)
    assert model.input_admittance(stiff, OMEGA) == pytest.approx(model.input_admittance(side, OMEGA), rel=1e-6)
    lagging = dataclasses.replace(side, gm_c=4e-3, c_w=0.35e-12)
    assert model.input_admittance(lagging, OMEGA).real < model.input_admittance(side, OMEGA).real - 0.3e-3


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
    assert found["q"] == pytest.approx(PAPER_Q0, rel=1e-3)


def test_paper_loaded_q():
    """Table II's loaded Q with 5 kOhm, which the model does not contain. Bound 20 %: the model reads 10.5, low
    because Table I lists only the added capacitors and not the devices' own capacitance at the tank, which raises
    the susceptance slope of the paper's tank against the same loss."""
    side = paper_point()
    q = model.tank(side, side, PAPER_LOAD)["q"]
    for quoted in PAPER_Q_LOADED:
        assert q == pytest.approx(quoted, rel=0.20)


def test_paper_loaded_noise():
    """Table II's loaded noise from 400 to 500 MHz, with the channel noise of M1 and M2, Rf and the load. Bound 30 %:
    the model reads 307 uVrms at a gamma of 1, high for the same missing tank capacitance and because the paper's
    gamma is not given. A factor of 2 in noise power is 41 % in voltage, so the bound still catches one."""
    side = paper_point()
    noise = model.integrated(side, side, PAPER_LOAD)
    for quoted in PAPER_NOISE_LOADED:
        assert noise == pytest.approx(quoted, rel=0.30)


def test_rf_noise_in_the_ideal_limit():
    """Equation (19)'s Rf term, kT / (G_l C_t) C_t / (gm1 L) (C1 + gm1 gm2 L)^2 / (gm1 C1^2 Rf), where the losses are
    cancelled and the C1 Rf cut-off lies far below the band (x = 23). The closed form integrates as if L were fixed,
    so the model's power is taken with the tank's susceptance slope. Both sides add, and a differential load g
    puts 2 g on each side."""
    c_t, c_1, c_2, r_f, g_load = 2e-12, 1e-12, 0.2e-12, 50e3, 0.05e-3
    x = OMEGA * r_f * model.series_capacitance(c_1, c_2)
    gm = math.sqrt((c_1 + c_2) * (1 + x**2) * OMEGA**2 * c_t)
    inductance = model.inductance(gm, gm, c_1, c_2, r_f, OMEGA)
    lossless = -gm - model.negative_conductance(gm, gm, c_1, c_2, r_f, OMEGA)
    side = ideal(gm, gm, c_1, c_2, r_f, c_t, lossless, gamma=0.0)
    freq = np.linspace(0.5 * 434e6, 2 * 434e6, 300001)
    found = model.noise_contributions(side, side, model.Load(g_load), freq)
    power = np.trapezoid(found["rf+"] + found["rf-"], freq) * slope_factor(x)
    closed = 2 * KT / (2 * g_load * c_t) * c_t / (gm * inductance) * (c_1 + gm**2 * inductance) ** 2 / (gm * c_1**2 * r_f)
    assert power == pytest.approx(closed, rel=0.02)
    assert found["m1+"].max() == 0 and found["m2+"].max() == 0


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
    loaded = model.tank(side, side, PAPER_LOAD)
    assert loaded["q"] < unloaded["q"] / 2
    assert loaded["f0"] == pytest.approx(unloaded["f0"], rel=0.015)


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
    """With no gyrator, the load alone: at low frequency the load's noise current sees the load alone, and Rf adds
    nothing across Y-Z because both ends move together."""
    side = dataclasses.replace(ideal(0.0, 0.0, 1e-12, 1e-12, 1e3, 1e-12), g_x=0.0)
    density = model.noise_density(side, side, model.Load(1e-3), np.array([1e6]), temp=27.0)
    assert density[0] == pytest.approx(4 * KT / 1e-3, rel=0.02)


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
