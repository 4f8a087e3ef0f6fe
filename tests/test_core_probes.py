import pytest

from lorgyrotank.benches import core_probes
from lorgyrotank.chain import SimulationError

SCHEMATIC = """
.subckt res_core vdd vss tankp tankn q_0 q_1 q_2 icore ils
XMXP tankp icore vdd vdd sg13_lv_pmos w=200u l=0.5u ng=50 m=1
XMY1P ymp icore vdd vdd sg13_lv_pmos w=180u l=0.5u ng=45 m=1
XMY2P yp vbpc ymp vdd sg13_lv_pmos w=100u l=0.3u ng=20 m=1
XM2P vss zp tankp tankp sg13_lv_pmos w=200u l=0.13u ng=20 m=1
XM1P wp g1p vss vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1
XM1CP yp vcas wp vss sg13_lv_nmos w=100u l=0.3u ng=20 m=1
XM1N wn g1n vss vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1
XW1P a1p s0 zp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
"""

# the same side drawn: m1 split in two with drain and source swapped on one piece, a dummy, new names
EXTRACTED = """
.subckt res_core vdd vss tankp tankn q_0 q_1 q_2 icore ils
X0 tankp icore vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=0.5u pre_layout=0
X1 ymp icore vdd vdd sg13_lv_pmos w=4u l=0.5u
X2 yp vbpc ymp vdd sg13_lv_pmos w=5u l=0.3u
X3 vss zp tankp tankp sg13_lv_pmos w=10u l=0.13u
X4 wp g1p vss vss sg13_lv_nmos w=5u l=0.13u
X5 vss g1p wp vss sg13_lv_nmos w=5u l=0.13u
X6 wp vss vss vss sg13_lv_nmos w=5u l=0.13u
X7 yp vcas wp vss sg13_lv_nmos w=5u l=0.3u
X8 zp s0 a1p vss sg13_lv_nmos w=2u l=0.13u
Cw0 yp vss 1e-15
.ends res_core
"""


def roles(probes):
    return sorted({name.split("#")[0] for name in probes})


def test_schematic_devices_found_by_their_nets():
    probes = core_probes(SCHEMATIC)
    assert roles(probes) == ["m1_gds", "m1_gm", "m1c_gds", "m1c_gm", "m2_gds", "m2_gm", "mx_gds", "mx_gm",
                             "my1_gds", "my1_gm", "my2_gds", "my2_gm", "z_gj"]
    assert [v for k, v in probes.items() if k.startswith("m1_gm")] == ["@n.xdut.xcore.xm1p.nsg13_lv_nmos[gm]"]
    assert [v for k, v in probes.items() if k.startswith("z_gj")] == ["@n.xdut.xcore.xw1p.nsg13_lv_nmos[gjs]"]


def test_split_and_swapped_pieces_are_all_summed_and_dummies_left_out():
    probes = core_probes(EXTRACTED)
    m1 = sorted(v for k, v in probes.items() if k.startswith("m1_gm"))
    assert m1 == ["@n.xdut.xcore.x4.nsg13_lv_nmos[gm]", "@n.xdut.xcore.x5.nsg13_lv_nmos[gm]"]
    assert [v for k, v in probes.items() if k.startswith("z_gj")] == ["@n.xdut.xcore.x8.nsg13_lv_nmos[gjd]"]


def test_missing_device_or_subcircuit_fails():
    with pytest.raises(SimulationError, match="m1c_gm"):
        core_probes(SCHEMATIC.replace("XM1CP yp vcas wp", "XM1CP yp vcas ww"))
    with pytest.raises(SimulationError, match="z switches"):
        core_probes(SCHEMATIC.replace("XW1P a1p s0 zp", "XW1P a1p s0 zz"))
    with pytest.raises(SimulationError, match="no res_core"):
        core_probes(SCHEMATIC.replace("res_core", "other_cell"))
