import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lorgyrotank import cputime

ROOT = Path(__file__).parent.parent
CASES_FILE = Path(__file__).parent / "cases" / "rules_layouts.py"
CELL = "probe"
TOLERANCE = 0.0015

spec = importlib.util.spec_from_file_location("rules_layouts", CASES_FILE)
layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layouts)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, (x1, y1, x2, y2) in shapes:
        box = db.DBox(x1, y1, x2, y2)
        cell.shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))
    return path


def run_rules(*args):
    return subprocess.run([sys.executable, "-m", "lorgyrotank.rules", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if line.startswith(cputime.PREFIX):
            continue   # the bench's own CPU time, not a figure
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


@pytest.mark.parametrize("name", sorted(layouts.CASES))
def test_known_answer(name, tmp_path):
    case = layouts.CASES[name]
    result = run_rules(write_gds(tmp_path / f"{name}.gds", case["shapes"]), CELL)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"lu_b_um", "wide_space_margin_um"}
    assert values["lu_b_um"] == pytest.approx(case["lu_b_um"], abs=TOLERANCE)
    assert values["wide_space_margin_um"] == pytest.approx(case["wide_space_margin_um"], abs=TOLERANCE)


@pytest.mark.parametrize("name", sorted(layouts.FAILING))
def test_nothing_to_measure_fails(name, tmp_path):
    result = run_rules(write_gds(tmp_path / f"{name}.gds", layouts.FAILING[name]), CELL)
    assert result.returncode != 0
    assert figures(result.stdout) == {}   # no figure, only the CPU time line
    assert result.stderr.strip()


def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds", CELL)
    assert result.returncode != 0
    assert figures(result.stdout) == {}   # no figure, only the CPU time line
    assert "no such file" in result.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_rules(path, CELL)
    assert result.returncode != 0
    assert figures(result.stdout) == {}   # no figure, only the CPU time line
    assert "not a readable layout" in result.stderr


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", layouts.CASES["tie_within"]["shapes"]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run_rules(path, CELL)
    assert result.returncode != 0
    assert figures(result.stdout) == {}   # no figure, only the CPU time line


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", layouts.CASES["tie_within"]["shapes"])
    result = run_rules(path, "res_core")
    assert result.returncode != 0
    assert figures(result.stdout) == {}   # no figure, only the CPU time line
    assert "no cell res_core" in result.stderr
