import math

import numpy as np
import pytest

from lorgyrotank import chain, search
from lorgyrotank.measure import MeasureError

LOAD = 5e3


def write_tank(folder, tag, freq, own, mutual):
    """The tank sweep that ngspice would write for a unit current into tankp: a symmetric core with self and
    mutual admittances, and the differential load across the two sides."""
    load = 1 / LOAD
    rows = []
    for f, a, b in zip(freq, own, mutual):
        matrix = np.array([[a + load, b - load], [b - load, a + load]])
        plus, minus = np.linalg.solve(matrix, [1, 0])
        current = (plus - minus) * load
        rows.append([f, plus.real, plus.imag, minus.real, minus.imag, current.real, current.imag])
    lines = [" frequency v(tankp) v(tankp) v(tankn) v(tankn) i(vlm) i(vlm)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / f"{tag}_tank.txt").write_text("\n".join(lines) + "\n")


def tank_admittance(freq, conductance, capacitance, inductance):
    omega = 2 * np.pi * freq
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_conductances_split_modes_and_remove_load(tmp_path):
    freq = np.linspace(400e6, 470e6, 71)
    differential = tank_admittance(freq, 0.2e-3, 2.8e-12, 48e-9)
    common = tank_admittance(freq, 1.5e-3, 2.8e-12, 48e-9)
    # own = (dm + cm) / 2, mutual = (cm - dm) / 2 for a symmetric pair
    write_tank(tmp_path, "pair", freq, (differential + common) / 2, (common - differential) / 2)
    found, y_dm, y_cm, c_eff = search.conductances(tmp_path, "pair")
    assert np.allclose(y_dm.real, 0.2e-3, rtol=1e-6)
    assert np.allclose(y_cm.real, 1.5e-3, rtol=1e-6)
    # an ideal LC has a susceptance slope of twice its capacitance at resonance
    f0 = 1 / (2 * np.pi * math.sqrt(48e-9 * 2.8e-12))
    assert float(np.interp(f0, found, c_eff)) == pytest.approx(2.8e-12, rel=0.01)


def test_conductances_catch_swapped_modes(tmp_path):
    freq = np.linspace(400e6, 470e6, 11)
    differential = tank_admittance(freq, -0.3e-3, 2.8e-12, 48e-9)
    common = tank_admittance(freq, 1.5e-3, 2.8e-12, 48e-9)
    write_tank(tmp_path, "pair", freq, (differential + common) / 2, (common - differential) / 2)
    _, y_dm, y_cm, _ = search.conductances(tmp_path, "pair")
    assert np.all(y_dm.real < 0) and np.all(y_cm.real > 0)


def test_conductances_fail_on_missing_sweep(tmp_path):
    with pytest.raises(MeasureError):
        search.conductances(tmp_path, "absent")


def row(f0_code, q_code, f0, q, gu):
    return {"f0_code": f0_code, "q_code": q_code, "f0": f0, "q": q, "gu": gu}


def test_predict_interpolates_between_surveyed_codes():
    rows = [row(0, 3, 300e6, 6.0, 0.6e-3), row(8, 3, 380e6, 10.0, 0.2e-3), row(0, 7, 290e6, 9.0, 0.3e-3),
            {"f0_code": 8, "q_code": 7, "reason": "phase rises through the peak"}]
    found = {(entry["f0_code"], entry["q_code"]): entry for entry in search.predict(rows, range(9))}
    assert found[4, 3]["f0"] == pytest.approx(340e6)
    assert found[2, 3]["gu"] == pytest.approx(0.5e-3)
    # a q code with one measured pair gives no map, rather than a flat guess
    assert not any(q == 7 for _, q in found)


@pytest.mark.parametrize("order", [1, -1])
def test_miss_orders_conductance_before_q_before_f0(order):
    rows = [row(1, 0, 434e6, 25.0, 0.3e-3), row(2, 0, 440e6, 12.0, 0.05e-3), row(3, 0, 470e6, 21.0, 0.2e-3)][::order]
    ranked = sorted(rows, key=search.miss)
    assert [entry["f0_code"] for entry in ranked] == [3, 1, 2]


def test_window_upper_bound_follows_capacitance_and_load():
    base = {"f0": 434e6, "c_eff": 3.6e-12}
    low, high = search.window(base)
    assert low == search.GU_MIN
    assert high == pytest.approx(2 * math.pi * 434e6 * 3.6e-12 / 8 - 2 / 5e3)
    _, doubled = search.window(base | {"c_eff": 7.2e-12})
    assert doubled > 2 * high


def test_rppd_lengths_give_the_fixture_values():
    for ohms, width in ((50, 10e-6), (1e3, 1e-6), (2e3, 1e-6), (5e3, 1e-6)):
        length = chain.rppd_length(ohms, width)
        assert 70e-6 / width + 260 * length / (width + 6e-9) == pytest.approx(ohms)


def test_fixture_keeps_kit_devices_in_one_order():
    """A mismatch sample draws by device order, so loaded, unloaded and kicked decks must list the same devices."""
    def devices(text):
        return [line.split()[0] for line in text.split("\n") if line.startswith("x")]

    loaded = chain.fixture(1.2, 19, 2)
    unloaded = chain.fixture(1.2, 19, 7, chain.Drive(loaded=False, kick_time=5e-9))
    tone = chain.fixture(1.2, 19, 2, chain.Drive(ramp=2e-7, tone_amplitude=0.01, tone_cycles=40))
    assert devices(loaded) == devices(unloaded) == devices(tone)
    assert "xrload tankp" in loaded and "xrload tankp" not in unloaded


# W10: each mode read at its own unloaded resonance

def test_own_resonance_reads_the_conductance_where_the_susceptance_crosses_zero():
    freq = np.linspace(350e6, 520e6, 81)
    capacitance, inductance = 1.1e-12, 1 / ((2 * np.pi * 417e6) ** 2 * 1.1e-12)
    conductance = 0.2e-3 - 1e-12 * (freq - 417e6)       # falls with frequency: wrong if read at 434 MHz
    gu, crossing = search.own_resonance(freq, tank_admittance(freq, conductance, capacitance, inductance), "differential")
    assert crossing == pytest.approx(417e6, rel=2e-4)
    assert gu == pytest.approx(0.2e-3, rel=1e-3)
    assert gu != pytest.approx(0.2e-3 - 1e-12 * 17e6, rel=1e-2)


def test_own_resonance_takes_the_crossing_nearest_the_middle():
    freq = np.linspace(300e6, 600e6, 121)
    susceptance = np.cos(2 * np.pi * (freq - 300e6) / 100e6)    # -cos rises through zero at 325, 425 and 525 MHz
    admittance = np.full(freq.size, 1e-4) - 1j * susceptance
    _, crossing = search.own_resonance(freq, admittance, "common-mode")
    assert crossing == pytest.approx(425e6, rel=5e-3)


def test_own_resonance_fails_without_a_crossing():
    freq = np.linspace(350e6, 520e6, 41)
    admittance = 1e-4 + 1j * 2 * np.pi * freq * 1e-12          # a capacitor alone never resonates
    with pytest.raises(MeasureError, match="common-mode susceptance does not cross zero between 350.0 and 520.0 MHz"):
        search.own_resonance(freq, admittance, "common-mode")
