import argparse
import dataclasses
import json
import math
import os
import re
import sys

import numpy as np

from . import blocks, chain, core_block, cputime, model, search
from .probes import op_probes, read_probes, show
from .chain import F_TARGET, Drive, Site, SimulationError
from .measure import (RING_EARLY, RING_LATE, RING_PARTING, MeasureError, cycle_envelope, fit_shift_law,
                      integrated_noise, joint_floor, largest_step, mean_level, mode_of, numerical_floor, read_wrdata,
                      resonance, ring_frequency, ringdown_figure, secant_search, settle_time, shift_amplitude,
                      tone_phase)

NOISE_BAND = model.NOISE_BAND


def trimmed(site):
    """Each bench searches its own codes; nothing is shared between benches or cached. A search that finds no
    admissible code pair raises (search.settle), so the bench fails in that corner and sample."""
    best, rows = search.trim(site)
    figures = search.figures(best)
    _, high = search.window(best)
    figures |= {"gu_window_high_ms": high * 1e3}
    return best, figures


def noise(site, best):
    control = ["noise v(outp,outn) vsp lin 201 {:g} {:g}".format(*NOISE_BAND), "setplot noise1",
               "wrdata noise.txt onoise_spectrum"]
    text = chain.deck(site, chain.fixture(site.vdd, best["f0_code"], best["q_code"]), "\n".join(control), "output noise")
    chain.run(site, "noise", text)
    data = read_wrdata(site.folder / "noise.txt")
    return integrated_noise(data["frequency"].real, data["onoise_spectrum"].real, *NOISE_BAND)


def tran(site, name, f0_code, q_code, drive, stop, step, save, options=""):
    """A transient with trapezoidal integration and a maximum step, so that numerical damping fakes no decay. Only
    the nodes written are saved: the solution is the same, and the run stores a few vectors instead of every node."""
    control = [f"option method=trap {options}".strip(), f"save {' '.join(save)}",
               f"tran {step / 4:g} {stop:g} 0 {step:g}" + (" uic" if drive.ramp else ""), f"wrdata {name}.txt {' '.join(save)}"]
    return _transient(site, name, f0_code, q_code, drive, control)


def _transient(site, name, f0_code, q_code, drive, control):
    text = chain.deck(site, chain.fixture(site.vdd, f0_code, q_code, drive), "\n".join(control), name)
    chain.run(site, name, text)
    return read_wrdata(site.folder / f"{name}.txt")


def bench_trim(site, arguments):
    best, figures = trimmed(site)
    figures["noise_uvrms"] = noise(site, best) * 1e6
    show(figures)


TONE_RAMP = 200e-9
TONE_START = 3e-6        # gm_in's own reference takes up to 2 us to settle at ss_cold
TONE_CYCLES = 40
TONE_STEPS = 50          # maximum step T/50 from the run-in on
TONE_RUN_IN = 20         # cycles at T/50 ahead of the burst, the first 5 left to the stop's breakpoint step
TONE_RING = (2, 10)      # cycles after the burst that give the ring frequency
TONE_BAND = 1e-3         # V about each node's level at the burst
TONE_QUIET = 0.5e-6      # s that every node must have spent inside its band before the burst
TONE_NODES = ("outp", "outn", "tankp", "tankn", "inp", "inn", "xdut.bias_loop", "xdut.ib_gm", "xdut.ib_buf",
              "xdut.ib_dac", "xdut.ib_ls", "xdut.icore", "xdut.xcore.yp", "xdut.xcore.yn", "xdut.xgm.tail",
              "xdut.xgm.pbias", "xdut.xgm.vcm")


def power_up(site, name, f0_code, q_code, drive, fine_from, stop, step, save):
    """A trapezoidal transient from power-up, written from fine_from on, whose steps are held to (stop - fine_from)
    / 50 up to fine_from and to step from there on.

    ngspice sets its step limit as an analysis starts and again as it resumes: with nostepsizelimit set that limit
    is (tstop - tstart) / 50, without it the print step. The stop also places a breakpoint at fine_from, so one
    backward Euler step falls there."""
    control = ["option method=trap", f"save {' '.join(save)}", "set nostepsizelimit",
               f"stop when time > {fine_from:g}", f"tran {step:g} {stop:g} {fine_from:g} uic", "unset nostepsizelimit",
               "delete all", "resume", f"wrdata {name}.txt {' '.join(save)}"]
    return _transient(site, name, f0_code, q_code, drive, control)


def bench_tone(site, arguments):
    """From power-up: supply ramp, a tone burst at 434 MHz into the loaded chain, then the free ring-down.

    The wait ahead of the burst is stepped at a maximum of about 1.4 T, and T/50 holds from TONE_RUN_IN cycles before
    the burst to the end of the ring. Trapezoidal steps much longer than T ring from step to step on the core's
    internal nodes, so the wait is not left to the truncation error alone. A first run of the same deck up to the
    burst, at the wait's step limit and written in full, must show every node of TONE_NODES within TONE_BAND of its
    level at the burst for TONE_QUIET or longer, and the power-up must hold every node within TONE_BAND of that level
    over the run-in with no step longer than T/50; the bench fails otherwise."""
    best, figures = trimmed(site)
    show(figures)
    period = 1 / F_TARGET
    step = period / TONE_STEPS
    end = TONE_START + TONE_CYCLES * period
    run_in = TONE_START - TONE_RUN_IN * period
    fine = run_in + 5 * period
    stop = end + (TONE_RING[1] + 1) * period
    wait_step = (stop - run_in) / 50
    drive = Drive(ramp=TONE_RAMP, tone_amplitude=10e-3, tone_start=TONE_START, tone_cycles=TONE_CYCLES)
    save = [f"v({node})" for node in TONE_NODES]

    # settle of the wait, written in full
    probe = tran(site, "tone_settle", best["f0_code"], best["q_code"], drive, TONE_START, wait_step, save)
    levels = {name: mean_level(probe["time"], probe[name], fine, TONE_START) for name in save}
    settles = {node: settle_time(probe["time"], probe[name], fine, TONE_START, TONE_BAND, levels[name])
               for node, name in zip(TONE_NODES, save)}
    last = max(settles, key=settles.get)
    print(f"settled: every node within {TONE_BAND * 1e3:g} mV of its level at the burst from "
          f"{settles[last] * 1e6:.4g} us on, {last} last")
    show({"settle_us": settles[last] * 1e6})
    if TONE_START - settles[last] < TONE_QUIET:
        raise MeasureError(f"tone: {last} is not settled at the burst: outside {TONE_BAND * 1e3:g} mV of its level "
                           f"until {settles[last] * 1e6:.4g} us, less than {TONE_QUIET * 1e6:g} us before the burst")

    data = power_up(site, "tone", best["f0_code"], best["q_code"], drive, run_in, stop, step, save)
    time = data["time"]
    largest = largest_step(time, fine, time[-1])
    if largest > step * (1 + 1e-6):
        raise SimulationError(f"tone: a step of {largest:.4g} s after {fine:.6g} s, longer than T/{TONE_STEPS} "
                              f"({step:.4g} s)")
    for node, name in zip(TONE_NODES, save):
        if settle_time(time, data[name], fine, TONE_START, TONE_BAND, levels[name]) > fine:
            raise MeasureError(f"tone: {node} leaves {TONE_BAND * 1e3:g} mV of its settled level during the run-in")

    output = data["v(outp)"] - data["v(outn)"]
    ring = ring_frequency(time, output, end + TONE_RING[0] * period, end + TONE_RING[1] * period)
    burst, _ = tone_phase(time, output, F_TARGET, end - 10 * period, end)
    show({"burst_out_mv": burst * 1e3, "ring_f0_hz": ring, "ring_f0_error_pct": abs(ring - F_TARGET) / F_TARGET * 100})


RING_KICK = 5e-9
RING_CODES = (-1, 0, 1)   # the trimmed f0 code and its neighbours
RING_STEPS = 50           # maximum step T/50
RING_TIGHTER = ("reltol=1e-4 vntol=1e-8 abstol=1e-14", 100)
RING_FLOOR_BOUND = 2e-9   # V, held to the nominal floor by the ring_floor row


def _cycles(window):
    return f"cycles {window[0]}-{window[1]}"


def ring(site, f0_code, tighter=False):
    """Unloaded at q = 7, kicked on one side: each mode's envelope, cycle by cycle, from cycle 2 to 100."""
    options, steps = RING_TIGHTER if tighter else ("", RING_STEPS)
    period = 1 / F_TARGET
    data = tran(site, f"ring_{f0_code}" + ("_tighter" if tighter else ""), f0_code, 7,
                Drive(loaded=False, kick_time=RING_KICK), RING_KICK + (RING_LATE[1] + 1) * period, period / steps,
                ["v(tankp)", "v(tankn)"], options)
    time, plus, minus = data["time"], data["v(tankp)"], data["v(tankn)"]
    return {"dm": (time, plus - minus), "cm": (time, (plus + minus) / 2)}


def envelopes(traces, like=None):
    """Each mode's envelope, at the ring frequencies of like's where given, so that two runs compare alike."""
    return {mode: cycle_envelope(time, signal, F_TARGET, RING_KICK, frequencies=like and like[mode].frequencies)
            for mode, (time, signal) in traces.items()}


def ring_floor(site, code, run):
    """The run's own numerical error in volts at code, from the envelopes of both modes against those of the same
    deck at tighter tolerances, taken at the run's ring frequencies (measure.joint_floor)."""
    tighter = envelopes(ring(site, code, tighter=True), run)
    floors = {mode: numerical_floor(run[mode], tighter[mode]) for mode in run}
    options, steps = RING_TIGHTER
    for mode, (level, cycle) in floors.items():
        how = (f"part by more than {RING_PARTING * 100:g} % from cycle {cycle}, at {level:.4g} V" if cycle else
               f"do not part by more than {RING_PARTING * 100:g} % down to their smallest level, {level:.4g} V, "
               "which bounds the floor")
        print(f"ring-down floor, {mode} at f0 code {code}: ring_{code} and ring_{code}_tighter ({options}, maximum "
              f"step T/{steps}) {how}")
    return joint_floor(floors.values())


def bench_floor(site, arguments):
    """The ring-down's floor at this corner, on the nominal sample at its trimmed f0 code, against the bound that
    the sample runs of the stability bench take."""
    best, figures = trimmed(site)
    show(figures)
    code = best["f0_code"]
    floor = ring_floor(site, code, envelopes(ring(site, code)))
    show({"floor_nv": floor * 1e9, "floor_bound_nv": RING_FLOOR_BOUND * 1e9})


def bench_stability(site, arguments):
    """Unloaded at q = 7, the sample's own trimmed f0 code and its neighbours, kicked on one side.

    Each mode's envelope is taken cycle by cycle at its ring frequency with the rest level's drift removed, and its
    peak over cycles 51-60 (early) and 91-100 (late) is held to the floor, the run's own numerical error in volts.
    With --floor measured the floor is measured here at the trimmed code (ring_floor); otherwise it is
    RING_FLOOR_BOUND, to which the ring_floor bench holds the nominal sample's floor at this corner. A mode above
    the floor in both windows gives late over early; one whose late window is below it gives the floor over its
    early window, an upper bound; one whose early window is below it is unresolved. Every differential mode must
    be resolved, and an unresolved common mode is judged by its unloaded conductance from the scan.
    envelope_ratio is the worst ratio."""
    best, figures = trimmed(site)
    show(figures)
    code = best["f0_code"]
    codes = sorted({min(max(code + step, 0), 31) for step in RING_CODES})

    # every q code at the trimmed f0 code, and q = 7 at the ring codes, each at its own unloaded resonance
    pairs = [(code, q) for q in chain.Q_CODES] + [(other, 7) for other in codes if other != code]
    scan = search.conductance_scan(site, pairs, best["f0"])
    show({f"gu_q{q}_ms": scan[code, q].gu_dm * 1e3 for q in chain.Q_CODES})
    show({f"f_q{q}_mhz": scan[code, q].f_dm / 1e6 for q in chain.Q_CODES})
    show({f"gu_cm_{other}_ms": scan[other, 7].gu_cm * 1e3 for other in codes})
    smallest = min(chain.Q_CODES, key=lambda q: min(scan[code, q].gu_dm, scan[code, q].gu_cm))
    if smallest != 7:
        raise SimulationError(f"q = 7 does not give the smallest unloaded conductance: q = {smallest} does")

    rings = {other: envelopes(ring(site, other)) for other in codes}
    if arguments.floor == "measured":
        floor = ring_floor(site, code, rings[code])
    else:
        floor = RING_FLOOR_BOUND
        print(f"ring-down floor: {floor:.4g} V, the bound to which the ring_floor bench holds the nominal sample's "
              "floor at this corner")
    show({"floor_nv": floor * 1e9})

    modes = {}
    for other in codes:
        for kind in ("dm", "cm"):
            envelope = rings[other][kind]
            mode = modes[f"{kind}_{other}"] = mode_of(envelope, floor)
            unresolved = (f"unresolved, unloaded conductance {scan[other, 7].gu_cm * 1e3:.4g} mS stands for it"
                          if kind == "cm" else "unresolved")
            verdict = {"resolved": f"ratio {mode.ratio:.4g}", "decayed": f"decayed below the floor, ratio at most "
                       f"{mode.ratio:.4g}", "unresolved": unresolved}[mode.state]
            print(f"ring {kind}_{other}: {_cycles(RING_EARLY)} {mode.early:.4g} V at "
                  f"{envelope.frequency(RING_EARLY) / 1e6:.1f} MHz, {_cycles(RING_LATE)} {mode.late:.4g} V at "
                  f"{envelope.frequency(RING_LATE) / 1e6:.1f} MHz: {verdict}")
    show({f"envelope_ratio_{name}": mode.ratio for name, mode in modes.items() if mode.state != "unresolved"})
    name, value = ringdown_figure(modes, {f"cm_{other}": scan[other, 7].gu_cm for other in codes})
    print(f"ring-down: envelope_ratio is {name}'s")
    show({"envelope_ratio": value})


SHIFT_PHASE_TOLERANCE = 2e-3  # rad
SHIFT_PHASE_STEPS = 4
SHIFT_TARGET = 0.01
SHIFT_NEAR = 0.03             # of the target: 0.97 % to 1.03 %
SHIFT_FIRST_AMPLITUDE = 32e-3
SHIFT_AMPLITUDE_STEPS = 5
SHIFT_GROWTH = 4              # largest ratio between the nearest simulated amplitude and the next

# each transient settles until the start transient of the loaded tank, which decays with 2 Q / w0, is down to a
# tenth of the phase tolerance
SHIFT_START_RESIDUE = SHIFT_PHASE_TOLERANCE / 10


def settling_time(q, f0):
    return q / (math.pi * f0) * math.log(1 / SHIFT_START_RESIDUE)


def _phase_at(site, best, amplitude, frequency, tag):
    settle, measure = settling_time(best["q"], best["f0"]), 20
    stop = settle + (measure + 0.5) / frequency
    drive = Drive(tone_amplitude=amplitude, tone_frequency=frequency, tone_start=0, tone_cycles=10**6)
    data = tran(site, tag, best["f0_code"], best["q_code"], drive, stop, 1 / (60 * frequency),
                ["v(outp)", "v(outn)", "v(sp)", "v(sn)", "v(inp)", "v(inn)"])
    time = data["time"]
    window = (settle, settle + measure / frequency)
    out_amplitude, out_phase = tone_phase(time, data["v(outp)"] - data["v(outn)"], frequency, *window)
    source_amplitude, source_phase = tone_phase(time, data["v(sp)"] - data["v(sn)"], frequency, *window)
    pin_amplitude, _ = tone_phase(time, data["v(inp)"] - data["v(inn)"], frequency, *window)
    return pin_amplitude, out_amplitude, math.remainder(out_phase - source_phase, 2 * math.pi)


def bench_shift(site, arguments):
    """The 1% shift: at each drive amplitude the drive frequency is searched (measure.secant_search) until the output
    phase equals its small-signal value at f0, so that the fall of Q with drive does not inflate the amplitude. The
    first amplitude is 32 mV; each next one is where the shift law through the points so far (measure.fit_shift_law)
    puts 1 %, until a simulated shift lies within 3 % of 1 %. Only simulated frequencies are recorded, and vin_1pct
    comes from simulated points (measure.shift_amplitude). A search whose last simulated phase error is above the
    tolerance fails, and so does a bench that does not come near 1 % in five amplitudes."""
    best, figures = trimmed(site)
    show(figures)
    f0, q = best["f0"], best["q"]
    _, _, target = _phase_at(site, best, 1e-3, f0, "shift_small")
    slope = -2 * q / f0          # d(phase)/df near f0, refined by the secant steps
    amplitudes, shifts, outputs = [], [], []
    amplitude, frequency = SHIFT_FIRST_AMPLITUDE, f0
    for step in range(SHIFT_AMPLITUDE_STEPS):
        simulated = {}

        def phase_at(trial, step=step, amplitude=amplitude, simulated=simulated):
            at_pins, output, phase = _phase_at(site, best, amplitude, trial, f"shift_{step}_{len(simulated)}")
            simulated[trial] = (at_pins, output)
            return phase

        try:
            frequency, _, slope = secant_search(phase_at, frequency, target, slope, SHIFT_PHASE_TOLERANCE,
                                                SHIFT_PHASE_STEPS)
        except MeasureError as error:
            raise MeasureError(f"shift step {step}, drive amplitude {amplitude * 1e3:.4g} mV: {error}") from None
        at_pins, output = simulated[frequency]
        amplitudes.append(at_pins)
        shifts.append((frequency - f0) / f0)
        outputs.append(output)
        show({f"step{step}_vin_mv": at_pins * 1e3, f"step{step}_shift_pct": abs(shifts[-1]) * 100})
        misses = [abs(abs(shift) / SHIFT_TARGET - 1) for shift in shifts]
        if min(misses) <= SHIFT_NEAR:
            break

        # next amplitude and start frequency from the law
        law = fit_shift_law(amplitudes, shifts, SHIFT_TARGET)
        nearest = int(np.argmin(misses))
        reach = amplitudes[nearest]
        aim = min(max(law.amplitude(SHIFT_TARGET), reach / SHIFT_GROWTH), reach * SHIFT_GROWTH)
        amplitude *= aim / at_pins
        frequency = f0 * (1 + math.copysign(law.shift(aim), shifts[nearest]))
    else:
        raise MeasureError(f"no simulated shift within {SHIFT_NEAR:g} of {SHIFT_TARGET:g} (relative) after "
                           f"{SHIFT_AMPLITUDE_STEPS} drive amplitudes; the last, {amplitudes[-1] * 1e3:.4g} mV at the "
                           f"pins, shifted f0 by {abs(shifts[-1]) * 100:.4g} %")

    order = np.argsort(amplitudes)
    amplitudes, shifts, outputs = (np.asarray(values)[order] for values in (amplitudes, shifts, outputs))
    vin = shift_amplitude(amplitudes, shifts, SHIFT_TARGET, SHIFT_NEAR)
    pair = np.sort(np.argsort(np.abs(amplitudes - vin), kind="stable")[:2])
    vout = float(np.polyval(np.polyfit(amplitudes[pair], outputs[pair], 1), vin))
    rms_noise = noise(site, best)
    show({"vin_1pct_mv": vin * 1e3, "vout_1pct_mv": vout * 1e3, "dr_db": 20 * math.log10(vout / math.sqrt(2) / rms_noise)})


def bench_power(site, arguments):
    """Idle currents from a transient, at this corner's trim code, core and DAC on a supply of their own."""
    best, figures = trimmed(site)
    show(figures)
    instances = chain.own_supply({"res_core", "f0_dac"}, "vdd_core")
    body = [chain.fixture(site.vdd, best["f0_code"], best["q_code"], top=instances), f"vcore vdd_core 0 dc {site.vdd:g}"]
    stop = 400e-9
    control = ["option method=gear", f"tran 0.1n {stop:g}", f"meas tran core_a avg i(vcore) from={stop / 2:g} to={stop:g}",
               f"meas tran main_a avg i(vsup) from={stop / 2:g} to={stop:g}", "print core_a main_a"]
    text = chain.deck(site, "\n".join(body), "\n".join(control), "power")
    log = chain.run(site, "power", text).read_text()
    found = dict(re.findall(r"(?m)^(core_a|main_a)\s*=\s*(\S+)", log))
    if set(found) != {"core_a", "main_a"}:
        raise SimulationError("power: the current measurements are missing from the log")
    core, main = -float(found["core_a"]), -float(found["main_a"])
    show({"core_ma": core * 1e3, "total_mw": (core + main) * site.vdd * 1e3})


SWITCH_GATES = {"s0", "s1", "s2"}
SIDE_NETS = {"g1p", "wp", "yp", "zp", "tankp", "ymp"}


def _side(net, side):
    return net[:-1] + side if net in SIDE_NETS else net


def core_devices():
    """The positive side's devices by kind, gate and channel nets, so that a drawn core split into fingers and
    renumbered by extraction is found as well as the schematic's. The roles are the block bench's; they are read
    at call time because core_block imports this module through blocks."""
    nets = {role: f"{net}p" for net, role in core_block.ROLES.items()}
    return {name: (kind, nets.get(gate, gate), {nets.get(net, net) for net in channel})
            for name, (kind, gate, channel) in core_block.DEVICES.items() if name != "level"}


def core_probes(netlist, side="p"):
    """Operating-point probes of one side's devices, parallel pieces numbered NAME#k to be summed. Z has no device
    to ground but the junctions of the Q switches that end their branches there."""
    body = re.search(r"(?ims)^\.subckt\s+res_core\b.*?$(.*?)^\.ends", netlist)
    if not body:
        raise SimulationError("core: no res_core subcircuit in the netlist")
    devices = core_devices()
    found = {}
    for line in body[1].splitlines():
        words = line.lower().split()
        model = next((word for word in words if word.startswith("sg13_lv_")), None)
        if not words or not words[0].startswith("x") or model is None:
            continue
        drain, gate, source = words[1:4]
        kind = model.removeprefix("sg13_lv_")
        path = f"@n.xdut.xcore.{words[0]}.nsg13_lv_{kind}"
        for role, (role_kind, role_gate, channel) in devices.items():
            role_gate, channel = _side(role_gate, side), {_side(net, side) for net in channel}
            if kind == role_kind and gate == role_gate and {drain, source} == channel:
                for quantity in ("gm", "gds"):
                    found[f"{role}_{quantity}#{len(found)}"] = f"{path}[{quantity}]"
        z = _side("zp", side)
        if kind == "nmos" and gate in SWITCH_GATES and z in (drain, source):
            found[f"z_gj#{len(found)}"] = f"{path}[{'gjs' if source == z else 'gjd'}]"
    missing = {f"{role}_gm" for role in devices} - {name.split("#")[0] for name in found}
    if missing or not any(name.startswith("z_gj#") for name in found):
        raise SimulationError(f"core: devices not found in res_core: {sorted(missing) or ['z switches']}")
    return found


def bench_core(site, arguments):
    """The core's own figures at this corner's trim code, for the model: gm, node conductances, the level-shift
    ratio at f0 and the unloaded conductance at every q code at its own resonance, pins driven through 1 kohm."""
    best, figures = trimmed(site)
    show(figures)
    code = best["f0_code"]
    unloaded = search.conductance_scan(site, [(code, q) for q in chain.Q_CODES], best["f0"])
    scan = {q: unloaded[code, q].gu_dm for q in chain.Q_CODES}
    show({f"gu_q{q}_ms": gu * 1e3 for q, gu in scan.items()})
    show({f"f_q{q}_mhz": unloaded[code, q].f_dm / 1e6 for q in chain.Q_CODES})
    steps = [scan[q] - scan[q + 1] for q in chain.Q_CODES if q + 1 in scan]
    show({"q_order_margin_ms": min(scan[q] - scan[7] for q in chain.Q_CODES if q != 7) * 1e3,
          "q_step_min_ms": min(steps) * 1e3, "q_step_max_ms": max(steps) * 1e3})

    probes = core_probes(site.netlist.read_text())
    control = [*op_probes("core", probes), f"ac lin 3 {best['f0'] * 0.999:g} {best['f0'] * 1.001:g}",
               "wrdata ratio.txt v(xdut.xcore.g1p) v(tankp)"]
    text = chain.deck(site, chain.fixture(site.vdd, code, best["q_code"]), "\n".join(control), "core figures")
    values = read_probes(chain.run(site, "core", text).read_text(), "core", probes)
    data = read_wrdata(site.folder / "ratio.txt")
    ratio = (data["v(xdut.xcore.g1p)"] / data["v(tankp)"])[1]
    g_y = values["m1_gds"] * values["m1c_gds"] / values["m1c_gm"] + values["my1_gds"] * values["my2_gds"] / values["my2_gm"]
    show({"gm1_ms": values["m1_gm"] * 1e3, "gm2_ms": values["m2_gm"] * 1e3,
          "g_x_ms": (values["m2_gds"] + values["mx_gds"]) * 1e3, "g_y_us": g_y * 1e6, "g_z_us": values["z_gj"] * 1e6,
          "g1_ratio": abs(ratio), "g1_phase_deg": math.degrees(np.angle(ratio))})


def load_admittance(site, frequency=F_TARGET):
    """The 5 kohm load rppd alone at this corner, driven in antiphase at its two ends: the differential admittance."""
    length = chain.rppd_length(chain.LOAD_OHMS, 1e-6)
    body = "\n".join([f"xrload a b 0 rppd w=1u l={length:.4g} m=1 b=0", "va a 0 dc 0 ac 0.5", "vb b 0 dc 0 ac 0.5 180"])
    control = [f"ac lin 1 {frequency:g} {frequency:g}", "wrdata load.txt i(va)"]
    chain.run(site, "load", "\n".join(["load", f'.include "{site.header}"', body, ".control", "set wr_singlescale",
                                        "set wr_vecnames", control[0], control[1], "quit", ".endc", ".end", ""]))
    current = -complex(read_wrdata(site.folder / "load.txt")["i(va)"][0])
    omega = 2 * math.pi * frequency
    return model.Load(current.real, current.imag / omega)


def chain_ac(site, f0_code, q_code):
    """The loaded chain's response at one code pair: f0, Q and the buffer's gain from the tank to the output, from a
    wide sweep and then a fine one about its peak."""
    peak = None
    for sweep in (search.Sweep(241, 300e6, 600e6), None):
        sweep = sweep or search.Sweep(161, peak.f0 * 0.9, peak.f0 * 1.1)
        control = [sweep.card(), "wrdata chain_ac.txt v(outp) v(outn) v(sp) v(sn) v(tankp) v(tankn)"]
        chain.run(site, "chain_ac", chain.deck(site, chain.fixture(site.vdd, f0_code, q_code), "\n".join(control), "chain ac"))
        data = read_wrdata(site.folder / "chain_ac.txt")
        freq = data["frequency"].real
        output = data["v(outp)"] - data["v(outn)"]
        peak = resonance(freq, output / (data["v(sp)"] - data["v(sn)"]))
    gain = np.interp(peak.f0, freq, np.abs(output / (data["v(tankp)"] - data["v(tankn)"])))
    return peak, float(gain)


MODEL_FIELDS = {"gm1_ms": ("gm1", 1e3), "gm2_ms": ("gm2", 1e3), "g_x_us": ("g_x", 1e6), "c_t_pf": ("c_t", 1e12),
                "c_xz_ff": ("c_xz", 1e15), "c_zx_ff": ("c_zx", 1e15), "c_xy_ff": ("c_xy", 1e15), "g_ls_us": ("g_ls", 1e6),
                "c_ls_pf": ("c_ls", 1e12), "g_1_us": ("g_1", 1e6), "gm_c_ms": ("gm_c", 1e3), "g_c_us": ("g_c", 1e6),
                "c_w_ff": ("c_w", 1e15), "c_gd1_ff": ("c_gd1", 1e15), "c_wy_ff": ("c_wy", 1e15), "c_yw_ff": ("c_yw", 1e15),
                "g_y_us": ("g_y", 1e6), "c_2_ff": ("c_2", 1e15), "g_f_us": ("g_f", 1e6), "c_f_ff": ("c_f", 1e15),
                "c_1_ff": ("c_1", 1e15), "gm_x_ms": ("gm_x", 1e3), "gm_y_ms": ("gm_y", 1e3),
                "gm_level_ms": ("gm_level", 1e3)}


def model_codes(best):
    return set(core_block.SPAN_CODES) | {min(max(best["f0_code"] + step, 0), 31) for step in (-1, 1)}


CODE_STEP = 4   # codes each side of the trimmed one that model_f0_codes compares


def compared_codes(best, benched):
    """The trimmed f0 code, the codes CODE_STEP either side of it, and the nearest code two away that the model
    takes between benched codes; codes 0 and 31 are left out, because 300 to 600 MHz does not hold every code
    there and at ff_cold code 31 at q = 7 is undamped."""
    trim = best["f0_code"]
    codes = [code for code in (trim - CODE_STEP, trim, trim + CODE_STEP) if 0 < code < 31]
    between = [code for code in (trim + 2, trim - 2, trim + 3, trim - 3) if 0 < code < 31 and code not in benched]
    if not between:
        raise SimulationError(f"model: no code between benched codes near {trim}")
    return sorted(codes + between[:1])


def budget(side, stage, omega):
    """The unloaded conductance per side at omega taken apart: each loss removed in turn, so that the terms add up
    to the whole, down to the ideal degenerated gyrator, whose conductance is M2's source conductance gm2 plus
    the negative conductance of equation (7) with gm1 |ratio|, C1, C2 and Rf."""
    steps = [("stages", {"g_x": side.g_x - stage.real}),
             ("m2_mx_gds", {"g_x": 0.0}),
             ("level_shift", {"g_ls": 0.0, "c_ls": 0.0}),
             ("ratio_phase", {"ratio": abs(side.ratio)}),
             ("m1_gds", {"g_1": 0.0}),
             ("cascode", {"g_c": 0.0, "gm_c": 0.0, "c_w": 0.0, "c_wy": 0.0, "c_yw": 0.0, "c_gd1": 0.0}),
             ("y_source", {"g_y": 0.0}),
             ("z_junctions", {"g_z": 0.0}),
             ("couplings", {"c_xz": 0.0, "c_zx": 0.0, "c_xy": 0.0, "c_f": 0.0})]
    terms, now = {}, side
    for name, values in steps:
        after = dataclasses.replace(now, **values)
        terms[name] = model.input_admittance(now, omega).real - model.input_admittance(after, omega).real
        now = after
    g_dg = model.negative_conductance(side.gm1 * abs(side.ratio), side.gm2, side.c_1, side.c_2, 1 / side.g_f, omega)
    terms |= {"m2_source": side.gm2, "degeneration": g_dg,
              "rest": model.input_admittance(now, omega).real - side.gm2 - g_dg}
    return terms


def bench_model(site, arguments):
    """The model from block benches at this corner against the chain at this corner's trim codes: f0, loaded Q
    and output noise at the trimmed pair, and f0 at the compared codes. The chain gives the trim codes and the
    figures compared, and nothing else."""
    best, _ = trimmed(site)
    show({"f0_code": best["f0_code"], "q_code": best["q_code"]})
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    benched = model_codes(best)
    corner, (_, values, _), left_out, stages = core_block.block_corner(site, best, benched,
                                                                        load=load_admittance(site), temp=temp)
    model.save_corner(corner, site.folder / "parameters.json")
    (site.folder / "parts.json").write_text(json.dumps(corner.parts))
    plus, minus = corner.pair(best["f0_code"], best["q_code"])
    show({name: getattr(plus, field) * scale for name, (field, scale) in MODEL_FIELDS.items()})
    show({"g1_ratio": abs(plus.ratio), "g1_phase_deg": math.degrees(np.angle(plus.ratio)),
          "r_f_kohm": 1e-3 / plus.g_f, "load_kohm": 1e-3 / corner.load.g, "tank_v": values["v.tankp"]})
    show({f"left_out_{pair.replace('-', '_')}_ff": farads * 1e15 for pair, farads in sorted(left_out.items())})

    # diagnostics beside the model, never its input: res_core alone's own ac at the trim pair
    omega = 2 * math.pi * F_TARGET
    inner = model.inner_nodes(plus, omega)[0]
    core_alone = dataclasses.replace(plus, g_x=plus.g_x - stages.real, c_t=plus.c_t - stages.imag / omega)
    admittance = model.input_admittance(core_alone, omega)
    figures = {"core_g_model_us": admittance.real * 1e6, "core_g_core_us": values["ac.admittance"].real * 1e6,
               "core_b_model_us": admittance.imag * 1e6, "core_b_core_us": values["ac.admittance"].imag * 1e6}
    for node, ratio in zip("wyz", inner):
        core = values[f"ac.{node}"]
        figures |= {f"v_{node}_over_x_model": abs(ratio), f"v_{node}_over_x_core": abs(core),
                    f"v_{node}_phase_model_deg": math.degrees(np.angle(ratio)),
                    f"v_{node}_phase_core_deg": math.degrees(np.angle(core))}
    show(figures)

    # conductance budget per side at the model's own unloaded resonance
    natural = model.natural_frequency(plus, minus, model.NO_LOAD)
    omega_0 = 2 * math.pi * natural
    admittances = {}
    for sign, side in (("p", plus), ("n", minus)):
        terms = budget(side, stages, omega_0)
        show({f"budget_{sign}_{name}_us": value * 1e6 for name, value in terms.items()})
        admittances[sign] = model.input_admittance(side, omega_0)
        reactive = admittances[sign] - 1j * omega_0 * side.c_t
        show({f"budget_{sign}_gu_us": admittances[sign].real * 1e6,
              f"budget_{sign}_inductance_nh": -1e9 / (omega_0 * reactive.imag), f"budget_{sign}_c_t_pf": side.c_t * 1e12})
    unloaded = search.conductance_scan(site, [(best["f0_code"], best["q_code"])], best["f0"])
    chain_unloaded = unloaded[best["f0_code"], best["q_code"]]
    model_gu = min(admittance.real for admittance in admittances.values())
    show({"chain_gu_us": chain_unloaded.gu_dm * 1e6, "model_gu_us": model_gu * 1e6,
          "chain_natural_mhz": chain_unloaded.f_dm / 1e6, "model_natural_mhz": natural / 1e6})

    # f0, Q and noise at the trimmed pair
    predicted = model.tank(plus, minus, corner.load)
    peak, gain = chain_ac(site, best["f0_code"], best["q_code"])
    chain_noise = noise(site, best)
    freq = np.linspace(*NOISE_BAND, 201)
    sources = model.output_noise(plus, minus, corner.load, freq, corner.stages, corner.temp)
    show({f"noise_{name.replace('+', '_p').replace('-', '_n')}_uvrms":
          integrated_noise(freq, np.sqrt(density), *NOISE_BAND) * 1e6 for name, density in sources.items()})
    model_noise = integrated_noise(freq, np.sqrt(sum(sources.values())), *NOISE_BAND)
    model_gain = abs(corner.stages.at([peak.f0])[0][0])
    show({"chain_f0_mhz": peak.f0 / 1e6, "model_f0_mhz": predicted["f0"] / 1e6, "chain_q": peak.q,
          "model_q": predicted["q"], "chain_noise_uvrms": chain_noise * 1e6, "model_noise_uvrms": model_noise * 1e6,
          "chain_buffer_gain": gain, "model_buffer_gain": model_gain,
          "f0_error_pct": abs(predicted["f0"] - peak.f0) / peak.f0 * 100,
          "q_error_pct": abs(predicted["q"] - peak.q) / peak.q * 100,
          "noise_error_pct": abs(model_noise - chain_noise) / chain_noise * 100})

    # f0 over the code table
    errors = {}
    for code in compared_codes(best, benched):
        chain_peak = peak if code == best["f0_code"] else chain_ac(site, code, best["q_code"])[0]
        model_f0 = model.tank(*corner.pair(code, best["q_code"]), corner.load)["f0"]
        errors[code] = abs(model_f0 - chain_peak.f0) / chain_peak.f0 * 100
        show({f"code_{code}_chain_f0_mhz": chain_peak.f0 / 1e6, f"code_{code}_model_f0_mhz": model_f0 / 1e6,
              f"code_{code}_f0_error_pct": errors[code]})
    show({"codes_f0_error_pct": max(errors.values())})

    table = [model.natural_frequency(*corner.pair(code, best["q_code"]), corner.load) for code in chain.F0_CODES]
    (site.folder / "f0_table.csv").write_text("".join(f"{site.corner},{code},{f0:.0f}\n" for code, f0 in enumerate(table)))

    # the unloaded conductance at every code pair, for the datasheet's damped region (model figures)
    lines = ["f0_code,q_code,f0_hz,gu_s"]
    for f0_code in chain.F0_CODES:
        for q_code in chain.Q_CODES:
            plus, minus = corner.pair(f0_code, q_code)
            try:
                f0 = model.natural_frequency(plus, minus, model.NO_LOAD)
                gu = min(model.input_admittance(side, 2 * math.pi * f0).real for side in (plus, minus))
            except model.ModelError:
                f0 = gu = math.nan
            lines.append(f"{f0_code},{q_code},{f0:.0f},{gu:.6g}")
    (site.folder / "damped.csv").write_text("\n".join(lines) + "\n")


YIELD_SEEDS = range(1, 9)
YIELD_DRAWS = 200
YIELD_RNG_SEED = 434
YIELD_SPAN = 2   # f0 codes each side of the trimmed one


def _deviation(sample, nominal):
    return np.array([0 if getattr(nominal, name) is None else getattr(sample, name) - getattr(nominal, name)
                     for name in model.SIDE_FIELDS], complex)


def _shifted(side, deviation):
    values = {name: None if getattr(side, name) is None else getattr(side, name) + deviation[index]
              for index, name in enumerate(model.SIDE_FIELDS)}
    return model.Side(**{name: value if name == "ratio" or value is None else value.real for name, value in values.items()})


def _figures(row):
    return {"f0": row["f0"] / F_TARGET, "q": row["q"], "gu": row["gu"]}


def margins(nominal, samples):
    """The nominal row's margin to each limit over the samples' standard deviation of the same figure."""
    sigma = {name: float(np.std([_figures(row)[name] for row in samples], ddof=1)) for name in ("f0", "q", "gu")}
    figures = _figures(nominal)
    found = {"f0": (model.F0_LIMIT - abs(figures["f0"] - 1), sigma["f0"]),
             "q_min": (figures["q"] - model.Q_MIN, sigma["q"]), "q_max": (model.Q_MAX - figures["q"], sigma["q"]),
             "gu": (figures["gu"] - model.GU_MIN, sigma["gu"])}
    return {name: (margin, spread, margin / spread if spread else math.inf) for name, (margin, spread) in found.items()}


def show_margins(found, tag=""):
    scales = {"f0": ("pct", 100), "q_min": ("", 1), "q_max": ("", 1), "gu": ("ms", 1e3)}
    for name, (margin, spread, sigmas) in found.items():
        unit, scale = scales[name]
        unit = f"_{unit}" if unit else ""
        figures = {} if tag else {f"{name}_margin{unit}": margin * scale}
        show(figures | {f"{name}_sigma{tag}{unit}": spread * scale, f"{name}_margin_sigmas{tag}": sigmas})


def bench_yield(site, arguments):
    """Trim yield on the model, and the nominal model's margins in standard deviations of the one-die samples.

    Each of the eight fixed-seed samples (YIELD_SEEDS) is one die: its block benches (core_block.block_corner at
    the f0 codes within two of the trimmed one at the trimmed q code, and at every q code at the trimmed f0 code)
    place the die's five blocks in blocks.DIE order ahead of any other kit device, the bias feeding the die's own
    receivers, so every device takes the same mismatch draw in every deck of a sample. The last transistor of
    each block shows its delvto and factuo in every deck, and the bench fails unless they agree within each sample
    and differ between every two samples.

    The margins are those of the nominal model at the nominal trim pair: f0 error against 1 %, loaded Q against 8
    and 20, and the smaller unloaded conductance per side against 0.1 mS. Each is divided by the standard deviation
    (ddof 1) of the same figure over the eight one-die models at the nominal trim pair, before any trim of their
    own (_sigmas rows). Where every sample finds a pair of its own on the model, the same deviation after each
    sample's own trim is printed as well (_trimmed rows).

    The 200 drawn samples are draws of the model, not of the kit. Each sample's parameters less the nominal ones,
    at every code pair measured, less their mean over the eight samples, make one deviation vector. A draw adds
    sum(w_k d_k) / sqrt(7) to the nominal parameters, with w_k eight independent standard normal weights from a
    fixed seed (YIELD_RNG_SEED) and the same weights at every code pair and parameter, so each draw is Gaussian
    with the eight samples' covariance. Each draw is trimmed by the chain's joint search on the model over those f0
    codes and every q code, and trim_yield_pct is the share of draws whose trimmed pair meets every limit."""
    best, _ = trimmed(site)
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    codes = [code for code in range(best["f0_code"] - YIELD_SPAN, best["f0_code"] + YIELD_SPAN + 1) if code in chain.F0_CODES]
    trim = (best["f0_code"], best["q_code"])
    load = load_admittance(site)
    corner = core_block.block_corner(site, best, codes, load=load, temp=temp)[0]
    samples, draws = [], {}
    for seed in YIELD_SEEDS:
        sample_site = site.with_mismatch(seed, site.folder / f"seed_{seed}")
        samples.append(core_block.block_corner(sample_site, best, codes, gammas=corner.gammas, load=load, temp=temp,
                                               name="sample")[0])
        draws[seed] = core_block.die_draws(sample_site, "sample")

    # one die per sample, a different die in every sample
    for block in blocks.DIE:
        values = [draws[seed][block] for seed in YIELD_SEEDS]
        if len(set(values)) != len(values):
            raise SimulationError(f"draws: two samples give {block} the same values")
        print(f"draws: {block} takes one delvto in every deck of a sample, "
              f"{', '.join(f'{value[0] * 1e3:.4g}' for value in values)} mV over seeds "
              f"{YIELD_SEEDS[0]} to {YIELD_SEEDS[-1]}")

    # margins at the nominal trim pair
    nominal = model.tank(*corner.pair(*trim), corner.load)
    at_trim = [model.tank(*sample.pair(*trim), sample.load) for sample in samples]
    for seed, row in zip(YIELD_SEEDS, at_trim):
        print(f"sample {seed} at {trim[0]}/{trim[1]}: f0 {row['f0'] / 1e6:.4f} MHz, Q {row['q']:.3f}, "
              f"gu {row['gu'] * 1e3:.4f} mS")
    show({"model_f0_mhz": nominal["f0"] / 1e6, "model_q": nominal["q"], "model_gu_ms": nominal["gu"] * 1e3})
    show_margins(margins(nominal, at_trim))
    retrimmed, untrimmed = [], []
    for seed, sample in zip(YIELD_SEEDS, samples):
        try:
            retrimmed.append(model.trim(sample.table(f0_codes=codes)))
        except (MeasureError, model.ModelError) as error:
            untrimmed.append(seed)
            print(f"sample {seed}: no pair of its own on the model ({error})")
    show({"samples_without_trim": len(untrimmed)})
    if untrimmed:
        print(f"margins after each sample's own trim: not printed, samples {', '.join(map(str, untrimmed))} find no "
              "pair")
    else:
        show_margins(margins(nominal, retrimmed), "_trimmed")

    def deviations(key):
        table = getattr(corner, key)
        found = np.array([[np.concatenate([_deviation(getattr(sample, key)[code][k], table[code][k]) for k in (0, 1)])
                           for code in sorted(table)] for sample in samples])
        return found - found.mean(axis=0)

    spread = {key: deviations(key) for key in ("by_f0", "by_q")}
    fields = len(model.SIDE_FIELDS)
    trim_index = sorted(corner.by_f0).index(best["f0_code"])
    sigma = spread["by_f0"][:, trim_index, :].std(axis=0, ddof=1)
    nominal_side = corner.by_f0[best["f0_code"]][0]
    show({f"sigma_{name}_pct": abs(sigma[model.SIDE_FIELDS.index(name)] / getattr(nominal_side, name)) * 100
          for name in ("gm1", "gm2", "g_x", "c_t", "g_f", "c_1")})

    rng = np.random.default_rng(YIELD_RNG_SEED)
    passed, failures = 0, 0
    for draw in range(YIELD_DRAWS):
        weights = rng.standard_normal(len(YIELD_SEEDS)) / math.sqrt(len(YIELD_SEEDS) - 1)

        def moved(key):
            table = getattr(corner, key)
            offsets = np.tensordot(weights, spread[key], axes=1)
            return {code: (_shifted(table[code][0], offsets[index, :fields]), _shifted(table[code][1], offsets[index, fields:]))
                    for index, code in enumerate(sorted(table))}

        try:
            drawn = model.Corner(moved("by_f0"), moved("by_q"), corner.load, corner.temp)
            passed += model.meets(model.trim(drawn.table(f0_codes=codes)))
        except (MeasureError, model.ModelError):
            failures += 1
    show({"samples": len(YIELD_SEEDS), "draws": YIELD_DRAWS, "draws_without_trim": failures,
          "trim_yield_pct": passed / YIELD_DRAWS * 100})


BENCHES = {"trim": bench_trim, "tone": bench_tone, "stability": bench_stability, "floor": bench_floor, "shift": bench_shift,
           "power": bench_power, "core": bench_core, "model": bench_model,
           "yield": bench_yield}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorgyrotank.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--passives", choices=("typ", "bcs", "wcs"), help="run with other passive sections")
    parser.add_argument("--floor", choices=("bound", "measured"), default="bound",
                        help="stability: the ring-down floor from its bound or measured at the trimmed code")
    arguments = parser.parse_args(argv)
    try:
        site = Site.from_environment()
        if arguments.passives:
            site = site.with_passives(arguments.passives, arguments.passives, site.folder / f"passives_{arguments.passives}")
        BENCHES[arguments.bench](site, arguments)
    except (SimulationError, MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cputime.timed(main))
