import ast
import dataclasses
import math
import operator
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "build" / "netlist" / "lorgyrotank.spice"
FIXTURE = ROOT / "benches" / "chain_fixture.sp"
LIMITS = ROOT / "signoff" / "lorgyrotank.limits.toml"
CELLS = ("bias", "gm_in", "res_core", "f0_dac", "buffer")
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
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
        return self._with_header(text, folder)

    def with_mismatch(self, seed, folder):
        """The same corner with the kit's mismatch sections and a fixed seed, for the model's spread."""
        text = re.sub(r"(?m)^(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(_mismatch)?$", r"\1_mismatch",
                      self.header.read_text())
        text, found = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
        if not found or text.count("_mismatch") != 5:
            raise SimulationError("mismatch: the corner header has no seed option or not the five model sections")
        return self._with_header(text, folder)

    def _with_header(self, text, folder):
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


def _deck_parts(path=FIXTURE):
    """The fixture deck's body, its parameters in order and its variant lines by name."""
    text = path.read_text()
    body = re.split(r"(?mi)^\.control\b", text, maxsplit=1)[0].split("\n")[1:]
    while body and (not body[0].strip() or body[0].startswith("*")):
        body.pop(0)
    parameters, variants, lines = [], {}, []
    for line in body:
        found = re.match(r"\.param\s+(\w+)\s*=", line, re.I)
        variant = re.match(r"\*\s*(\w+) variant:\s*(\S.*)$", line)
        if found:
            parameters.append(found[1].lower())
        if variant:
            variants.setdefault(variant[1], []).append(variant[2].strip())
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines, parameters, variants


def fixture_parameters(vdd, f0_code, q_code, drive=Drive()):
    if f0_code not in F0_CODES or q_code not in Q_CODES:
        raise SimulationError(f"codes out of range: f0 {f0_code}, q {q_code}")
    return {"f0_code": f0_code, "q_code": q_code, "vdd": vdd, "ramp": drive.ramp,
            "tone_amplitude": drive.tone_amplitude, "tone_frequency": drive.tone_frequency,
            "tone_start": drive.tone_start, "tone_cycles": drive.tone_cycles,
            "kick_time": drive.kick_time, "kick_volts": drive.kick_volts}


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, values):
    """One brace expression of the fixture deck: numbers, its parameters, + - * / and floor."""
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in values:
            return values[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.Call) and getattr(node.func, "id", "") == "floor" and len(node.args) == 1:
            return math.floor(walk(node.args[0]))
        raise SimulationError(f"fixture expression not understood: {{{expression}}}")

    try:
        return walk(ast.parse(expression.strip(), mode="eval").body)
    except SyntaxError:
        raise SimulationError(f"fixture expression not understood: {{{expression}}}") from None


def _short(value):
    """6 digits where they give the value back, else every digit: a burst stopped 4 ps late leaves 1 % of the
    tone running through the ring-down."""
    text = f"{value:g}"
    return text if float(text) == value else repr(float(value))


def fixture(vdd, f0_code, q_code, drive=Drive(), top=None, path=None, resolve=True):
    """The chain with its test fixture, from benches/chain_fixture.sp with its parameters set and its variants
    chosen. Every kit device stands in every variant, in the same order, so that a mismatch sample draws the
    same values whatever the drive; only connections and sources change. top replaces the chain's instance.

    ngspice reads a value that numparam prints (16 digits) up to one unit in the last place away from the same
    value written short, and a ring-down at ff_cold moves in its fourth digit with that. The benches therefore
    get each brace expression evaluated here and written short, with 6 digits where they hold the value and in
    full where they do not (the burst's stop time); resolve=False leaves them to ngspice."""
    lines, declared, variants = _deck_parts(path or FIXTURE)
    values = fixture_parameters(vdd, f0_code, q_code, drive)
    if sorted(declared) != sorted(values) or len(set(declared)) != len(declared):
        missing = sorted(set(values) - set(declared))
        extra = sorted(set(declared) - set(values))
        raise SimulationError(f"fixture parameters differ: missing {missing}, unknown {extra}, declared {declared}")

    chosen = [name for name, wanted in (("ramp", drive.ramp), ("unloaded", not drive.loaded),
                                        ("kick", drive.kick_time)) if wanted]
    replace = {}
    for name in chosen:
        if name not in variants:
            raise SimulationError(f"fixture has no {name} variant")
        for line in variants[name]:
            replace[line.split()[0].lower()] = line

    out = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".param":
            name = re.match(r"\.param\s+(\w+)", line, re.I)[1].lower()
            out.append(f".param {name} = {values[name]:g}")
        elif head == "xdut" and top is not None:
            out += top
        else:
            line = replace.pop(head, line)
            if resolve and not line.startswith("*"):
                line = re.sub(r"\{([^{}]*)\}", lambda found: _short(evaluate(found[1], values)), line)
            out.append(line)
    if replace:
        raise SimulationError(f"fixture variant lines match no card: {', '.join(sorted(replace))}")
    return "\n".join(out).strip("\n")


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


def corner_header(name):
    """A corner header as the sign-off tool writes it, nominal devices, from the corners of the locked limits."""
    import tomllib

    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner {name}: {', '.join(corners)}")
    corner = corners[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = [("cornerMOSlv", f"mos_{process}"), ("cornerMOShv", f"mos_{process}"),
                ("cornerRES", f"res_{corner.get('res', 'typ')}"), ("cornerCAP", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT", f"hbt_{corner.get('hbt', 'typ')}"), ("cornerDIO", f"dio_{process}")]
    lines = [f"* {name}", *[f".lib {models / library}.lib {section}" for library, section in sections],
             f".include {models / 'sg13g2_bondpad.lib'}", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n", float(corner["vdd"])


def hand_folder(folder, corner="tt"):
    """folder with the corner's header as corner.spice and a .spiceinit that loads the kit's OSDI models as the
    sign-off tool's does; returns the corner's supply."""
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd = corner_header(corner)
    (folder / "corner.spice").write_text(header)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            *[f"osdi {osdi / name}.osdi" for name in OSDI]]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return vdd


def hand_run(f0_code, q_code, folder, corner="tt", cells=None):
    """The fixture deck with its own .control block, the leaf netlists and a corner header, written for ngspice -b
    in folder, with a .spiceinit that loads the kit's OSDI models as the sign-off tool's does. cells names one
    file in place of the schematic leaves, such as the cells.spice of a sign-off run with the extracted core."""
    leaves = [Path(cells).resolve()] if cells else [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    for path in [*leaves, TOP]:
        if not path.is_file():
            raise SimulationError(f"{path} is missing: run make netlists")
    vdd = hand_folder(folder, corner)

    text = FIXTURE.read_text()
    control = re.search(r"(?ms)^\.control\b.*?^\.endc\b", text)
    if not control:
        raise SimulationError(f"{FIXTURE.name} has no .control block")
    includes = [f'.include "{folder.resolve() / "corner.spice"}"',
                *[f'.include "{path}"' for path in leaves], f'.include "{TOP}"']
    title = text.split("\n", 1)[0]
    body = fixture(vdd, f0_code, q_code, resolve=False)
    path = folder / "chain.sp"
    path.write_text("\n".join([title, *includes, "", body, "", control[0], "", ".end", ""]))
    return path


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m lorgyrotank.chain")
    parser.add_argument("--f0", type=int, required=True, help="f0 code, 0 to 31")
    parser.add_argument("--q", type=int, required=True, help="q code, 0 to 7")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "chain_deck")
    parser.add_argument("--cells", help="one netlist in place of the schematic leaves")
    arguments = parser.parse_args(argv)
    try:
        print(hand_run(arguments.f0, arguments.q, arguments.out, arguments.corner, arguments.cells))
    except SimulationError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
