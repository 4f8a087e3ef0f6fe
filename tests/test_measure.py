import math
from pathlib import Path

import numpy as np
import pytest

from lorgyrotank.measure import (RING_FLOOR, MeasureError, NoAdmissibleRow, Ring, choose_codes, integrated_noise,
                                 read_wrdata, resonance, ring_envelopes, ring_frequency, ringdown_figure, secant_search,
                                 shift_amplitude, tone_phase, worst)

CASES = Path(__file__).parent / "cases"
F0 = 434e6
SWEEP = np.linspace(380e6, 490e6, 1001)
INDUCTANCE = 10e-9


def tank(freq, f0, q, ohms=1e3):
    return ohms / (1 + 1j * q * (freq / f0 - f0 / freq))


def tank_from_parts(freq, ohms, henries, farads):
    omega = 2 * np.pi * freq
    return 1 / (1 / ohms + 1j * omega * farads + 1 / (1j * omega * henries))


def parts(f0, q):
    farads = 1 / ((2 * np.pi * f0) ** 2 * INDUCTANCE)
    return q * math.sqrt(INDUCTANCE / farads), INDUCTANCE, farads


def record(stop, frequency, seed, points_per_cycle=100):
    """Non-uniform time steps between 0.3 and 1 of the nominal step."""
    rng = np.random.default_rng(seed)
    step = 1 / (frequency * points_per_cycle)
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.3, 1.0, int(stop / step / 0.3) + 10))))
    return time[time <= stop + step]


def ringing(time, frequency, sigma, t_kick, amplitude=0.05, offset=0.6):
    since = np.clip(time - t_kick, 0, None)
    wave = amplitude * np.exp(-sigma * since) * np.sin(2 * np.pi * frequency * since + 0.7)
    return offset + np.where(time >= t_kick, wave, 0.0)


# resonance

@pytest.mark.parametrize("q", [8, 16])
def test_resonance_of_parallel_rlc(q):
    found = resonance(SWEEP, tank(SWEEP, F0, q))
    assert found.f0 == pytest.approx(F0, rel=5e-4)
    assert found.q == pytest.approx(q, rel=1e-2)
    assert found.f_high - found.f_low == pytest.approx(F0 / q, rel=1e-2)
    assert found.f_low == pytest.approx(F0 * (math.sqrt(1 + 1 / (4 * q * q)) - 1 / (2 * q)), rel=1e-4)
    assert found.peak == pytest.approx(1e3, rel=1e-3)


@pytest.mark.parametrize("q", [8, 16])
def test_resonance_refines_between_samples(q):
    coarse = np.linspace(380e6, 490e6, 51)
    nearest = coarse[np.argmax(np.abs(tank(coarse, F0, q)))]
    assert abs(nearest / F0 - 1) > 5e-4
    assert resonance(coarse, tank(coarse, F0, q)).f0 == pytest.approx(F0, rel=5e-4)


@pytest.mark.parametrize("q", [8, 16])
def test_doubled_capacitor_is_caught(q):
    ohms, henries, farads = parts(F0, q)
    nominal = resonance(SWEEP, tank_from_parts(SWEEP, ohms, henries, farads))
    assert nominal.f0 == pytest.approx(F0, rel=5e-4)
    assert nominal.q == pytest.approx(q, rel=1e-2)

    with pytest.raises(MeasureError, match="lower end"):
        resonance(SWEEP, tank_from_parts(SWEEP, ohms, henries, 2 * farads))

    wide = np.linspace(250e6, 490e6, 2001)
    doubled = resonance(wide, tank_from_parts(wide, ohms, henries, 2 * farads))
    assert doubled.f0 == pytest.approx(F0 / math.sqrt(2), rel=5e-4)
    assert doubled.q == pytest.approx(q * math.sqrt(2), rel=1e-2)
    assert doubled.f0 != pytest.approx(F0, rel=5e-4)
    assert doubled.q != pytest.approx(q, rel=1e-2)


def test_rising_phase_raises():
    with pytest.raises(MeasureError, match="phase rises"):
        resonance(SWEEP, np.conj(tank(SWEEP, F0, 16)))


@pytest.mark.parametrize("start, side", [(420e6, "below"), (380e6, "above")])
def test_edge_outside_sweep_raises(start, side):
    freq = np.linspace(start, 440e6 if side == "above" else 490e6, 1001)
    with pytest.raises(MeasureError, match=f"no -3 dB point {side}"):
        resonance(freq, tank(freq, F0, 8))


@pytest.mark.parametrize("freq, response", [
    (SWEEP[:4], tank(SWEEP[:4], 381e6, 8)),
    (SWEEP[::-1], tank(SWEEP[::-1], F0, 8)),
    (SWEEP, np.where(SWEEP == SWEEP[500], np.nan, tank(SWEEP, F0, 8))),
    (SWEEP, np.abs(tank(SWEEP, F0, 8))),
])
def test_resonance_rejects_bad_input(freq, response):
    with pytest.raises(MeasureError):
        resonance(freq, response)


# integrated noise

def test_white_noise():
    freq = np.linspace(1e6, 1e9, 1001)
    density = np.full(freq.size, 20e-9)
    assert integrated_noise(freq, density, 400e6, 470e6) == pytest.approx(20e-9 * math.sqrt(70e6), rel=1e-12)


def test_noise_with_known_integral():
    # band ends fall between samples, where snapping to a sample would be off by about 1 %
    freq = np.linspace(300e6, 500e6, 101)
    slope = 1e-24
    density = np.sqrt(slope * freq)
    f_low, f_high = 401.3e6, 466.7e6
    expected = math.sqrt(slope * (f_high ** 2 - f_low ** 2) / 2)
    assert integrated_noise(freq, density, f_low, f_high) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("f_low, f_high", [(400e6, 520e6), (290e6, 450e6), (450e6, 400e6)])
def test_noise_band_outside_sweep_raises(f_low, f_high):
    freq = np.linspace(300e6, 500e6, 101)
    with pytest.raises(MeasureError):
        integrated_noise(freq, np.full(freq.size, 1e-9), f_low, f_high)


def test_negative_density_raises():
    freq = np.linspace(300e6, 500e6, 101)
    density = np.full(freq.size, 1e-9)
    density[40] = -1e-9
    with pytest.raises(MeasureError, match="negative"):
        integrated_noise(freq, density, 350e6, 450e6)


# ring-down

T_KICK = 5e-9


def ring_record(seed, cycles=105, points_per_cycle=100):
    return record(T_KICK + cycles / F0, F0, seed=seed, points_per_cycle=points_per_cycle)


def mode(time, sigma, amplitude=0.05, frequency=F0):
    """A free ring of rate sigma (1/s, negative for growth) from the kick, about no rest level."""
    return ringing(time, frequency, sigma, T_KICK, amplitude=amplitude, offset=0.0)


@pytest.mark.parametrize("ratio", [0.5, 0.02, 2.0])
def test_ring_of_known_decay_gives_its_ratio(ratio):
    sigma = -math.log(ratio) * F0 / 40
    time = ring_record(seed=11)
    ring = ring_envelopes(time, 0.6 + mode(time, sigma), F0, T_KICK)
    assert ring.ratio == pytest.approx(math.exp(-40 * sigma / F0), rel=5e-3)
    # the reference is the peak over cycles 2 to 11, the floor a stated fraction of it
    assert ring.reference == pytest.approx(0.05 * max(math.exp(-sigma / F0), math.exp(-11 * sigma / F0)), rel=0.05)
    assert ring.floor == pytest.approx(RING_FLOOR * ring.reference)
    assert ring.counted
    name, value, counted = ringdown_figure({"dm_3": ring})
    assert (name, counted) == ("dm_3", True) and value == pytest.approx(ratio, rel=5e-3)


def test_decayed_mode_below_the_floor_in_both_windows_is_left_out():
    """V11: a common mode damped to a residue near the numerical floor (its ratio is noise) counts for nothing."""
    time = ring_record(seed=15)
    differential = ring_envelopes(time, mode(time, -math.log(0.02) * F0 / 40), F0, T_KICK)
    # strongly damped, then a flat residue at 1e-4 of the first cycles, which alone would read about 1
    common_wave = mode(time, 0.5 * F0) + 5e-6 * np.sin(2 * np.pi * F0 * time * 0.97)
    common = ring_envelopes(time, 0.6 + common_wave, F0, T_KICK)
    assert common.early < common.floor and common.late < common.floor
    assert not common.counted
    assert common.ratio > 0.9
    for rings in ({"dm_3": differential, "cm_3": common}, {"cm_3": common, "dm_3": differential}):
        name, value, counted = ringdown_figure(rings)
        assert (name, counted) == ("dm_3", True)
        assert value == pytest.approx(0.02, rel=5e-3)


def test_growing_mode_below_the_floor_fails_the_row():
    """The planted case: a mode that starts below its floor and grows through it always counts. Both modes are first
    damped hard; the common mode carries a growing ring 3e-4 of its reference in cycles 51-60 and above 1e-3 of it
    in cycles 91-100, so the rule that dropped a mode below the floor in its early window would pass it."""
    time = ring_record(seed=16)
    growth = math.log(4.0) * F0 / 40                   # four times over the 40 cycles between the windows
    differential = ring_envelopes(time, mode(time, -math.log(0.02) * F0 / 40), F0, T_KICK)
    seed_amplitude = 0.05 * 3e-4 * math.exp(-growth * 50 / F0)
    common_wave = mode(time, 0.5 * F0) + mode(time, -growth, amplitude=seed_amplitude, frequency=0.985 * F0)
    common = ring_envelopes(time, 0.6 + common_wave, F0, T_KICK)
    assert common.early < common.floor < common.late
    assert common.counted
    decayed = ring_envelopes(time, 0.6 + mode(time, 0.5 * F0) + 5e-6 * np.sin(1.3e9 * time), F0, T_KICK)
    assert not decayed.counted
    for order in (1, -1):
        rings = dict(list({"dm_3": differential, "cm_3": common, "cm_4": decayed}.items())[::order])
        name, value, counted = ringdown_figure(rings)
        assert (name, counted) == ("cm_3", True)
        assert value == pytest.approx(4.0, rel=0.05)
        assert value > 0.99  # the ringdown rows' bar


@pytest.mark.parametrize("order", [1, -1])
def test_ringdown_figure_takes_the_worst_counted_mode_in_both_orders(order):
    rings = {"dm_2": Ring(1.0, 0.01, 3e-4), "dm_3": Ring(1.0, 0.02, 8e-4), "cm_3": Ring(1.0, 0.01, 1e-4),
             "cm_2": Ring(1.0, 2e-4, 1.8e-4)}
    name, value, counted = ringdown_figure(dict(list(rings.items())[::order]))
    assert (name, counted) == ("dm_3", True) and value == pytest.approx(0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_ringdown_figure_without_a_counted_mode(order):
    """Every mode below its floor in both windows: the figure is the largest late peak over its reference."""
    rings = {"dm_3": Ring(2.0, 1e-3, 6e-4), "cm_3": Ring(1.0, 5e-4, 4e-4), "dm_4": Ring(1.0, 1e-4, 1e-5)}
    name, value, counted = ringdown_figure(dict(list(rings.items())[::order]))
    assert (name, counted) == ("cm_3", False)
    assert value == pytest.approx(4e-4) and value < RING_FLOOR


def test_ring_counts_at_its_floor_and_on_either_window():
    assert Ring(1.0, 1e-3, 0.0).counted           # early window at the floor
    assert Ring(1.0, 0.5, 1e-6).counted           # a well decayed mode, early window above the floor
    assert Ring(1.0, 1e-6, 1e-3).counted          # late window at the floor, whatever the early one
    assert not Ring(1.0, 9.9e-4, 9.9e-4).counted


def test_ringdown_figure_fails_a_mode_rising_from_silence():
    with pytest.raises(MeasureError, match="silent"):
        ringdown_figure({"dm_3": Ring(1.0, 0.1, 0.01), "cm_3": Ring(1.0, 0.0, 2e-3)})


@pytest.mark.parametrize("rings", [{}, {"dm_3": 0.02}, {"dm_3": (1.0, 0.1, 0.01)}])
def test_ringdown_figure_rejects_missing_or_garbled_modes(rings):
    with pytest.raises(MeasureError):
        ringdown_figure(rings)


@pytest.mark.parametrize("fields", [(0.0, 0.1, 0.01), (1.0, float("nan"), 0.01), (1.0, -0.1, 0.01),
                                    (1.0, "0.1x", 0.01), (1.0, None, 0.01), (1.0, 0.1, float("inf"))])
def test_ring_rejects_garbled_figures(fields):
    with pytest.raises(MeasureError):
        Ring(*fields)


def test_short_record_raises():
    time = ring_record(seed=12, cycles=95)
    with pytest.raises(MeasureError, match="record ends"):
        ring_envelopes(time, mode(time, 1e6), F0, T_KICK)


def test_record_starting_after_the_reference_raises():
    time = ring_record(seed=17)
    time = time[time > T_KICK + 3 / F0]
    with pytest.raises(MeasureError, match="record starts"):
        ring_envelopes(time, mode(time, 1e6), F0, T_KICK)


def test_sparse_record_raises():
    time = ring_record(seed=13, points_per_cycle=4)
    with pytest.raises(MeasureError, match="per cycle"):
        ring_envelopes(time, mode(time, 1e6), F0, T_KICK)


def test_silent_record_raises():
    time = ring_record(seed=14)
    with pytest.raises(MeasureError, match="no ringing"):
        ring_envelopes(time, np.full(time.size, 0.6), F0, T_KICK)


@pytest.mark.parametrize("garble", ["nan", "reversed", "length", "complex", "text"])
def test_garbled_record_raises(garble):
    time = ring_record(seed=18)
    signal = mode(time, 1e6)
    if garble == "nan":
        signal[len(signal) // 2] = np.nan
    elif garble == "reversed":
        time = time[::-1]
    elif garble == "length":
        signal = signal[:-1]
    elif garble == "complex":
        signal = signal + 0j
    else:
        signal = signal.astype(str)
        signal[3] = "x"
    with pytest.raises(MeasureError):
        ring_envelopes(time, signal, F0, T_KICK)


@pytest.mark.parametrize("windows", [dict(reference=(2, 55)), dict(early=(91, 100)), dict(reference=(0, 10)),
                                     dict(late=(100, 91)), dict(early=None)])
def test_ring_windows_out_of_order_raise(windows):
    time = ring_record(seed=19)
    with pytest.raises(MeasureError, match="cycle window"):
        ring_envelopes(time, mode(time, 1e6), F0, T_KICK, **windows)


# secant search for the shift's phase

def linear_phase(f_true, slope, target=0.4):
    return lambda frequency: target + slope * (frequency - f_true)


def tank_phase(f_true, q, target=0.4):
    """The phase of a parallel tank about its own resonance f_true: the curved law of the shift bench."""
    return lambda frequency: target - math.atan(q * (frequency / f_true - f_true / frequency))


class Calls:
    def __init__(self, law):
        self.law, self.frequencies = law, []

    def __call__(self, frequency):
        self.frequencies.append(frequency)
        return self.law(frequency)


@pytest.mark.parametrize("law, f_true", [
    (linear_phase(0.993 * F0, -1.5 * 2 * 12 / F0), 0.993 * F0),
    (linear_phase(1.004 * F0, -0.6 * 2 * 12 / F0), 1.004 * F0),
    (tank_phase(0.992 * F0, 12), 0.992 * F0),
    (tank_phase(1.006 * F0, 9), 1.006 * F0),
])
def test_secant_search_converges_to_the_known_frequency(law, f_true):
    calls = Calls(law)
    frequency, error, slope = secant_search(calls, F0, 0.4, -2 * 12 / F0, tolerance=2e-3, steps=4)
    assert abs(error) <= 2e-3
    assert frequency == pytest.approx(f_true, rel=2e-3 / 12 / 2)
    # only a simulated frequency is returned, the last simulated one
    assert frequency == calls.frequencies[-1]
    assert len(calls.frequencies) <= 4
    assert slope < 0


def test_secant_search_wraps_the_phase():
    law = linear_phase(0.995 * F0, -2 * 12 / F0, target=math.pi - 0.01)
    calls = Calls(lambda frequency: math.remainder(law(frequency), 2 * math.pi))
    frequency, error, _ = secant_search(calls, F0, math.pi - 0.01, -2 * 12 / F0)
    assert frequency == pytest.approx(0.995 * F0, rel=1e-5) and abs(error) <= 2e-3


def test_secant_search_that_cannot_converge_raises():
    """A phase that never reaches the target (an output that does not follow the drive) leaves the last simulated
    error above tolerance after the steps: the search raises instead of returning an extrapolated frequency."""
    calls = Calls(lambda frequency: 0.45)
    with pytest.raises(MeasureError, match=r"phase error 0\.05 rad at .* the last of 4 simulated steps"):
        secant_search(calls, F0, 0.4, -2 * 12 / F0, tolerance=2e-3, steps=4)
    assert len(calls.frequencies) == 4


def test_secant_search_stepping_off_the_axis_raises():
    calls = Calls(lambda frequency: 0.45 + 1e-3 * math.sin(frequency / 1e5))
    with pytest.raises(MeasureError, match=r"phase error 0\.0\d+ rad at .* simulated step"):
        secant_search(calls, F0, 0.4, -2 * 12 / F0, tolerance=2e-3, steps=4)
    assert all(frequency > 0 for frequency in calls.frequencies)


def test_secant_search_too_few_steps_for_a_curved_law_raises():
    calls = Calls(tank_phase(0.95 * F0, 12))
    with pytest.raises(MeasureError, match="above the tolerance"):
        secant_search(calls, F0, 0.4, -2 * 12 / F0, tolerance=2e-3, steps=2)
    assert len(calls.frequencies) == 2


@pytest.mark.parametrize("phase", [float("nan"), "garbled", None])
def test_secant_search_rejects_a_garbled_phase(phase):
    with pytest.raises(MeasureError, match="phase at"):
        secant_search(lambda frequency: phase, F0, 0.4, -2 * 12 / F0)


@pytest.mark.parametrize("start, slope, steps", [(-F0, -1e-7, 4), (F0, 0.0, 4), (F0, -1e-7, 0)])
def test_secant_search_rejects_bad_arguments(start, slope, steps):
    with pytest.raises(MeasureError):
        secant_search(lambda frequency: 0.4, start, 0.4, slope, steps=steps)


# tones

def test_ring_frequency():
    frequency = 431.7e6
    time = record(100e-9, frequency, seed=21)
    signal = 0.6 + 0.05 * np.cos(2 * np.pi * frequency * time + 0.3)
    assert ring_frequency(time, signal, 20e-9, 80e-9) == pytest.approx(frequency, rel=1e-5)

    repeated = np.insert(time, 2000, time[2000])
    again = np.insert(signal, 2000, signal[2000])
    assert ring_frequency(repeated, again, 20e-9, 80e-9) == pytest.approx(frequency, rel=1e-5)
    with pytest.raises(MeasureError, match="not rising"):
        ring_frequency(time[::-1], signal[::-1], 20e-9, 80e-9)


def test_ring_frequency_of_a_decaying_ring():
    """A ring with Q = 9 on a rest level: crossings through the window's mean read it about 1 % low."""
    frequency, q = 431.7e6, 9.0
    time = record(100e-9, frequency, seed=23)
    decay = math.pi * frequency / q
    signal = 0.6 + 0.05 * np.exp(-decay * time) * np.cos(2 * np.pi * frequency * time + 0.3)
    assert ring_frequency(time, signal, 5e-9, 5e-9 + 15 / frequency) == pytest.approx(frequency, rel=1e-4)


def test_ring_frequency_needs_three_crossings():
    time = record(20e-9, F0, seed=22)
    signal = 0.6 + 0.05 * np.cos(2 * np.pi * F0 * time)
    with pytest.raises(MeasureError, match="rising crossings"):
        ring_frequency(time, signal, 10e-9, 10e-9 + 1.5 / F0)


@pytest.mark.parametrize("phase", [-2.0, 2.5])
def test_tone_phase(phase):
    time = record(100e-9, F0, seed=31)
    signal = 0.55 + 0.08 * np.cos(2 * np.pi * F0 * time + phase)
    amplitude, found = tone_phase(time, signal, F0, 20e-9, 20e-9 + 20 / F0)
    assert amplitude == pytest.approx(0.08, rel=2e-3)
    assert found == pytest.approx(phase, abs=2e-3)


def test_tone_phase_needs_whole_cycles():
    time = record(100e-9, F0, seed=32)
    signal = 0.55 + 0.08 * np.cos(2 * np.pi * F0 * time - 2.0)
    with pytest.raises(MeasureError, match="whole number"):
        tone_phase(time, signal, F0, 20e-9, 20e-9 + 20.5 / F0)


# choices

FIGURES = {"tt": 1.0, "ss_hot": 3.0, "ff_cold": 2.0, "ss_cold": 0.5}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    figures = dict(list(FIGURES.items())[::order])
    assert worst(figures) == ("ss_hot", 3.0)
    assert worst(figures, larger_is_worse=False) == ("ss_cold", 0.5)


@pytest.mark.parametrize("figures", [{}, {"tt": 1.0, "ss_hot": float("nan")}])
def test_worst_rejects_bad_input(figures):
    with pytest.raises(MeasureError):
        worst(figures)


ROWS = [
    {"f0_code": 3, "q_code": 5, "f0": 432.9e6, "q": 12.0, "gu": 2.0e-3},
    {"f0_code": 4, "q_code": 5, "f0": 434.6e6, "q": 11.0, "gu": 1.5e-3},
    {"f0_code": 4, "q_code": 6, "f0": 434.1e6, "q": 25.0, "gu": 1.8e-3},
    {"f0_code": 5, "q_code": 4, "f0": 433.9e6, "q": 12.0, "gu": 0.4e-3},
    {"f0_code": 6, "q_code": 2, "f0": float("nan"), "q": float("nan"), "gu": float("nan"), "reason": "no peak"},
]


@pytest.mark.parametrize("order", [1, -1])
def test_choose_codes_in_both_orders(order):
    chosen = choose_codes(ROWS[::order], F0, 8, 20, 1e-3)
    assert (chosen["f0_code"], chosen["q_code"]) == (4, 5)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_codes_tie_goes_to_larger_gu(order):
    rows = [{"f0_code": 7, "q_code": 3, "f0": 433.5e6, "q": 12.0, "gu": 1.2e-3},
            {"f0_code": 8, "q_code": 3, "f0": 434.5e6, "q": 12.0, "gu": 1.6e-3}]
    assert choose_codes(rows[::order], F0, 8, 20, 1e-3)["f0_code"] == 8


@pytest.mark.parametrize("order", [1, -1])
def test_choose_codes_reports_nearest_miss(order):
    rows = [{"f0_code": 1, "q_code": 0, "f0": 434.0e6, "q": 12.0, "gu": 2e-3},
            {"f0_code": 2, "q_code": 1, "f0": 436.0e6, "q": 10.5, "gu": 2e-3},
            {"f0_code": 3, "q_code": 2, "f0": 434.2e6, "q": 9.0, "gu": 0.5e-3}]
    with pytest.raises(MeasureError, match=r"nearest miss f0_code=2 q_code=1 f0=436000000 Hz q=10.5"):
        choose_codes(rows[::order], F0, 8, 10, 1e-3)


def test_choose_codes_names_its_nearest_miss():
    rows = [{"f0_code": 1, "q_code": 0, "f0": 434.0e6, "q": 22.0, "gu": 2e-3},
            {"f0_code": 2, "q_code": 1, "f0": 436.0e6, "q": 21.0, "gu": 2e-3}]
    with pytest.raises(NoAdmissibleRow) as caught:
        choose_codes(rows, F0, 8, 20, 1e-3)
    assert (caught.value.nearest["f0_code"], caught.value.nearest["q_code"]) == (2, 1)


def test_choose_codes_rejects_rows_without_figures():
    with pytest.raises(MeasureError, match="none of 1 rows"):
        choose_codes(ROWS[-1:], F0, 8, 20, 1e-3)
    with pytest.raises(MeasureError, match="missing gu"):
        choose_codes([{"f0_code": 1, "q_code": 1, "f0": F0, "q": 12.0}], F0, 8, 20, 1e-3)


def test_shift_amplitude():
    amplitudes = [0.1, 0.2, 0.3, 0.4]
    assert shift_amplitude(amplitudes, [-0.002, -0.006, -0.014, -0.030]) == pytest.approx(0.25, rel=1e-12)
    assert shift_amplitude(amplitudes, [0.002, 0.012, 0.004, 0.030]) == pytest.approx(0.18, rel=1e-12)


@pytest.mark.parametrize("amplitudes, shifts", [
    ([0.1, 0.2, 0.3], [0.001, 0.002, 0.004]),
    ([0.1, 0.2, 0.3], [0.02, 0.03, 0.04]),
    ([0.1, 0.3, 0.2], [0.001, 0.004, 0.02]),
])
def test_shift_amplitude_rejects_unbracketed(amplitudes, shifts):
    with pytest.raises(MeasureError):
        shift_amplitude(amplitudes, shifts)


# wrdata files

def test_read_ac_file():
    vectors = read_wrdata(CASES / "rc_lowpass_ac.txt")
    assert set(vectors) == {"frequency", "v(out)", "v(in)", "i(v1)"}
    freq = vectors["frequency"]
    assert not np.iscomplexobj(freq)
    assert freq[0] == 1e3 and freq[-1] == 10e6 and freq.size == 41

    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert np.iscomplexobj(vectors["v(out)"])
    np.testing.assert_allclose(vectors["v(out)"], expected, rtol=1e-8)
    np.testing.assert_allclose(vectors["v(in)"], 1.0, rtol=1e-12)
    np.testing.assert_allclose(vectors["i(v1)"], -(1 - expected) / 1e3, rtol=1e-7)


def test_read_tran_file():
    vectors = read_wrdata(CASES / "rc_lowpass_tran.txt")
    assert set(vectors) == {"time", "v(out)", "v(in)"}
    assert not np.iscomplexobj(vectors["v(out)"])
    np.testing.assert_allclose(vectors["v(out)"], np.exp(-vectors["time"] / 1e-6), atol=1e-4)
    assert np.all(vectors["v(in)"] == 0)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file_raises(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=r"empty\.txt:1: empty"):
        read_wrdata(path)


GOOD_HEADER = " time            v(out)          v(in)\n"
GOOD_ROW = " 0.00000000e+00  1.00000000e+00  0.00000000e+00\n"


@pytest.mark.parametrize("text, line, reason", [
    (GOOD_HEADER + GOOD_ROW + " 1.0e-09  9.9e-01x 0.0e+00\n", 3, "non-numeric"),
    (GOOD_HEADER + GOOD_ROW + " 1.0e-09  nan  0.0e+00\n", 3, "non-finite"),
    (GOOD_HEADER + GOOD_ROW + " 1.0e-09  9.9e-01\n", 3, "2 values"),
    (" time  v(out)  v(out)  v(in)\n" + GOOD_ROW, 2, "3 values"),
    (GOOD_ROW + GOOD_ROW, 1, "wr_vecnames"),
    (" frequency  v(out)  v(out)  frequency  v(in)  v(in)\n", 1, "wr_singlescale"),
    (GOOD_HEADER, 1, "without data"),
])
def test_garbled_file_raises(tmp_path, text, line, reason):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=rf"garbled\.txt:{line}: .*{reason}"):
        read_wrdata(path)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_codes_prefers_q_margin_within_tolerance(order):
    rows = [{"f0_code": 17, "q_code": 0, "f0": F0 * 1.001, "q": 8.05, "gu": 4e-4},
            {"f0_code": 19, "q_code": 2, "f0": F0 * 0.996, "q": 13.0, "gu": 1.5e-4},
            {"f0_code": 20, "q_code": 3, "f0": F0 * 0.990, "q": 12.6, "gu": 1.2e-4}]
    assert choose_codes(rows[::order], F0, 8, 20, 1e-4, f0_tolerance=0.005)["f0_code"] == 19
    assert choose_codes(rows[::order], F0, 8, 20, 1e-4)["f0_code"] == 17
