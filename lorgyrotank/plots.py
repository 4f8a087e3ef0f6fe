"""Datasheet plots from one sign-off run's spec folder: python3 -m lorgyrotank.plots SPEC_FOLDER OUT_FOLDER"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .benches import TONE_CYCLES, TONE_START  # noqa: E402
from .measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
F_TARGET = 434e6
SIZE = (6.0, 3.6)
DPI = 110


class PlotError(RuntimeError):
    pass


def printed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log.read_text())
    if not found:
        raise PlotError(f"{log}: {name} is not printed")
    return float(found[-1])


def codes(folder):
    log = folder / "command.log"
    return int(printed(log, "f0_code")), int(printed(log, "q_code"))


def ac_response(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "trim" / corner
        f0_code, q_code = codes(folder)
        data = read_wrdata(folder / f"fine_{f0_code}_{q_code}_drive.txt")
        gain = (data["v(outp)"] - data["v(outn)"]) / (data["v(sp)"] - data["v(sn)"])
        axes.plot(data["frequency"].real / 1e6, 20 * np.log10(np.abs(gain)), label=f"{corner} ({f0_code}, {q_code})")
    axes.axvline(F_TARGET / 1e6, color="grey", linewidth=0.6)
    axes.set(xlabel="frequency (MHz)", ylabel="gain from source to output (dB)", title="Loaded response after trim")
    axes.legend(fontsize=7, title="corner (f0, q code)", title_fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_ac.png")


def ring_down(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    data = read_wrdata(spec / "tone" / "tt" / "tone.txt")
    time, output = data["time"], data["v(outp)"] - data["v(outn)"]
    end = TONE_START + TONE_CYCLES / F_TARGET
    window = time >= end - 15 / F_TARGET
    axes.plot((time[window] - end) * 1e9, output[window] * 1e3, linewidth=0.8)
    axes.axvline(0, color="grey", linewidth=0.6)
    axes.set(xlabel="time from the end of the burst (ns)", ylabel="differential output (mV)",
             title="Tone burst and free ring-down at tt")
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_ringdown.png")


def noise(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_wrdata(spec / "trim" / corner / "noise.txt")
        axes.plot(data["frequency"].real / 1e6, data["onoise_spectrum"].real * 1e9, label=corner)
    axes.set(xlabel="frequency (MHz)", ylabel="output noise (nV/sqrt(Hz))", title="Loaded differential output noise")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_noise.png")


def conductance(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        log = spec / "core" / corner / "command.log"
        values = [printed(log, f"gu_q{q}_ms") for q in range(8)]
        axes.plot(range(8), values, marker="o", label=corner)
    axes.axhline(0.1, color="grey", linewidth=0.6)
    axes.set(xlabel="q code", ylabel="unloaded conductance per side (mS)", title="Gu at the trimmed f0 code")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_gu.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m lorgyrotank.plots SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    spec, out = Path(argv[0]), Path(argv[1])
    try:
        for plot in (ac_response, ring_down, noise, conductance):
            plot(spec, out)
    except (PlotError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
