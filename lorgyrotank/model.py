import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from .measure import MeasureError, choose_codes, integrated_noise, resonance

BOLTZMANN = 1.380649e-23
F_TARGET = 434e6
NOISE_BAND = (400e6, 500e6)
Q_MIN, Q_MAX, GU_MIN = 8.0, 20.0, 0.1e-3
F0_TOLERANCE = 0.005
F0_LIMIT = 0.01

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "f0_model_table.csv"


class ModelError(ValueError):
    pass


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Side:
    """One degenerated gyrator at one corner and code pair, node by node. X is the tank, G1 the gate of M1 behind
    the level shift, W the drain of M1 under its cascode M1C, Y the cascode's drain (C2 there), Z the far end of Rf
    (C1 there, gate of M2). Every value comes from the block benches: gm, gds and capacitances from the operating
    point, the wiring from the extraction, v(G1) / v(X) from an ac of the core alone."""

    gm1: float      # M1
    ratio: complex  # v(G1) / v(X), measured
    g_ls: float     # level shift R_A, X to G1
    c_ls: float     # its bypass C_LS
    gm2: float      # M2, source at X, gate at Z
    g_x: float      # X to ground besides gm2: M2 and X-source gds, gm_in's output, the buffer's input
    c_t: float      # X to ground
    c_xz: float     # X's row to Z: M2's charges and wiring
    c_zx: float     # Z's row to X; M2's charge matrix is not symmetric
    c_xy: float     # X to Y, wiring
    g_1: float      # M1 gds, W to ground
    gm_c: float     # M1C gm + gmb; 0 for no cascode, M1 then drains Y itself
    g_c: float      # M1C gds, W to Y
    c_w: float      # W to ground
    c_gd1: float    # W's row to G1 (Y's without a cascode), M1's drain charge under its gate
    c_wy: float     # W's row to Y, M1C and wiring
    c_yw: float     # Y's row to W; a saturated M1C's drain charge follows its source
    g_y: float      # Y to ground: the cascoded Y source
    c_2: float      # Y to ground
    g_f: float      # 1 / Rf at the q code, switches included
    c_f: float      # across Rf, wiring
    g_z: float      # Z to ground: switch junctions
    c_1: float      # Z to ground
    gamma: float    # channel noise factor of M1
    gm_x: float = 0.0  # the X and Y current sources, for their channel noise
    gm_y: float = 0.0
    gm_level: float = 0.0   # the level shift's current source, G1 to ground
    gamma_m2: float = None  # channel noise factors of the other devices; None takes M1's
    gamma_x: float = None
    gamma_y: float = None
    gamma_level: float = None

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in dataclasses.fields(cls)]
        required = [field.name for field in dataclasses.fields(cls) if field.default is dataclasses.MISSING]
        missing = [name for name in required if name not in values]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**values)

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "ratio":
                if not isinstance(value, (complex, int, float, np.complexfloating, np.floating)) or isinstance(value, bool):
                    raise ModelError(f"ratio is not a number: {value!r}")
                if not (math.isfinite(complex(value).real) and math.isfinite(complex(value).imag)):
                    raise ModelError(f"ratio is not finite: {value!r}")
            elif not (field.name in OPTIONAL and value is None):
                _real(value, field.name)

    @classmethod
    def fields(cls):
        return [field.name for field in dataclasses.fields(cls)]

    def scaled(self, **factors):
        return dataclasses.replace(self, **{name: getattr(self, name) * factor for name, factor in factors.items()})

    def noise_factor(self, device):
        own = getattr(self, f"gamma_{device}")
        return self.gamma if own is None else own


OPTIONAL = ("gamma_m2", "gamma_x", "gamma_y", "gamma_level")


SIDE_FIELDS = Side.fields()


# the reference's closed forms (section III of the paper on noise and dynamic range of degenerated active inductor
# resonators): an ideal gyrator with C1 at Z, C2 at Y and Rf between them

def series_capacitance(c_1, c_2):
    return c_1 * c_2 / (c_1 + c_2)


def pole(c_1, c_2, r_f):
    """omega_H of equation (7)."""
    return 1 / (series_capacitance(c_1, c_2) * r_f)


def inductance(gm1, gm2, c_1, c_2, r_f, omega):
    """L_pdg of equation (7); r_f = 0 gives the plain gyrator's C_p / (gm1 gm2) of equation (2)."""
    c_p = c_1 + c_2
    x = 0.0 if r_f == 0 else omega / pole(c_1, c_2, r_f)
    return c_p / (gm1 * gm2) * (1 + x**2)


def negative_conductance(gm1, gm2, c_1, c_2, r_f, omega):
    """G_dg of equation (7), equal to -1 / (omega_H L_pdg) of equation (8)."""
    if r_f == 0:
        return 0.0
    omega_h = pole(c_1, c_2, r_f)
    return -gm1 * gm2 / (omega_h * (c_1 + c_2) * (1 + (omega / omega_h) ** 2))


# the same gyrator with every loss of the budget, node by node: X, W, Y and Z, with G1 following X by the measured
# ratio

NODES = ("x", "w", "y", "z")


def side_matrix(side, omega):
    """Currents leaving X, W, Y and Z for their voltages, one 4 x 4 matrix per frequency (omega may be an array).
    M1 pulls gm1 v(G1) out of W and M1C passes it on to Y; M2 sources gm2 (v(X) - v(Z)) out of X; the level shift
    draws (1 - ratio) (g_ls + s c_ls) v(X) from X. Each row's capacitance to another node is that row's own, so
    the transistors' charge matrices need not be symmetric."""
    omega = np.atleast_1d(np.asarray(omega, float))
    s = 1j * omega
    m = np.zeros((omega.size, 4, 4), complex)
    x, w, y, z = range(4)
    y_f = side.g_f + s * side.c_f
    drive = (side.gm1 - s * side.c_gd1) * side.ratio

    m[:, x, x] = (side.g_x + side.gm2 + s * (side.c_t + side.c_xz + side.c_xy)
                  + (1 - side.ratio) * (side.g_ls + s * side.c_ls))
    m[:, x, y] = -s * side.c_xy
    m[:, x, z] = -side.gm2 - s * side.c_xz

    m[:, y, x] = -s * side.c_xy
    m[:, y, y] = side.g_y + s * (side.c_2 + side.c_xy) + y_f
    m[:, y, z] = -y_f
    if side.gm_c > 0:
        m[:, w, x] = drive
        m[:, w, w] = side.gm_c + side.g_c + side.g_1 + s * (side.c_w + side.c_gd1 + side.c_wy)
        m[:, w, y] = -side.g_c - s * side.c_wy
        m[:, y, w] = -(side.gm_c + side.g_c) - s * side.c_yw
        m[:, y, y] += side.g_c + s * side.c_yw
    else:
        m[:, w, w] = 1.0
        m[:, y, x] += drive
        m[:, y, y] += side.g_1 + s * side.c_gd1

    m[:, z, x] = -s * side.c_zx
    m[:, z, y] = -y_f
    m[:, z, z] = side.g_z + s * (side.c_1 + side.c_zx) + y_f
    return m


def inner_nodes(side, omega):
    """v(W), v(Y) and v(Z) over v(X) with no current into W, Y or Z."""
    m = side_matrix(side, omega)
    return np.linalg.solve(m[:, 1:, 1:], -m[:, 1:, :1])[..., 0]


def input_admittance(side, omega):
    """Equation (4) with the losses: the current into X for a unit v(X), W, Y and Z left to follow."""
    m = side_matrix(side, omega)
    inner = np.linalg.solve(m[:, 1:, 1:], m[:, 1:, :1])[..., 0]
    admittance = m[:, 0, 0] - np.einsum("fi,fi->f", m[:, 0, 1:], inner)
    return admittance if np.ndim(omega) else complex(admittance[0])


def differential_response(plus, minus, load, omega):
    """v(X+) - v(X-) for a unit current into X+ and out of X-, with the load admittance between them."""
    open_circuit = 1 / input_admittance(plus, omega) + 1 / input_admittance(minus, omega)
    return open_circuit / (1 + open_circuit * load(omega))


@dataclasses.dataclass(frozen=True)
class Load:
    """The load between the tank pins: its conductance and its capacitance, both seen differentially."""

    g: float
    c: float = 0.0

    def __post_init__(self):
        _real(self.g, "load conductance")
        _real(self.c, "load capacitance")

    def __call__(self, omega):
        return self.g + 1j * omega * self.c


NO_LOAD = Load(0.0)


def sweep(f_low=250e6, f_high=750e6, points=1001):
    return np.linspace(f_low, f_high, points)


def tank(plus, minus, load, freq=None):
    """f0 and Q from the -3 dB points of the response, read as the chain's are; gu is the smaller conductance per
    side at f0."""
    freq = sweep() if freq is None else freq
    omega = 2 * np.pi * freq
    peak = resonance(freq, differential_response(plus, minus, load, omega))
    if not freq[0] < peak.f0 < freq[-1]:
        raise ModelError(f"no resonance between {freq[0]:g} and {freq[-1]:g} Hz")
    fine = np.linspace(peak.f0 * 0.9, peak.f0 * 1.1, 1001)
    peak = resonance(fine, differential_response(plus, minus, load, 2 * np.pi * fine))
    w0 = 2 * np.pi * peak.f0
    gu = min(input_admittance(plus, w0).real, input_admittance(minus, w0).real)
    return {"f0": peak.f0, "q": peak.q, "gu": gu}


def natural_frequency(plus, minus, load, freq=None):
    """Where the differential admittance's susceptance crosses zero upward, which a master oscillator built from the
    same core runs at whether or not the tank is damped."""
    freq = sweep() if freq is None else freq
    susceptance = (1 / differential_response(plus, minus, load, 2 * np.pi * freq)).imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if not rising.size:
        raise ModelError(f"no resonance between {freq[0]:g} and {freq[-1]:g} Hz")
    k = int(rising[0])
    return float(freq[k] - susceptance[k] * (freq[k + 1] - freq[k]) / (susceptance[k + 1] - susceptance[k]))


# noise (section IV): the channel noise of M1, M2, the two current sources and the level shift's source, Rf, R_A
# and the load, as currents into the eight nodes of the two gyrators; gm_in's output noise and the buffer's own
# noise come from their block deck

@dataclasses.dataclass(frozen=True)
class Stages:
    """gm_in and the buffer over the noise band: the buffer's differential gain from the tanks to the output, the
    density (A^2/Hz) of half the difference of gm_in's two output noise currents, which enters X+ and leaves X-,
    and the buffer's own differential output noise (V^2/Hz) with the tanks held, mixer included."""

    freq: np.ndarray
    gain: np.ndarray
    gm_in: np.ndarray
    buffer: np.ndarray

    def at(self, freq):
        freq = np.asarray(freq, float)
        if freq.min() < self.freq[0] * (1 - 1e-9) or freq.max() > self.freq[-1] * (1 + 1e-9):
            raise ModelError(f"stages measured from {self.freq[0]:g} to {self.freq[-1]:g} Hz only")
        gain = np.interp(freq, self.freq, self.gain.real) + 1j * np.interp(freq, self.freq, self.gain.imag)
        return gain, np.interp(freq, self.freq, self.gm_in), np.interp(freq, self.freq, self.buffer)


def _nodal(plus, minus, load, omega):
    """Admittance matrix of X+, W+, Y+, Z+, X-, W-, Y-, Z- with the load between the X nodes."""
    matrix = np.zeros((len(omega), 8, 8), complex)
    matrix[:, :4, :4] = side_matrix(plus, omega)
    matrix[:, 4:, 4:] = side_matrix(minus, omega)
    y_load = load(omega)
    matrix[:, 0, 0] += y_load
    matrix[:, 4, 4] += y_load
    matrix[:, 0, 4] -= y_load
    matrix[:, 4, 0] -= y_load
    return matrix


def _gate_injection(side, omega, base):
    """A unit current into G1 as the currents it moves into X and M1's drain: G1 follows X by the ratio through
    R_A and C_LS (y_a), so i into G1 raises v(G1) by ratio i / y_a, which M1 passes on, and draws ratio i less
    from X."""
    s = 1j * omega
    y_a = side.g_ls + s * side.c_ls
    drain = base + (1 if side.gm_c > 0 else 2)
    vector = np.zeros((omega.size, 8), complex)
    vector[:, base] = side.ratio
    vector[:, drain] = -(side.gm1 - s * side.c_gd1) * side.ratio / y_a
    return vector


def _unit(omega, *nodes):
    """A current of one ampere into each (node, sign) of the eight, at every frequency."""
    vector = np.zeros((omega.size, 8), complex)
    for node, sign in nodes:
        vector[:, node] = sign
    return vector


def _sources(plus, minus, load, temp, omega):
    """Name, injection into the eight nodes (one row per frequency) and current density of every noise source.
    M1's channel noise enters at its drain, which is W under a cascode."""
    four_kt = 4 * BOLTZMANN * (temp + 273.15)

    def unit(*nodes):
        return _unit(omega, *nodes)

    found = []
    for base, side, sign in ((0, plus, "+"), (4, minus, "-")):
        x, w, y, z = range(base, base + 4)
        found += [(f"m2{sign}", unit((x, 1)), four_kt * side.noise_factor("m2") * side.gm2),
                  (f"x_source{sign}", unit((x, 1)), four_kt * side.noise_factor("x") * side.gm_x),
                  (f"m1{sign}", unit((w if side.gm_c > 0 else y, 1)), four_kt * side.gamma * side.gm1),
                  (f"y_source{sign}", unit((y, 1)), four_kt * side.noise_factor("y") * side.gm_y),
                  (f"rf{sign}", unit((y, 1), (z, -1)), four_kt * side.g_f)]
        if side.g_ls or side.c_ls:
            gate = _gate_injection(side, omega, base)
            found += [(f"level{sign}", gate, four_kt * side.noise_factor("level") * side.gm_level),
                      (f"r_a{sign}", gate - unit((x, 1)), four_kt * side.g_ls)]
    found.append(("load", unit((0, 1), (4, -1)), four_kt * load.g))
    return found


def noise_contributions(plus, minus, load, freq, temp=27.0, stages=None):
    """Differential noise voltage density (V^2/Hz) at the tank from each source, by name; with stages, gm_in's
    output noise is one of them."""
    freq = np.asarray(freq, float)
    omega = 2 * np.pi * freq
    sources = _sources(plus, minus, load, temp, omega)
    if stages is not None:
        sources.append(("gm_in", _unit(omega, (0, 1), (4, -1)), stages.at(freq)[1]))
    injections = np.stack([vector for _, vector, _ in sources], axis=2)
    response = np.linalg.solve(_nodal(plus, minus, load, omega), injections)
    transfer = np.abs(response[:, 0] - response[:, 4]) ** 2
    return {name: transfer[:, column] * current for column, (name, _, current) in enumerate(sources)}


def output_noise(plus, minus, load, freq, stages, temp=27.0):
    """Differential noise density (V^2/Hz) at the buffer's output from each source: the tank's through the
    buffer's gain, and the buffer's own."""
    gain, _, buffer = stages.at(freq)
    found = {name: density * np.abs(gain) ** 2
             for name, density in noise_contributions(plus, minus, load, freq, temp, stages).items()}
    return found | {"buffer": buffer}


def noise_density(plus, minus, load, freq, temp=27.0):
    """Differential noise voltage density (V^2/Hz) at the tank."""
    return sum(noise_contributions(plus, minus, load, freq, temp).values())


def integrated(plus, minus, load, gain=1.0, temp=27.0, points=201):
    """rms noise from 400 to 500 MHz, the tank's noise times gain."""
    freq = np.linspace(*NOISE_BAND, points)
    return integrated_noise(freq, np.sqrt(noise_density(plus, minus, load, freq, temp)) * abs(gain), *NOISE_BAND)


# a corner: parameters at every code pair, from the few pairs that the core bench measures

@dataclasses.dataclass
class Corner:
    """Per-side parameters measured at a few f0 codes (at the trim's q code) and at every q code (at the trim's f0
    code). A code pair takes the f0-dependent parameters interpolated linearly in the f0 code, and the q-dependent
    ones (Rf, its capacitance and Z's junctions) of its q code."""

    by_f0: dict      # f0 code -> (plus, minus)
    by_q: dict       # q code -> (plus, minus)
    load: Load
    temp: float = 27.0

    Q_FIELDS = ("g_f", "c_f", "g_z", "c_1", "c_2")

    def side(self, f0_code, q_code, which):
        codes = sorted(self.by_f0)
        if not codes[0] <= f0_code <= codes[-1]:
            raise ModelError(f"f0 code {f0_code} lies outside the measured codes {codes[0]} to {codes[-1]}")
        if q_code not in self.by_q:
            raise ModelError(f"q code {q_code} was not measured")
        values = {}
        for field in dataclasses.fields(Side):
            if field.name in self.Q_FIELDS:
                values[field.name] = getattr(self.by_q[q_code][which], field.name)
            else:
                known = [getattr(self.by_f0[code][which], field.name) for code in codes]
                if any(value is None for value in known):
                    values[field.name] = None if all(value is None for value in known) else math.nan
                elif field.name == "ratio":
                    values[field.name] = complex(np.interp(f0_code, codes, np.real(known)), np.interp(f0_code, codes, np.imag(known)))
                else:
                    values[field.name] = float(np.interp(f0_code, codes, known))
        return Side(**values)

    def pair(self, f0_code, q_code):
        return self.side(f0_code, q_code, 0), self.side(f0_code, q_code, 1)

    def table(self, f0_codes=range(32), q_codes=range(8)):
        rows = []
        for q_code in q_codes:
            for f0_code in f0_codes:
                try:
                    rows.append({"f0_code": f0_code, "q_code": q_code, **tank(*self.pair(f0_code, q_code), self.load)})
                except (ModelError, MeasureError) as error:
                    rows.append({"f0_code": f0_code, "q_code": q_code, "f0": math.nan, "q": math.nan, "gu": math.nan,
                                 "reason": str(error)})
        return rows


def save_corner(corner, path):
    """The corner's parameters as JSON, complex values as [real, imaginary]."""
    def side(values):
        return {name: [value.real, value.imag] if isinstance(value, complex) else value
                for name, value in dataclasses.asdict(values).items()}
    data = {"by_f0": {code: [side(s) for s in pair] for code, pair in corner.by_f0.items()},
            "by_q": {code: [side(s) for s in pair] for code, pair in corner.by_q.items()},
            "load": dataclasses.asdict(corner.load), "temp": corner.temp}
    Path(path).write_text(json.dumps(data))


def load_corner(path):
    data = json.loads(Path(path).read_text())

    def side(values):
        values = dict(values)
        values["ratio"] = complex(*values["ratio"])
        return Side.from_mapping(values)
    pairs = {key: {int(code): tuple(side(s) for s in pair) for code, pair in data[key].items()} for key in ("by_f0", "by_q")}
    return Corner(pairs["by_f0"], pairs["by_q"], Load(**data["load"]), data["temp"])


def trim(rows):
    """The chain's joint search on the model's rows: loaded Q within 8 to 20, gu at least 0.1 mS, nearest f0."""
    return choose_codes(rows, F_TARGET, Q_MIN, Q_MAX, GU_MIN, F0_TOLERANCE)


def meets(row):
    return abs(row["f0"] - F_TARGET) <= F0_LIMIT * F_TARGET and Q_MIN <= row["q"] <= Q_MAX and row["gu"] >= GU_MIN


# the f0 table that the tuning controller's testbench reads

def write_table(tables, path=TABLE):
    lines = ["# f0 against the f0 code at each corner, at the corner's trimmed q code: the model's natural frequency of",
             "# the loaded tank (susceptance zero), which a master oscillator built from the same core runs at",
             "# generated by make f0-table (python3 -m lorgyrotank.model table over the model bench's run at each corner)",
             "corner,code,f0_hz"]
    for corner, values in tables.items():
        lines += [f"{corner},{code},{f0:.0f}" for code, f0 in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    """table FOLDER...: gather the model bench's f0_table.csv of each corner's run into the controller's table."""
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m lorgyrotank.model")
    parser.add_argument("command", choices=["table"])
    parser.add_argument("folders", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    tables = {}
    try:
        for folder in arguments.folders:
            path = folder / "f0_table.csv"
            if not path.is_file():
                raise ModelError(f"{path} is missing")
            rows = [line.split(",") for line in path.read_text().split()]
            corners = {row[0] for row in rows}
            if len(corners) != 1 or [int(row[1]) for row in rows] != list(range(32)):
                raise ModelError(f"{path}: not one corner's 32 codes")
            tables[corners.pop()] = [float(row[2]) for row in rows]
    except (ModelError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(tables)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
