import dataclasses
import sys

import numpy as np

from . import chain
from .chain import F_TARGET, Drive, Site
from .measure import MeasureError, NoAdmissibleRow, choose_codes, read_wrdata, resonance

Q_MIN, Q_MAX = 8.0, 20.0
GU_MIN = 0.1e-3      # per side, the common mode sees this alone
F0_TOLERANCE = 0.005  # pairs this close to 434 MHz are ranked by their Q margin
COARSE = (61, 250e6, 750e6)
COARSE_F0_CODES = (0, 8, 16, 24, 31)
FINE_SPAN = 0.12
FINE_POINTS = 161
REFINED = 12


@dataclasses.dataclass
class Sweep:
    points: int
    start: float
    stop: float

    def card(self):
        return f"ac lin {self.points} {self.start:g} {self.stop:g}"


def _pins(vdd, f0_code, q_code):
    cards = []
    for name, levels in (("f0", chain.bits(f0_code, 5)), ("q", chain.bits(q_code, 3))):
        cards += [f"alter vpin_{name}_{bit} dc = {level * vdd:g}" for bit, level in enumerate(levels)]
    return cards


DRIVE = ["alter @vsp[acmag] = 0.5", "alter @vsn[acmag] = 0.5", "alter @iip[acmag] = 0"]
INJECT = ["alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0", "alter @iip[acmag] = 1"]
DRIVE_VECTORS = "v(outp) v(outn) v(sp) v(sn)"
TANK_VECTORS = "v(tankp) v(tankn) i(vlm)"

# the vectors that _analyses writes; saving only these leaves the solution as it is and stores no other node
SAVED = f"save {DRIVE_VECTORS} {TANK_VECTORS}"


def _injected(tag, sweep):
    """A current into tankp alone, from which both modes of the unloaded tank admittance are read with the load's
    own current taken out."""
    return [*INJECT, sweep.card(), f"wrdata {tag}_tank.txt {TANK_VECTORS}", "destroy all"]


def _analyses(tag, sweep):
    """Two sweeps at one code pair: the loaded response from the input, then the injected current (_injected)."""
    return [*DRIVE, sweep.card(), f"wrdata {tag}_drive.txt {DRIVE_VECTORS}", "destroy all", *_injected(tag, sweep)]


def _at(freq, values, f0):
    return float(np.interp(f0, freq, values))


def conductances(folder, tag):
    """The unloaded conductance per side against frequency, differential and common mode, and the tank's effective
    capacitance (half the differential susceptance slope, about 1.3 Ct since L rises with frequency). With a unit
    current into tankp alone, the two sides of a symmetric core give (1 - 2 i_load) / (vp - vn) and 1 / (vp + vn)."""
    tank = read_wrdata(folder / f"{tag}_tank.txt")
    freq = tank["frequency"].real
    plus, minus, load = tank["v(tankp)"], tank["v(tankn)"], tank["i(vlm)"]
    y_dm = (1 - 2 * load) / (plus - minus)
    y_cm = 1 / (plus + minus)
    return freq, y_dm, y_cm, np.gradient(y_dm.imag, 2 * np.pi * freq) / 2


def read_pair(folder, tag):
    """f0, loaded Q and the unloaded conductances (S per side) of one code pair from its three sweeps."""
    drive = read_wrdata(folder / f"{tag}_drive.txt")
    freq = drive["frequency"].real
    response = (drive["v(outp)"] - drive["v(outn)"]) / (drive["v(sp)"] - drive["v(sn)"])
    peak = resonance(freq, response)
    freq, y_dm, y_cm, c_eff = conductances(folder, tag)
    return {"f0": peak.f0, "q": peak.q, "gu_dm": _at(freq, y_dm.real, peak.f0), "gu_cm": _at(freq, y_cm.real, peak.f0),
            "c_eff": _at(freq, c_eff, peak.f0)}


@dataclasses.dataclass(frozen=True)
class Unloaded:
    """The unloaded tank of one code pair at its own resonances: each mode's conductance per side (S) where its
    susceptance crosses zero, and that frequency (Hz)."""
    gu_dm: float
    f_dm: float
    gu_cm: float
    f_cm: float


SCAN_SPAN = 0.2
SCAN_POINTS = 81


def own_resonance(freq, admittance, mode):
    """Conductance and frequency where the susceptance rises through zero, interpolated linearly; the crossing
    nearest the middle of the sweep where there are several."""
    susceptance = admittance.imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if not rising.size:
        raise MeasureError(f"{mode} susceptance does not cross zero between {freq[0] / 1e6:.1f} and "
                           f"{freq[-1] / 1e6:.1f} MHz")
    index = rising[np.argmin(np.abs(rising - freq.size / 2))]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    crossing = freq[index] + share * (freq[index + 1] - freq[index])
    return _at(freq, admittance.real, crossing), float(crossing)


def conductance_scan(site, pairs, frequency):
    """The unloaded tank of each code pair at its own resonances, from a current into tankp alone swept about
    frequency: a q code moves the tank's own resonance, so reading every code at one frequency would call damped
    a code that grows."""
    sweep = Sweep(SCAN_POINTS, frequency * (1 - SCAN_SPAN), frequency * (1 + SCAN_SPAN))
    control = [f"save {TANK_VECTORS}"]   # each ac solves its own operating point
    for f0_code, q_code in pairs:
        control += [*_pins(site.vdd, f0_code, q_code), *_injected(f"qscan_{f0_code}_{q_code}", sweep)]
    text = chain.deck(site, chain.fixture(site.vdd, *pairs[0]), "\n".join(control), "unloaded scan")
    chain.run(site, "qscan", text)
    found = {}
    for f0_code, q_code in pairs:
        freq, y_dm, y_cm, _ = conductances(site.folder, f"qscan_{f0_code}_{q_code}")
        try:
            found[f0_code, q_code] = Unloaded(*own_resonance(freq, y_dm, "differential"),
                                              *own_resonance(freq, y_cm, "common-mode"))
        except MeasureError as error:
            raise MeasureError(f"unloaded scan, f0 code {f0_code}, q code {q_code}: {error}") from None
    return found


def survey(site, pairs, sweep, name):
    """One ngspice run over the code pairs; a pair whose response shows no stable resonance is kept with its reason.
    ngspice-45 sets the circuit up afresh for every analysis and solves each ac's operating point from the nodesets,
    so an op of its own ahead of the sweeps is never reused and the survey runs none."""
    control = [SAVED]
    for f0_code, q_code in pairs:
        control += _pins(site.vdd, f0_code, q_code) + _analyses(f"{name}_{f0_code}_{q_code}", sweep(f0_code, q_code))
    text = chain.deck(site, chain.fixture(site.vdd, *pairs[0]), "\n".join(control), f"trim survey {name}")
    chain.run(site, name, text)
    rows = []
    for f0_code, q_code in pairs:
        row = {"f0_code": f0_code, "q_code": q_code}
        try:
            row |= read_pair(site.folder, f"{name}_{f0_code}_{q_code}")
            row["gu"] = min(row["gu_dm"], row["gu_cm"])
        except MeasureError as error:
            row |= {"f0": float("nan"), "q": float("nan"), "gu": float("nan"), "reason": str(error)}
        rows.append(row)
    return rows


def admissible(row, q_min=Q_MIN, q_max=Q_MAX, gu_min=GU_MIN):
    return "reason" not in row and q_min <= row["q"] <= q_max and row["gu"] >= gu_min


def predict(rows, f0_codes=chain.F0_CODES):
    """Every pair's f0, Q and conductance, interpolated over f0 codes from the coarse survey at each q code."""
    found = []
    for q_code in sorted({row["q_code"] for row in rows}):
        known = sorted((row for row in measured(rows) if row["q_code"] == q_code), key=lambda row: row["f0_code"])
        if len(known) < 2:
            continue
        codes = [row["f0_code"] for row in known]
        for f0_code in f0_codes:
            if codes[0] <= f0_code <= codes[-1]:
                found.append({"f0_code": f0_code, "q_code": q_code,
                              **{key: float(np.interp(f0_code, codes, [row[key] for row in known])) for key in ("f0", "q", "gu")}})
    return found


def trim(site):
    """The joint search: a coarse survey over every q code and a few f0 codes, an interpolated map of every pair,
    then fine sweeps at the pairs that the map places nearest the target. The choice is settle's: a search that
    finds no admissible pair raises, so the bench that called it fails."""
    coarse = Sweep(*COARSE)
    rows = survey(site, [(f, q) for f in COARSE_F0_CODES for q in chain.Q_CODES], lambda f, q: coarse, "coarse")
    near = [row for row in predict(rows) if admissible(row, Q_MIN * 0.85, Q_MAX * 1.15, GU_MIN * 0.7)]
    near.sort(key=lambda row: abs(row["f0"] - F_TARGET))
    if not near:
        near = sorted(measured(rows), key=miss)
    if not near:
        raise MeasureError(f"trim: no code pair of the coarse survey shows a stable resonance; first: "
                           f"f0_code {rows[0]['f0_code']}, q_code {rows[0]['q_code']} ({rows[0].get('reason')})")
    centre = {(row["f0_code"], row["q_code"]): row["f0"] for row in near[:REFINED]}
    fine = survey(site, list(centre), lambda f, q: Sweep(FINE_POINTS, centre[f, q] * (1 - FINE_SPAN), centre[f, q] * (1 + FINE_SPAN)), "fine")
    return settle(fine), rows + fine


def settle(fine, out=None):
    """The admissible pair of the fine sweeps that choose_codes takes. Where none is admissible, the nearest miss's
    codes and figures are printed as information lines on out (stderr) and MeasureError is raised: no bench goes
    on with a pair outside the limits."""
    try:
        return choose_codes(fine, F_TARGET, Q_MIN, Q_MAX, GU_MIN, F0_TOLERANCE)
    except NoAdmissibleRow as error:
        near = error.nearest
        out = out or sys.stderr
        f0, q, gu = float(near["f0"]), float(near["q"]), float(near["gu"])
        lines = [f"no admissible code pair among {len(fine)} fine sweeps; nearest miss:",
                 f"  f0 code {near['f0_code']}, q code {near['q_code']}",
                 f"  f0 {f0 / 1e6:.4f} MHz, {(f0 - F_TARGET) / F_TARGET * 100:+.3f} % from {F_TARGET / 1e6:g} MHz",
                 f"  Q {q:.3f}, window {Q_MIN:g} to {Q_MAX:g}",
                 f"  Gu {gu * 1e3:.4f} mS per side, floor {GU_MIN * 1e3:g} mS"]
        for line in lines:
            print(f"trim: {line}", file=out)
        out.flush()
        raise MeasureError(f"trim: {error}") from None


def measured(rows):
    return [row for row in rows if "reason" not in row]


def miss(row):
    """How far a pair lies outside the admissible set: conductance first, then Q, then f0."""
    q_out = max(Q_MIN - row["q"], row["q"] - Q_MAX, 0)
    return (max(GU_MIN - row["gu"], 0) * 1e4, q_out, abs(row["f0"] - F_TARGET) / F_TARGET)


def window(row, load_ohms=chain.LOAD_OHMS):
    """The corner's own bounds on the unloaded conductance for a loaded Q of 8 to 20, from the tank's effective
    capacitance (the susceptance slope, about 1.3 Ct) and the load: low for stability, high for Q = 8."""
    omega = 2 * np.pi * row["f0"]
    return GU_MIN, omega * row["c_eff"] / Q_MIN - 2 / load_ohms


def figures(row):
    return {"f0_error_pct": abs(row["f0"] - F_TARGET) / F_TARGET * 100, "q_loaded": row["q"],
            "f0_code": row["f0_code"], "q_code": row["q_code"], "gu_ms": row["gu"] * 1e3}
