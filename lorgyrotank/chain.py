import dataclasses
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "build" / "netlist" / "lorgyrotank.spice"
F_TARGET = 434e6
F0_CODES = range(32)
Q_CODES = range(8)
LOAD_OHMS = 5e3
DUT = "xdut vdd 0 inp inn outp outn tankp tankn f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 lorgyrotank"


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Site:
    """Where and at which corner a bench runs, as the sign-off tool hands it over."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by the sign-off tool: {', '.join(missing)} unset")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(os.environ[name]).is_file():
                raise SimulationError(f"{name} names no file: {os.environ[name]}")
        if not TOP.is_file():
            raise SimulationError(f"{TOP} is missing: run make netlists")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])

    def with_passives(self, res, cap, folder):
        """The same corner with other passive sections, for the crossings of passives against transistors."""
        text = self.header.read_text()
        text = re.sub(r"(cornerRES\.lib res_)[a-z]+", rf"\g<1>{res}", text)
        text = re.sub(r"(cornerCAP\.lib cap_)[a-z]+", rf"\g<1>{cap}", text)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(text)
        return dataclasses.replace(self, header=header, folder=folder)


def rppd_length(ohms, width):
    """Drawn length of an rppd bar of the given width, from the kit's typical sheet and head resistance."""
    return (ohms - 70e-6 / width) * (width + 6e-9) / 260.0


def cmim_side(farads):
    return (farads / 1.5e-3) ** 0.5


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


@dataclasses.dataclass
class Drive:
    """What the fixture applies besides the codes: supply, input tone, kick and load."""

    loaded: bool = True
    ramp: float = 0.0          # supply ramp time, 0 for a dc supply
    tone_amplitude: float = 0.0  # differential peak at the source
    tone_frequency: float = F_TARGET
    tone_start: float = 0.0
    tone_cycles: int = 0
    kick_time: float = 0.0     # charge step into tankp, 0 for none
    kick_volts: float = 1e-3


def fixture(vdd, f0_code, q_code, drive=Drive()):
    """The chain with its test fixture. Every kit device stands in every variant, in the same order, so that a
    mismatch sample draws the same values whatever the drive; only connections and sources change."""
    lines = [DUT]

    if drive.ramp:
        lines.append(f"vsup vdd 0 pwl(0 0 {drive.ramp:g} {vdd:g})")
    else:
        lines.append(f"vsup vdd 0 dc {vdd:g}")

    # input: 100 ohm differential source through 2 pF couplers
    tone_p = tone_n = ""
    if drive.tone_amplitude:
        half = drive.tone_amplitude / 2
        stop = drive.tone_start + drive.tone_cycles / drive.tone_frequency
        tone_p = f"sin(0 {half:g} {drive.tone_frequency:g} {drive.tone_start:g})"
        tone_n = f"sin(0 {-half:g} {drive.tone_frequency:g} {drive.tone_start:g})"
        lines += [f"vsp sp spx dc 0 ac 0.5 {tone_p}", f"vsq spx 0 dc 0 sin(0 {-half:g} {drive.tone_frequency:g} {stop:g})",
                  f"vsn sn snx dc 0 ac 0.5 180 {tone_n}", f"vsr snx 0 dc 0 sin(0 {half:g} {drive.tone_frequency:g} {stop:g})"]
    else:
        lines += ["vsp sp spx dc 0 ac 0.5", "vsq spx 0 dc 0", "vsn sn snx dc 0 ac 0.5 180", "vsr snx 0 dc 0"]
    source = f"w=10u l={rppd_length(50, 10e-6):.4g}"
    coupler = f"w={cmim_side(2e-12):.4g} l={cmim_side(2e-12):.4g}"
    lines += [f"xrsp sp sq 0 rppd {source} m=1 b=0", f"xrsn sn sr 0 rppd {source} m=1 b=0",
              f"xccp sq inp cap_cmim {coupler} m=1", f"xccn sr inn cap_cmim {coupler} m=1"]

    # static pins through 1 kohm
    pin = f"w=1u l={rppd_length(1e3, 1e-6):.4g}"
    for name, levels in (("f0", bits(f0_code, 5)), ("q", bits(q_code, 3))):
        for bit, level in enumerate(levels):
            lines += [f"vpin_{name}_{bit} pin_{name}_{bit} 0 dc {level * vdd:g}",
                      f"xrpin_{name}_{bit} pin_{name}_{bit} {name}_{bit} 0 rppd {pin} m=1 b=0"]

    # 5 kohm differential load; parked across ground when unloaded
    load = f"w=1u l={rppd_length(LOAD_OHMS, 1e-6):.4g}"
    if drive.loaded:
        lines += [f"xrload tankp lm 0 rppd {load} m=1 b=0", "vlm lm tankn dc 0"]
    else:
        lines += [f"xrload park park 0 rppd {load} m=1 b=0", "vlm park 0 dc 0"]

    # mixer input model on each output
    small = f"w={cmim_side(0.25e-12):.4g} l={cmim_side(0.25e-12):.4g}"
    mixer = f"w=1u l={rppd_length(2e3, 1e-6):.4g}"
    for side in "pn":
        lines += [f"xcm1{side} out{side} m{side} cap_cmim {coupler} m=1", f"xcm2{side} m{side} 0 cap_cmim {small} m=1",
                  f"xrm{side} m{side} mid 0 rppd {mixer} m=1 b=0"]
    lines.append(f"vmid mid 0 dc {vdd / 2:g}")

    # tank probes: ac current injection, and the kick as a charge step into tankp
    if drive.kick_time:
        charge = drive.kick_volts * 3e-12
        width = 100e-12
        lines.append(f"iip 0 tankp dc 0 ac 0 pulse(0 {charge / width:g} {drive.kick_time:g} 50p 50p {width - 50e-12:g} 1)")
    else:
        lines.append("iip 0 tankp dc 0 ac 0")

    # from the default start newton cuts M2 off and loses each gyrator's dc loop, so y starts near its level
    lines.append(".nodeset v(tankp)=0.8 v(tankn)=0.8 v(xdut.xcore.yp)=0.35 v(xdut.xcore.yn)=0.35")
    return "\n".join(lines)


def own_supply(cells, net):
    """The top cell's instances wired as the fixture wires the top, with the named cells on a supply of their own."""
    text = TOP.read_text()
    body = re.search(r"(?ms)^\.subckt lorgyrotank (.*?)\n(.*?)^\.ends", text)
    nodes = dict(zip(body[1].split(), DUT.split()[1:-1]))
    lines = []
    for line in body[2].split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        moved = words[-1] in cells
        nets = [net if moved and word == "vdd" else nodes.get(word, f"top_{word}") for word in words[1:-1]]
        lines.append(" ".join([words[0], *nets, words[-1]]))
    if not any(net in line.split() for line in lines):
        raise SimulationError(f"none of {', '.join(sorted(cells))} is placed in the top cell")
    return lines


def deck(site, body, control, title="lorgyrotank chain"):
    return "\n".join([title, f'.include "{site.header}"', f'.include "{site.netlist}"', f'.include "{TOP}"',
                      body, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                      control, "quit", ".endc", ".end", ""])


ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                    r"no such vector|can't find|unable to open|undefined parameter", re.I | re.M)


def run(site, name, text):
    """Run one deck in the bench's own folder; any error in the log is a failed simulation."""
    site.folder.mkdir(parents=True, exist_ok=True)
    path = site.folder / f"{name}.sp"
    log = site.folder / f"{name}.log"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=site.folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = ERRORS.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {done.returncode}"
        raise SimulationError(f"ngspice {path.name}: {reason}; see {log}")
    return log
