import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HALF_POWER_DB = 10 * math.log10(2)
POINTS_PER_CYCLE = 10
FIT_POINTS_PER_CYCLE = 64
TRIM_KEYS = ("f0_code", "q_code", "f0", "q", "gu")


class MeasureError(ValueError):
    pass


class NoAdmissibleRow(MeasureError):
    """choose_codes found rows with figures but none inside the limits; nearest is the nearest miss."""

    def __init__(self, message, nearest):
        super().__init__(message)
        self.nearest = nearest


@dataclass(frozen=True)
class Resonance:
    f0: float
    q: float
    f_low: float
    f_high: float
    peak: float


# input checks

def _vector(values, name, minimum=2):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise MeasureError(f"{name}: real values expected, got complex")
    try:
        array = array.astype(float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: one-dimensional vector expected, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} points, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}: non-finite value at index {bad[0]}")
    return array


def _rising(array, name, strictly=True):
    step = np.diff(array)
    fall = np.flatnonzero(step <= 0 if strictly else step < 0)
    if fall.size:
        index = int(fall[0])
        raise MeasureError(f"{name} not {'strictly ' if strictly else ''}rising at index {index + 1} "
                           f"({array[index]:.9g} then {array[index + 1]:.9g})")


def _same_length(first, second, names):
    if first.size != second.size:
        raise MeasureError(f"{names[0]} has {first.size} points but {names[1]} has {second.size}")


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: non-finite ({value!r})")
    return number


def _trace(time, signal):
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    _same_length(time, signal, ("time", "signal"))
    # ngspice can print two samples at one time around a breakpoint, which every use below tolerates
    _rising(time, "time", strictly=False)
    return time, signal


def _window(axis, start, stop, unit="s"):
    start = _number(start, "window start")
    stop = _number(stop, "window stop")
    if not start < stop:
        raise MeasureError(f"window start {start:.9g} {unit} is not before its stop {stop:.9g} {unit}")
    if start < axis[0] or stop > axis[-1]:
        raise MeasureError(f"window {start:.9g} to {stop:.9g} {unit} lies outside the record "
                           f"({axis[0]:.9g} to {axis[-1]:.9g} {unit})")
    return start, stop


# integrals over non-uniform steps

def _trapezoid(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def _clipped(x, y, start, stop):
    inside = (x > start) & (x < stop)
    grid = np.concatenate(([start], x[inside], [stop]))
    return grid, np.interp(grid, x, y)


# ngspice wrdata files

def _column_groups(names, where):
    groups = []
    seen = set()
    index = 0
    while index < len(names):
        name = names[index]
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        if name in seen:
            # without wr_singlescale every vector brings its own scale column
            raise MeasureError(f"{where}: vector {name} appears twice in the header (is wr_singlescale set?)")
        seen.add(name)
        groups.append((name, index, width))
        index += width
    return groups


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames, complex ones as complex.

    A complex vector fills two columns (real, imaginary) that share one name in the header. Lines starting
    with '*' are comments."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror or error})") from None

    header = None
    rows = []
    for number, line in enumerate(raw.splitlines(), start=1):
        where = f"{path}:{number}"
        try:
            text = line.decode("utf-8")
        except UnicodeDecodeError:
            raise MeasureError(f"{where}: not text") from None
        tokens = text.split()
        if not tokens or tokens[0].startswith("*"):
            continue

        if header is None:
            try:
                float(tokens[0])
            except ValueError:
                header = (number, tokens, _column_groups(tokens, where))
                continue
            raise MeasureError(f"{where}: numbers where the vector names belong (is wr_vecnames set?)")

        if len(tokens) != len(header[1]):
            raise MeasureError(f"{where}: {len(tokens)} values but the header names {len(header[1])} columns")
        values = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{where}: non-numeric value {token!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{where}: non-finite value {token!r}")
            values.append(value)
        rows.append(values)

    if header is None:
        raise MeasureError(f"{path}:1: empty file")
    if not rows:
        raise MeasureError(f"{path}:{header[0]}: header without data rows")

    table = np.array(rows)
    vectors = {}
    for name, first, width in header[2]:
        if width == 2:
            vectors[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            vectors[name] = table[:, first].copy()
    return vectors


# small-signal figures

def _vertex(x, y):
    """Abscissa and height of the parabola through three points."""
    u0, u2 = x[0] - x[1], x[2] - x[1]
    s0, s2 = (y[0] - y[1]) / u0, (y[2] - y[1]) / u2
    curvature = (s0 - s2) / (u0 - u2)
    if not curvature < 0:
        raise MeasureError(f"flat top at {x[1]:.9g} Hz, no peak to refine")
    slope = s0 - curvature * u0
    return x[1] - slope / (2 * curvature), y[1] - slope ** 2 / (4 * curvature)


def resonance(freq, response):
    """f0, loaded Q and -3 dB points of a complex tank response. peak is the refined peak magnitude,
    in the unit of response."""
    freq = _vector(freq, "frequency", minimum=5)
    response = np.asarray(response)
    if not np.iscomplexobj(response):
        raise MeasureError("response: complex values needed, the phase check has nothing to test")
    if response.shape != freq.shape:
        raise MeasureError(f"response has shape {response.shape} but frequency has {freq.shape}")
    bad = np.flatnonzero(~np.isfinite(response))
    if bad.size:
        raise MeasureError(f"response: non-finite value at {freq[bad[0]]:.9g} Hz")
    _rising(freq, "frequency")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError(f"response: zero magnitude at {freq[np.argmin(magnitude)]:.9g} Hz")
    level = 20 * np.log10(magnitude)

    top = int(np.argmax(level))
    if top == 0 or top == freq.size - 1:
        end = "lower" if top == 0 else "upper"
        raise MeasureError(f"peak at the {end} end of the sweep ({freq[top]:.9g} Hz)")

    # phase slope at the peak
    turn = float(np.angle(response[top + 1] / response[top - 1]))
    if not turn < 0:
        raise MeasureError(f"phase rises through the peak at {freq[top]:.9g} Hz "
                           "(a right-half-plane pair or a reversed probe)")

    f0, peak_db = _vertex(freq[top - 1:top + 2], level[top - 1:top + 2])
    edge = peak_db - HALF_POWER_DB

    # -3 dB points, linear in dB
    below = np.flatnonzero(level[:top] < edge)
    if not below.size:
        raise MeasureError(f"no -3 dB point below the peak at {f0:.9g} Hz within the sweep")
    low = int(below[-1])
    above = np.flatnonzero(level[top + 1:] < edge)
    if not above.size:
        raise MeasureError(f"no -3 dB point above the peak at {f0:.9g} Hz within the sweep")
    high = top + 1 + int(above[0])
    f_low = freq[low] + (edge - level[low]) * (freq[low + 1] - freq[low]) / (level[low + 1] - level[low])
    f_high = freq[high - 1] + (edge - level[high - 1]) * (freq[high] - freq[high - 1]) / (level[high] - level[high - 1])

    return Resonance(f0=float(f0), q=float(f0 / (f_high - f_low)), f_low=float(f_low), f_high=float(f_high),
                     peak=float(10 ** (peak_db / 20)))


def integrated_noise(freq, density, f_low, f_high):
    """Vrms over [f_low, f_high] from a density in V/sqrt(Hz)."""
    freq = _vector(freq, "frequency")
    density = _vector(density, "density")
    _same_length(freq, density, ("frequency", "density"))
    _rising(freq, "frequency")
    negative = np.flatnonzero(density < 0)
    if negative.size:
        raise MeasureError(f"density: negative value at {freq[negative[0]]:.9g} Hz")
    f_low, f_high = _window(freq, f_low, f_high, "Hz")
    grid, power = _clipped(freq, density ** 2, f_low, f_high)
    return math.sqrt(_trapezoid(grid, power))


# transient figures

# A free ring after a kick: the kick's charge step lies in cycle 1, cycles are counted at 434 MHz from the kick,
# and a mode's ring frequency is read from its reference cycles, where the kick's ring stands well above any error.
RING_REFERENCE = (2, 11)
RING_EARLY = (51, 60)
RING_LATE = (91, 100)
RING_PARTING = 0.1


def _cycle_windows(time, f0, t_kick, windows, names):
    f0 = _number(f0, "f0")
    t_kick = _number(t_kick, "t_kick")
    if f0 <= 0:
        raise MeasureError(f"f0 must be positive, got {f0:.9g}")
    bounds = []
    for window in windows:
        try:
            first, last = (int(value) for value in window)
        except (TypeError, ValueError):
            raise MeasureError(f"cycle window {window!r} is not a pair of cycle numbers") from None
        bounds.append((first, last))
    flat = [number for pair in bounds for number in pair]
    ordered = all(first <= last for first, last in bounds) and all(
        bounds[index][1] < bounds[index + 1][0] for index in range(len(bounds) - 1))
    if not (flat[0] >= 1 and ordered):
        raise MeasureError("cycle windows " + ", ".join(f"{name} {pair}" for name, pair in zip(names, bounds))
                           + " are not in order")

    def cycle_start(number):
        return t_kick + (np.asarray(number) - 1) / f0

    start, stop = float(cycle_start(bounds[0][0])), float(cycle_start(bounds[-1][1] + 1))
    if time[-1] < stop:
        raise MeasureError(f"record ends at {time[-1]:.9g} s, before cycle {bounds[-1][1]} ends at {stop:.9g} s")
    if time[0] > start:
        raise MeasureError(f"record starts at {time[0]:.9g} s, after cycle {bounds[0][0]} begins at {start:.9g} s")

    # sampling of every cycle in every window
    for first, last in bounds:
        edges = cycle_start(np.arange(first, last + 2))
        counts, _ = np.histogram(time, bins=edges)
        sparse = np.flatnonzero(counts < POINTS_PER_CYCLE)
        if sparse.size:
            raise MeasureError(f"cycle {first + sparse[0]} holds {counts[sparse[0]]} points, "
                               f"at least {POINTS_PER_CYCLE} per cycle needed")
    return [(float(cycle_start(first)), float(cycle_start(last + 1))) for first, last in bounds]


@dataclass(frozen=True)
class Envelope:
    """One mode's amplitude in each cycle after the kick, and the frequency it was taken at in each cycle."""
    cycles: tuple
    peaks: tuple
    frequencies: tuple

    def window(self, window):
        first, last = window
        found = [peak for cycle, peak in zip(self.cycles, self.peaks) if first <= cycle <= last]
        if len(found) != last - first + 1:
            raise MeasureError(f"envelope holds {len(found)} of cycles {first} to {last}")
        return max(found)

    def frequency(self, window):
        return float(np.mean([f for cycle, f in zip(self.cycles, self.frequencies) if window[0] <= cycle <= window[1]]))


RING_BLOCK = 10          # cycles that share one ring frequency, blocks 1-10, 11-20 and so on
RING_SEARCH = (0.7, 1.3)  # of f_cycle, where a block's ring frequency is looked for


def _fit(grid, values, frequency, period):
    """Amplitude of a cosine and a sine at frequency beside an offset and a slope, by least squares."""
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.cos(angle), np.sin(angle), np.ones(grid.size), (grid - grid.mean()) / period))
    (a, b, _, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(a, b))


def _block_frequency(grid, values, f_cycle, period):
    """The frequency of the largest ring in a block: the peak of the fitted amplitude over RING_SEARCH, refined
    by a parabola through the peak and its neighbours."""
    trials = np.linspace(*RING_SEARCH, 121) * f_cycle
    amplitudes = np.array([_fit(grid, values, trial, period) for trial in trials])
    index = int(np.clip(np.argmax(amplitudes), 1, trials.size - 2))
    left, middle, right = amplitudes[index - 1:index + 2]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    return float(trials[index] + shift * (trials[1] - trials[0]))


def cycle_envelope(time, signal, f_cycle, t_kick, last=RING_LATE[1], first=RING_REFERENCE[0], frequencies=None):
    """Amplitude of a free ring in each cycle from first to last, cycle 1 starting at t_kick and each lasting
    1 / f_cycle. Every cycle is fitted on its own with a cosine and a sine at the ring frequency, an offset and a
    slope, so that a drift of the rest level does not read as a ring. The ring frequency is the one given for
    each cycle, or the one that rings largest in the cycle's block of RING_BLOCK cycles: a mode's late cycles can
    ring at another frequency than its first ones, as a common mode fed from the differential one does."""
    time, signal = _trace(time, signal)
    span = _cycle_windows(time, f_cycle, t_kick, ((first, last),), ("envelope",))[0]
    period = (span[1] - span[0]) / (last - first + 1)
    cycles = range(first, last + 1)
    if frequencies is not None:
        frequencies = [_number(value, "ring frequency") for value in frequencies]
        if len(frequencies) != len(cycles) or min(frequencies) <= 0:
            raise MeasureError(f"{len(frequencies)} ring frequencies for {len(cycles)} cycles, each must be positive")
    else:
        frequencies = []
        for cycle in cycles:
            block = (cycle - 1) // RING_BLOCK
            if not frequencies or (cycle - 1) % RING_BLOCK == 0:
                low, high = max(block * RING_BLOCK + 1, first), min((block + 1) * RING_BLOCK, last)
                start = t_kick + (low - 1) * period
                grid = start + period * np.arange(FIT_POINTS_PER_CYCLE * (high - low + 1)) / FIT_POINTS_PER_CYCLE
                found = _block_frequency(grid, np.interp(grid, time, signal), f_cycle, period)
            frequencies.append(found)
    peaks = []
    for cycle, frequency in zip(cycles, frequencies):
        grid = t_kick + (cycle - 1) * period + period * np.arange(FIT_POINTS_PER_CYCLE) / FIT_POINTS_PER_CYCLE
        peaks.append(_fit(grid, np.interp(grid, time, signal), frequency, period))
    return Envelope(tuple(cycles), tuple(peaks), tuple(frequencies))


def numerical_floor(run, tighter, parting=RING_PARTING):
    """The level in volts below which a run's envelope and that of the same deck at tighter tolerances part by
    more than parting (relative), and the first cycle where they do. Where they never part the floor lies below
    every level compared, and the smallest of them is returned as its bound, with no cycle."""
    if run.cycles != tighter.cycles:
        raise MeasureError("the two envelopes cover different cycles")
    ours = np.asarray(run.peaks)
    theirs = np.asarray(tighter.peaks)
    if not (np.all(np.isfinite(ours)) and np.all(np.isfinite(theirs))):
        raise MeasureError("an envelope holds a non-finite peak")
    parted = (theirs <= 0) | (np.abs(ours - theirs) > parting * np.maximum(theirs, 1e-300))
    if not parted.any():
        return float(np.min(np.minimum(ours, theirs))), None
    return float(np.max(np.maximum(ours, theirs)[parted])), int(np.asarray(run.cycles)[parted][0])


def joint_floor(floors):
    """One floor from each mode's (level, cycle): a mode that parts shows the run's error at its level, one that
    never parts only bounds it from above, so the highest parting level wins and the lowest bound stands in
    where no mode parts."""
    if not floors:
        raise MeasureError("no floors to join")
    parted = [level for level, cycle in floors if cycle is not None]
    return max(parted) if parted else min(level for level, _ in floors)


@dataclass(frozen=True)
class Mode:
    """One mode's windows against its floor. resolved: both windows above it, the ratio is late over early.
    decayed: early above, late below, the ratio is the floor over the early window, an upper bound. unresolved:
    the early window at or below the floor, no ratio."""
    early: float
    late: float
    floor: float

    def __post_init__(self):
        for name in ("early", "late", "floor"):
            value = _number(getattr(self, name), f"mode {name}")
            if value < 0:
                raise MeasureError(f"mode {name}: negative ({value:.9g})")

    @property
    def state(self):
        if self.early <= self.floor:
            return "unresolved"
        return "resolved" if self.late > self.floor else "decayed"

    @property
    def ratio(self):
        state = self.state
        if state == "unresolved":
            return math.nan
        return (self.late if state == "resolved" else self.floor) / self.early


def mode_of(envelope, floor):
    return Mode(envelope.window(RING_EARLY), envelope.window(RING_LATE), floor)


def ringdown_figure(modes, conductances):
    """The ring-down row's figure from every code's modes, named dm_CODE and cm_CODE: the worst ratio of the
    resolved and decayed modes. Every differential mode must be resolved in its early window. An unresolved
    common mode is judged by its unloaded conductance (S per side, from conductances under its name), which
    must be positive. Returns (name, figure)."""
    if not modes:
        raise MeasureError("no modes to judge")
    judged = {}
    for name, mode in sorted(modes.items()):
        if not isinstance(mode, Mode) or name[:3] not in ("dm_", "cm_"):
            raise MeasureError(f"mode {name}: not a differential or common mode ({mode!r})")
        if mode.state != "unresolved":
            judged[name] = mode.ratio
        elif name.startswith("dm_"):
            raise MeasureError(f"differential mode {name[3:]}: cycles {RING_EARLY[0]}-{RING_EARLY[1]} peak "
                               f"{mode.early:.4g} V is not above the floor of {mode.floor:.4g} V")
        elif name not in conductances:
            raise MeasureError(f"common mode {name[3:]} is unresolved and has no unloaded conductance")
        elif not _number(conductances[name], f"conductance {name}") > 0:
            raise MeasureError(f"common mode {name[3:]} is unresolved and its unloaded conductance "
                               f"{conductances[name] * 1e3:.4g} mS is not positive: it grows")
    if not judged:
        raise MeasureError("no mode is resolved in its early window")
    return worst(judged)


def ring_frequency(time, signal, t_start, t_stop):
    """Frequency of a free ring from the rising zero crossings of its slope over the window. The slope of
    a damped ring A exp(-a t) cos(w t + p) + c is a damped ring of the same w with no constant, so neither
    the rest level nor the decay moves its crossings (crossings through the window's mean would: the mean
    of a decaying ring is weighted to its start)."""
    time, signal = _trace(time, signal)
    t_start, t_stop = _window(time, t_start, t_stop)
    inside = (time >= t_start) & (time <= t_stop)
    t = time[inside]
    x = signal[inside]
    # the slope between neighbours, placed at their midpoint; a repeated sample carries no slope
    step = np.diff(t)
    kept = step > 0
    t = (0.5 * (t[1:] + t[:-1]))[kept]
    x = (np.diff(x)[kept]) / step[kept]

    rising = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising crossings of the slope between {t_start:.9g} and {t_stop:.9g} s, "
                           "at least 3 needed")
    crossings = t[rising] - x[rising] * (t[rising + 1] - t[rising]) / (x[rising + 1] - x[rising])
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def largest_step(time, t_start, t_stop):
    """The longest time step that ends inside t_start to t_stop."""
    time = _vector(time, "time")
    _rising(time, "time", strictly=False)
    t_start, t_stop = _window(time, t_start, t_stop)
    ends = (time[1:] > t_start) & (time[1:] <= t_stop)
    if not ends.any():
        raise MeasureError(f"no time step ends between {t_start:.9g} and {t_stop:.9g} s")
    return float(np.diff(time)[ends].max())


def settle_time(time, signal, t_level, t_stop, band, level=None):
    """From when on signal stays within band of level (by default its mean over t_level to t_stop) up to t_stop: the
    first sample after the last one outside, so that a coarse record errs late; the record's start where no sample
    is outside."""
    time, signal = _trace(time, signal)
    band = _number(band, "band")
    if not band > 0:
        raise MeasureError(f"band must be positive, got {band:.9g}")
    t_level, t_stop = _window(time, t_level, t_stop)
    level = _number(mean_level(time, signal, t_level, t_stop) if level is None else level, "level")
    outside = np.flatnonzero((time <= t_stop) & (np.abs(signal - level) > band))
    if not outside.size:
        return float(time[0])
    return float(min(time[min(outside[-1] + 1, time.size - 1)], t_stop))


def mean_level(time, signal, t_start, t_stop):
    """The time-weighted mean of signal over t_start to t_stop."""
    time, signal = _trace(time, signal)
    t_start, t_stop = _window(time, t_start, t_stop)
    grid, values = _clipped(time, signal, t_start, t_stop)
    return _trapezoid(grid, values) / (t_stop - t_start)


def tone_phase(time, signal, frequency, t_start, t_stop):
    """Amplitude and phase (rad) of signal = amplitude cos(2 pi frequency t + phase) + offset over the window."""
    time, signal = _trace(time, signal)
    frequency = _number(frequency, "frequency")
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency:.9g}")
    t_start, t_stop = _window(time, t_start, t_stop)

    cycles = (t_stop - t_start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 0.01:
        raise MeasureError(f"window holds {cycles:.4f} cycles, not a whole number within 0.01 cycle")
    # linear resampling of a sparse record would flatten the tone without warning
    held = int(np.count_nonzero((time >= t_start) & (time <= t_stop)))
    if held < POINTS_PER_CYCLE * cycles:
        raise MeasureError(f"window holds {held} points over {cycles:.4f} cycles, "
                           f"at least {POINTS_PER_CYCLE} per cycle needed")

    count = math.ceil(FIT_POINTS_PER_CYCLE * cycles)
    grid = t_start + (t_stop - t_start) * np.arange(count) / count
    values = np.interp(grid, time, signal)

    # least squares on a cos + b sin + c
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.cos(angle), np.sin(angle), np.ones(count)))
    (a, b, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a))


# choices over corners and codes

def worst(figures, larger_is_worse=True):
    """Name and value of the worst figure. Equal values go to the name that sorts first."""
    if not figures:
        raise MeasureError("no figures to compare")
    values = {name: _number(value, f"figure {name}") for name, value in figures.items()}
    sign = -1 if larger_is_worse else 1
    name = min(values, key=lambda name: (sign * values[name], name))
    return name, values[name]


def _trim_row(row, index):
    missing = [key for key in TRIM_KEYS if key not in row]
    if missing:
        raise MeasureError(f"row {index}: missing {', '.join(missing)}")
    figures = {}
    for key in ("f0", "q", "gu"):
        try:
            figures[key] = float(row[key])
        except (TypeError, ValueError):
            raise MeasureError(f"row {index}: {key} is not a number ({row[key]!r})") from None
    return figures


def _shortfall(value, limit):
    gap = max(0.0, limit - value)
    return gap / abs(limit) if limit else gap


def _describe(row):
    return (f"f0_code={row['f0_code']} q_code={row['q_code']} f0={float(row['f0']):.9g} Hz "
            f"q={float(row['q']):.4g} gu={float(row['gu']):.4g} S")


def choose_codes(rows, f_target, q_min, q_max, gu_min, f0_tolerance=0.0):
    """The admissible row nearest f_target, the larger gu on an exact tie. Where admissible rows lie within
    f0_tolerance (relative) of the target, the one whose Q sits furthest inside the window is taken instead,
    so that a pair at the edge of the window is not chosen for a few tenths of a percent of f0. Rows without
    finite figures (a failed sweep) are never admissible."""
    rows = list(rows)
    if not rows:
        raise MeasureError("no rows to choose from")
    f_target = _number(f_target, "f_target")
    q_min = _number(q_min, "q_min")
    q_max = _number(q_max, "q_max")
    gu_min = _number(gu_min, "gu_min")
    if q_min > q_max:
        raise MeasureError(f"q window {q_min:g} to {q_max:g} is empty")

    measured = []
    for index, row in enumerate(rows):
        figures = _trim_row(row, index)
        if all(math.isfinite(value) for value in figures.values()):
            measured.append((row, figures))
    if not measured:
        reason = rows[0].get("reason", "no finite f0, q and gu")
        raise MeasureError(f"none of {len(rows)} rows has figures; first: {_describe(rows[0])} ({reason})")

    admissible = [(row, figures) for row, figures in measured
                  if q_min <= figures["q"] <= q_max and figures["gu"] >= gu_min]

    def nearest(item):
        row, figures = item
        return abs(figures["f0"] - f_target), -figures["gu"], row["f0_code"], row["q_code"]

    def q_margin(item):
        q = item[1]["q"]
        return (-min(math.log(q / q_min), math.log(q_max / q)), *nearest(item))

    close = [item for item in admissible if abs(item[1]["f0"] - f_target) <= f0_tolerance * f_target]
    if close:
        return dict(min(close, key=q_margin)[0])
    if admissible:
        return dict(min(admissible, key=nearest)[0])

    # nearest miss by the summed relative shortfall against the limits
    def miss(item):
        row, figures = item
        return (_shortfall(figures["q"], q_min) + _shortfall(-figures["q"], -q_max) + _shortfall(figures["gu"], gu_min),
                abs(figures["f0"] - f_target), row["f0_code"], row["q_code"])

    row, _ = min(measured, key=miss)
    raise NoAdmissibleRow(f"no admissible row among {len(rows)} (q {q_min:g} to {q_max:g}, gu at least {gu_min:g} S); "
                       f"nearest miss {_describe(row)}", dict(row))


def secant_search(phase_at, frequency, target, slope, tolerance=2e-3, steps=4):
    """The frequency at which phase_at(frequency), in rad, equals target: secant steps from frequency, the first
    with the slope given (rad/Hz). Every frequency tried is simulated, and the one returned is the last tried,
    whose phase error is within tolerance. Returns (frequency, phase error, slope of the last secant); raises
    when steps calls of phase_at leave the last error above tolerance."""
    frequency = _number(frequency, "frequency")
    target = _number(target, "target phase")
    slope = _number(slope, "slope")
    tolerance = _number(tolerance, "tolerance")
    if frequency <= 0 or slope == 0 or tolerance <= 0 or int(steps) != steps or steps < 1:
        raise MeasureError(f"secant search: frequency {frequency:g} Hz, slope {slope:g} rad/Hz, tolerance "
                           f"{tolerance:g} rad and {steps} steps; a positive frequency and tolerance, a slope and "
                           "at least one step needed")
    previous = None
    for calls in range(1, int(steps) + 1):
        phase = _number(phase_at(frequency), f"phase at {frequency:.9g} Hz")
        if previous is not None and frequency != previous[0]:
            secant = math.remainder(phase - previous[1], 2 * math.pi) / (frequency - previous[0])
            if math.isfinite(secant) and secant != 0:
                slope = secant
        error = math.remainder(phase - target, 2 * math.pi)
        if abs(error) <= tolerance:
            return frequency, error, slope
        previous = (frequency, phase)
        frequency = frequency - error / slope
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"phase error {error:.4g} rad at {previous[0]:.9g} Hz, simulated step {calls} of "
                               f"{int(steps)}, gives a next frequency of {frequency:.9g} Hz")
    raise MeasureError(f"phase error {error:.4g} rad at {previous[0]:.9g} Hz, the last of {int(steps)} simulated "
                       f"steps, is above the tolerance of {tolerance:g} rad")


@dataclass(frozen=True)
class ShiftLaw:
    """|relative f0 shift| = a A^2 + b A^4 of the drive amplitude A: third-order compression, and the fifth
    order where it shows."""
    a: float
    b: float = 0.0

    def shift(self, amplitude):
        return self.a * amplitude ** 2 + self.b * amplitude ** 4

    def amplitude(self, shift):
        shift = _number(shift, "shift")
        discriminant = self.a ** 2 + 4 * self.b * shift
        if not (shift > 0 and self.a > 0 and discriminant >= 0):
            raise MeasureError(f"shift law a={self.a:.6g}, b={self.b:.6g} never reaches {shift:g}")
        # the root of b x^2 + a x = shift in x = A^2 that stays finite as b goes to 0
        return math.sqrt(2 * shift / (self.a + math.sqrt(discriminant)))


def fit_shift_law(amplitudes, shifts, target=0.01):
    """The ShiftLaw through the two points whose |shift| lies nearest target; the square law alone through the
    nearest where there is one point or where the two give a law that does not reach target. A prediction of
    where to simulate next, never a figure."""
    amplitudes = _vector(amplitudes, "amplitudes", minimum=1)
    size = np.abs(_vector(shifts, "shifts", minimum=1))
    _same_length(amplitudes, size, ("amplitudes", "shifts"))
    target = _number(target, "target")
    usable = [index for index in np.argsort(np.abs(size - target), kind="stable")
              if size[index] > 0 and amplitudes[index] > 0]
    if not usable:
        raise MeasureError(f"no shift measured up to amplitude {amplitudes.max():.9g}")
    first = usable[0]
    square = ShiftLaw(size[first] / amplitudes[first] ** 2)
    second = next((index for index in usable[1:] if amplitudes[index] != amplitudes[first]), None)
    if second is None:
        return square

    powers = np.array([[amplitudes[index] ** 2, amplitudes[index] ** 4] for index in (first, second)])
    a, b = np.linalg.solve(powers, size[[first, second]])
    law = ShiftLaw(float(a), float(b))
    try:
        law.amplitude(target)
    except MeasureError:
        return square
    return law


def shift_amplitude(amplitudes, shifts, target=0.01, near=0.03):
    """Amplitude at which |relative f0 shift| reaches target. The simulated point nearest target must lie within
    near of it (relative to target). It is joined to the nearest point on the other side of target, or to the next
    nearest where none lies there, along the square law (amplitude squared linear in shift), so the figure lies
    between two simulated amplitudes or at most that small distance beyond one."""
    amplitudes = _vector(amplitudes, "amplitudes")
    shifts = _vector(shifts, "shifts")
    _same_length(amplitudes, shifts, ("amplitudes", "shifts"))
    _rising(amplitudes, "amplitudes")
    target = _number(target, "target")
    near = _number(near, "near")
    if target <= 0 or near < 0:
        raise MeasureError(f"target must be positive and near not negative, got {target:g} and {near:g}")

    size = np.abs(shifts)
    miss = np.abs(size / target - 1)
    first = int(np.argmin(miss))
    if miss[first] > near:
        raise MeasureError(f"no shift within {near:.3g} of {target:g} (relative): the nearest is {size[first]:.4g} "
                           f"at amplitude {amplitudes[first]:.9g}")
    others = [index for index in range(size.size) if index != first]
    across = [index for index in others if (size[index] - target) * (size[first] - target) < 0]
    second = min(across or others, key=lambda index: (abs(size[index] - target), index))
    rise = (size[second] - size[first]) / (amplitudes[second] - amplitudes[first])
    if not rise > 0:
        raise MeasureError(f"shift {size[first]:.4g} at amplitude {amplitudes[first]:.9g} and {size[second]:.4g} at "
                           f"{amplitudes[second]:.9g} does not grow with the drive")
    squares = amplitudes ** 2
    square = squares[first] + (target - size[first]) * (squares[second] - squares[first]) / (size[second] - size[first])
    if not square > 0:
        raise MeasureError(f"the square law through amplitudes {amplitudes[first]:.9g} and {amplitudes[second]:.9g} "
                           f"does not reach {target:g} at a real amplitude")
    return float(math.sqrt(square))
