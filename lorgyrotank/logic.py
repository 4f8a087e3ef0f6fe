import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

from . import cputime
from .model import TABLE

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "f0_tune.sv"
BENCH = ROOT / "rtl" / "tb" / "tb_f0_tune.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "tb_f0_tune_reset.sv"

CODES = 32
TABLE_COLUMNS = ["corner", "code", "f0_hz"]
BENCH_RESULTS = ("checks", "failures")
RESET_RESULTS = ("unknown_after_reset",)

# lines that the benches print besides their results
LOG_PREFIXES = ("note ", "fail ")
RESULT_LINE = re.compile(r"(?P<name>[a-z_]+) = (?P<value>\d+)")


class LogicError(Exception):
    pass


# model table

def read_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicError(f"f0 table: {error}") from error

    rows = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames != TABLE_COLUMNS:
        raise LogicError(f"{path}: columns {reader.fieldnames}, expected {TABLE_COLUMNS}")

    table = {}
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise LogicError(f"{path}: row {number} does not have {len(TABLE_COLUMNS)} fields")
        try:
            code = int(row["code"])
            f0_hz = float(row["f0_hz"])
        except ValueError as error:
            raise LogicError(f"{path}: row {number}: {error}") from error
        if not 0 <= code < CODES:
            raise LogicError(f"{path}: row {number}: code {code} outside 0 to {CODES - 1}")
        if not 0 < f0_hz < 2**32:
            raise LogicError(f"{path}: row {number}: f0 {f0_hz} Hz outside the bench's 32-bit table")
        codes = table.setdefault(row["corner"], {})
        if code in codes:
            raise LogicError(f"{path}: corner {row['corner']} has code {code} twice")
        codes[code] = round(f0_hz)

    if not table:
        raise LogicError(f"{path}: no rows")
    for corner, codes in table.items():
        missing = sorted(set(range(CODES)) - set(codes))
        if missing:
            raise LogicError(f"{path}: corner {corner} lacks codes {missing}")
    return {corner: [codes[code] for code in range(CODES)] for corner, codes in table.items()}


def write_memory(path, values):
    Path(path).write_text("".join(f"{value:08x}\n" for value in values))


# bench output

def parse_output(text, names):
    results = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith(LOG_PREFIXES):
            continue
        match = RESULT_LINE.fullmatch(line.strip())
        if match is None or match["name"] not in names:
            raise LogicError(f"unparsed line: {line!r}")
        if match["name"] in results:
            raise LogicError(f"{match['name']} printed twice")
        results[match["name"]] = int(match["value"])

    missing = [name for name in names if name not in results]
    if missing:
        raise LogicError(f"no result line for {', '.join(missing)}")
    return results


# icarus runs

def run(command, log):
    try:
        process = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from error
    log.write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited with {process.returncode}, see {log}")
    return process


def compile_bench(sources, output, log):
    # the bench goes first so that its timescale also applies to the design
    run(["iverilog", "-g2012", "-o", output, *sources], log)
    if not output.is_file():
        raise LogicError(f"iverilog wrote no {output}")


def simulate(image, plusargs, names, log):
    process = run(["vvp", "-n", image, *plusargs], log)
    if process.stderr.strip():
        raise LogicError(f"vvp wrote to stderr, see {log}")
    return parse_output(process.stdout, names)


def run_bench(folder, table):
    image = folder / "tb_f0_tune.vvp"
    compile_bench([BENCH, DESIGN], image, folder / "tb_f0_tune.compile.log")

    totals = dict.fromkeys(BENCH_RESULTS, 0)
    for corner, values in table.items():
        memory = folder / f"f0_{corner}.hex"
        write_memory(memory, values)
        results = simulate(image, [f"+corner={corner}", f"+table={memory}"], BENCH_RESULTS,
                           folder / f"tb_f0_tune.{corner}.log")
        if results["checks"] == 0:
            raise LogicError(f"bench at {corner} made no checks")
        print(f"logic: {corner}: {results['checks']} checks, {results['failures']} failures", file=sys.stderr)
        for name in BENCH_RESULTS:
            totals[name] += results[name]
    return totals


def run_reset(folder):
    image = folder / "tb_f0_tune_reset.vvp"
    compile_bench([RESET_BENCH, DESIGN], image, folder / "tb_f0_tune_reset.compile.log")
    return simulate(image, [], RESET_RESULTS, folder / "tb_f0_tune_reset.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorgyrotank.logic")
    parser.add_argument("--table", type=Path, default=TABLE, help="the model's f0 table (corner,code,f0_hz)")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    try:
        bench = run_bench(folder, read_table(arguments.table))
        print(f"checks = {bench['checks']}")
        print(f"failures = {bench['failures']}")
    except LogicError as error:
        print(f"logic: bench: {error}", file=sys.stderr)
        status = 1

    try:
        reset = run_reset(folder)
        print(f"unknown_after_reset = {reset['unknown_after_reset']}")
    except LogicError as error:
        print(f"logic: reset test: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(cputime.timed(main))
