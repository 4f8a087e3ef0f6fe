import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import chain
from .chain import Site, SimulationError

LIMITS = chain.ROOT / "signoff" / "lorgyrotank.limits.toml"
PROJECT = chain.ROOT / "signoff" / "lorgyrotank.toml"

CROSSINGS = [
    ("1", "ss_cold_hv", "ss, -20 C, 1.32 V, wcs passives"),
    ("2", "ff_hot_lv", "ff, 85 C, 1.08 V, bcs passives"),
    ("3", "tt_bcs", "tt, 27 C, 1.2 V, bcs passives"),
    ("4a", "ss_cold_bcs", "ss, -20 C, 1.08 V, bcs passives"),
    ("4b", "ss_hot_bcs", "ss, 85 C, 1.08 V, bcs passives"),
    ("5", "ff_cold_typ", "ff, -20 C, 1.32 V, typical passives"),
    ("6", "ff_cold_wcs", "ff, -20 C, 1.32 V, wcs passives"),
    ("7", "ff_hot_hv", "ff, 85 C, 1.32 V, bcs passives"),
]
BENCHES = ["startup", "startup_hold", "bias_loop", "gm_in_startup", "trim", "power", "buffer_current"]

# figures in table order: bench, figure, heading
COLUMNS = [
    ("trim", "f0_error_pct", "f0 error (%)"),
    ("trim", "q_loaded", "loaded Q"),
    ("trim", "noise_uvrms", "noise (uVrms)"),
    ("trim", "f0_code", "f0 code"),
    ("trim", "q_code", "q code"),
    ("startup", "settle_us", "startup (us)"),
    ("startup_hold", "hold_us", "start from zero (us)"),
    ("gm_in_startup", "tail_settle_us", "gm_in start-up (us)"),
    ("bias_loop", "loop_gain", "bias loop gain"),
    ("power", "core_ma", "core (mA)"),
    ("power", "total_mw", "total (mW)"),
    ("buffer_current", "buffer_ma", "buffer (mA)"),
]
SHOWN_ONLY = {("trim", "f0_code"), ("trim", "q_code")}

# block budget of the buffer from the architecture, not a row of the specification
BUFFER_BUDGET_MA = 1.2

# the typical trim code; the buffer's sinks are mirrored from the reference, so the codes barely move its current
BUFFER_CODES = (10, 4)


def limits(paths=(LIMITS, PROJECT)):
    """Bounds of every row, the specification's and the project's own, keyed by bench and figure, with the
    corners that a row is restricted to. A row that binds at every corner wins over one restricted to some, and a
    row held at its own supply or temperature (at) says nothing of a crossing."""
    rows = [row for path in paths for row in tomllib.loads(path.read_text()).get("spec", []) if "at" not in row]
    found = {}
    for row in rows:
        key = tuple(row["figure"].split(".", 1))
        bound = {"min": row.get("min"), "max": row.get("max"), "corners": row.get("corners")}
        if key not in found or (found[key]["corners"] and not bound["corners"]):
            found[key] = bound
    found["buffer_current", "buffer_ma"] = {"min": None, "max": BUFFER_BUDGET_MA, "corners": None}
    return found


def describe(bound):
    if bound is None:
        return ""
    low, high = bound["min"], bound["max"]
    text = f"{low:g} to {high:g}" if low is not None and high is not None else \
        f"at most {high:g}" if high is not None else f"at least {low:g}"
    if bound["corners"]:
        text += f" ({', '.join(bound['corners'])} only)"
    return text


def judge(value, bound):
    """met, miss or shown; a figure that is missing or not a number is a miss, judged or not."""
    if value is None or not math.isfinite(value):
        return "miss"
    if bound is None or bound["corners"]:
        return "shown"
    if bound["min"] is not None and value < bound["min"]:
        return "miss"
    if bound["max"] is not None and value > bound["max"]:
        return "miss"
    return "met"


def read_run(log, bench, corner):
    """Figures of one `signoff sim` run from its printed line `BENCH CORNER: name=value, ...`, and whether the run
    failed. The tool exits 1 for a missed row as well as for a crash, so a non-zero exit counts as a failed run
    only where no missed row accounts for it."""
    text = log.read_text() if log.is_file() else ""
    figures = {}
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            for name, value in re.findall(r"([A-Za-z_]\w*)=(\S+?)(?:,|$)", line.split(":", 1)[1]):
                try:
                    figures[name] = float(value)
                except ValueError:
                    figures[name] = float("nan")
    found = re.search(r"(?m)^exit (\d+)$", text)
    code = int(found[1]) if found else None
    missed = re.search(r"(?m)^row \S+, missed\b", text)
    failed = not figures or code is None or (code != 0 and not missed)
    return figures, code, failed


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=chain.ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "cells", "lorgyrotank", "benches", "signoff", "Makefile")
    return head + (" with uncommitted changes" if changed else "")


def netlists(path=PROJECT):
    """Which blocks the runs simulated from a drawn layout, as the configuration says."""
    drawn = [cell["name"] for cell in tomllib.loads(path.read_text()).get("cell", []) if cell.get("layout")]
    return f"{', '.join(drawn)} extracted, the other blocks schematic" if drawn else "schematic netlists"


def collect(folder):
    bounds = limits()
    rows = []
    for number, corner, _ in CROSSINGS:
        for bench in BENCHES:
            figures, code, failed = read_run(folder / "runs" / f"{bench}.{corner}.log", bench, corner)
            expected = [figure for name, figure, _ in COLUMNS if name == bench]
            for figure in expected:
                value = figures.get(figure)
                bound = None if (bench, figure) in SHOWN_ONLY else bounds.get((bench, figure))
                rows.append({"crossing": number, "corner": corner, "bench": bench, "figure": figure,
                             "value": "" if value is None else f"{value:.6g}", "limit": describe(bound),
                             "status": judge(value, bound), "exit": "" if code is None else code})
            if failed:
                rows.append({"crossing": number, "corner": corner, "bench": bench, "figure": "run",
                             "value": "", "limit": "exit 0", "status": "miss", "exit": "" if code is None else code})
    return rows


def write_results(rows, path):
    with path.open("w", newline="") as handle:
        handle.write(f"# make crossings on commit {commit()}, {netlists()}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def read_results(path):
    with path.open() as handle:
        source = handle.readline().lstrip("# ").strip()
        return source, list(csv.DictReader(handle))


def grid(rows, mark=" *"):
    """One line per crossing, one cell per figure, misses marked."""
    cells = {(row["corner"], row["bench"], row["figure"]): row for row in rows}
    lines = []
    for number, corner, about in CROSSINGS:
        line = [number, about]
        for bench, figure, _ in COLUMNS:
            row = cells.get((corner, bench, figure))
            if row is None:
                line.append("")
                continue
            line.append((row["value"] or "none") + (mark if row["status"] == "miss" else ""))
        failed = [row["bench"] for row in rows if row["corner"] == corner and row["figure"] == "run"]
        line.append(", ".join(failed))
        lines.append(line)
    return lines


def headings():
    return ["crossing", "conditions", *[heading for _, _, heading in COLUMNS], "failed runs"]


def limit_line():
    bounds = limits()
    return ["", "limit", *[describe(None if (bench, figure) in SHOWN_ONLY else bounds.get((bench, figure)))
                           for bench, figure, _ in COLUMNS], ""]


def text_table(rows):
    lines = [headings(), limit_line(), *grid(rows)]
    widths = [max(len(line[i]) for line in lines) for i in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


def rst_table(source, rows):
    lines = [headings(), limit_line(), *grid(rows, " (miss)")]
    out = [".. generated by python3 -m lorgyrotank.crossings table from build/crossings/results.csv", "",
           f".. list-table:: {source}", "   :header-rows: 2", ""]
    for line in lines:
        out.append(f"   * - {line[0] or ' '}")
        out += [f"     - {cell or ' '}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def bench_buffer_current(site):
    """Idle supply current of the buffer alone, from a transient, at the typical trim code."""
    instances = chain.own_supply({"buffer"}, "vdd_buffer")
    body = [chain.fixture(site.vdd, *BUFFER_CODES, top=instances), f"vbuffer vdd_buffer 0 dc {site.vdd:g}"]
    stop = 400e-9
    control = ["option method=gear", f"tran 0.1n {stop:g}",
               f"meas tran buffer_a avg i(vbuffer) from={stop / 2:g} to={stop:g}", "print buffer_a"]
    log = chain.run(site, "buffer_current", chain.deck(site, "\n".join(body), "\n".join(control), "buffer current"))
    found = re.search(r"(?m)^buffer_a\s*=\s*(\S+)", log.read_text())
    if not found:
        raise SimulationError("buffer_current: the current measurement is missing from the log")
    print(f"buffer_ma = {-float(found[1]) * 1e3:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorgyrotank.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("buffer_current")
    collecting = commands.add_parser("collect")
    collecting.add_argument("folder", type=Path)
    tabling = commands.add_parser("table")
    tabling.add_argument("results", type=Path)
    arguments = parser.parse_args(argv)

    if arguments.command == "buffer_current":
        try:
            bench_buffer_current(Site.from_environment())
        except SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    if arguments.command == "table":
        source, rows = read_results(arguments.results)
        print(rst_table(source, rows), end="")
        return 0

    rows = collect(arguments.folder)
    write_results(rows, arguments.folder / "results.csv")
    print(text_table(rows))
    judged = [row for row in rows if row["status"] in ("met", "miss")]
    misses = [row for row in judged if row["status"] == "miss"]
    print(f"\n* outside its limit or not printed; results in {arguments.folder / 'results.csv'}")
    print(f"crossings: {len(misses)} misses of {len(judged)} judged figures")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
