import math
import os
import re

import numpy as np

from . import chain, model, search
from .probes import op_probes, read_probes, show
from .chain import F_TARGET, SimulationError
from .measure import MeasureError, read_wrdata

BOLTZMANN = 1.380649e-23
PIN_OHMS = 1e3
AGREEMENT = 0.01
GAMMA_RANGE = (0.3, 3.0)
OUTPUT_DESIGN = 10e-6
START_STOP = 3e-6
# the start-up transient's step is capped at 10 ns, which still puts 20 steps on the 200 ns supply ramp; the
# benches read only the settled means
START_STEP = 10e-9
AC_OPERATING_POINT = "AC Operating Point"
SOURCE_CARDS = ("xrsp", "xrsn", "xccp", "xccn")
MIXER_CARDS = ("xcm1p", "xcm2p", "xrmp", "xcm1n", "xcm2n", "xrmn", "vmid")

# the die's blocks in the order in which every block deck places them, ahead of any other kit device. The kit
# draws each device's mismatch as ngspice expands the deck, device by device in the order of the cards (depth
# first), so a block takes the same draws in every deck of a sample only where the same kit devices stand ahead
# of it. res_core comes first, so that res_core alone needs no other block. The chain keeps the top cell's order,
# so a sample here is not the chain's die of the same seed
DIE = ("xcore", "xbias", "xdac", "xgm", "xbuf")
DRAWS = ("delvto", "factuo")

# from the default start Newton cuts M2 off and loses each gyrator's dc loop, as in the chain's fixture
NODESET = ".nodeset v(tankp)=0.8 v(tankn)=0.8 v(xcore.yp)=0.35 v(xcore.yn)=0.35"


def _top_cards(top=None):
    text = top if top is not None else chain.TOP.read_text()
    body = re.search(r"(?ms)^\.subckt lorgyrotank\b.*?\n(.*?)^\.ends", text)
    if not body:
        raise SimulationError("die: no lorgyrotank subcircuit in the top netlist")
    placed = {}
    for line in body[1].splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            placed[words[0].lower()] = words
    if sorted(placed) != sorted(DIE):
        raise SimulationError(f"die: the top cell places {', '.join(sorted(placed))}, not {', '.join(sorted(DIE))}")
    return placed


def die(moved=None, top=None):
    """The die's five blocks as the top cell wires them, vss on ground, each instance's nets renamed as moved gives
    ({instance: {net: new net}})."""
    moved = moved or {}
    placed = _top_cards(top)
    unknown = sorted(set(moved) - set(DIE))
    if unknown:
        raise SimulationError(f"die: no block {', '.join(unknown)}")
    cards = []
    for name in DIE:
        words, renamed = placed[name], moved.get(name, {})
        missing = sorted(set(renamed) - set(words[1:-1]))
        if missing:
            raise SimulationError(f"die: {name} has no net {', '.join(missing)}")
        nets = [renamed.get(net, "0" if net == "vss" else net) for net in words[1:-1]]
        cards.append(" ".join([name, *nets, words[-1]]))
    return cards


def die_devices(netlist, names=DIE, top=None):
    """Per named block of the die, the last transistor of its cell as ngspice names it."""
    placed = _top_cards(top)
    found = {}
    for name in names:
        words = placed[name]
        cell = words[-1]
        body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", netlist)
        if not body:
            raise SimulationError(f"die: no {cell} subcircuit in the netlist")
        last = [line.split() for line in body[1].splitlines()
                if len(line.split()) > 5 and line.split()[5].lower().startswith("sg13_lv_")]
        if not last:
            raise SimulationError(f"die: no transistor in {cell}")
        found[name] = f"n.{name}.{last[-1][0].lower()}.n{last[-1][5].lower()}"
    return found


def draw_cards(netlist, names):
    """Cards that print the drawn values of the named blocks' last transistors, for read_draws."""
    devices = die_devices(netlist, names)
    return [card for name in names for card in (f"echo draws {name}", f"show {devices[name]} : {' '.join(DRAWS)}")]


def read_draws(log, names):
    """{block: (delvto, factuo)} as the deck's draw cards printed them."""
    found = {}
    for name in names:
        section = re.search(rf"(?ms)^draws {re.escape(name)}\s*$(.*?)(?=^draws |\Z)", log)
        if not section:
            raise SimulationError(f"draws: none printed for {name}")
        values = []
        for value in DRAWS:
            lines = re.findall(rf"(?m)^\s*{value}\s+(\S+)\s*$", section[1])
            if not lines:
                raise SimulationError(f"draws: no {value} printed for {name}")
            try:
                values.append(float(lines[0]))
            except ValueError:
                raise SimulationError(f"draws: {value} of {name} is not a number ({lines[0]!r})") from None
        found[name] = tuple(values)
    return found


def one_die(logs):
    """Each block's drawn values, which must be the same in every deck where the block stands ({deck: (log,
    blocks in it)})."""
    found = {}
    for deck, (log, names) in logs.items():
        for name, values in read_draws(log, names).items():
            if found.setdefault(name, (deck, values))[1] != values:
                raise SimulationError(f"draws: {name} takes {values} in {deck} but {found[name][1]} in "
                                      f"{found[name][0]}: not one die")
    return {name: values for name, (_, values) in found.items()}


def printed(log, names):
    """Values printed as 'name = value' lines, one line for each name and nothing else on it."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?mi)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(lines) != 1:
            raise SimulationError(f"printed: {len(lines)} lines for {name}, one expected")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise SimulationError(f"printed: {name} is not a number ({lines[0]!r})") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"printed: {name} is not finite ({lines[0]!r})")
    return found


def probed(log, tag, probes):
    try:
        return read_probes(log, tag, probes)
    except ValueError as error:
        raise SimulationError(f"probes: a value at {tag} is not a number ({error})") from None


def fixture_cards(vdd, names):
    """Cards of the chain's test fixture by instance name, their values resolved."""
    cards = {line.split()[0].lower(): line for line in chain.fixture(vdd, 0, 0).split("\n") if line.split()}
    missing = [name for name in names if name not in cards]
    if missing:
        raise SimulationError(f"fixture has no card {', '.join(missing)}")
    return [cards[name] for name in names]


def block_deck(site, title, body, control, cells=True):
    includes = [f'.include "{site.header}"', *([f'.include "{site.netlist}"'] if cells else [])]
    return "\n".join([title, *includes, *body, ".control", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=10", *control, "quit", ".endc", ".end", ""])


def save_card(vectors):
    """One save card for the vectors that a deck reads. A device's own values (@...) are asked of the device, so
    they need no saving."""
    return "save " + " ".join(dict.fromkeys(vector for vector in vectors if not vector.startswith("@")))


def ac_operating_point(tag):
    """Cards after an ac that make its own operating point the current plot, marked with tag. ngspice solves the
    operating point again for every ac, and option keepopinfo keeps that solution as a plot, so no op of its own is
    run before the ac."""
    return ["setplot previous", f"echo plot {tag} $curplotname"]


def on_ac_operating_point(log, tag):
    """The values printed at tag come from the operating point of the ac before them."""
    found = re.findall(rf"(?m)^plot {re.escape(tag)} (.*?)\s*$", log)
    if found != [AC_OPERATING_POINT]:
        raise SimulationError(f"probes: the values at {tag} are not read on the ac's operating point "
                              f"({', '.join(found) or 'no plot line'})")


def start_cards(vectors, stop=START_STOP):
    """A transient from a supply ramp, with each vector's mean over its last sixth and over the sixth before."""
    cards = ["option method=gear", f"tran {START_STEP:g} {stop:g} uic"]
    for name, vector in vectors.items():
        cards += [f"meas tran start_{name} avg {vector} from={stop * 5 / 6:g} to={stop:g}",
                  f"meas tran settle_{name} avg {vector} from={stop * 4 / 6:g} to={stop * 5 / 6:g}"]
    cards += [f"print {kind}_{name}" for name in vectors for kind in ("start", "settle")]
    return cards + ["destroy all"]


def started(log, vectors, stop=START_STOP):
    """The settled transient values, which every operating point of the deck is held to."""
    values = printed(log, [f"{kind}_{name}" for name in vectors for kind in ("start", "settle")])
    found = {}
    for name in vectors:
        start, settle = values[f"start_{name}"], values[f"settle_{name}"]
        if abs(settle - start) > AGREEMENT * abs(start):
            raise SimulationError(f"start: {vectors[name]} has not settled by {stop * 1e6:g} us "
                                  f"({settle:.6g} then {start:.6g})")
        found[name] = start

    # a reference that never starts would agree with an operating point at zero current as well
    if found["ls"] < OUTPUT_DESIGN / 2:
        raise SimulationError(f"start: the reference has not started, i(vls) {found['ls'] * 1e6:.4g} uA after "
                              f"{stop * 1e6:g} us")
    return found


def hold(name, value, start, where):
    if abs(value - start) > AGREEMENT * abs(start):
        raise SimulationError(f"start: {name} {where} reads {value:.6g} at its operating point against {start:.6g} "
                              "after the supply ramp: not the started reference")


def f0_pins(vdd, code):
    return [card for card in search._pins(vdd, code, 0) if card.startswith("alter vpin_f0_")]


CURRENT_PROBES = {"i_core": "i(vicore)", "i_ls": "i(vls)", "v_icore": "v(icore)"}
CURRENT_START = {"core": "i(vicore)", "ls": "i(vls)"}


def read_currents(log, codes):
    """Per code the current into the core's diode, the level-shift current and the diode's node voltage."""
    return {code: probed(log, f"code_{code}", CURRENT_PROBES) for code in codes}


def core_currents(site, codes=chain.F0_CODES):
    """The die as the top wires it, q pins low: the DAC's output into the core's diode through vicore and the
    level-shift current into the core through vls."""
    codes = list(codes)
    if not codes or any(code not in chain.F0_CODES for code in codes):
        raise SimulationError(f"currents: f0 codes out of range: {codes}")
    netlist = site.netlist.read_text()
    length = chain.rppd_length(PIN_OHMS, 1e-6)
    core = {"q_0": "0", "q_1": "0", "q_2": "0", "icore": "core_load", "ib_ls": "ls_load"}
    body = [f"vsup vdd 0 dc {site.vdd:g} pwl(0 0 200n {site.vdd:g})", *die({"xcore": core}),
            "vicore core_load icore dc 0", "vls ib_ls ls_load dc 0", NODESET]
    for bit, level in enumerate(chain.bits(codes[0], 5)):
        body += [f"vpin_f0_{bit} pin_f0_{bit} 0 dc {level * site.vdd:g}",
                 f"xrpin_f0_{bit} pin_f0_{bit} f0_{bit} 0 rppd w=1u l={length:.4g} m=1 b=0"]

    # the constant-gm loop also holds at zero current, so every operating point is held to a transient
    # from a supply ramp at the first code
    control = [save_card([*CURRENT_START.values(), *CURRENT_PROBES.values()]), *start_cards(CURRENT_START)]
    for code in codes:
        control += f0_pins(site.vdd, code) + op_probes(f"code_{code}", CURRENT_PROBES)
    control += draw_cards(netlist, DIE)
    log = chain.run(site, "core_currents", block_deck(site, "core currents", body, control)).read_text()
    start = started(log, CURRENT_START)
    found = read_currents(log, codes)
    first = found[codes[0]]
    hold("i(vicore)", first["i_core"], start["core"], f"at code {codes[0]}")
    for code in codes:
        hold("i(vls)", found[code]["i_ls"], start["ls"], f"at code {code}")

    figures = {f"i_core_ua_{code}": found[code]["i_core"] * 1e6 for code in codes}
    levels = [found[code]["i_ls"] for code in codes]
    figures |= {"i_ls_ua": first["i_ls"] * 1e6, "i_ls_spread_pct": (max(levels) - min(levels)) / first["i_ls"] * 100,
                "v_icore_min_v": min(found[code]["v_icore"] for code in codes),
                "v_icore_max_v": max(found[code]["v_icore"] for code in codes),
                "start_core_ua": start["core"] * 1e6}
    steps = [found[b]["i_core"] - found[a]["i_core"] for a, b in zip(codes, codes[1:]) if b == a + 1]
    if steps:
        figures |= {"dac_step_min_ua": min(steps) * 1e6, "dac_step_max_ua": max(steps) * 1e6}
    show(figures)
    return found


STAGE_PROBES = {"gm_out_p": "i(vgmp)", "gm_out_n": "i(vgmn)", "i_gm": "@n.xgm.xm1.nsg13_lv_nmos[ids]",
                "i_buf": "@n.xbuf.xm1.nsg13_lv_nmos[ids]", "ls": "i(vls)", "supply": "i(vsup)"}
STAGE_START = {"ls": "i(vls)", "supply": "i(vsup)"}
STAGE_VECTORS = ("i(vgmp)", "v(gm_xp)", "i(vbufp)", "v(buf_xp)")
BAND_POINTS = 11
BAND_VECTORS = ("v(outp)", "v(outn)")
BAND_FILES = {"buffer_gain": BAND_VECTORS, "gm_in_noise": ("onoise_spectrum",), "buffer_noise": ("onoise_spectrum",)}


def band_cards():
    """The buffer's gain from the tanks over the noise band, then gm_in's and the buffer's output noise there.
    The ac runs keep vsp at no ac value, so that the tank sources alone drive them, and noise wants one. A noise
    analysis runs only under save all."""
    sweep = f"lin {BAND_POINTS} {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g}"

    def write(name):
        return f"wrdata {name}.txt {' '.join(BAND_FILES[name])}"

    return [f"ac {sweep}", write("buffer_gain"), "alter vsp acmag = 1", "save all",
            f"noise v(gm_noise) vsp {sweep}", "setplot previous", write("gm_in_noise"),
            f"noise v(outp,outn) vsp {sweep}", "setplot previous", write("buffer_noise")]


def read_band(folder):
    data = {name: read_wrdata(folder / f"{name}.txt") for name in BAND_FILES}
    expected = np.linspace(*model.NOISE_BAND, BAND_POINTS)
    for name, values in data.items():
        if values["frequency"].size != BAND_POINTS or not np.allclose(values["frequency"].real, expected, rtol=1e-9):
            raise MeasureError(f"{name}.txt: not the {BAND_POINTS} frequencies of the noise band")
    for name, vectors in BAND_FILES.items():
        missing = [vector for vector in vectors if vector not in data[name]]
        if missing:
            raise MeasureError(f"{name}.txt: no vector {', '.join(missing)}")
    plus, minus = BAND_VECTORS
    gain = data["buffer_gain"][plus] - data["buffer_gain"][minus]
    return model.Stages(expected, np.asarray(gain, complex), data["gm_in_noise"]["onoise_spectrum"].real ** 2,
                        data["buffer_noise"]["onoise_spectrum"].real ** 2)


def read_stages(path):
    data = read_wrdata(path)
    missing = [name for name in STAGE_VECTORS if name not in data]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    if data["frequency"].size != 1:
        raise MeasureError(f"{path}: {data['frequency'].size} frequencies, one expected")
    return {"gm_in": -complex(data["i(vgmp)"][0] / data["v(gm_xp)"][0]),
            "buffer": -complex(data["i(vbufp)"][0] / data["v(buf_xp)"][0]), "frequency": data["frequency"].real[0]}


def stage_admittance(site, v_tank, i_gm=None, i_buf=None, frequency=F_TARGET, band=False):
    """Admittance that gm_in and buffer each put on one tank node in the differential mode at the tank's dc level,
    both fed by the bias block, and the dc current that gm_in drives into each tank node; with band, the stages'
    gain and noise over the noise band as well (model.Stages). i_gm and i_buf, where given, are the bias currents
    expected in each block's input diode; a reading more than 1 % off fails. The rest of the die stands apart:
    res_core with its own tanks and q pins low, fed by the DAC at code 0."""
    netlist = site.netlist.read_text()
    moved = {"xcore": {"q_0": "0", "q_1": "0", "q_2": "0", "ib_ls": "ls_load"},
             "xdac": {f"f0_{bit}": "0" for bit in range(5)},
             "xgm": {"tankp": "gm_xp", "tankn": "gm_xn"}, "xbuf": {"tankp": "buf_xp", "tankn": "buf_xn"}}
    body = [f"vsup vdd 0 dc {site.vdd:g} pwl(0 0 200n {site.vdd:g})", *die(moved), "vls ib_ls ls_load dc 0", NODESET,
            "vsp sp 0 dc 0", "vsn sn 0 dc 0", *fixture_cards(site.vdd, SOURCE_CARDS + MIXER_CARDS),
            "hgm gm_noise 0 poly(2) vgmp vgmn 0 0.5 -0.5"]
    for name, net in (("vgm", "gm_x"), ("vbuf", "buf_x")):
        body += [f"{name}p {net}p 0 dc {v_tank:g} ac 0.5", f"{name}n {net}n 0 dc {v_tank:g} ac 0.5 180"]
    # the supply current holds every block's operating point to the started one
    saved = [*STAGE_START.values(), *STAGE_PROBES.values(), *STAGE_VECTORS, *(BAND_VECTORS if band else ())]
    control = ["option keepopinfo", save_card(saved),
               *start_cards(STAGE_START), f"ac lin 1 {frequency:g} {frequency:g}",
               f"wrdata stages.txt {' '.join(STAGE_VECTORS)}", *ac_operating_point("stages"), "echo probes stages",
               *[f"print {probe}" for probe in STAGE_PROBES.values()], *draw_cards(netlist, DIE),
               *(band_cards() if band else [])]
    log = chain.run(site, "stages", block_deck(site, "stage admittance", body, control)).read_text()
    start = started(log, STAGE_START)
    on_ac_operating_point(log, "stages")
    values = probed(log, "stages", STAGE_PROBES)
    for name, vector in STAGE_START.items():
        hold(vector, values[name], start[name], f"at {v_tank:g} V")
    found = read_stages(site.folder / "stages.txt")
    if abs(found["frequency"] - frequency) > 1e-6 * frequency:
        raise SimulationError(f"stages: the ac ran at {found['frequency']:g} Hz, not {frequency:g} Hz")

    for name, expected in (("i_gm", i_gm), ("i_buf", i_buf)):
        if expected is not None and abs(values[name] - expected) > AGREEMENT * abs(expected):
            raise SimulationError(f"stages: {name} reads {values[name] * 1e6:.4g} uA against {expected * 1e6:.4g} "
                                  "uA expected")
    omega = 2 * math.pi * frequency
    figures = {}
    for block in ("gm_in", "buffer"):
        figures |= {f"{block}_g_us": found[block].real * 1e6, f"{block}_c_ff": found[block].imag / omega * 1e15}
    figures |= {"gm_in_dc_out_p_ua": values["gm_out_p"] * 1e6, "gm_in_dc_out_n_ua": values["gm_out_n"] * 1e6,
                "ib_gm_ua": values["i_gm"] * 1e6, "ib_buf_ua": values["i_buf"] * 1e6}
    stages = read_band(site.folder) if band else None
    if band:
        middle = BAND_POINTS // 2
        figures |= {"buffer_gain_450mhz": abs(stages.gain[middle]),
                    "gm_in_noise_450mhz_pa_rthz": math.sqrt(stages.gm_in[middle]) * 1e12,
                    "buffer_noise_450mhz_nv_rthz": math.sqrt(stages.buffer[middle]) * 1e9}
    show(figures)
    return {"gm_in": found["gm_in"], "buffer": found["buffer"], "dc_out": (values["gm_out_p"], values["gm_out_n"]),
            "band": stages}


def corner_temperature(header, announced=None):
    """The .temp of a corner header, which must agree with the sign-off tool's SIGNOFF_TEMP where that is set."""
    found = re.findall(r"(?mi)^\.temp\s+(\S+)\s*$", header)
    if len(found) != 1:
        raise SimulationError(f"noise: {len(found)} .temp lines in the corner header, one expected")
    try:
        temp = float(found[0])
    except ValueError:
        raise SimulationError(f"noise: .temp {found[0]!r} is not a number") from None
    if announced is not None:
        try:
            agrees = float(announced) == temp
        except ValueError:
            raise SimulationError(f"noise: SIGNOFF_TEMP {announced!r} is not a number") from None
        if not agrees:
            raise SimulationError(f"noise: the header's .temp {temp:g} differs from SIGNOFF_TEMP {announced}")
    return temp


def read_noise(path, frequency):
    data = read_wrdata(path)
    if "onoise_spectrum" not in data:
        raise MeasureError(f"{path}: no vector onoise_spectrum")
    freq = data["frequency"].real
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{path}: {frequency:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(frequency, freq, data["onoise_spectrum"].real ** 2))


def noise_factor(density, gm, celsius):
    return density / (4 * BOLTZMANN * (celsius + 273.15) * gm)


CHANNEL_DECK = chain.ROOT / "benches" / "channel_noise.sp"
NOISE_DEVICES = {"m1": "nmos", "level": "nmos", "m2": "pmos", "mx": "pmos", "my1": "pmos"}


def filled(path, site, values):
    """A plain deck of benches/ with the corner header after its title and each .param set from values; a
    parameter that the deck does not declare, or one that it declares and values lacks, fails."""
    lines = path.read_text().split("\n")
    declared = [re.match(r"\.param\s+(\w+)", line)[1] for line in lines if line.startswith(".param")]
    if sorted(declared) != sorted(values):
        raise SimulationError(f"{path.name}: parameters {sorted(declared)} against {sorted(values)} given")
    out = [lines[0], f'.include "{site.header}"']
    for line in lines[1:]:
        if line.startswith(".param"):
            name = re.match(r"\.param\s+(\w+)", line)[1]
            value = values[name]
            line = f".param {name} = {value if isinstance(value, str) else f'{value:.6g}'}"
        out.append(line)
    return "\n".join(out)


def channel_noise_factors(site, biases, sizes, frequency=F_TARGET):
    """gamma = S_id / (4 k T gm) of one finger of each noise device of the core, from benches/channel_noise.sp at
    the device's bias (volts, source to gate and drain) and its drawn width and length."""
    values = {}
    for device, kind in NOISE_DEVICES.items():
        prefix = ("vgs", "vds") if kind == "nmos" else ("vsg", "vsd")
        gate, drain = biases[device]
        width, length = sizes[device]
        values |= {f"{prefix[0]}_{device}": gate, f"{prefix[1]}_{device}": drain, f"w_{device}": width,
                   f"l_{device}": length}
    log = chain.run(site, "channel_noise", filled(CHANNEL_DECK, site, values)).read_text()
    probes = {f"{quantity}_{device}": f"@n.x{device}.nsg13_lv_{kind}[{quantity}]"
              for device, kind in NOISE_DEVICES.items() for quantity in ("gm", "ids")}
    found = probed(log, "devices", probes)
    celsius = corner_temperature(site.header.read_text(), os.environ.get("SIGNOFF_TEMP"))
    gammas, figures = {}, {}
    for device in NOISE_DEVICES:
        density = read_noise(site.folder / f"noise_{device}.txt", frequency)
        gm = found[f"gm_{device}"]
        gammas[device] = noise_factor(density, gm, celsius)
        figures |= {f"{device}_finger_gm_ms": gm * 1e3, f"{device}_finger_id_ua": abs(found[f"ids_{device}"]) * 1e6,
                    f"{device}_gamma": gammas[device]}
    show(figures)
    outside = {device: gamma for device, gamma in gammas.items() if not GAMMA_RANGE[0] <= gamma <= GAMMA_RANGE[1]}
    if outside:
        raise SimulationError(f"noise: gamma outside {GAMMA_RANGE[0]:g} to {GAMMA_RANGE[1]:g} for "
                              + ", ".join(f"{device} ({gamma:.4g})" for device, gamma in outside.items()))
    return gammas
