import argparse
import math
import re
import sys

import numpy as np

from . import chain, search
from .chain import F_TARGET, Drive, Site, SimulationError
from .measure import (MeasureError, envelope_ratio, integrated_noise, read_wrdata, ring_frequency, shift_amplitude,
                      tone_phase, worst)

NOISE_BAND = (400e6, 500e6)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def trimmed(site):
    """Each bench searches its own codes; nothing is shared between benches or cached."""
    best, rows = search.trim(site)
    figures = search.figures(best)
    _, high = search.window(best)
    figures |= {"trim_admissible": float(best.get("admissible", True)), "gu_window_high_ms": high * 1e3}
    return best, figures


def noise(site, best):
    control = ["noise v(outp,outn) vsp lin 201 {:g} {:g}".format(*NOISE_BAND), "setplot noise1",
               "wrdata noise.txt onoise_spectrum"]
    text = chain.deck(site, chain.fixture(site.vdd, best["f0_code"], best["q_code"]), "\n".join(control), "output noise")
    chain.run(site, "noise", text)
    data = read_wrdata(site.folder / "noise.txt")
    return integrated_noise(data["frequency"].real, data["onoise_spectrum"].real, *NOISE_BAND)


def tran(site, name, f0_code, q_code, drive, stop, step, save):
    """A transient with trapezoidal integration and a maximum step, so that numerical damping fakes no decay."""
    control = ["option method=trap", f"tran {step / 4:g} {stop:g} 0 {step:g}" + (" uic" if drive.ramp else ""),
               f"wrdata {name}.txt {' '.join(save)}"]
    text = chain.deck(site, chain.fixture(site.vdd, f0_code, q_code, drive), "\n".join(control), name)
    chain.run(site, name, text)
    return read_wrdata(site.folder / f"{name}.txt")


def bench_trim(site, arguments):
    best, figures = trimmed(site)
    figures["noise_uvrms"] = noise(site, best) * 1e6
    show(figures)


def bench_tone(site, arguments):
    """From power-up: supply ramp, a tone burst at 434 MHz into the loaded chain, then the free ring-down."""
    best, figures = trimmed(site)
    show(figures)
    # the input stage's own reference takes up to 2 us to settle at ss_cold, so the burst waits for it
    ramp, start, cycles = 200e-9, 3e-6, 40
    end = start + cycles / F_TARGET
    drive = Drive(ramp=ramp, tone_amplitude=10e-3, tone_start=start, tone_cycles=cycles)
    data = tran(site, "tone", best["f0_code"], best["q_code"], drive, end + 25 / F_TARGET, 1 / (50 * F_TARGET),
                ["v(outp)", "v(outn)"])
    output = data["v(outp)"] - data["v(outn)"]
    ring = ring_frequency(data["time"], output, end + 2 / F_TARGET, end + 10 / F_TARGET)
    burst, _ = tone_phase(data["time"], output, F_TARGET, end - 10 / F_TARGET, end)
    show({"burst_out_mv": burst * 1e3, "ring_f0_hz": ring, "ring_f0_error_pct": abs(ring - F_TARGET) / F_TARGET * 100})


def bench_stability(site, arguments):
    """Unloaded at q = 7, the sample's own trimmed f0 code and its neighbours, kicked on one side."""
    if arguments.passives:
        site = site.with_passives(arguments.passives, arguments.passives, site.folder / f"passives_{arguments.passives}")
    best, figures = trimmed(site)
    show(figures)
    code = best["f0_code"]

    # q = 7 must give the smallest unloaded conductance at this corner
    scan = search.conductance_scan(site, code, best["f0"])
    show({f"gu_q{q}_ms": dm * 1e3 for q, (dm, cm) in scan.items()})
    smallest = min(scan, key=lambda q: min(scan[q]))
    if smallest != 7:
        raise SimulationError(f"q = 7 does not give the smallest unloaded conductance: q = {smallest} does")

    ratios = {}
    kick = 5e-9
    period = 1 / F_TARGET
    for f0_code in sorted({max(code - 1, 0), code, min(code + 1, 31)}):
        drive = Drive(loaded=False, kick_time=kick)
        data = tran(site, f"ring_{f0_code}", f0_code, 7, drive, kick + 101 * period, period / 50, ["v(tankp)", "v(tankn)"])
        time, plus, minus = data["time"], data["v(tankp)"], data["v(tankn)"]
        ratios[f"dm_{f0_code}"] = envelope_ratio(time, plus - minus, F_TARGET, kick)
        ratios[f"cm_{f0_code}"] = envelope_ratio(time, (plus + minus) / 2, F_TARGET, kick)
    show({f"envelope_ratio_{name}": value for name, value in ratios.items()})
    _, value = worst(ratios)
    show({"envelope_ratio": value})


def _phase_at(site, best, amplitude, frequency, tag):
    settle, measure = 110e-9, 20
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
    """The 1% shift: at each drive amplitude the drive frequency is searched until the output phase equals its
    small-signal value at f0, so that the fall of Q with drive does not inflate the amplitude."""
    best, figures = trimmed(site)
    show(figures)
    f0, q = best["f0"], best["q"]
    _, _, target = _phase_at(site, best, 1e-3, f0, "shift_small")
    slope = -2 * q / f0          # d(phase)/df near f0, refined by the secant steps
    amplitudes, shifts, outputs = [], [], []
    amplitude = 4e-3
    for step in range(8):
        frequency, phase = f0, None
        for iteration in range(4):
            at_pins, output, phase_now = _phase_at(site, best, amplitude, frequency, f"shift_{step}_{iteration}")
            if phase is not None and frequency != previous:
                slope = (phase_now - phase) / (frequency - previous) or slope
            previous, phase = frequency, phase_now
            error = math.remainder(phase_now - target, 2 * math.pi)
            if abs(error) < 2e-3:
                break
            frequency -= error / slope
        amplitudes.append(at_pins)
        shifts.append(abs(frequency - f0) / f0)
        outputs.append(output)
        show({f"step{step}_vin_mv": at_pins * 1e3, f"step{step}_shift_pct": shifts[-1] * 100})
        if shifts[-1] >= 0.01:
            break
        amplitude *= 2 if shifts[-1] < 0.004 else 1.4
    vin = shift_amplitude([0.0] + amplitudes, [0.0] + shifts)
    vout = float(np.interp(vin, amplitudes, outputs))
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


# the positive side's devices by kind, gate and channel nets, so that a drawn core split into fingers and
# renumbered by extraction is found as well as the schematic's
CORE_DEVICES = {"m1": ("nmos", "g1p", {"wp", "vss"}), "m1c": ("nmos", "vcas", {"yp", "wp"}),
                "m2": ("pmos", "zp", {"vss", "tankp"}), "mx": ("pmos", "icore", {"tankp", "vdd"}),
                "my1": ("pmos", "icore", {"ymp", "vdd"}), "my2": ("pmos", "vbpc", {"yp", "ymp"})}
SWITCH_GATES = {"s0", "s1", "s2"}


def core_probes(netlist):
    """Operating-point probes of the core's devices, parallel pieces numbered NAME#k to be summed. Z has no device
    to ground but the junctions of the Q switches that end their branches there."""
    body = re.search(r"(?ims)^\.subckt\s+res_core\b.*?$(.*?)^\.ends", netlist)
    if not body:
        raise SimulationError("core: no res_core subcircuit in the netlist")
    found = {}
    for line in body[1].splitlines():
        words = line.lower().split()
        model = next((word for word in words if word.startswith("sg13_lv_")), None)
        if not words or not words[0].startswith("x") or model is None:
            continue
        drain, gate, source = words[1:4]
        kind = model.removeprefix("sg13_lv_")
        path = f"@n.xdut.xcore.{words[0]}.nsg13_lv_{kind}"
        for role, (role_kind, role_gate, channel) in CORE_DEVICES.items():
            if kind == role_kind and gate == role_gate and {drain, source} == channel:
                for quantity in ("gm", "gds"):
                    found[f"{role}_{quantity}#{len(found)}"] = f"{path}[{quantity}]"
        if kind == "nmos" and gate in SWITCH_GATES and "zp" in (drain, source):
            found[f"z_gj#{len(found)}"] = f"{path}[{'gjs' if source == 'zp' else 'gjd'}]"
    missing = {f"{role}_gm" for role in CORE_DEVICES} - {name.split("#")[0] for name in found}
    if missing or not any(name.startswith("z_gj#") for name in found):
        raise SimulationError(f"core: devices not found in res_core: {sorted(missing) or ['z switches']}")
    return found


def bench_core(site, arguments):
    """The core's own figures at this corner's trim code, for the model: gm, node conductances, the level-shift
    ratio at f0 and the unloaded conductance at every q code, pins driven through 1 kohm."""
    best, figures = trimmed(site)
    show(figures)
    code = best["f0_code"]
    scan = search.conductance_scan(site, code, best["f0"])
    show({f"gu_q{q}_ms": dm * 1e3 for q, (dm, cm) in scan.items()})
    steps = [scan[q][0] - scan[q + 1][0] for q in chain.Q_CODES if q + 1 in scan]
    show({"q_order_margin_ms": min(scan[q][0] - scan[7][0] for q in chain.Q_CODES if q != 7) * 1e3,
          "q_step_min_ms": min(steps) * 1e3, "q_step_max_ms": max(steps) * 1e3})

    probes = core_probes(site.netlist.read_text())
    control = ["op", *[f"print {probe}" for probe in probes.values()], f"ac lin 3 {best['f0'] * 0.999:g} {best['f0'] * 1.001:g}",
               "wrdata ratio.txt v(xdut.xcore.g1p) v(tankp)"]
    text = chain.deck(site, chain.fixture(site.vdd, code, best["q_code"]), "\n".join(control), "core figures")
    log = chain.run(site, "core", text).read_text()
    values = {}
    for name, probe in probes.items():
        found = re.search(rf"(?mi)^{re.escape(probe)}\s*=\s*(\S+)", log)
        if not found:
            raise SimulationError(f"core: {probe} is missing from the log")
        key = name.rsplit("#", 1)[0]
        values[key] = values.get(key, 0.0) + float(found[1])
    data = read_wrdata(site.folder / "ratio.txt")
    ratio = (data["v(xdut.xcore.g1p)"] / data["v(tankp)"])[1]
    g_y = values["m1_gds"] * values["m1c_gds"] / values["m1c_gm"] + values["my1_gds"] * values["my2_gds"] / values["my2_gm"]
    show({"gm1_ms": values["m1_gm"] * 1e3, "gm2_ms": values["m2_gm"] * 1e3,
          "g_x_ms": (values["m2_gds"] + values["mx_gds"]) * 1e3, "g_y_us": g_y * 1e6, "g_z_us": values["z_gj"] * 1e6,
          "g1_ratio": abs(ratio), "g1_phase_deg": math.degrees(np.angle(ratio))})


BENCHES = {"trim": bench_trim, "tone": bench_tone, "stability": bench_stability, "shift": bench_shift,
           "power": bench_power, "core": bench_core}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorgyrotank.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--passives", choices=("typ", "bcs", "wcs"), help="run with other passive sections")
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](Site.from_environment(), arguments)
    except (SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
