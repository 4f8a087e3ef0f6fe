import math
import re
import subprocess

import numpy as np

import pytest

from lorgyrotank import blocks, chain
from lorgyrotank.chain import SimulationError
from lorgyrotank.measure import MeasureError

START = """\
No. of Data Rows : 3014
start_core          =  2.954267e-05 from=  2.500000e-06 to=  3.000000e-06
settle_core         =  2.954200e-05 from=  2.000000e-06 to=  2.500200e-06
start_ls            =  9.992852e-06 from=  2.500000e-06 to=  3.000000e-06
settle_ls           =  9.992852e-06 from=  2.000000e-06 to=  2.500200e-06
start_core = 2.9542670000e-05
settle_core = 2.9542000000e-05
start_ls = 9.9928520000e-06
settle_ls = 9.9928520000e-06
"""


def code_section(code, core, ls, node):
    return (f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\nprobes code_{code}\n"
            f"i(vicore) = {core}\ni(vls) = {ls}\nv(icore) = {node}\n")


LOG = START + code_section(0, "2.9542670443e-05", "9.9928523052e-06", "7.5549859965e-01") \
    + code_section(1, "3.0556550979e-05", "9.9928523065e-06", "7.5330172137e-01") + "ngspice-45 done\n"


def test_currents_read_per_code():
    found = blocks.read_currents(LOG, [0, 1])
    assert found[1]["i_core"] == pytest.approx(30.556550979e-6, rel=1e-12)
    assert found[0]["i_ls"] == pytest.approx(9.9928523052e-6, rel=1e-12)
    assert found[0]["v_icore"] == pytest.approx(0.75549859965, rel=1e-12)


def test_currents_fail_on_a_garbled_value_or_a_missing_line_or_code():
    with pytest.raises(SimulationError, match="not a number"):
        blocks.read_currents(LOG.replace("3.0556550979e-05", "3.05565x0979e-05"), [0, 1])
    with pytest.raises(SimulationError, match=r"i\(vls\) is missing"):
        blocks.read_currents(LOG.replace("i(vls) = 9.9928523065e-06\n", ""), [0, 1])
    with pytest.raises(SimulationError, match="code_2 are missing"):
        blocks.read_currents(LOG, [0, 1, 2])


def test_started_reference_read_from_the_printed_lines_not_the_measure_lines():
    found = blocks.started(LOG, blocks.CURRENT_START)
    assert found == {"core": pytest.approx(2.954267e-05, rel=1e-12), "ls": pytest.approx(9.992852e-06, rel=1e-12)}


def test_started_reference_fails_unsettled_unstarted_garbled_or_missing():
    with pytest.raises(SimulationError, match="not settled"):
        blocks.started(LOG.replace("settle_core = 2.9542000000e-05", "settle_core = 2.8e-05"), blocks.CURRENT_START)
    unstarted = LOG.replace("start_ls = 9.9928520000e-06", "start_ls = 1.2e-12")
    unstarted = unstarted.replace("settle_ls = 9.9928520000e-06", "settle_ls = 1.2e-12")
    with pytest.raises(SimulationError, match="not started"):
        blocks.started(unstarted, blocks.CURRENT_START)
    with pytest.raises(SimulationError, match="not a number"):
        blocks.started(LOG.replace("start_ls = 9.9928520000e-06", "start_ls = 9.99e-0.6"), blocks.CURRENT_START)
    with pytest.raises(SimulationError, match="0 lines for settle_ls"):
        blocks.started(LOG.replace("settle_ls = 9.9928520000e-06\n", ""), blocks.CURRENT_START)


def test_printed_wants_exactly_one_line_and_a_finite_number():
    assert blocks.printed("gain = 2.5\n", ["gain"]) == {"gain": 2.5}
    with pytest.raises(SimulationError, match="2 lines"):
        blocks.printed("gain = 2.5\ngain = 2.5\n", ["gain"])
    with pytest.raises(SimulationError, match="not finite"):
        blocks.printed("gain = nan\n", ["gain"])


def test_operating_point_off_the_started_reference_fails():
    blocks.hold("i(vls)", 10.05e-6, 10e-6, "at code 3")
    with pytest.raises(SimulationError, match="at code 3"):
        blocks.hold("i(vls)", 10.2e-6, 10e-6, "at code 3")


def stage_file(tmp_path, gm_current, buffer_current, frequency=434e6, extra=""):
    path = tmp_path / "stages.txt"
    path.write_text(" frequency i(vgmp) i(vgmp) v(gm_xp) v(gm_xp) i(vbufp) i(vbufp) v(buf_xp) v(buf_xp)\n"
                    f" {frequency:.10e} {gm_current.real:.10e} {gm_current.imag:.10e} 5e-01 0 "
                    f"{buffer_current.real:.10e} {buffer_current.imag:.10e} 5e-01 0{extra}\n")
    return path


def test_stage_admittance_is_minus_current_over_voltage(tmp_path):
    omega = 2 * math.pi * 434e6
    gm_in, buffer = 20e-6 + 1j * omega * 25e-15, -18e-6 + 1j * omega * 66e-15
    found = blocks.read_stages(stage_file(tmp_path, -0.5 * gm_in, -0.5 * buffer))
    assert found["gm_in"] == pytest.approx(gm_in, rel=1e-9)
    assert found["buffer"] == pytest.approx(buffer, rel=1e-9)
    assert found["frequency"] == 434e6


def test_stage_file_fails_garbled_missing_or_with_two_frequencies(tmp_path):
    path = stage_file(tmp_path, 1e-5 + 1e-5j, 1e-5j)
    path.write_text(path.read_text().replace("5e-01 0 ", "5e-O1 0 ", 1))
    with pytest.raises(MeasureError, match="non-numeric"):
        blocks.read_stages(path)
    path.write_text(" frequency i(vgmp) i(vgmp) v(gm_xp) v(gm_xp)\n 4.34e8 1e-5 1e-5 0.5 0\n")
    with pytest.raises(MeasureError, match=r"no vector i\(vbufp\), v\(buf_xp\)"):
        blocks.read_stages(path)
    path = stage_file(tmp_path, 1e-5 + 1e-5j, 1e-5j)
    path.write_text(path.read_text() + path.read_text().split("\n")[1] + "\n")
    with pytest.raises(MeasureError, match="2 frequencies"):
        blocks.read_stages(path)


def noise_file(tmp_path, rows):
    path = tmp_path / "channel_noise.txt"
    path.write_text(" frequency         onoise_spectrum\n" + "".join(f" {f:.10e} {v:.10e}\n" for f, v in rows))
    return path


def test_noise_density_is_the_squared_spectrum_at_the_frequency(tmp_path):
    path = noise_file(tmp_path, [(412.3e6, 2.0e-12), (434e6, 2.44e-12), (455.7e6, 3.0e-12)])
    assert blocks.read_noise(path, 434e6) == pytest.approx(2.44e-12 ** 2, rel=1e-9)
    assert blocks.read_noise(path, 423.15e6) == pytest.approx((2.0e-12 ** 2 + 2.44e-12 ** 2) / 2, rel=1e-9)


def test_noise_file_fails_outside_its_band_garbled_or_without_the_spectrum(tmp_path):
    path = noise_file(tmp_path, [(412.3e6, 2.0e-12), (455.7e6, 3.0e-12)])
    with pytest.raises(MeasureError, match="outside"):
        blocks.read_noise(path, 500e6)
    path.write_text(path.read_text().replace("3.0000000000e-12", "3.0000000000e-1Z"))
    with pytest.raises(MeasureError, match="non-numeric"):
        blocks.read_noise(path, 434e6)
    path.write_text(" frequency         inoise_spectrum\n 4.34e8 1e-12\n")
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        blocks.read_noise(path, 434e6)


HEADER = "* ss_hot\n.lib /models/cornerMOSlv.lib mos_ss\n.option seed=1\n.temp 85\n.param vdd=1.08\n"


def test_corner_temperature_from_the_header_checked_against_the_environment():
    assert blocks.corner_temperature(HEADER) == 85
    assert blocks.corner_temperature(HEADER, "85") == 85
    with pytest.raises(SimulationError, match="differs"):
        blocks.corner_temperature(HEADER, "27")
    with pytest.raises(SimulationError, match="0 .temp lines"):
        blocks.corner_temperature(HEADER.replace(".temp 85\n", ""))
    with pytest.raises(SimulationError, match="not a number"):
        blocks.corner_temperature(HEADER.replace(".temp 85", ".temp hot"))


def test_noise_factor_of_a_long_channel_device_at_85_c():
    density = 8 / 3 * 1.380649e-23 * 358.15 * 2e-3
    assert blocks.noise_factor(density, 2e-3, 85) == pytest.approx(2 / 3, rel=1e-12)


NETLIST = """
.subckt gm_in vdd vss inp inn outp outn ibias
XM1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XM2 tail ibias vss vss sg13_lv_nmos w=32u l=1u ng=16 m=1
.ends
.subckt res_core vdd vss tankp tankn q_0 q_1 q_2 icore ils
X39 icore icore vdd vdd sg13_lv_pmos ad=0.646p pd=3.78u as=0.646p ps=3.78u w=3.4u l=0.5u pre_layout=0
X95 vdd icore icore vdd sg13_lv_pmos ad=0.646p pd=3.78u as=1.156p ps=7.48u w=3.4u l=0.5u pre_layout=0
X26 vdd icore vcas vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X120 vss ils ils vss sg13_lv_nmos w=2u l=1u pre_layout=0
X17 vss ils g1n vss sg13_lv_nmos w=2u l=1u pre_layout=0
.ends res_core
"""


TOP = """.subckt lorgyrotank vdd vss inp inn outp outn tankp tankn f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2
xbias vdd vss bias_loop bias_loop ib_gm ib_buf ib_dac ib_ls bias
xgm vdd vss inp inn tankp tankn ib_gm gm_in
xcore vdd vss tankp tankn q_0 q_1 q_2 icore ib_ls res_core
xdac vdd vss ib_dac f0_0 f0_1 f0_2 f0_3 f0_4 icore f0_dac
xbuf vdd vss tankp tankn outp outn ib_buf buffer
.ends
"""


def test_die_places_the_top_blocks_in_its_own_order_with_nets_moved():
    cards = blocks.die({"xgm": {"tankp": "gm_xp", "tankn": "gm_xn"}, "xcore": {"q_0": "0"}}, top=TOP)
    assert [card.split()[0] for card in cards] == list(blocks.DIE)
    assert cards[0] == "xcore vdd 0 tankp tankn 0 q_1 q_2 icore ib_ls res_core"
    assert cards[3] == "xgm vdd 0 inp inn gm_xp gm_xn ib_gm gm_in"
    assert cards[1] == "xbias vdd 0 bias_loop bias_loop ib_gm ib_buf ib_dac ib_ls bias"


def test_die_fails_on_an_unknown_block_or_net_or_another_top():
    with pytest.raises(SimulationError, match="no block xlna"):
        blocks.die({"xlna": {}}, top=TOP)
    with pytest.raises(SimulationError, match="xgm has no net tank"):
        blocks.die({"xgm": {"tank": "gm_x"}}, top=TOP)
    with pytest.raises(SimulationError, match="places xbias, xcore"):
        blocks.die(top=TOP.replace("xbuf vdd", "* xbuf vdd").replace("xdac vdd", "* xdac vdd").replace("xgm vdd", "* xgm"))


def test_draw_cards_show_the_last_transistor_of_each_block():
    assert blocks.die_devices(NETLIST, ("xcore", "xgm"), top=TOP) == {"xcore": "n.xcore.x17.nsg13_lv_nmos",
                                                                       "xgm": "n.xgm.xm2.nsg13_lv_nmos"}
    with pytest.raises(SimulationError, match="no buffer subcircuit"):
        blocks.die_devices(NETLIST, ("xbuf",), top=TOP)


def draws_log(values):
    return "".join(f"draws {name}\n PSP103VA: A simulator independent device loaded with OSDI\n"
                   f"     device n.{name}.xm1.nsg13_lv_nmo\n     delvto {delvto}\n     factuo {factuo}\n"
                   for name, (delvto, factuo) in values.items())


def test_one_die_wants_the_same_draws_in_every_deck():
    whole = draws_log({"xcore": ("0.00123", "1.01"), "xbias": ("-0.0021", "0.998")})
    alone = draws_log({"xcore": ("0.00123", "1.01")})
    assert blocks.one_die({"currents": (whole, ("xcore", "xbias")), "alone": (alone, ("xcore",))}) == {
        "xcore": (0.00123, 1.01), "xbias": (-0.0021, 0.998)}
    with pytest.raises(SimulationError, match="xcore takes .* in alone but .* in currents: not one die"):
        blocks.one_die({"currents": (whole, ("xcore", "xbias")),
                        "alone": (draws_log({"xcore": ("0.00124", "1.01")}), ("xcore",))})
    with pytest.raises(SimulationError, match="none printed for xbias"):
        blocks.one_die({"alone": (alone, ("xcore", "xbias"))})
    with pytest.raises(SimulationError, match="factuo of xcore is not a number"):
        blocks.read_draws(draws_log({"xcore": ("0.00123", "?????")}), ("xcore",))


TOY = """.subckt toy a b
xm1 a a 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xr a b 0 rppd w=1u l=5u m=1 b=0
xm2 b b 0 0 sg13_lv_pmos w=2u l=0.5u ng=2 m=1
.ends
"""


def toy_draws(folder, seed, cards):
    """The draws of two toy blocks (a transistor, a kit resistor and another transistor each) in one deck at tt
    with the kit's mismatch sections and a seed."""
    header, vdd = chain.corner_header("tt")
    (folder / "nominal.spice").write_text(header + ".option seed=1\n")
    site = chain.Site(folder / "nominal.spice", folder / "cells.spice", folder, vdd, "tt").with_mismatch(seed, folder)
    devices = {f"x{block}.{device}": f"n.x{block}.x{device}.nsg13_lv_{kind}" for block in (1, 2)
               for device, kind in (("m1", "nmos"), ("m2", "pmos"))}
    deck = folder / "toy.sp"
    deck.write_text("\n".join(["* toy die", f'.include "{site.header}"', TOY, "vd d 0 dc 0.6", *cards, ".control",
                               "op", *[card for name, path in devices.items()
                                       for card in (f"echo draws {name}", f"show {path} : delvto factuo")],
                               ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return blocks.read_draws(done.stdout, devices)


def test_the_kit_draws_in_deck_order_whatever_the_wiring(tmp_path):
    """ngspice draws each kit device's values in the order of the expanded cards, depth first: two toy blocks
    wired in other ways and followed by other kit devices keep their values, another seed changes them, and one
    more kit device ahead of them moves every value."""
    chain.hand_folder(tmp_path, "tt")
    first = toy_draws(tmp_path, 1, ["x1 d e toy", "x2 e 0 toy", "xe e e 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1"])
    rewired = toy_draws(tmp_path, 1, ["x1 0 d toy", "x2 d d toy", "xr d 0 0 rppd w=1u l=5u m=1 b=0",
                                      "xe d 0 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1"])
    assert rewired == first
    other = toy_draws(tmp_path, 2, ["x1 d e toy", "x2 e 0 toy"])
    assert all(other[name] != first[name] for name in first)
    ahead = toy_draws(tmp_path, 1, ["xe e e 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1", "x1 d e toy", "x2 e 0 toy"])
    assert all(ahead[name] != first[name] for name in first)


def test_fixture_cards_by_name():
    cards = blocks.fixture_cards(1.2, blocks.SOURCE_CARDS + blocks.MIXER_CARDS)
    assert [card.split()[0] for card in cards] == list(blocks.SOURCE_CARDS + blocks.MIXER_CARDS)
    assert cards[-1] == "vmid mid 0 dc 0.6"
    with pytest.raises(SimulationError, match="no card xnone"):
        blocks.fixture_cards(1.2, ["xrsp", "xnone"])


def test_f0_pin_cards_only():
    assert blocks.f0_pins(1.2, 5) == [f"alter vpin_f0_{bit} dc = {level}" for bit, level in
                                      enumerate(["1.2", "0", "1.2", "0", "0"])]


def test_save_card_keeps_each_vector_once_and_leaves_device_values_out():
    card = blocks.save_card(["i(vls)", "i(vsup)", "@n.xgm.xm1.nsg13_lv_nmos[ids]", "i(vls)", "v(gm_xp)"])
    assert card == "save i(vls) i(vsup) v(gm_xp)"


def test_values_are_read_on_the_acs_operating_point():
    log = "plot 12_5 AC Operating Point\nprobes 12_5\nplot 12_6 AC Operating Point\n"
    blocks.on_ac_operating_point(log, "12_5")
    with pytest.raises(SimulationError, match="not read on the ac's operating point \\(AC Analysis\\)"):
        blocks.on_ac_operating_point("plot 12_5 AC Analysis\n", "12_5")
    with pytest.raises(SimulationError, match="no plot line"):
        blocks.on_ac_operating_point(log, "12_7")
    with pytest.raises(SimulationError, match="not read"):
        blocks.on_ac_operating_point(log + "plot 12_5 AC Operating Point\n", "12_5")


class Site:
    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"


def test_channel_deck_takes_every_parameter_and_no_other(tmp_path):
    names = re.findall(r"(?m)^\.param (\w+) =", blocks.CHANNEL_DECK.read_text())
    values = {name: 0.5 for name in names}
    text = blocks.filled(blocks.CHANNEL_DECK, Site(tmp_path), values)
    assert text.split("\n")[1] == f'.include "{tmp_path / "header.spice"}"'
    assert all(f".param {name} = 0.5" in text for name in names)
    with pytest.raises(SimulationError, match="parameters"):
        blocks.filled(blocks.CHANNEL_DECK, Site(tmp_path), {name: 0.5 for name in names[1:]})
    with pytest.raises(SimulationError, match="parameters"):
        blocks.filled(blocks.CHANNEL_DECK, Site(tmp_path), values | {"vgs_m3": 0.5})


def band_files(tmp_path, points=blocks.BAND_POINTS, drop=None):
    freq = np.linspace(400e6, 500e6, points)
    columns = {"buffer_gain": {"v(outp)": 0.4, "v(outn)": -0.4}, "gm_in_noise": {"onoise_spectrum": 3e-12},
               "buffer_noise": {"onoise_spectrum": 2e-9}}
    for name, vectors in columns.items():
        vectors = {vector: value for vector, value in vectors.items() if vector != drop}
        lines = [" frequency " + " ".join(vectors)] + [f" {f:.10e} " + " ".join(f"{value:.6e}" for value in vectors.values())
                                                      for f in freq]
        (tmp_path / f"{name}.txt").write_text("\n".join(lines) + "\n")


def test_band_reads_gain_and_noise_densities(tmp_path):
    band_files(tmp_path)
    stages = blocks.read_band(tmp_path)
    assert stages.gain == pytest.approx(np.full(blocks.BAND_POINTS, 0.8))
    assert stages.gm_in == pytest.approx(np.full(blocks.BAND_POINTS, 9e-24))
    assert stages.buffer == pytest.approx(np.full(blocks.BAND_POINTS, 4e-18))


def test_band_fails_on_other_frequencies_or_a_missing_vector(tmp_path):
    band_files(tmp_path, points=5)
    with pytest.raises(MeasureError, match="frequencies"):
        blocks.read_band(tmp_path)
    band_files(tmp_path, drop="v(outn)")
    with pytest.raises(MeasureError, match="v\\(outn\\)"):
        blocks.read_band(tmp_path)
