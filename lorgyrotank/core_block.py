import math
import re

from . import blocks, chain, model
from .chain import F_TARGET, SimulationError
from .measure import MeasureError, read_wrdata
from .probes import show

# the die's first block, so res_core alone takes the same draws as in the decks that hold the whole die
CORE = "xcore vdd 0 tankp tankn q_0 q_1 q_2 icore ils res_core"

# nets of one side by role, the side's letter appended; the shared nets are ground in the differential mode
ROLES = {"tank": "x", "g1": "g1", "w": "w", "y": "y", "z": "z", "ym": "ym", "a1": "a1", "a2": "a2", "a4": "a4"}
SHARED = {"vdd", "vss", "0", "icore", "ils", "vcas", "vbpc", "s0", "s1", "s2", "q_0", "q_1", "q_2"}
BRANCHES = ("a1", "a2", "a4")

# a device's role: its kind, gate net and channel nets, each given as a role of its own side or a shared net
DEVICES = {"m1": ("nmos", "g1", {"w", "vss"}), "m1c": ("nmos", "vcas", {"w", "y"}),
           "m2": ("pmos", "z", {"x", "vss"}), "mx": ("pmos", "icore", {"x", "vdd"}),
           "my1": ("pmos", "icore", {"ym", "vdd"}), "my2": ("pmos", "vbpc", {"y", "ym"}),
           "level": ("nmos", "ils", {"g1", "vss"})}
# ngspice reports a transistor's values with its source where the channel's source is, whichever way the
# netlist names it; the switches carry no dc and are taken as named
SOURCES = {"m1": "vss", "m1c": "w", "m2": "x", "mx": "vdd", "my1": "vdd", "my2": "ym", "level": "vss"}
TERMINALS = "dgsb"
INTRINSIC = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
MOS_VALUES = ("gm", "gds", "gmb", *INTRINSIC, "cgsol", "cgdol", "cjs", "cjd", "gjs", "gjd")
# a kit resistor (r3_cmc) conducts 1 / r_dc at its operating point in an ac: its r_ac is the body alone, without
# the two end contacts, and reads 2 % low for Rf (one-resistor deck in tests/test_core_block.py)
RESISTANCE = "r_dc"
SHOWN = (*MOS_VALUES, RESISTANCE, "capacitance")
VOLTAGES = {f"v.{net}": f"v(xcore.{net})"
            for net in ("s0", "s1", "s2", "g1p", "g1n", "wp", "wn", "yp", "yn", "zp", "ymp")}
VOLTAGES |= {"v.tankp": "v(tankp)", "v.tankn": "v(tankn)", "v.icore": "v(icore)", "v.ils": "v(ils)"}
AC_VECTORS = ("v(xcore.g1p)", "v(tankp)", "v(xcore.g1n)", "v(tankn)", "v(xcore.wp)", "v(xcore.yp)", "v(xcore.zp)")

# a row's capacitance to another node of its side, by the row's role and the other's, and the parameter of
# model.Side that holds it; a pair that the model writes with one value for both rows takes the mean of the two
DIRECTED = {("x", "z"): "c_xz", ("z", "x"): "c_zx", ("w", "y"): "c_wy", ("y", "w"): "c_yw", ("w", "g1"): "c_gd1",
            ("x", "g1"): "c_ls"}
SHARED_PAIRS = {frozenset(("x", "y")): "c_xy", frozenset(("y", "z")): "c_f"}
TO_GROUND = {"x": "c_t", "w": "c_w", "y": "c_2", "z": "c_1"}
CAPACITANCES = ("c_t", "c_xz", "c_zx", "c_xy", "c_ls", "c_w", "c_gd1", "c_wy", "c_yw", "c_2", "c_f", "c_1")


def role(net):
    """(side, role) of a side's net, (None, net) of a shared one."""
    net = net.lower()
    if net[-1:] in ("p", "n") and net[:-1] in ROLES:
        return net[-1], ROLES[net[:-1]]
    if net in SHARED or net.startswith("net_"):
        return None, net
    raise SimulationError(f"core block: net {net} is neither a side's nor a shared one")


class Netlist:
    """The extracted res_core: its transistors, resistors, MIM capacitors and wiring capacitances."""

    def __init__(self, text):
        body = re.search(r"(?ims)^\.subckt\s+res_core\b.*?$(.*?)^\.ends", text)
        if not body:
            raise SimulationError("core block: no res_core subcircuit in the netlist")
        self.text = text
        self.mos, self.resistors, self.mims, self.wiring = [], [], [], []
        self.sizes = {}
        for line in body[1].splitlines():
            words = line.lower().split()
            if not words or words[0].startswith(("*", "+", ".")):
                continue
            name = words[0]
            model_name = next((word for word in words if word.startswith(("sg13_lv_", "rppd", "rhigh", "cap_cmim"))), None)
            if name.startswith("x") and model_name and model_name.startswith("sg13_lv_"):
                self.mos.append((name, model_name.removeprefix("sg13_lv_"), *words[1:5]))
                self.sizes[name] = tuple(next((word.split("=", 1)[1] for word in words if word.startswith(key)), None)
                                         for key in ("w=", "l="))
            elif name.startswith("x") and model_name in ("rppd", "rhigh"):
                self.resistors.append((name, model_name, words[1], words[2]))
            elif name.startswith("x") and model_name == "cap_cmim":
                self.mims.append((name, words[1], words[2]))
            elif name.startswith("c"):
                self.wiring.append((words[1], words[2], _value(words[3])))
            elif not name.startswith("rfloat"):
                raise SimulationError(f"core block: card {name} not understood")
        self.mos = [device for device in self.mos if _touches_side(device[2:])]
        if not self.mos or not self.resistors or not self.mims:
            raise SimulationError("core block: no transistors, resistors or MIM capacitors on the sides' nets")
        self.names = self.devices()

    def finger(self, wanted):
        """Width and length of the first finger of side p in the role wanted."""
        for name, kind, drain, gate, source, _ in self.mos:
            if device_role(kind, gate, {drain, source}) == ("p", wanted):
                if None in self.sizes[name]:
                    raise SimulationError(f"core block: {name} has no w or l")
                return self.sizes[name]
        raise SimulationError(f"core block: no {wanted} on side p")

    def devices(self):
        """The names that ngspice's show gives each device of the core."""
        names = {name: f"n.xcore.{name}.nsg13_lv_{kind}" for name, kind, *_ in self.mos}
        names |= {name: f"n.xcore.{name}.nr1" for name, *_ in self.resistors}
        return names | {name: f"c.xcore.{name}.c1" for name, *_ in self.mims}


def read_show(log, tag):
    """Device values that ngspice's show printed after 'probes TAG': {device: {value: number}}; a value the
    device does not have prints as question marks and is left out."""
    section = re.search(rf"(?ms)^probes {re.escape(tag)}\s*$(.*?)(?=^probes |\Z)", log)
    if not section:
        raise SimulationError(f"core block: no values printed at {tag}")
    found, columns = {}, []
    for line in section[1].splitlines():
        words = line.split()
        if len(words) < 2:
            continue
        if words[0] == "device":
            columns = words[1:]
            for name in columns:
                found.setdefault(name, {})
        elif words[0] in SHOWN and len(words) == len(columns) + 1:
            for name, text in zip(columns, words[1:]):
                if not text.startswith("?"):
                    try:
                        found[name][words[0]] = float(text)
                    except ValueError:
                        raise SimulationError(f"core block: {words[0]} of {name} reads {text!r} at {tag}") from None
    return found


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
    found = re.fullmatch(r"([-+0-9.e]+)([fpnuma]?)", text)
    if not found:
        raise SimulationError(f"core block: capacitance {text} not understood")
    return float(found[1]) * scale.get(found[2], 1.0)


def _touches_side(nets):
    return any(role(net)[0] for net in nets)


def device_role(kind, gate, channel):
    """The side of a transistor and its role, a name of DEVICES or switch_ and its branch for a Q switch."""
    sides = {role(net)[0] for net in (gate, *channel)} - {None}
    if len(sides) != 1:
        raise SimulationError(f"core block: a {kind} joins both sides or neither ({gate}, {sorted(channel)})")
    side = sides.pop()
    named = {role(net)[1] for net in channel}
    for name, (role_kind, role_gate, role_channel) in DEVICES.items():
        if kind == role_kind and role(gate)[1] == role_gate and named == role_channel:
            return side, name
    if kind == "nmos" and gate in ("s0", "s1", "s2") and "z" in named and named & set(BRANCHES):
        return side, f"switch_{(named & set(BRANCHES)).pop()}"
    raise SimulationError(f"core block: a {kind} with gate {gate} and channel {sorted(channel)} has no role")


class Sides:
    """Capacitances and conductances of both sides, gathered by role."""

    def __init__(self, switches_on):
        self.switches_on = switches_on
        buckets = [f"{branch}.{other}" for branch in BRANCHES for other in ("y", "z", "ground")]
        self.values = {side: dict.fromkeys(CAPACITANCES + tuple(buckets), 0.0) for side in "pn"}
        self.left_out = {}

    def merged(self, side_role):
        """A branch node joins Y while its switch is off and stands as its own node while it is on, to be
        eliminated once its capacitances are known (Sides.branch). The Y source's inner node moves by about
        gds / gm of Y's swing under its cascode, so it is taken as ground."""
        side, name = side_role
        if side and name in BRANCHES and not self.switches_on[name]:
            return side, "y"
        if name == "ym":
            return None, "ym"
        return side, name

    def branch(self, side, name, g_resistor, g_switch, omega):
        """An on branch node between its resistor to Y and its switch to Z, eliminated at omega: its capacitance
        to ground and the capacitances beside the resistor and the switch give Y-Z, Y and Z admittances."""
        values = self.values[side]
        y_resistor = g_resistor + 1j * omega * values[f"{name}.y"]
        y_switch = g_switch + 1j * omega * values[f"{name}.z"]
        y_node = 1j * omega * values[f"{name}.ground"]
        total = y_resistor + y_switch + y_node
        return y_resistor * y_switch / total, y_resistor * y_node / total, y_switch * y_node / total

    def node(self, net):
        """A net's node in the differential mode, None for ground."""
        side, name = self.merged(role(net))
        return (side, name) if side else None

    def place(self, net_a, net_b, farads):
        """A capacitance between two nets, the same in both rows."""
        node_a, node_b = self.node(net_a), self.node(net_b)
        self.row(node_a, node_b, farads)
        self.row(node_b, node_a, farads)

    def row(self, node, other, farads):
        """node's row takes farads to other (None for ground). Between the sides, a role and its twin swing in
        antiphase, so the row takes twice the capacitance to ground; another role of the other side is taken as
        ground."""
        if node is None:
            return
        side, name = node
        if name in BRANCHES:
            if other is not None and other[0] == side and other[1] in ("y", "z"):
                self.values[side][f"{name}.{other[1]}"] += farads / 2
            elif other is None or other[0] != side:
                self.values[side][f"{name}.ground"] += 2 * farads if other and other[1] == name else farads
            else:
                self.row((side, "z"), other, farads)
            return
        if other is not None and other[0] == side and other[1] in BRANCHES:
            if name in ("y", "z"):
                self.values[side][f"{other[1]}.{name}"] += farads / 2
            else:
                self.row(node, (side, "z"), farads)
            return
        if other is None:
            self.ground(side, name, farads)
        elif other[0] != side:
            self.ground(side, name, 2 * farads if other[1] == name else farads)
        elif other[1] != name:
            pair = (name, other[1])
            if pair in DIRECTED:
                self.values[side][DIRECTED[pair]] += farads
            elif frozenset(pair) in SHARED_PAIRS:
                self.values[side][SHARED_PAIRS[frozenset(pair)]] += farads / 2
            elif name != "g1":
                self._leave(f"{name}-{other[1]}", farads)

    def ground(self, side, name, farads):
        if name in TO_GROUND:
            self.values[side][TO_GROUND[name]] += farads
        else:
            self._leave(f"{name}-ground", farads)

    def _leave(self, pair, farads):
        self.left_out[pair] = self.left_out.get(pair, 0.0) + farads / 2


def mos_capacitances(drain, gate, source, bulk, values, node):
    """A transistor's capacitances: its intrinsic charge matrix gathered onto the nodes of its terminals (node()
    names each, None for ground) as rows, (node, other node, farads) with None for ground, each row keeping its own
    transcapacitances; then its overlap and junction capacitances as branches between nets."""
    nets = dict(zip(TERMINALS, (drain, gate, source, bulk)))
    nodes = {terminal: node(net) for terminal, net in nets.items()}
    matrix = {}
    for row in TERMINALS:
        for column in TERMINALS:
            value = values[f"c{row}{column}"] if row == column else -values[f"c{row}{column}"]
            key = (nodes[row], nodes[column])
            matrix[key] = matrix.get(key, 0.0) + value
    named = sorted({key for key in nodes.values() if key is not None})
    rows = []
    for a in named:
        coupling = {b: -matrix.get((a, b), 0.0) for b in named if b != a}
        rows.append((a, None, matrix.get((a, a), 0.0) - sum(coupling.values())))
        rows += [(a, b, value) for b, value in coupling.items()]
    branches = [(gate, source, values["cgsol"]), (gate, drain, values["cgdol"]), (source, bulk, values["cjs"]),
                (drain, bulk, values["cjd"])]
    return rows, branches


def _device(shown, netlist, name, wanted):
    """ngspice's show cuts a device's name to the width of its column."""
    device = netlist.names[name]
    keys = [device[:width] for width in sorted({len(key) for key in shown}, reverse=True) if device[:width] in shown]
    values = shown[keys[0]] if keys else {}
    missing = [value for value in wanted if value not in values]
    if missing:
        raise SimulationError(f"core block: {device} shows no {', '.join(missing)}")
    return {value: values[value] for value in wanted}


def sides_at(netlist, shown, values, ratios, stage, gammas):
    """model.Side of each side from one operating point's device values (shown) and node voltages (values)."""
    vdd_half = max(values["v.s0"], values["v.s1"], values["v.s2"]) / 2
    switches_on = {branch: values[f"v.s{bit}"] > vdd_half for bit, branch in enumerate(BRANCHES)}
    sides = Sides(switches_on)
    sums = {side: {} for side in "pn"}

    def add(side, key, value):
        sums[side][key] = sums[side].get(key, 0.0) + value

    for name, kind, drain, gate, source, bulk in netlist.mos:
        device = _device(shown, netlist, name, MOS_VALUES)
        side, part = device_role(kind, gate, {drain, source})
        for quantity in ("gm", "gds", "gmb"):
            add(side, f"{part}.{quantity}", device[quantity])
        if part in SOURCES and role(source)[1] != SOURCES[part]:
            drain, source = source, drain
        rows, branches = mos_capacitances(drain, gate, source, bulk, device, sides.node)
        for node, other, farads in rows:
            sides.row(node, other, farads)
        for net_a, net_b, farads in branches:
            sides.place(net_a, net_b, farads)
        if part.startswith("switch_"):
            for terminal, junction in ((drain, "gjd"), (source, "gjs")):
                if role(terminal)[1] == "z":
                    add(side, "g_z", device[junction])

    for name, kind, net_a, net_b in netlist.resistors:
        (side_a, a), (side_b, b) = role(net_a), role(net_b)
        if side_a != side_b or side_a is None:
            raise SimulationError(f"core block: resistor {name} joins {net_a} and {net_b}")
        add(side_a, f"r.{'-'.join(sorted((a, b)))}", 1 / _device(shown, netlist, name, (RESISTANCE,))[RESISTANCE])
    for name, net_a, net_b in netlist.mims:
        sides.place(net_a, net_b, _device(shown, netlist, name, ("capacitance",))["capacitance"])
    for net_a, net_b, farads in netlist.wiring:
        sides.place(net_a, net_b, farads)

    found = {}
    for side in "pn":
        total = sums[side]
        need = ["m1.gm", "m1c.gm", "m2.gm", "mx.gm", "my1.gm", "my2.gm", "level.gm", "r.g1-x", "r.y-z"]
        missing = [key for key in need if key not in total]
        if missing:
            raise SimulationError(f"core block: side {side} has no {', '.join(missing)}")
        omega = 2 * math.pi * F_TARGET
        capacitances = dict(sides.values[side])
        g_f, g_y, g_z = total["r.y-z"], 0.0, total.get("g_z", 0.0)
        for branch in BRANCHES:
            if switches_on[branch]:
                resistor, switch = total.get(f"r.{branch}-y"), total.get(f"switch_{branch}.gds")
                if not resistor or not switch:
                    raise SimulationError(f"core block: branch {branch} of side {side} lacks its resistor or switch")
                y_f, y_y, y_z = sides.branch(side, branch, resistor, switch, omega)
                g_f, g_y, g_z = g_f + y_f.real, g_y + y_y.real, g_z + y_z.real
                capacitances["c_f"] += y_f.imag / omega
                capacitances["c_2"] += y_y.imag / omega
                capacitances["c_1"] += y_z.imag / omega
        g_my1, g_my2 = total["my1.gds"], total["my2.gds"]
        found[side] = model.Side(
            gm1=total["m1.gm"], ratio=ratios[side], g_ls=total["r.g1-x"], c_ls=capacitances["c_ls"],
            gm2=total["m2.gm"], g_x=total["m2.gds"] + total["mx.gds"] + stage.real,
            c_t=capacitances["c_t"] + stage.imag / omega, c_xz=capacitances["c_xz"], c_zx=capacitances["c_zx"],
            c_xy=capacitances["c_xy"],
            g_1=total["m1.gds"], gm_c=total["m1c.gm"] + total["m1c.gmb"], g_c=total["m1c.gds"],
            c_w=capacitances["c_w"], c_gd1=capacitances["c_gd1"], c_wy=capacitances["c_wy"],
            c_yw=capacitances["c_yw"],
            g_y=g_y + g_my1 * g_my2 / (g_my1 + g_my2 + total["my2.gm"] + total["my2.gmb"]), c_2=capacitances["c_2"],
            g_f=g_f, c_f=capacitances["c_f"], g_z=g_z, c_1=capacitances["c_1"],
            gm_x=total["mx.gm"], gm_y=total["my1.gm"], gm_level=total["level.gm"], gamma=gammas["m1"],
            gamma_m2=gammas["m2"], gamma_x=gammas["mx"], gamma_y=gammas["my1"], gamma_level=gammas["level"])
    return found, sides.left_out


def q_pins(vdd, q_code):
    return [f"alter vpin_q_{bit} dc = {level * vdd:g}" for bit, level in enumerate(chain.bits(q_code, 3))]


def operating_points(site, netlist, pairs, currents, injection=(0.0, 0.0), name="core_block"):
    """res_core alone at each code pair, fed the DAC's and the level shift's currents of the pair's f0 code, the
    q pins through 1 kohm and, into each tank, the dc current that gm_in leaves there. Per pair: v(G1) / v(X) of
    each side from an ac at 434 MHz with the tanks driven in antiphase, and the printed values of that ac's own
    operating point."""
    length = chain.rppd_length(blocks.PIN_OHMS, 1e-6)
    first = currents[pairs[0][0]]
    body = [f"vsup vdd 0 dc {site.vdd:g}", CORE, f"iicore icore 0 dc {first['i_core']:.6g}",
            f"iils vdd ils dc {first['i_ls']:.6g}",
            f"iinjp 0 tankp dc {injection[0]:.6g} ac 0.5", f"iinjn 0 tankn dc {injection[1]:.6g} ac 0.5 180"]
    for bit in range(3):
        body += [f"vpin_q_{bit} pin_q_{bit} 0 dc 0",
                 f"xrpin_q_{bit} pin_q_{bit} q_{bit} 0 rppd w=1u l={length:.4g} m=1 b=0"]
    control = ["option keepopinfo", blocks.save_card([*VOLTAGES.values(), *AC_VECTORS])]
    for f0_code, q_code in pairs:
        tag = f"{f0_code}_{q_code}"
        control += [f"alter iicore dc = {currents[f0_code]['i_core']:.6g}",
                    f"alter iils dc = {currents[f0_code]['i_ls']:.6g}", *q_pins(site.vdd, q_code)]
        control += [f"ac lin 1 {F_TARGET:g} {F_TARGET:g}", f"wrdata ratio_{tag}.txt {' '.join(AC_VECTORS)}",
                    *blocks.ac_operating_point(tag), f"echo probes {tag}", f"show all : {' '.join(SHOWN)}",
                    f"echo probes {tag}_nodes", *[f"print {probe}" for probe in VOLTAGES.values()], "destroy all"]
    control += blocks.draw_cards(netlist.text, ["xcore"])
    log = chain.run(site, name, blocks.block_deck(site, "res_core alone", body, control)).read_text()
    found = {}
    for f0_code, q_code in pairs:
        tag = f"{f0_code}_{q_code}"
        blocks.on_ac_operating_point(log, tag)
        shown = read_show(log, tag)
        values = blocks.probed(log, f"{tag}_nodes", VOLTAGES)
        data = read_wrdata(site.folder / f"ratio_{tag}.txt")
        missing = [vector for vector in AC_VECTORS if vector not in data]
        if missing:
            raise MeasureError(f"ratio_{tag}.txt: no vector {', '.join(missing)}")
        ratios = {side: complex(data[f"v(xcore.g1{side})"][0] / data[f"v(tank{side})"][0]) for side in "pn"}
        for node in ("w", "y", "z"):
            values[f"ac.{node}"] = complex(data[f"v(xcore.{node}p)"][0] / data["v(tankp)"][0])
        values["ac.admittance"] = complex(0.5 / data["v(tankp)"][0])
        found[f0_code, q_code] = shown, values, ratios
    return found


def design_parts(netlist, shown):
    """Per side the Rf base's conductance and the C1 capacitor, which a search of the Q range scales."""
    parts = {side: {"g_base": 0.0, "c_1_mim": 0.0} for side in "pn"}
    for name, kind, net_a, net_b in netlist.resistors:
        (side, a), (_, b) = role(net_a), role(net_b)
        if {a, b} == {"y", "z"}:
            parts[side]["g_base"] += 1 / _device(shown, netlist, name, (RESISTANCE,))[RESISTANCE]
    for name, net_a, net_b in netlist.mims:
        (side_a, a), (side_b, b) = role(net_a), role(net_b)
        if {a, b} == {"z", "vss"}:
            parts[side_a or side_b]["c_1_mim"] += _device(shown, netlist, name, ("capacitance",))["capacitance"]
    return parts


# the model's corner from the block benches

SPAN_CODES = tuple(range(0, 32, 4)) + (31,)


def gather(site, netlist, pairs, currents, stage, gammas, injection, name):
    """model.Side of both sides at each pair, and the capacitances left out of the model, at the first pair."""
    ops = operating_points(site, netlist, pairs, currents, injection, name)
    sides, left_out = {}, {}
    for pair, (shown, values, ratios) in ops.items():
        found, left = sides_at(netlist, shown, values, ratios, stage, gammas)
        sides[pair] = (found["p"], found["n"])
        left_out = left_out or left
    return sides, left_out, ops


LEVEL_MOVE = 1e-3   # V; gm_in's dc current moves the level by about 10 uV at tt


def tank_level(values):
    return (values["v.tankp"] + values["v.tankn"]) / 2


def noise_biases(values, vdd):
    """Source-to-gate and source-to-drain volts of each noise device of side p at an operating point."""
    return {"m1": (values["v.g1p"], values["v.wp"]), "level": (values["v.ils"], values["v.g1p"]),
            "m2": (values["v.tankp"] - values["v.zp"], values["v.tankp"]),
            "mx": (vdd - values["v.icore"], vdd - values["v.tankp"]),
            "my1": (vdd - values["v.icore"], vdd - values["v.ymp"])}


def block_corner(site, best, f0_codes, gammas=None, load=None, temp=27.0, name="core_block"):
    """model.Corner from the block benches at this corner: the DAC's currents at every f0 code used, the tanks'
    dc level from res_core alone with gm_in's dc current, gm_in and the buffer at that level (with their gain and
    noise over the noise band as corner.stages), res_core alone at each f0 code (at the trim's q code) and at each
    q code (at the trim's f0 code), and the channel-noise factor of each noise device at its own bias unless given
    (corner.gammas). Returns the corner, the trim pair's operating point, the capacitances the model leaves out
    and the stages' admittance at a tank node."""
    trim = (best["f0_code"], best["q_code"])
    f0_codes = sorted(set(f0_codes) | {trim[0]})
    netlist = Netlist(site.netlist.read_text())
    currents = blocks.core_currents(site, f0_codes)

    # the tanks' level: res_core alone, then with the dc current that gm_in leaves in each tank at that level; the
    # stages are measured again only where that current moves the level by more than LEVEL_MOVE
    alone = operating_points(site, netlist, [trim], currents, name=f"{name}_alone")[trim][1]
    stage = blocks.stage_admittance(site, tank_level(alone), band=True)
    level = operating_points(site, netlist, [trim], currents, stage["dc_out"], name=f"{name}_level")[trim][1]
    again = abs(tank_level(level) - tank_level(alone)) > LEVEL_MOVE
    if again:
        stage = blocks.stage_admittance(site, tank_level(level), band=True)
    show({"tank_v_alone": tank_level(alone), "tank_v_level": tank_level(level), "stages_measured": 1 + again})
    pairs = [(code, trim[1]) for code in f0_codes] + [(trim[0], code) for code in chain.Q_CODES if code != trim[1]]
    if gammas is None:
        gammas = blocks.channel_noise_factors(site, noise_biases(level, site.vdd),
                                              {device: netlist.finger(device) for device in blocks.NOISE_DEVICES})
    stages = stage["gm_in"] + stage["buffer"]
    sides, left_out, ops = gather(site, netlist, pairs, currents, stages, gammas, stage["dc_out"], name)
    by_f0 = {code: sides[code, trim[1]] for code in f0_codes}
    by_q = {code: sides[trim[0], code] for code in chain.Q_CODES}
    corner = model.Corner(by_f0, by_q, load or model.Load(0.0), temp)
    corner.parts = design_parts(netlist, ops[trim][0])
    corner.gammas, corner.stages = gammas, stage["band"]
    return corner, ops[trim], left_out, stages


def die_draws(site, name="core_block"):
    """Each block's drawn values in the decks that block_corner ran under name, the same in every deck where the
    block stands. Where the stages run twice, the second deck's log replaces the first's, so it is the one read."""
    decks = {"core_currents": blocks.DIE, "stages": blocks.DIE}
    decks |= {deck: ("xcore",) for deck in (f"{name}_alone", f"{name}_level", name)}
    logs = {}
    for deck, names in decks.items():
        path = site.folder / f"{deck}.log"
        if not path.is_file():
            raise SimulationError(f"draws: {path} is missing")
        logs[deck] = (path.read_text(), names)
    return blocks.one_die(logs)
