import math
import re
import subprocess

import numpy as np
import pytest

from lorgyrotank import chain, core_block, model
from lorgyrotank.chain import SimulationError

# one finger of each role per side, written as Magic writes the extracted core; M1C and MY2 of the n side are
# named with drain and source swapped
NETLIST = """* res_core, extracted by Magic
.subckt res_core vdd vss tankp tankn q_0 q_1 q_2 icore ils
X1 wp g1p vss vss sg13_lv_nmos w=5u l=0.13u
X2 yp vcas wp vss sg13_lv_nmos w=5u l=0.3u
X3 vss zp tankp tankp sg13_lv_pmos w=10u l=0.13u
X4 tankp icore vdd vdd sg13_lv_pmos w=4u l=0.5u
X5 ymp icore vdd vdd sg13_lv_pmos w=4u l=0.5u
X6 yp vbpc ymp vdd sg13_lv_pmos w=5u l=0.3u
X7 a1p s0 zp vss sg13_lv_nmos w=2u l=0.13u
X8 g1p ils vss vss sg13_lv_nmos w=2u l=1u
X11 wn g1n vss vss sg13_lv_nmos w=5u l=0.13u
X12 wn vcas yn vss sg13_lv_nmos w=5u l=0.3u
X13 vss zn tankn tankn sg13_lv_pmos w=10u l=0.13u
X14 tankn icore vdd vdd sg13_lv_pmos w=4u l=0.5u
X15 ymn icore vdd vdd sg13_lv_pmos w=4u l=0.5u
X16 ymn vbpc yn vdd sg13_lv_pmos w=5u l=0.3u
X17 a1n s0 zn vss sg13_lv_nmos w=2u l=0.13u
X18 g1n ils vss vss sg13_lv_nmos w=2u l=1u
X20 tankp g1p vss rppd l=31.84u w=0.5u
X21 yp zp vss rppd l=14.08u w=2u
X22 yp a1p vss rhigh l=8.72u w=0.5u
X23 tankp vss cap_cmim l=31u w=31u
X24 zp vss cap_cmim l=15u w=15u
X25 tankp g1p cap_cmim l=44u w=44u
X30 tankn g1n vss rppd l=31.84u w=0.5u
X31 yn zn vss rppd l=14.08u w=2u
X32 yn a1n vss rhigh l=8.72u w=0.5u
X33 tankn vss cap_cmim l=31u w=31u
X34 zn vss cap_cmim l=15u w=15u
X35 tankn g1n cap_cmim l=44u w=44u
X40 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.5u
Cw0 tankp tankn 1f
Cw1 tankp zn 2f
Cw2 zp yp 3e-16
Cw3 a1p vss 4f
Rfloat0 net_1_2 0 1e15
.ends res_core
"""

GM = {"1": 4e-3, "2": 4.5e-3, "3": 4.6e-3, "4": 3.2e-3, "5": 2.8e-3, "6": 2.0e-3, "7": 0.0, "8": 0.1e-3}
GDS = {"1": 0.4e-3, "2": 0.3e-3, "3": 0.01e-3, "4": 1e-6, "5": 30e-6, "6": 25e-6, "7": 2e-3, "8": 2e-6}


def device_values(number):
    """A transistor's shown values: intrinsic charge matrix with conserved rows and columns, only the gate-source
    pair in it, so that each test can follow one capacitance."""
    values = {name: 0.0 for name in core_block.MOS_VALUES}
    values |= {"gm": GM[number], "gds": GDS[number], "gmb": 0.1 * GM[number], "cgg": 1e-15, "css": 1e-15,
               "cgs": 1e-15, "csg": 1e-15, "cgsol": 2e-15, "cgdol": 3e-15, "cjs": 4e-15, "cjd": 5e-15,
               "gjs": 1e-12, "gjd": 2e-12}
    return values


def shown_values(switch_on):
    netlist = core_block.Netlist(NETLIST)
    shown = {}
    for name, kind, *_ in netlist.mos:
        number = name[1:][-1]
        shown[netlist.names[name][:20]] = device_values(number)
    for name, kind, net_a, net_b in netlist.resistors:
        ohms = {"rppd": 16e3 if "g1" in net_b else 1.6e3, "rhigh": 5e3}[kind]
        shown[netlist.names[name][:20]] = {core_block.RESISTANCE: ohms}
    for name, net_a, net_b in netlist.mims:
        shown[netlist.names[name][:20]] = {"capacitance": {"x23": 1.4e-12, "x24": 0.34e-12, "x25": 2.9e-12,
                                                           "x33": 1.4e-12, "x34": 0.34e-12, "x35": 2.9e-12}[name]}
    values = {"v.s0": 1.2 if switch_on else 0.0, "v.s1": 0.0, "v.s2": 0.0}
    return netlist, shown, values


def test_show_output_is_read_by_column_with_names_cut_to_width():
    log = """probes 12_5
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xcore.x2.nsg13_lv_p n.xcore.x1.nsg13_lv_p
      model x2:sg13g2_lv_pmos_psp x1:sg13g2_lv_pmos_psp
         gm           0.00123              2.3e-05
        gds             ?????????           1.5e-06
 Capacitor: Fixed capacitor
     device         c.xcore.x23.c1
capacitance              1.4e-12
probes 12_5_nodes
v(tankp) = 7.8e-01
"""
    found = core_block.read_show(log, "12_5")
    assert found["n.xcore.x2.nsg13_lv_p"] == {"gm": 0.00123}
    assert found["n.xcore.x1.nsg13_lv_p"] == {"gm": 2.3e-05, "gds": 1.5e-06}
    assert found["c.xcore.x23.c1"] == {"capacitance": 1.4e-12}


def test_show_output_garbled_or_missing_fails():
    with pytest.raises(SimulationError, match="no values printed"):
        core_block.read_show("probes 12_6\n", "12_5")
    with pytest.raises(SimulationError, match="reads 'x1.2'"):
        core_block.read_show("probes 12_5\n     device n.a\n         gm x1.2\n", "12_5")


def test_unknown_net_and_device_fail():
    with pytest.raises(SimulationError, match="neither"):
        core_block.role("bias_loop")
    with pytest.raises(SimulationError, match="no role"):
        core_block.device_role("pmos", "vcas", {"tankp", "vdd"})
    with pytest.raises(SimulationError, match="both sides"):
        core_block.device_role("nmos", "vcas", {"wp", "yn"})


def test_netlist_keeps_the_devices_on_the_sides_nets():
    netlist = core_block.Netlist(NETLIST)
    assert len(netlist.mos) == 16 and len(netlist.resistors) == 6 and len(netlist.mims) == 6
    assert ("tankp", "zn", 2e-15) in netlist.wiring
    with pytest.raises(SimulationError, match="not understood"):
        core_block.Netlist(NETLIST.replace("Cw3 a1p vss 4f", "Lw3 a1p vss 4n"))


def test_capacitances_are_placed_by_role():
    sides = core_block.Sides({"a1": False, "a2": False, "a4": False})
    sides.place("tankp", "tankn", 1e-15)     # same role across: twice to ground on each side
    sides.place("tankp", "zn", 2e-15)        # other roles across: to ground at both ends
    sides.place("zp", "yp", 3e-15)
    sides.place("a1p", "vss", 4e-15)         # branch with its switch off joins Y
    sides.place("ymp", "yp", 5e-15)          # the cascoded node is ground
    sides.place("vdd", "icore", 6e-15)
    assert sides.values["p"]["c_t"] == pytest.approx(4e-15)
    assert sides.values["n"]["c_t"] == pytest.approx(2e-15)
    assert sides.values["n"]["c_1"] == pytest.approx(2e-15)
    assert sides.values["p"]["c_f"] == pytest.approx(3e-15)
    assert sides.values["p"]["c_2"] == pytest.approx(9e-15)
    on = core_block.Sides({"a1": True, "a2": False, "a4": False})
    on.place("a1p", "vss", 4e-15)            # branch with its switch on: a node of its own
    on.place("a1p", "yp", 1e-15)
    on.place("zp", "a1p", 2e-15)
    assert on.values["p"]["c_1"] == 0 and on.values["p"]["c_2"] == 0
    assert [on.values["p"][f"a1.{other}"] for other in ("ground", "y", "z")] == pytest.approx([4e-15, 1e-15, 2e-15])


OMEGA = 2 * math.pi * 434e6


def eliminated(g_resistor, g_switch, c_y, c_z, c_ground, omega):
    """Y-Z, Y and Z admittances of a branch node solved from the nodal matrix of Y, the node and Z, the node's row
    eliminated."""
    y_r, y_s, y_n = g_resistor + 1j * omega * c_y, g_switch + 1j * omega * c_z, 1j * omega * c_ground
    matrix = np.array([[y_r, -y_r, 0], [-y_r, y_r + y_s + y_n, -y_s], [0, -y_s, y_s]])
    outer = [0, 2]
    reduced = matrix[np.ix_(outer, outer)] - np.outer(matrix[outer, 1], matrix[1, outer]) / matrix[1, 1]
    return -reduced[0, 1], reduced[0, 0] + reduced[0, 1], reduced[1, 1] + reduced[0, 1]


def test_an_on_branch_node_is_eliminated_as_its_network_solves():
    sides = core_block.Sides({"a1": True, "a2": False, "a4": False})
    sides.place("a1p", "vss", 7e-15)
    sides.place("a1p", "yp", 1e-15)
    sides.place("a1p", "zp", 2e-15)
    found = sides.branch("p", "a1", 50e-6, 20e-6, OMEGA)
    assert found == pytest.approx(eliminated(50e-6, 20e-6, 1e-15, 2e-15, 7e-15, OMEGA), rel=1e-12)
    # the node sits near Y when its switch conducts less than its resistor, so its capacitance loads Y
    assert found[1].imag > 2 * found[2].imag


def test_intrinsic_matrix_keeps_each_rows_own_transcapacitance():
    values = {name: 0.0 for name in core_block.MOS_VALUES}
    # a saturated device: gate row cgg = cgs + cgd + cgb, source row css = csg + csd + csb, drain takes cdg
    values |= {"cgg": 3e-15, "cgs": 2e-15, "cgd": 0.2e-15, "cgb": 0.8e-15, "css": 2.5e-15, "csg": 1.6e-15,
               "csd": 0.1e-15, "csb": 0.8e-15, "cdd": 0.5e-15, "cdg": 0.6e-15, "cds": -0.1e-15, "cbb": 1e-15,
               "cbg": 0.8e-15, "cbs": 0.2e-15}
    sides = core_block.Sides({"a1": False, "a2": False, "a4": False})
    rows, branches = core_block.mos_capacitances("vss", "zp", "tankp", "tankp", values, sides.node)
    z, x = ("p", "z"), ("p", "x")
    assert sum(farads for node, other, farads in rows if node == z) == pytest.approx(3e-15)   # the gate row
    # the gate's row to source and bulk is 2.8 fF, their rows to the gate 2.4 fF
    assert [farads for node, other, farads in rows if (node, other) == (z, x)] == [pytest.approx(2.8e-15)]
    assert [farads for node, other, farads in rows if (node, other) == (x, z)] == [pytest.approx(2.4e-15)]
    assert ("zp", "tankp", 0.0) in branches
    for node, other, farads in rows:
        sides.row(node, other, farads)
    assert sides.values["p"]["c_zx"] == pytest.approx(2.8e-15) and sides.values["p"]["c_xz"] == pytest.approx(2.4e-15)


GAMMAS = {"m1": 0.7, "level": 0.75, "m2": 0.8, "mx": 0.9, "my1": 1.0}


def test_sides_from_shown_values():
    netlist, shown, voltages = shown_values(switch_on=True)
    ratios = {"p": 0.93 + 0.01j, "n": 0.93 + 0.01j}
    stage = 20e-6 + 2j * math.pi * 434e6 * 90e-15
    found, left_out = core_block.sides_at(netlist, shown, voltages, ratios, stage, GAMMAS)
    plus, minus = found["p"], found["n"]
    assert plus.gm1 == 4e-3 and plus.gm2 == 4.6e-3 and plus.gm_c == pytest.approx(4.95e-3)
    # the p tank has the cross-side wiring to tankn (twice) and to zn on top of its MIM and devices
    assert plus.c_t - minus.c_t == pytest.approx(2e-15)
    assert plus.g_x == pytest.approx(0.01e-3 + 1e-6 + 20e-6)
    # branch a1 on: 5 kohm to Y, the 2 mS switch to Z and 12 fF at its node (gate overlap, drain junction, wiring)
    y_f, y_y, y_z = eliminated(1 / 5e3, 2e-3, 0.0, 0.0, 12e-15, OMEGA)
    g_y = 30e-6 * 25e-6 / (30e-6 + 25e-6 + 2.2e-3)
    assert plus.g_y == pytest.approx(g_y + y_y.real)
    assert plus.g_f == pytest.approx(1 / 1.6e3 + y_f.real)
    assert 1 / 1.6e3 + y_f.real == pytest.approx(1 / 1.6e3 + 1 / (5e3 + 1 / 2e-3), rel=0.01)
    assert plus.g_ls == pytest.approx(1 / 16e3)
    assert plus.c_ls == pytest.approx(2.9e-12)
    assert plus.ratio == ratios["p"]
    assert (plus.gamma, plus.gamma_level, plus.gamma_m2, plus.gamma_x, plus.gamma_y) == (0.7, 0.75, 0.8, 0.9, 1.0)
    # M1C's source is W whichever way it is named: its gate-source charge lands on W on both sides
    assert plus.c_w == pytest.approx(minus.c_w)
    off, _ = core_block.sides_at(netlist, *shown_values(switch_on=False)[1:], ratios, stage, GAMMAS)
    assert off["p"].g_f == pytest.approx(1 / 1.6e3)
    assert off["p"].c_2 > plus.c_2 and off["p"].c_1 < plus.c_1


def test_a_device_without_its_values_fails():
    netlist, shown, voltages = shown_values(switch_on=True)
    del shown[netlist.names["x3"][:20]]
    with pytest.raises(SimulationError, match="n.xcore.x3.nsg13_lv_pmos shows no gm"):
        core_block.sides_at(netlist, shown, voltages, {"p": 0.9, "n": 0.9}, 0j, GAMMAS)


def test_model_side_from_the_block_is_complete():
    netlist, shown, voltages = shown_values(switch_on=False)
    found, _ = core_block.sides_at(netlist, shown, voltages, {"p": 0.93, "n": 0.93}, 0j, GAMMAS)
    assert isinstance(found["p"], model.Side)
    assert all(math.isfinite(abs(getattr(found["p"], name))) for name in model.SIDE_FIELDS)
    assert found["p"].gm_level > 0


def test_each_pair_runs_one_ac_and_reads_its_operating_point(tmp_path, monkeypatch):
    decks = []

    def run(site, name, text):
        decks.append(text)
        raise SimulationError("stopped")

    monkeypatch.setattr(core_block.chain, "run", run)
    site = core_block.chain.Site(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt")
    site.netlist.write_text(NETLIST)
    currents = {code: {"i_core": 40e-6, "i_ls": 10e-6} for code in (11, 12)}
    with pytest.raises(SimulationError, match="stopped"):
        core_block.operating_points(site, core_block.Netlist(NETLIST), [(11, 5), (12, 5)], currents)
    body = decks[0].split(".control\n")[0].split("\n")
    kit = [line for line in body if line.startswith("x")]
    assert kit[0] == core_block.CORE and kit[0].split()[0] == core_block.blocks.DIE[0]
    control = decks[0].split(".control\n")[1].split("\n")
    assert control[-6:-4] == ["echo draws xcore", f"show {core_block.blocks.die_devices(NETLIST, ['xcore'])['xcore']} : "
                              "delvto factuo"]
    assert "op" not in control and "option keepopinfo" in control
    assert control.count("setplot previous") == 2
    for tag in ("11_5", "12_5"):
        ac = control.index(f"wrdata ratio_{tag}.txt {' '.join(core_block.AC_VECTORS)}")
        assert control[ac - 1].startswith("ac lin 1 ")
        assert control[ac + 1:ac + 4] == ["setplot previous", f"echo plot {tag} $curplotname", f"echo probes {tag}"]
    saved = next(line for line in control if line.startswith("save ")).split()[1:]
    assert set(saved) == set(core_block.VOLTAGES.values()) | set(core_block.AC_VECTORS)


def test_a_kit_resistor_conducts_one_over_r_dc_in_an_ac(tmp_path):
    """Rf's base drawn as in the core (rppd, 12.92 um by 2 um) at tt, one end driven at 434 MHz and the other held:
    the current through it is 1 / r_dc, and 1 / r_ac, which leaves out the end contacts, is 2 % high."""
    chain.hand_folder(tmp_path, "tt")
    deck = tmp_path / "resistor.sp"
    deck.write_text("\n".join(["* one kit resistor", f'.include "{tmp_path / "corner.spice"}"',
                               "xr a b 0 rppd w=2u l=12.92u", "va a 0 dc 0.1 ac 1", "vb b 0 dc 0", ".control",
                               "ac lin 1 434meg 434meg", "print real(i(vb))", "op", "show n.xr.nr1 : r_dc r_ac",
                               ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    current = float(re.search(r"(?m)^real\(i\(vb\)\)\s*=\s*(\S+)", done.stdout)[1])
    values = {name: float(value) for name, value in re.findall(r"(?m)^\s*(r_dc|r_ac)\s+(\S+)\s*$", done.stdout)}
    assert current == pytest.approx(1 / values[core_block.RESISTANCE], rel=1e-3)
    assert 1 / values["r_ac"] > current * 1.015
