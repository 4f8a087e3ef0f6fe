"""Benches driven without ngspice: the trim's failure (V6), the shift search (V7) and the ring-down on its floor
(W1), with the simulations replaced by rows and waveforms written here."""
import argparse
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lorgyrotank import benches, chain, search
from lorgyrotank.chain import F_TARGET, Site
from lorgyrotank.measure import MeasureError

F0 = F_TARGET


@pytest.fixture
def site(tmp_path):
    return Site(header=tmp_path / "header.spice", netlist=tmp_path / "netlist.spice", folder=tmp_path / "run",
                vdd=1.32, corner="ff_cold")


@pytest.fixture
def no_simulator(monkeypatch):
    def refuse(site, name, text):
        raise AssertionError(f"ngspice was run ({name})")
    monkeypatch.setattr(chain, "run", refuse)


def pair(f0_code, q_code, f0, q, gu):
    return {"f0_code": f0_code, "q_code": q_code, "f0": f0, "q": q, "gu": gu, "gu_dm": gu, "gu_cm": 2e-3,
            "c_eff": 3.6e-12}


# every code pair rings too sharply (Q above 20), and the best conductance sits at q = 6
def sharp(f0_code, q_code):
    return pair(f0_code, q_code, F0 * (1 + 0.015 * (f0_code - 12)), 21.0 + 0.4 * q_code + 0.05 * abs(f0_code - 12),
                0.3e-3 - 0.02e-3 * q_code)


FINE_MISSES = [pair(12, 1, F0 * 1.002, 21.6, 0.28e-3), pair(11, 0, F0 * 0.986, 21.1, 0.30e-3),
               pair(13, 2, F0 * 1.014, 21.85, 0.26e-3), pair(12, 0, F0 * 1.001, 21.3, 0.3e-3),
               {"f0_code": 12, "q_code": 3, "f0": math.nan, "q": math.nan, "gu": math.nan,
                "reason": "phase rises through the peak"}]


@pytest.fixture
def surveys_without_admissible_pair(monkeypatch):
    def survey(site, pairs, sweep, name):
        if name == "coarse":
            return [sharp(*codes) for codes in pairs]
        return [dict(row) for row in FINE_MISSES]
    monkeypatch.setattr(search, "survey", survey)


# V6: a trim with no admissible pair fails its bench

@pytest.mark.parametrize("order", [1, -1])
def test_settle_takes_the_admissible_pair_in_both_orders(order):
    rows = [pair(12, 1, F0 * 1.002, 21.6, 0.28e-3), pair(12, 2, F0 * 0.997, 14.0, 0.2e-3),
            pair(13, 1, F0 * 1.009, 12.0, 0.3e-3)][::order]
    chosen = search.settle(rows, out=io.StringIO())
    assert (chosen["f0_code"], chosen["q_code"]) == (12, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_settle_without_admissible_pair_fails_and_prints_the_nearest_miss(order):
    out = io.StringIO()
    with pytest.raises(MeasureError, match=r"trim: no admissible row .* nearest miss f0_code=11 q_code=0"):
        search.settle(FINE_MISSES[::order], out=out)
    lines = out.getvalue().splitlines()
    assert lines[0] == "trim: no admissible code pair among 5 fine sweeps; nearest miss:"
    assert "f0 code 11, q code 0" in lines[1]
    assert "-1.400 %" in lines[2]
    assert "Q 21.100, window 8 to 20" in lines[3]
    assert "Gu 0.3000 mS" in lines[4]
    # information lines, not figures that a bench would be judged on
    assert not any(re.match(r"^\s*\w+\s*=", line) for line in lines)


def test_settle_fails_when_no_fine_sweep_rings():
    with pytest.raises(MeasureError, match="none of 1 rows has figures"):
        search.settle(FINE_MISSES[-1:], out=io.StringIO())


def test_settle_rejects_garbled_rows():
    with pytest.raises(MeasureError, match="missing gu"):
        search.settle([{"f0_code": 1, "q_code": 1, "f0": F0, "q": 12.0}], out=io.StringIO())


def test_trim_fails_without_admissible_pair(site, no_simulator, surveys_without_admissible_pair):
    with pytest.raises(MeasureError, match="no admissible"):
        search.trim(site)


def test_trim_fails_when_the_coarse_survey_never_rings(site, no_simulator, monkeypatch):
    def survey(site, pairs, sweep, name):
        return [{"f0_code": f, "q_code": q, "f0": math.nan, "q": math.nan, "gu": math.nan, "reason": "no peak"}
                for f, q in pairs]
    monkeypatch.setattr(search, "survey", survey)
    with pytest.raises(MeasureError, match="coarse survey shows a stable resonance"):
        search.trim(site)


@pytest.mark.parametrize("name", sorted(benches.BENCHES))
def test_every_bench_fails_on_a_trim_without_admissible_pair(name, site, no_simulator,
                                                              surveys_without_admissible_pair, capsys):
    """Every bench trims first; none goes on with a nearest miss (no simulation runs after the failed search)."""
    with pytest.raises(MeasureError, match="no admissible"):
        benches.BENCHES[name](site, None)
    assert "trim: no admissible code pair" in capsys.readouterr().err


def test_stability_bench_exits_nonzero_on_a_trim_without_admissible_pair(site, no_simulator,
                                                                         surveys_without_admissible_pair,
                                                                         monkeypatch, capsys):
    monkeypatch.setattr(benches.Site, "from_environment", classmethod(lambda cls: site))
    assert benches.main(["stability"]) == 1
    printed = capsys.readouterr()
    assert "trim_admissible" not in printed.out and "envelope_ratio" not in printed.out
    assert "trim:   f0 code 11, q code 0" in printed.err
    assert re.search(r"(?m)^error: trim: no admissible row", printed.err)


def test_trimmed_prints_no_figure_that_cannot_fail(site, monkeypatch):
    best = pair(12, 2, F0 * 0.997, 14.0, 0.2e-3)
    monkeypatch.setattr(search, "trim", lambda site: (best, [best]))
    _, figures = benches.trimmed(site)
    assert "trim_admissible" not in figures
    assert figures["q_code"] == 2 and figures["gu_window_high_ms"] > 0


# V7: the shift search records only simulated frequencies

BEST = pair(12, 2, F0, 12.0, 0.2e-3)


def compressing(amplitude):
    """Third- and fifth-order compression: 1 % at 60 mV at the source (54 mV at the pins), a fifth of it from A^4."""
    return 2.222222 * amplitude ** 2 + 154.3210 * amplitude ** 4


def saturating(amplitude):
    """A shift that levels out at 0.6 % and never reaches 1 %."""
    return 0.006 * math.tanh((amplitude / 30e-3) ** 2)


def fake_shift(monkeypatch, law=compressing, stuck_from=None):
    calls = []

    def phase_at(site, best, amplitude, frequency, tag):
        calls.append((tag, amplitude, frequency))
        if stuck_from is not None and amplitude >= stuck_from:
            return 0.9 * amplitude, 5 * amplitude, -0.3   # an output that no longer follows the drive
        fr = F0 * (1 - law(amplitude))
        return 0.9 * amplitude, 5 * amplitude, -math.atan(best["q"] * (frequency / fr - fr / frequency))

    monkeypatch.setattr(benches, "trimmed", lambda site: (BEST, {"f0_code": 12}))
    monkeypatch.setattr(benches, "_phase_at", phase_at)
    monkeypatch.setattr(benches, "noise", lambda site, best: 100e-6)
    return calls


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def steps_of(figures):
    count = len([name for name in figures if name.endswith("_shift_pct")])
    return [(figures[f"step{step}_vin_mv"], figures[f"step{step}_shift_pct"]) for step in range(count)]


def test_shift_bench_records_only_simulated_frequencies(site, monkeypatch, capsys):
    calls = fake_shift(monkeypatch)
    benches.bench_shift(site, None)
    figures = printed_figures(capsys.readouterr().out)
    simulated = {abs(frequency - F0) / F0 * 100 for tag, amplitude, frequency in calls if tag != "shift_small"}
    steps = steps_of(figures)
    for _, shift in steps:
        assert any(shift == pytest.approx(simulated_shift, rel=1e-5, abs=1e-9) for simulated_shift in simulated)

    # two amplitudes and a confirming one, the first at 32 mV at the source
    assert 2 <= len(steps) <= 3
    assert steps[0][0] == pytest.approx(0.9 * benches.SHIFT_FIRST_AMPLITUDE * 1e3, rel=1e-9)
    assert abs(steps[-1][1] - 1.0) <= benches.SHIFT_NEAR
    assert all(abs(shift - 1.0) > benches.SHIFT_NEAR for _, shift in steps[:-1])

    # 54 mV at the pins, within the phase tolerance's share of the shift, and no further than 1.5 % from a run
    vin = figures["vin_1pct_mv"]
    assert vin == pytest.approx(54.0, rel=2e-3)
    assert min(abs(vin / amplitude - 1) for amplitude, _ in steps) <= 0.015
    assert figures["vout_1pct_mv"] == pytest.approx(vin / 0.9 * 5, rel=1e-5)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(vin / 0.9 * 5e-3 / math.sqrt(2) / 100e-6), abs=1e-3)


def test_shift_bench_fails_when_a_step_does_not_converge(site, monkeypatch, capsys):
    calls = fake_shift(monkeypatch, stuck_from=40e-3)
    with pytest.raises(MeasureError, match=r"shift step 1, drive amplitude \d+\.?\d* mV: phase error .* above the "
                                           r"tolerance"):
        benches.bench_shift(site, None)
    out = capsys.readouterr().out
    assert "step0_shift_pct" in out
    assert "step1_shift_pct" not in out and "vin_1pct_mv" not in out
    assert len([call for call in calls if call[0].startswith("shift_1_")]) == benches.SHIFT_PHASE_STEPS


def test_shift_bench_fails_when_the_shift_stays_short_of_one_percent(site, monkeypatch, capsys):
    calls = fake_shift(monkeypatch, law=saturating)
    with pytest.raises(MeasureError, match=r"no simulated shift within 0\.03 of 0\.01 .* after 5 drive amplitudes"):
        benches.bench_shift(site, None)
    assert "vin_1pct_mv" not in capsys.readouterr().out
    amplitudes = {call[1] for call in calls if call[0] != "shift_small"}
    assert len(amplitudes) == benches.SHIFT_AMPLITUDE_STEPS


def test_shift_bench_settles_for_its_tank():
    """The start transient, exp(-t w0 / 2 Q), is down to a tenth of the phase tolerance when the window opens."""
    for q, f0 in ((8.4, 434e6), (12.1, 432.8e6), (13.0, 436e6)):
        settle = benches.settling_time(q, f0)
        assert math.exp(-settle * math.pi * f0 / q) == pytest.approx(benches.SHIFT_PHASE_TOLERANCE / 10, rel=1e-9)


# W1: the stability bench judges each mode against the floor

def kicked_tank(stop, step, dm_ratio, error, cm_growing=False):
    """Both sides of an unloaded tank kicked on tankp: a differential ring of the given 40-cycle ratio, a common mode
    damped hard (or one that grows), and a numerical error of the given size on tankp."""
    time = np.arange(0.0, stop + step, step)
    since = np.clip(time - benches.RING_KICK, 0, None)
    on = time >= benches.RING_KICK
    omega = 2 * np.pi * F0
    dm = 1e-3 * np.exp(math.log(dm_ratio) * F0 / 40 * since) * np.sin(omega * since)
    cm = 0.5e-3 * np.exp(-0.4 * F0 * since) * np.sin(0.95 * omega * since)
    if cm_growing:
        cm += 1e-9 * np.exp(math.log(4.0) * F0 / 40 * since) * np.sin(0.95 * omega * since)
    cm, dm = np.where(on, cm, 0.0), np.where(on, dm, 0.0)
    wobble = error * np.sin(0.93 * omega * time + 1.1)
    return {"time": time, "v(tankp)": 0.7 + cm + dm / 2 + wobble, "v(tankn)": 0.7 + cm - dm / 2}


def stability_run(site, monkeypatch, floor, ratios, gu_cm=2e-3, cm_growing=False):
    best = pair(3, 7, F0, 8.5, 0.4e-3)
    monkeypatch.setattr(benches, "trimmed", lambda site: (best, {"f0_code": 3}))
    calls = []

    def scan(site, pairs, frequency):
        calls.append(("scan", sorted(pairs)))
        return {(f0_code, q): search.Unloaded(1e-3 - q * 0.1e-3, F0 * (1 + 0.01 * (7 - q)), gu_cm - q * 1e-6, F0 * 0.95)
                for f0_code, q in pairs}

    def tran(site, name, f0_code, q_code, drive, stop, step, save, options=""):
        assert q_code == 7 and not drive.loaded and drive.kick_volts == 1e-3
        calls.append((name, step, options))
        error = 1e-12 if options else 1e-11
        return kicked_tank(stop, step, ratios[f0_code], error, cm_growing and f0_code == 4)

    monkeypatch.setattr(search, "conductance_scan", scan)
    monkeypatch.setattr(benches, "tran", tran)
    benches.bench_stability(site, argparse.Namespace(floor=floor))
    return calls


def test_stability_bench_takes_the_bound_as_its_floor(site, monkeypatch, capsys):
    ratios = {2: 0.01, 3: 0.3, 4: 0.03}
    calls = stability_run(site, monkeypatch, "bound", ratios)
    out = capsys.readouterr().out
    figures = printed_figures(out)
    assert [call[0] for call in calls] == ["scan", "ring_2", "ring_3", "ring_4"]
    assert calls[0][1] == sorted([(3, q) for q in range(8)] + [(2, 7), (4, 7)])
    assert figures["floor_nv"] == pytest.approx(benches.RING_FLOOR_BOUND * 1e9)
    for code, ratio in ratios.items():
        assert figures[f"envelope_ratio_dm_{code}"] == pytest.approx(ratio, rel=0.02)
        # the common mode is gone by cycle 51, so its conductance stands for it
        assert f"envelope_ratio_cm_{code}" not in figures
        assert re.search(rf"(?m)^ring cm_{code}: .*unresolved, unloaded conductance 1.993 mS stands for it$", out)
    assert figures["envelope_ratio"] == pytest.approx(0.3, rel=0.02)
    assert figures["f_q7_mhz"] == pytest.approx(F0 / 1e6) and figures["gu_cm_4_ms"] == pytest.approx(1.993)


def test_stability_bench_measures_its_floor(site, monkeypatch, capsys):
    """Errors of 1e-11 and 1e-12 V on tankp: the fast common mode parts from its tighter twin once it has fallen to
    about the error."""
    calls = stability_run(site, monkeypatch, "measured", {2: 0.3, 3: 0.3, 4: 0.3})
    out = capsys.readouterr().out
    tighter = [call for call in calls if call[0] == "ring_3_tighter"]
    assert len(tighter) == 1 and tighter[0][2] == benches.RING_TIGHTER[0]
    assert tighter[0][1] == pytest.approx(1 / (F0 * benches.RING_TIGHTER[1]))
    assert 1e-12 < printed_figures(out)["floor_nv"] * 1e-9 < 1e-10
    assert re.search(r"(?m)^ring-down floor, cm at f0 code 3: ring_3 and ring_3_tighter .* part by more than 10 % from "
                     r"cycle \d+, at \S+ V$", out)


def test_stability_bench_bounds_a_decay_below_the_floor(site, monkeypatch, capsys):
    stability_run(site, monkeypatch, "bound", {2: 1e-4, 3: 1e-4, 4: 1e-4})
    out = capsys.readouterr().out
    figures = printed_figures(out)
    assert re.search(r"(?m)^ring dm_3: .*decayed below the floor, ratio at most", out)
    assert figures["envelope_ratio"] == pytest.approx(benches.RING_FLOOR_BOUND / figures["envelope_ratio_dm_3"]
                                                      * figures["envelope_ratio_dm_3"] ** 2 / benches.RING_FLOOR_BOUND,
                                                      rel=1e-9)
    assert figures["envelope_ratio"] < 0.99


def test_stability_bench_fails_a_growing_common_mode_with_negative_conductance(site, monkeypatch):
    with pytest.raises(MeasureError, match="common mode 2 is unresolved and its unloaded conductance"):
        stability_run(site, monkeypatch, "bound", {2: 0.3, 3: 0.3, 4: 0.3}, gu_cm=-1e-5)


def test_stability_bench_counts_a_common_mode_growing_through_the_floor(site, monkeypatch, capsys):
    stability_run(site, monkeypatch, "bound", {2: 0.3, 3: 0.3, 4: 0.3}, cm_growing=True)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["envelope_ratio"] == pytest.approx(figures["envelope_ratio_cm_4"]) and figures["envelope_ratio"] > 2


# the tone bench: a wait at about 1.4 T, T/50 from the run-in, the chain settled at the burst

def tone_record(drive, start_at, stop, step, wait_step, drift=0.0, run_in_step=None):
    """A power-up record from start_at: steps of wait_step up to start_at, then run_in_step (T/50 unless given); every
    node at a level of its own, ib_gm drifting by drift V/s, and a 2 mV burst on the output that rings on at
    0.99 f0."""
    run_in_step = run_in_step or step
    time = np.concatenate((np.arange(0.0, start_at, wait_step), np.arange(start_at, stop + step / 2, run_in_step)))
    start = drive.tone_start
    end = start + drive.tone_cycles / F0
    burst = np.where((time >= start) & (time <= end), 2e-3 * np.sin(2 * np.pi * F0 * (time - start)), 0.0)
    since = np.clip(time - end, 0, None)
    ring = np.where(time > end, 2e-3 * np.exp(-0.2 * F0 * since) * np.sin(2 * np.pi * 0.99 * F0 * since), 0.0)
    data = {"time": time}
    for index, node in enumerate(benches.TONE_NODES):
        data[f"v({node})"] = np.full(time.size, 0.3 + 0.02 * index)
    data["v(outp)"] = 0.6 + (burst + ring) / 2
    data["v(outn)"] = 0.6 - (burst + ring) / 2
    data["v(xdut.ib_gm)"] = data["v(xdut.ib_gm)"] + drift * time
    return data


def tone_run(site, monkeypatch, drift=0.0, run_in_step=None, offset=0.0):
    monkeypatch.setattr(benches, "trimmed", lambda site: (BEST, {"f0_code": 12}))
    calls = []

    def tran(site, name, f0_code, q_code, drive, stop, step, save, options=""):
        calls.append((name, drive, stop, step, save))
        time = np.arange(0.0, stop + step / 2, step)
        return {key: value[:time.size] if key != "time" else time
                for key, value in tone_record(drive, stop, stop, step, step, drift).items()}

    def power_up(site, name, f0_code, q_code, drive, fine_from, stop, step, save):
        calls.append((name, drive, fine_from, stop, step, save))
        record = tone_record(drive, fine_from, stop, step, (stop - fine_from) / 50, drift, run_in_step)
        if offset:
            record["v(tankp)"] = record["v(tankp)"] + offset
        kept = record["time"] >= fine_from
        return {key: value[kept] for key, value in record.items()}

    monkeypatch.setattr(benches, "tran", tran)
    monkeypatch.setattr(benches, "power_up", power_up)
    benches.bench_tone(site, None)
    return calls


def test_tone_bench_reads_a_settled_chain(site, monkeypatch, capsys):
    calls = tone_run(site, monkeypatch)
    out = capsys.readouterr().out
    figures = printed_figures(out)
    (probe, probe_drive, probe_stop, wait_step, probe_save), (name, drive, fine_from, stop, step, save) = calls
    period = 1 / F0
    end = benches.TONE_START + benches.TONE_CYCLES * period
    assert (probe, name) == ("tone_settle", "tone") and probe_drive == drive and probe_save == save
    assert drive.ramp == benches.TONE_RAMP and drive.tone_start == benches.TONE_START and drive.tone_amplitude == 10e-3
    assert probe_stop == benches.TONE_START
    assert fine_from == pytest.approx(benches.TONE_START - benches.TONE_RUN_IN * period)
    assert stop == pytest.approx(end + (benches.TONE_RING[1] + 1) * period)
    assert step == pytest.approx(period / 50)
    assert wait_step == pytest.approx((stop - fine_from) / 50) and wait_step < 1.5 * period
    assert set(save) == {f"v({node})" for node in benches.TONE_NODES}
    assert figures["settle_us"] == 0.0
    assert figures["burst_out_mv"] == pytest.approx(2.0, rel=5e-3)
    assert figures["ring_f0_hz"] == pytest.approx(0.99 * F0, rel=1e-4)
    assert re.search(r"(?m)^settled: every node within 1 mV of its level at the burst from 0 us on", out)


def test_tone_bench_fails_a_chain_still_drifting_at_the_burst(site, monkeypatch, capsys):
    """3 mV/us on ib_gm: inside 1 mV of its level for only about 0.3 us before the burst."""
    with pytest.raises(MeasureError, match=r"xdut.ib_gm is not settled at the burst"):
        tone_run(site, monkeypatch, drift=3e3)
    assert "burst_out_mv" not in capsys.readouterr().out


def test_tone_bench_fails_a_power_up_away_from_the_settled_level(site, monkeypatch, capsys):
    with pytest.raises(MeasureError, match=r"tankp leaves 1 mV of its settled level during the run-in"):
        tone_run(site, monkeypatch, offset=2e-3)
    assert "ring_f0_hz" not in capsys.readouterr().out


def test_tone_bench_fails_a_run_in_on_long_steps(site, monkeypatch, capsys):
    with pytest.raises(chain.SimulationError, match=r"longer than T/50"):
        tone_run(site, monkeypatch, run_in_step=1 / (40 * F0))
    assert "ring_f0_hz" not in capsys.readouterr().out


def test_power_up_holds_the_step_from_the_run_in_on(site, monkeypatch):
    texts = []

    def run(site, name, text):
        texts.append(text)
        site.folder.mkdir(parents=True, exist_ok=True)
        (site.folder / f"{name}.txt").write_text("time v(outp)\n0 0\n1e-9 0.1\n")

    monkeypatch.setattr(chain, "run", run)
    monkeypatch.setattr(chain, "fixture", lambda *args, **kwargs: "* fixture")
    drive = chain.Drive(ramp=200e-9, tone_amplitude=10e-3, tone_start=3e-6, tone_cycles=40)
    benches.power_up(site, "tone", 12, 2, drive, 2.95e-6, 3.12e-6, 1 / (50 * F0), ["v(outp)"])
    control = texts[0].split(".control", 1)[1].split("\n")
    order = ["option method=trap", "save v(outp)", "set nostepsizelimit", "stop when time > 2.95e-06",
             "tran 4.60829e-11 3.12e-06 2.95e-06 uic", "unset nostepsizelimit", "delete all", "resume",
             "wrdata tone.txt v(outp)"]
    assert [line for line in control if line in order] == order


@pytest.mark.parametrize("module", ["lorgyrotank.benches", "lorgyrotank.core_block", "lorgyrotank.blocks"])
def test_bench_modules_start_as_the_sign_off_tool_runs_them(module):
    """benches, blocks and core_block import each other; each must load first, as python3 -m loads benches."""
    done = subprocess.run([sys.executable, "-c", f"import runpy; runpy.run_module('{module}', run_name='loaded')"],
                          cwd=Path(__file__).resolve().parent.parent, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
