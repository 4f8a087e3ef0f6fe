import json
import math
from pathlib import Path

import numpy as np
import pytest

from lorgyrotank.measure import (RING_EARLY, RING_LATE, MeasureError, Mode, NoAdmissibleRow, ShiftLaw, choose_codes,
                                 cycle_envelope, fit_shift_law, integrated_noise, joint_floor, largest_step, mean_level,
                                 mode_of, numerical_floor, read_wrdata, resonance, ring_frequency, ringdown_figure,
                                 secant_search, settle_time, shift_amplitude, tone_phase, worst)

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
def test_envelope_of_known_decay_gives_its_ratio(ratio):
    sigma = -math.log(ratio) * F0 / 40
    time = ring_record(seed=11)
    envelope = cycle_envelope(time, 0.6 + mode(time, sigma), F0, T_KICK)
    assert np.allclose(envelope.frequencies, F0, rtol=2e-3)
    assert envelope.cycles == tuple(range(2, 101))
    assert envelope.window(RING_LATE) / envelope.window(RING_EARLY) == pytest.approx(ratio, rel=5e-3)
    # each cycle's amplitude, whatever the phase of the ring in it
    expected = 0.05 * np.exp(-sigma * (np.arange(2, 101) - 0.5) / F0)
    assert np.allclose(envelope.peaks, expected, rtol=0.02)


def test_envelope_removes_a_drift_of_the_rest_level():
    """A rest level that moves by 100 times the late ring over each cycle does not read as a ring."""
    time = ring_record(seed=15)
    ring = mode(time, -math.log(0.1) * F0 / 40, amplitude=1e-3)
    drift = 0.6 + 2e-6 * np.sin(2 * np.pi * 3e6 * time)
    clean = cycle_envelope(time, ring, F0, T_KICK)
    drifting = cycle_envelope(time, ring + drift, F0, T_KICK, frequencies=clean.frequencies)
    assert np.allclose(drifting.peaks, clean.peaks, rtol=0.02)


def test_envelope_at_an_other_ring_frequency():
    time = ring_record(seed=20)
    envelope = cycle_envelope(time, mode(time, 0.0, amplitude=1e-4, frequency=0.95 * F0), F0, T_KICK)
    assert envelope.frequency((51, 60)) == pytest.approx(0.95 * F0, rel=2e-3)
    assert np.allclose(envelope.peaks, 1e-4, rtol=0.01)


def test_envelope_follows_a_ring_that_changes_frequency():
    """A fast ring at 0.85 f0 dies and leaves a slow one at f0, as a common mode fed from the differential one."""
    time = ring_record(seed=25)
    fast = mode(time, -math.log(0.5) * F0, amplitude=1e-3, frequency=0.85 * F0)
    slow = mode(time, -math.log(0.98) * F0, amplitude=1e-6)
    envelope = cycle_envelope(time, fast + slow, F0, T_KICK)
    assert envelope.frequency((2, 10)) == pytest.approx(0.85 * F0, rel=5e-3)
    assert envelope.frequency((51, 60)) == pytest.approx(F0, rel=2e-3)
    assert envelope.window((51, 60)) == pytest.approx(1e-6 * 0.98 ** 50.5, rel=0.02)


def synthetic_ring(case, time, error):
    """tankp and tankn of a case: each mode's rings, the given numerical error on tankp, and a slow drift."""
    since = np.clip(time - T_KICK, 0, None)
    waves = {}
    for name, parts in case["modes"].items():
        wave = np.zeros(time.size)
        for index, part in enumerate(parts):
            sigma = -math.log(part["per_cycle"]) * F0
            wave += part["amplitude_v"] * np.exp(-sigma * since) * np.sin(2 * np.pi * part["frequency_hz"] * since + 0.3 * index)
        waves[name] = np.where(time >= T_KICK, wave, 0.0)
    wobble = error * np.sin(2 * np.pi * 0.93 * F0 * time + 1.1) * (1 + 0.5 * np.sin(2 * np.pi * 7e6 * time))
    rest = 0.8 + 1e-7 * time / time[-1]
    return rest + waves["cm"] + waves["dm"] / 2 + wobble, rest + waves["cm"] - waves["dm"] / 2


def judge_case(case):
    """The stability bench's path on a written case: envelopes of the run and of a run with a tenth of its error,
    the floor where they part, each mode against it, then the figure."""
    time = ring_record(seed=21)
    runs = []
    for error in (case["numerical_error_v"], case["numerical_error_v"] / 10):
        plus, minus = synthetic_ring(case, time, error)
        runs.append({"dm": plus - minus, "cm": (plus + minus) / 2})
    run = {name: cycle_envelope(time, signal, F0, T_KICK) for name, signal in runs[0].items()}
    tighter = {name: cycle_envelope(time, signal, F0, T_KICK, frequencies=run[name].frequencies)
               for name, signal in runs[1].items()}
    floor = joint_floor([numerical_floor(run[name], tighter[name]) for name in run])
    modes = {f"{name}_3": mode_of(run[name], floor) for name in run}
    return floor, modes, ringdown_figure(modes, {"cm_3": case["gu_cm_ms"] * 1e-3})


CASES_RINGDOWN = sorted(CASES.glob("ringdown_*.json"))


def test_the_three_ringdown_cases_are_there():
    assert [path.name for path in CASES_RINGDOWN] == ["ringdown_clean_decay.json", "ringdown_growth_below_old_floor.json",
                                                      "ringdown_growth_beside_decay.json"]


@pytest.mark.parametrize("path", CASES_RINGDOWN, ids=lambda path: path.stem)
def test_ringdown_case(path):
    case = json.loads(path.read_text())
    floor, modes, (name, value) = judge_case(case)
    assert modes["dm_3"].state == "resolved" and floor < modes["dm_3"].early
    assert value == pytest.approx(case["ratio"], rel=0.03)
    assert (value <= 0.99) == (case["expect"] == "pass")   # the ring-down rows' bar
    if case["expect"] == "fail":
        assert name == "dm_3"


def test_the_old_floor_passed_the_growing_cases():
    """Under a floor of 1e-3 of each mode's cycles 2-11 peak both failing cases had their differential mode left out."""
    for path in CASES_RINGDOWN:
        case = json.loads(path.read_text())
        if case["expect"] != "fail":
            continue
        time = ring_record(seed=21)
        plus, minus = synthetic_ring(case, time, 0.0)
        envelope = cycle_envelope(time, plus - minus, F0, T_KICK)
        old_floor = 1e-3 * envelope.window((2, 11))
        assert envelope.window(RING_EARLY) < old_floor and envelope.window(RING_LATE) < old_floor


def test_floor_is_where_the_runs_part():
    """A ring of 1e-3 decaying by 0.8 a cycle, with an error of 1e-9 in the run and 1e-10 in the tighter one."""
    time = ring_record(seed=22)
    ring = mode(time, -math.log(0.8) * F0, amplitude=1e-3)
    error = 1e-9 * np.sin(2 * np.pi * 0.93 * F0 * time)
    run = cycle_envelope(time, ring + error, F0, T_KICK)
    tighter = cycle_envelope(time, ring + error / 10, F0, T_KICK, frequencies=run.frequencies)
    floor, cycle = numerical_floor(run, tighter)
    assert 2e-9 < floor < 2e-8
    assert 1e-3 * 0.8 ** (cycle - 0.5) == pytest.approx(floor, rel=0.5)


def test_floor_of_runs_that_never_part_is_their_smallest_level():
    time = ring_record(seed=23)
    ring = mode(time, -math.log(0.95) * F0, amplitude=1e-3)
    run = cycle_envelope(time, ring, F0, T_KICK)
    floor, cycle = numerical_floor(run, run)
    assert cycle is None and floor == pytest.approx(min(run.peaks))


def test_joint_floor_takes_the_highest_parting_level_or_the_lowest_bound():
    assert joint_floor([(4e-10, 85), (2e-10, 57)]) == 4e-10
    assert joint_floor([(4e-10, 85), (5e-5, None)]) == 4e-10
    assert joint_floor([(3e-8, None), (5e-5, None)]) == 3e-8
    with pytest.raises(MeasureError):
        joint_floor([])


def test_floor_rejects_envelopes_of_other_cycles():
    time = ring_record(seed=24)
    ring = mode(time, 1e6)
    with pytest.raises(MeasureError, match="different cycles"):
        numerical_floor(cycle_envelope(time, ring, F0, T_KICK), cycle_envelope(time, ring, F0, T_KICK, last=90))


def test_mode_states_and_ratios():
    assert Mode(1e-7, 5e-8, 1e-9).state == "resolved" and Mode(1e-7, 5e-8, 1e-9).ratio == pytest.approx(0.5)
    assert Mode(1e-7, 5e-10, 1e-9).state == "decayed" and Mode(1e-7, 5e-10, 1e-9).ratio == pytest.approx(0.01)
    assert Mode(1e-9, 5e-8, 1e-9).state == "unresolved" and math.isnan(Mode(1e-9, 5e-8, 1e-9).ratio)


@pytest.mark.parametrize("order", [1, -1])
def test_ringdown_figure_takes_the_worst_mode_in_both_orders(order):
    modes = {"dm_2": Mode(1e-6, 3e-8, 1e-9), "dm_3": Mode(1e-6, 4e-8, 1e-9), "cm_3": Mode(1e-7, 1e-10, 1e-9),
             "cm_2": Mode(1e-10, 1e-10, 1e-9)}
    name, value = ringdown_figure(dict(list(modes.items())[::order]), {"cm_2": 2e-3})
    assert name == "dm_3" and value == pytest.approx(0.04)


def test_decayed_bound_can_be_the_worst():
    name, value = ringdown_figure({"dm_3": Mode(1e-6, 3e-8, 1e-9), "cm_3": Mode(2e-9, 1e-10, 1e-9)}, {})
    assert name == "cm_3" and value == pytest.approx(0.5)


def test_unresolved_differential_mode_fails():
    with pytest.raises(MeasureError, match="differential mode 3"):
        ringdown_figure({"dm_3": Mode(1e-9, 3e-8, 1e-9), "cm_3": Mode(1e-6, 1e-7, 1e-9)}, {})


@pytest.mark.parametrize("conductances, reason", [({}, "no unloaded conductance"), ({"cm_3": -1e-5}, "grows"),
                                                   ({"cm_3": 0.0}, "grows"), ({"cm_3": float("nan")}, "non-finite")])
def test_unresolved_common_mode_stands_on_a_positive_conductance(conductances, reason):
    with pytest.raises(MeasureError, match=reason):
        ringdown_figure({"dm_3": Mode(1e-6, 3e-8, 1e-9), "cm_3": Mode(1e-10, 1e-10, 1e-9)}, conductances)


@pytest.mark.parametrize("modes", [{}, {"dm_3": 0.02}, {"dm_3": (1e-6, 1e-7, 1e-9)}, {"xm_3": Mode(1e-6, 1e-7, 1e-9)}])
def test_ringdown_figure_rejects_missing_or_garbled_modes(modes):
    with pytest.raises(MeasureError):
        ringdown_figure(modes, {})


@pytest.mark.parametrize("fields", [(float("nan"), 0.01, 1e-9), (-0.1, 0.01, 1e-9), ("0.1x", 0.01, 1e-9),
                                    (None, 0.01, 1e-9), (0.1, float("inf"), 1e-9)])
def test_mode_rejects_garbled_figures(fields):
    with pytest.raises(MeasureError):
        Mode(*fields)


def test_short_record_raises():
    time = ring_record(seed=12, cycles=95)
    with pytest.raises(MeasureError, match="record ends"):
        cycle_envelope(time, mode(time, 1e6), F0, T_KICK)


def test_record_starting_after_the_reference_raises():
    time = ring_record(seed=17)
    time = time[time > T_KICK + 3 / F0]
    with pytest.raises(MeasureError, match="record starts"):
        cycle_envelope(time, mode(time, 1e6), F0, T_KICK)


def test_sparse_record_raises():
    time = ring_record(seed=13, points_per_cycle=4)
    with pytest.raises(MeasureError, match="per cycle"):
        cycle_envelope(time, mode(time, 1e6), F0, T_KICK)


def test_silent_record_reads_no_ring():
    time = ring_record(seed=14)
    envelope = cycle_envelope(time, np.full(time.size, 0.6), F0, T_KICK)
    assert max(envelope.peaks) < 1e-12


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
        cycle_envelope(time, signal, F0, T_KICK)


@pytest.mark.parametrize("window", [(0, 100), (60, 51)])
def test_envelope_cycles_out_of_order_raise(window):
    time = ring_record(seed=19)
    with pytest.raises(MeasureError, match="not in order"):
        cycle_envelope(time, mode(time, 1e6), F0, T_KICK, first=window[0], last=window[1])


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


# settle before a burst

def coarse_then_fine(t_fine, stop, coarse=60e-9, fine=1 / (50 * F0)):
    """Long steps up to t_fine, then steps of T/50, as a power-up whose wait is stepped on its truncation error."""
    return np.concatenate((np.arange(0.0, t_fine, coarse), np.arange(t_fine, stop + fine / 2, fine)))


def test_largest_step_sees_only_the_window():
    time = coarse_then_fine(2.9e-6, 3.2e-6)
    assert largest_step(time, 2.95e-6, time[-1]) == pytest.approx(1 / (50 * F0), rel=1e-9)
    assert largest_step(time, 0.0, time[-1]) == pytest.approx(60e-9, rel=1e-9)
    with pytest.raises(MeasureError, match="no time step ends"):
        largest_step(time, 100e-9, 110e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        largest_step(time, 3.0e-6, 4e-6)


def test_settle_time_of_an_exponential():
    """0.2 V settling with a time constant of 300 ns enters a 1 mV band at 300 ns ln 200, 1.59 us."""
    time = coarse_then_fine(2.9e-6, 3.1e-6, coarse=5e-9)
    signal = 0.7 - 0.2 * np.exp(-time / 300e-9)
    found = settle_time(time, signal, 2.95e-6, 3.0e-6, 1e-3)
    assert 300e-9 * math.log(200) <= found <= 300e-9 * math.log(200) + 5e-9


def test_settle_time_of_a_record_that_never_leaves_its_band():
    time = coarse_then_fine(2.9e-6, 3.1e-6)
    assert settle_time(time, np.full(time.size, 0.5), 2.95e-6, 3.0e-6, 1e-3) == 0.0


def test_settle_time_sees_a_ring_and_a_drift_at_the_burst():
    time = coarse_then_fine(2.9e-6, 3.1e-6)
    ring = 0.5 + 2e-3 * np.sin(2 * np.pi * F0 * time)
    assert settle_time(time, ring, 2.95e-6, 3.0e-6, 1e-3) == pytest.approx(3.0e-6, abs=1 / F0)
    drift = 0.5 + 0.02 * time / 1e-6
    assert settle_time(time, drift, 2.95e-6, 3.0e-6, 1e-3) > 2.9e-6
    # what follows the burst does not count
    late = np.where(time > 3.0e-6, 0.6, 0.5)
    assert settle_time(time, late, 2.95e-6, 3.0e-6, 1e-3) == 0.0


def test_settle_time_against_a_given_level_and_the_mean_level():
    time = coarse_then_fine(2.9e-6, 3.1e-6)
    signal = np.where(time < 1e-6, 0.6, 0.5)
    assert mean_level(time, signal, 2.95e-6, 3.0e-6) == pytest.approx(0.5)
    assert settle_time(time, signal, 2.95e-6, 3.0e-6, 1e-3, level=0.5) == pytest.approx(1.02e-6)
    assert settle_time(time, signal, 2.95e-6, 3.0e-6, 1e-3, level=0.5015) == pytest.approx(3.0e-6)


def test_settle_time_refuses_a_bad_band_or_window():
    time = coarse_then_fine(2.9e-6, 3.1e-6)
    signal = np.full(time.size, 0.5)
    with pytest.raises(MeasureError, match="band must be positive"):
        settle_time(time, signal, 2.95e-6, 3.0e-6, 0.0)
    with pytest.raises(MeasureError, match="not before its stop"):
        settle_time(time, signal, 3.0e-6, 2.95e-6, 1e-3)
    with pytest.raises(MeasureError, match="non-finite|finite"):
        settle_time(time, np.where(time > 1e-6, np.nan, 0.5), 2.95e-6, 3.0e-6, 1e-3)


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


def square_law(amplitude, a=2.5, b=0.0):
    return a * amplitude ** 2 + b * amplitude ** 4


def test_shift_amplitude_joins_the_point_near_target_across_it():
    amplitudes = np.array([0.02, 0.05, 0.0635])
    shifts = -square_law(amplitudes)
    # 0.01008 lies within 3 % of 0.01, and 0.00625 lies across it
    assert shift_amplitude(amplitudes, shifts) == pytest.approx(math.sqrt(0.01 / 2.5), rel=1e-12)


def test_shift_amplitude_carries_a_point_below_target_the_small_distance_to_it():
    amplitudes = np.array([0.03, 0.05, 0.064])
    shifts = square_law(amplitudes, a=2.0, b=100.0)
    exact = math.sqrt(2 * 0.01 / (2.0 + math.sqrt(4.0 + 4 * 100.0 * 0.01)))
    assert abs(shifts[-1] / 0.01 - 1) <= 0.03 and shifts[-1] < 0.01
    assert shift_amplitude(amplitudes, shifts) == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("amplitudes, shifts", [
    ([0.1, 0.2, 0.3], [0.001, 0.002, 0.004]),
    ([0.1, 0.2, 0.3], [0.02, 0.03, 0.04]),
    ([0.1, 0.2, 0.3], [0.006, 0.014, 0.03]),
    ([0.1, 0.3, 0.2], [0.001, 0.004, 0.01]),
    ([0.1, 0.2, 0.3], [0.002, 0.0101, 0.009]),
])
def test_shift_amplitude_rejects_points_not_near_target(amplitudes, shifts):
    with pytest.raises(MeasureError):
        shift_amplitude(amplitudes, shifts)


@pytest.mark.parametrize("b", [0.0, 150.0, -60.0])
def test_shift_law_through_two_points_finds_the_amplitude(b):
    amplitudes = [0.032, 0.07]
    law = fit_shift_law(amplitudes, [-square_law(amplitude, b=b) for amplitude in amplitudes])
    assert law.a == pytest.approx(2.5, rel=1e-9) and law.b == pytest.approx(b, abs=1e-6)
    target = law.amplitude(0.01)
    assert square_law(target, b=b) == pytest.approx(0.01, rel=1e-9)
    assert law.shift(target) == pytest.approx(0.01, rel=1e-9)


def test_shift_law_takes_the_two_points_nearest_target():
    amplitudes = [0.004, 0.032, 0.06, 0.07]
    shifts = [0.5, square_law(0.032), square_law(0.06, b=100.0), square_law(0.07, b=100.0)]
    assert fit_shift_law(amplitudes, shifts).b == pytest.approx(100.0, rel=1e-9)


def test_shift_law_falls_back_to_the_square_law_through_the_nearest():
    assert fit_shift_law([0.032], [square_law(0.032)]).amplitude(0.01) == pytest.approx(0.02 * math.sqrt(10), rel=1e-12)
    # a law that turns over below 1 %: the square law through the point nearer 1 % instead
    law = fit_shift_law([0.03, 0.06], [0.003, 0.006])
    assert law.b == 0 and law.amplitude(0.01) == pytest.approx(0.06 * math.sqrt(0.01 / 0.006), rel=1e-12)
    with pytest.raises(MeasureError, match="no shift measured"):
        fit_shift_law([0.004, 0.008], [0.0, 0.0])
    with pytest.raises(MeasureError, match="never reaches"):
        ShiftLaw(2.5, -1e3).amplitude(0.01)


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
