import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasureError

SIGNOFF_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CROSSING = ("ff_cold", "ff_cold_typ", "ff_cold_wcs")   # q = 7 must decay with bcs, typical and wcs passives
BASES = np.arange(1.50e3, 2.101e3, 0.05e3)
C1_SCALES = (0.8, 0.9, 1.0, 1.1, 1.25, 1.5)
BASE_NOW = 1.71e3   # rppd 2 x 12.92 um


def load(folder):
    folder = Path(folder)
    corner = model.load_corner(folder / "parameters.json")
    corner.parts = json.loads((folder / "parts.json").read_text())
    return corner


def redrawn(corner, base, c1_scale):
    """The corner's parameters with the Rf base at base ohms (drawn now at BASE_NOW) and C1 scaled."""
    def side(values, which):
        parts = corner.parts["pn"[which]]
        g_base = parts["g_base"]
        return dataclasses.replace(values, g_f=values.g_f - g_base + g_base * BASE_NOW / base,
                                   c_1=values.c_1 + (c1_scale - 1) * parts["c_1_mim"])

    def table(pairs):
        return {code: (side(pair[0], 0), side(pair[1], 1)) for code, pair in pairs.items()}

    return model.Corner(table(corner.by_f0), table(corner.by_q), corner.load, corner.temp)


def trimmed(corner):
    return model.trim(corner.table())


def gu_q7(corner, f0_code):
    """Smallest unloaded conductance per side at q = 7, at the trimmed f0 code and its neighbours, each at its own
    natural frequency."""
    found = []
    for code in {max(f0_code - 1, 0), f0_code, min(f0_code + 1, 31)}:
        plus, minus = corner.pair(code, 7)
        f0 = model.natural_frequency(plus, minus, model.NO_LOAD)
        found.append(min(model.input_admittance(side, 2 * math.pi * f0).real for side in (plus, minus)))
    return min(found)


def judge(corners, base, c1_scale):
    """Per corner the trimmed pair's figures, the q = 7 conductance at the crossing's corners, the loaded Q's
    smallest distance inside the window (minus infinity where a corner trims outside it) and the smallest q = 7
    conductance."""
    figures, q_margin, gu_margin = {}, math.inf, math.inf
    for name, corner in corners.items():
        drawn = redrawn(corner, base, c1_scale)
        try:
            best = trimmed(drawn)
        except (MeasureError, model.ModelError):
            figures[name] = None
            q_margin = -math.inf
            continue
        entry = {"f0_code": best["f0_code"], "q_code": best["q_code"], "q": best["q"],
                 "f0_error_pct": (best["f0"] - model.F_TARGET) / model.F_TARGET * 100}
        if name in SIGNOFF_CORNERS:
            if not model.meets(best):
                q_margin = -math.inf
            q_margin = min(q_margin, best["q"] - model.Q_MIN, model.Q_MAX - best["q"])
            plus, minus = drawn.pair(best["f0_code"], best["q_code"])
            entry["noise_uvrms"] = model.integrated(plus, minus, drawn.load, 1.0, drawn.temp) * 1e6
        if name in CROSSING:
            entry["gu_q7_ms"] = gu_q7(drawn, best["f0_code"]) * 1e3
            gu_margin = min(gu_margin, entry["gu_q7_ms"] * 1e-3)
        figures[name] = entry
    return figures, q_margin, gu_margin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorgyrotank.q_range")
    parser.add_argument("folders", nargs="+", type=Path, help="model bench run folders, one per corner")
    arguments = parser.parse_args(argv)
    corners = {folder.name: load(folder) for folder in arguments.folders}
    missing = [name for name in (*SIGNOFF_CORNERS, *CROSSING) if name not in corners]
    if missing:
        print(f"error: no model run for {', '.join(missing)}", file=sys.stderr)
        return 1

    print("base_ohm,c1_scale,q_margin,gu_q7_min_ms,noise_max_uvrms,"
          + ",".join(f"{name}_q,{name}_gu_q7_ms" for name in corners))
    holding = []
    for base in BASES:
        for c1_scale in C1_SCALES:
            figures, q_margin, gu_margin = judge(corners, base, c1_scale)
            noise = max((entry or {}).get("noise_uvrms", math.nan) for entry in figures.values())
            cells = []
            for name in corners:
                entry = figures[name] or {}
                cells += [f"{entry.get('q', math.nan):.2f}", f"{entry.get('gu_q7_ms', math.nan):.3f}"]
            print(f"{base:.0f},{c1_scale:g},{q_margin:.2f},{gu_margin * 1e3:.3f},{noise:.0f}," + ",".join(cells))
            if q_margin >= 0 and gu_margin > 0:
                holding.append((gu_margin, base, c1_scale, q_margin))

    # the model's gu reads 20 to 45 uS above res_core alone's own ac and its loaded Q about 4 % low (model bench
    # diagnostics), so a candidate is only a pointer for the chain
    print(f"candidates with every corner trimmed inside the window and q = 7 damped at {', '.join(CROSSING)}:")
    for gu_margin, base, c1_scale, q_margin in sorted(holding, reverse=True):
        print(f"  Rf base {base:.0f} ohm, C1 x {c1_scale:g}: q = 7 at least {gu_margin * 1e3:.3f} mS, loaded Q "
              f"{q_margin:.2f} inside the window")
    if not holding:
        print("  none")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
