import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

# one line a bench, never in the 'name = number' form that the sign-off tool reads as a figure
PREFIX = "cpu time"
LINE = re.compile(r"cpu time (?P<seconds>\d+\.\d+) s(?: \((?P<detail>[^()]*)\))?")
SAMPLE = re.compile(r"(?P<corner>.+)_sample_(?P<seed>\d+)")
LOGS = ("command.log", "run.log")
SIMULATOR = "ngspice"


class CpuTimeError(Exception):
    pass


# the line that each bench prints

def line(seconds, detail):
    return f"{PREFIX} {seconds:.2f} s ({detail})"


def spent():
    """CPU seconds, user and system, of this process and of the children it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def timed(main):
    """Run a command's main and print its CPU time last, also when it fails."""
    try:
        return main()
    finally:
        own, children = spent()
        sys.stderr.flush()
        print(line(own + children, f"own {own:.2f} s, children {children:.2f} s"), flush=True)


def simulator_seconds(start, proc=Path("/proc")):
    """CPU seconds, user and system, of the nearest ngspice among start and its ancestors."""
    ticks = os.sysconf("SC_CLK_TCK")
    pid = start
    while pid > 1:
        try:
            text = (proc / str(pid) / "stat").read_text()
        except OSError as error:
            raise CpuTimeError(f"process {pid}: {error.strerror}") from None
        name = text[text.find("(") + 1:text.rfind(")")]
        fields = text[text.rfind(")") + 1:].split()
        if len(fields) < 13 or not all(field.lstrip("-").isdigit() for field in fields[1:13]):
            raise CpuTimeError(f"process {pid}: stat not understood")
        if name == SIMULATOR:
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise CpuTimeError(f"no {SIMULATOR} among the ancestors of process {start}")


# reading a run folder

@dataclass(frozen=True)
class Run:
    configuration: str
    bench: str
    corner: str
    seed: int
    seconds: float


def read_log(path):
    """The seconds of the one cpu time line of a bench's log."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CpuTimeError(f"{path}: {error.strerror}") from None
    lines = [entry.strip() for entry in text.split("\n") if entry.strip().startswith(PREFIX)]
    if not lines:
        raise CpuTimeError(f"{path}: no cpu time line")
    if len(lines) > 1:
        raise CpuTimeError(f"{path}: {len(lines)} cpu time lines")
    found = LINE.fullmatch(lines[0])
    if not found:
        raise CpuTimeError(f"{path}: cpu time line not understood: {lines[0][:120]}")
    return float(found["seconds"])


def point(name):
    found = SAMPLE.fullmatch(name)
    return (found["corner"], int(found["seed"])) if found else (name, 0)


def spec_folders(root):
    """Every spec folder under root: one for each sign-off configuration, and one in each fault's own run."""
    found = []
    for folder, names, _ in os.walk(root):
        names.sort()
        if "spec" in names:
            found.append(Path(folder) / "spec")
            names.remove("spec")
    return found


def collect(root):
    """(runs, problems): the seconds of each bench run found under root, and what could not be read."""
    root = Path(root)
    if not root.is_dir():
        raise CpuTimeError(f"{root} is not a folder")
    runs, problems = [], []
    for spec in spec_folders(root):
        configuration = spec.parent.relative_to(root).as_posix()
        configuration = root.resolve().name if configuration == "." else configuration
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
                logs = [folder / name for name in LOGS if (folder / name).is_file()]
                if not logs:
                    problems.append(f"{folder}: no {' or '.join(LOGS)}")
                    continue
                try:
                    seconds = read_log(logs[0])
                except CpuTimeError as error:
                    problems.append(str(error))
                    continue
                runs.append(Run(configuration, bench.name, *point(folder.name), seconds))
    if not runs and not problems:
        problems.append(f"{root}: no bench runs under any spec folder")
    return runs, problems


# the table

def table(runs):
    lines = []
    width = max([len("bench")] + [len(run.bench) for run in runs])
    for configuration in sorted({run.configuration for run in runs}):
        chosen = [run for run in runs if run.configuration == configuration]
        corners = sorted({run.corner for run in chosen})
        heading = ["bench".ljust(width), *(f"{corner:>10}" for corner in corners), f"{'runs':>6}", f"{'total':>10}"]
        lines += [f"{configuration}", "  ".join(heading)]
        for bench in sorted({run.bench for run in chosen}):
            mine = [run for run in chosen if run.bench == bench]
            lines.append(_row(bench.ljust(width), mine, corners))
        lines += [_row("total".ljust(width), chosen, corners), ""]
    total = sum(run.seconds for run in runs)
    lines.append(f"all: {len(runs)} runs, {total:.1f} cpu s ({total / 60:.1f} cpu min)")
    return "\n".join(lines)


def _row(label, runs, corners):
    cells = []
    for corner in corners:
        seconds = [run.seconds for run in runs if run.corner == corner]
        cells.append(f"{sum(seconds):>10.1f}" if seconds else f"{'-':>10}")
    return "  ".join([label, *cells, f"{len(runs):>6}", f"{sum(run.seconds for run in runs):>10.1f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorgyrotank.cputime",
                                     description="CPU seconds of each bench run that the sign-off tool left")
    parser.add_argument("folder", nargs="?", type=Path, help="a sign-off output folder, such as build/signoff")
    parser.add_argument("--simulator", action="store_true",
                        help=f"print the CPU time of the {SIMULATOR} that runs this, from a deck's shell line")
    arguments = parser.parse_args(argv)
    if arguments.simulator == (arguments.folder is not None):
        parser.error("give either a folder or --simulator")

    if arguments.simulator:
        try:
            print(line(simulator_seconds(os.getppid()), SIMULATOR), flush=True)
        except CpuTimeError as error:
            print(f"{PREFIX} unknown: {error}", flush=True)
            return 1
        return 0

    try:
        runs, problems = collect(arguments.folder)
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"cpu seconds of each bench run under {arguments.folder}, user and system, children included")
    print(table(runs))
    for problem in problems:
        print(f"cputime: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
