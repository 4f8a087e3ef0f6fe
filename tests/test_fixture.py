import re
import subprocess

import pytest

from lorgyrotank import chain

PARAMETERS = ("f0_code", "q_code", "vdd", "ramp", "tone_amplitude", "tone_frequency", "tone_start", "tone_cycles",
              "kick_time", "kick_volts")


def parameters(text):
    return dict(re.findall(r"(?m)^\.param (\w+) = (\S+)$", text))


def pin_levels(text, tmp_path):
    """ngspice evaluates the deck's own pin expressions; only the parameters and the pin sources are kept."""
    cards = [line for line in text.split("\n") if line.startswith((".param", "vpin_"))]
    loads = [f"r{line.split()[1]} {line.split()[1]} 0 1k" for line in cards if line.startswith("vpin_")]
    deck = tmp_path / "pins.sp"
    deck.write_text("\n".join(["* pins", *cards, *loads, ".control", "op",
                               *[f"print v({load.split()[1]})" for load in loads], ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^v\(pin_(\w+)\)\s*=\s*(\S+)", done.stdout)}


def test_fixture_sets_every_parameter():
    text = chain.fixture(1.08, 21, 3, chain.Drive(ramp=2e-7, tone_amplitude=0.01, tone_start=3e-6, tone_cycles=40))
    assert parameters(text) == {"f0_code": "21", "q_code": "3", "vdd": "1.08", "ramp": "2e-07", "tone_amplitude": "0.01",
                                "tone_frequency": "4.34e+08", "tone_start": "3e-06", "tone_cycles": "40",
                                "kick_time": "0", "kick_volts": "0.001"}
    assert text.split("\n").index(chain.DUT) > max(i for i, line in enumerate(text.split("\n")) if line.startswith(".param"))


@pytest.mark.parametrize("name", PARAMETERS)
def test_deck_missing_a_parameter_fails(tmp_path, name):
    deck = tmp_path / "fixture.sp"
    deck.write_text(re.sub(rf"(?m)^\.param {name} = .*\n", "", chain.FIXTURE.read_text()))
    with pytest.raises(chain.SimulationError, match=name):
        chain.fixture(1.2, 12, 5, path=deck)


def test_deck_with_an_unknown_parameter_fails(tmp_path):
    deck = tmp_path / "fixture.sp"
    deck.write_text(chain.FIXTURE.read_text().replace(".param q_code = 5", ".param q_code = 5\n.param q_trim = 5"))
    with pytest.raises(chain.SimulationError, match="q_trim"):
        chain.fixture(1.2, 12, 5, path=deck)


def test_codes_out_of_range_fail():
    for codes in ((32, 0), (-1, 0), (0, 8)):
        with pytest.raises(chain.SimulationError):
            chain.fixture(1.2, *codes)


@pytest.mark.parametrize("codes", [(0, 0), (31, 7), (21, 5), (10, 2), (1, 4), (16, 1)])
def test_pins_follow_the_code_bits(tmp_path, codes):
    vdd = 1.32
    expected = {f"f0_{bit}": level * vdd for bit, level in enumerate(chain.bits(codes[0], 5))}
    expected |= {f"q_{bit}": level * vdd for bit, level in enumerate(chain.bits(codes[1], 3))}
    assert pin_levels(chain.fixture(vdd, *codes, resolve=False), tmp_path) == pytest.approx(expected, abs=1e-9)
    resolved = dict(re.findall(r"(?m)^vpin_(\w+) \S+ 0 dc (\S+)$", chain.fixture(vdd, *codes)))
    assert {name: float(value) for name, value in resolved.items()} == pytest.approx(expected, abs=1e-9)


def test_resolved_fixture_writes_short_numbers():
    drive = chain.Drive(loaded=False, kick_time=5e-9)
    text = chain.fixture(1.2, 12, 7, drive)
    cards = [line for line in text.split("\n") if not line.startswith(("*", ".param"))]
    assert not any("{" in line for line in cards)
    assert "iip 0 tankp dc 0 ac 0 pulse(0 3e-05 5e-09 50p 50p 5e-11 1)" in cards
    assert "vmid mid 0 dc 0.6" in cards
    burst = chain.fixture(1.2, 12, 5, chain.Drive(ramp=2e-7, tone_amplitude=0.01, tone_start=3e-6, tone_cycles=40))
    # the stop time in full: written with 6 digits it fell 4 ps late and left 1 % of the tone running
    stop = next(line for line in burst.split("\n") if line.startswith("vsq"))
    assert float(stop.split()[-1].rstrip(")")) == 3e-6 + 40 / 434e6


def test_unknown_expression_fails(tmp_path):
    deck = tmp_path / "fixture.sp"
    deck.write_text(chain.FIXTURE.read_text().replace("dc {vdd / 2}", "dc {vdd / 2 + offset}"))
    with pytest.raises(chain.SimulationError, match="offset"):
        chain.fixture(1.2, 12, 5, path=deck)


def test_variants_replace_their_cards():
    plain = chain.fixture(1.2, 12, 5, resolve=False)
    assert "vsup vdd 0 dc {vdd}" in plain and "pwl" not in plain and "pulse" not in plain
    assert "xrload tankp lm 0" in plain and "vlm lm tankn dc 0" in plain
    ramp = chain.fixture(1.2, 12, 5, chain.Drive(ramp=2e-7), resolve=False)
    assert "vsup vdd 0 pwl(0 0 {ramp} {vdd})" in ramp and "vsup vdd 0 dc" not in ramp
    ring = chain.fixture(1.2, 12, 7, chain.Drive(loaded=False, kick_time=5e-9), resolve=False)
    cards = [line.split() for line in ring.split("\n") if line and not line.startswith("*")]
    assert "xrload park park 0" in ring and "vlm park 0 dc 0" in ring and not any("lm" in card for card in cards)
    assert re.search(r"(?m)^iip 0 tankp dc 0 ac 0 pulse\(", ring)
    assert "variant" not in ring


def test_top_replaces_the_chain_instance():
    text = chain.fixture(1.2, 12, 5, top=["xa vdd 0 a cell", "xb vdd_own 0 a cell"])
    lines = text.split("\n")
    assert chain.DUT not in lines
    assert lines.index("xa vdd 0 a cell") + 1 == lines.index("xb vdd_own 0 a cell")


def test_deck_sizes_follow_their_rules():
    """The sizes are written as numbers; the rules in the deck's comments give them back."""
    text = chain.FIXTURE.read_text()
    rppd = {(width, length) for width, length in re.findall(r"rppd w=(\S+) l=(\S+)", text)}
    assert rppd == {("10u", f"{chain.rppd_length(50, 10e-6):.4g}"), ("1u", f"{chain.rppd_length(1e3, 1e-6):.4g}"),
                    ("1u", f"{chain.rppd_length(5e3, 1e-6):.4g}"), ("1u", f"{chain.rppd_length(2e3, 1e-6):.4g}")}
    cmim = set(re.findall(r"cap_cmim w=(\S+) l=(\S+)", text))
    assert cmim == {(f"{chain.cmim_side(c):.4g}",) * 2 for c in (2e-12, 0.25e-12)}


def test_deck_instance_is_the_chain():
    assert chain.DUT in chain.FIXTURE.read_text().split("\n")


def test_corner_header_follows_the_limits():
    header, vdd = chain.corner_header("ff_cold")
    assert vdd == 1.32
    assert "cornerMOSlv.lib mos_ff\n" in header and "cornerRES.lib res_bcs\n" in header
    assert ".temp -20\n" in header and ".param vdd=1.32" in header
    with pytest.raises(chain.SimulationError):
        chain.corner_header("hot")
