import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lorgyrotank import cputime
from lorgyrotank.cputime import CpuTimeError, Run

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cputime"

# a sign-off output folder as the tool leaves it: configuration, spec, bench, corner or sample, log
CLEAN = {
    "lorgyrotank/spec/tone/tt/command.log": "tone_tt.log",
    "lorgyrotank/spec/tone/ss_cold/command.log": "tone_ss_cold.log",
    "lorgyrotank/spec/stability/ff_cold_sample_1/command.log": "stability_sample_1.log",
    "lorgyrotank/spec/stability/ff_cold_sample_2/command.log": "stability_sample_2.log",
    "lorgyrotank/spec/startup/tt/run.log": "startup_tt.log",
    "lorgyrotank/faults/startup_branch_dropped/run/spec/startup_hold/ss_cold/run.log": "startup_hold_fault.log",
    "res_core/spec/core_block/tt/run.log": "core_block_tt.log",
}


def lay_out(root, files):
    for place, case in files.items():
        path = root / place
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
        (path.parent / "cells.spice").write_text("* cells\n")
    return root


def run_main(root, capsys):
    status = cputime.main([str(root)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# reading a run folder

def test_every_run_is_read_with_its_corner_and_sample(tmp_path):
    runs, problems = cputime.collect(lay_out(tmp_path, CLEAN))
    assert problems == []
    assert sorted(runs, key=lambda run: (run.configuration, run.bench, run.corner, run.seed)) == [
        Run("lorgyrotank", "stability", "ff_cold", 1, 165.20),
        Run("lorgyrotank", "stability", "ff_cold", 2, 170.04),
        Run("lorgyrotank", "startup", "tt", 0, 4.57),
        Run("lorgyrotank", "tone", "ss_cold", 0, 540.07),
        Run("lorgyrotank", "tone", "tt", 0, 512.31),
        Run("lorgyrotank/faults/startup_branch_dropped/run", "startup_hold", "ss_cold", 0, 3.10),
        Run("res_core", "core_block", "tt", 0, 12.40),
    ]


def test_table_sums_samples_benches_and_configurations(tmp_path, capsys):
    status, out, err = run_main(lay_out(tmp_path, CLEAN), capsys)
    assert status == 0 and err == ""
    lines = out.split("\n")
    stability = next(line for line in lines if line.startswith("stability")).split()
    assert stability[1:] == ["335.2", "-", "-", "2", "335.2"]
    tone = next(line for line in lines if line.startswith("tone")).split()
    assert tone[1:] == ["-", "540.1", "512.3", "2", "1052.4"]
    totals = [line.split() for line in lines if line.startswith("total")]
    assert totals[0][-2:] == ["5", "1392.2"]
    assert totals[1][-2:] == ["1", "3.1"]
    assert totals[2][-2:] == ["1", "12.4"]
    assert lines[-2] == "all: 7 runs, 1407.7 cpu s (23.5 cpu min)"


def test_corners_head_their_own_columns(tmp_path, capsys):
    status, out, _ = run_main(lay_out(tmp_path, CLEAN), capsys)
    lines = out.split("\n")
    heading = lines[lines.index("lorgyrotank") + 1].split()
    assert heading == ["bench", "ff_cold", "ss_cold", "tt", "runs", "total"]
    startup = next(line for line in lines if line.startswith("startup ")).split()
    assert startup[1:] == ["-", "-", "4.6", "1", "4.6"]


def test_sign_off_folder_itself_names_its_run(tmp_path, capsys):
    folder = lay_out(tmp_path, {"probe/spec/startup/tt/run.log": "startup_tt.log"}) / "probe"
    runs, problems = cputime.collect(folder)
    assert problems == [] and runs == [Run("probe", "startup", "tt", 0, 4.57)]


# what must fail

@pytest.mark.parametrize("case, says", [
    ("logic_no_line.log", "no cpu time line"),
    ("rules_garbled.log", "cpu time line not understood"),
    ("gm_in_startup_unknown.log", "cpu time line not understood"),
    ("power_twice.log", "2 cpu time lines"),
])
def test_log_without_one_readable_line_fails(tmp_path, capsys, case, says):
    files = CLEAN | {"lorgyrotank/spec/odd/tt/command.log": case}
    status, out, err = run_main(lay_out(tmp_path, files), capsys)
    assert status == 1
    assert says in err and "spec/odd/tt/command.log" in err
    assert "all: 7 runs, 1407.7 cpu s" in out


def test_run_folder_without_log_fails(tmp_path, capsys):
    root = lay_out(tmp_path, CLEAN)
    (root / "lorgyrotank/spec/trim/ss_hot").mkdir(parents=True)
    status, _, err = run_main(root, capsys)
    assert status == 1 and "spec/trim/ss_hot: no command.log or run.log" in err


def test_folder_without_runs_fails(tmp_path, capsys):
    (tmp_path / "lorgyrotank" / "spec").mkdir(parents=True)
    status, _, err = run_main(tmp_path, capsys)
    assert status == 1 and "no bench runs" in err


def test_missing_folder_fails(tmp_path, capsys):
    status, _, err = run_main(tmp_path / "absent", capsys)
    assert status == 1 and "is not a folder" in err


def test_garbled_log_is_never_read_as_zero(tmp_path):
    path = tmp_path / "command.log"
    shutil.copy(CASES / "rules_garbled.log", path)
    with pytest.raises(CpuTimeError, match="not understood"):
        cputime.read_log(path)


# the line that each bench prints

def test_printed_line_reads_back_and_is_no_figure(tmp_path, capsys):
    assert cputime.timed(lambda: 3) == 3
    out = capsys.readouterr().out
    assert out.count("\n") == 1 and "=" not in out
    path = tmp_path / "command.log"
    path.write_text("figure = 1\n" + out)
    own, children = cputime.spent()
    assert 0 <= cputime.read_log(path) <= own + children + 0.01


def test_failing_command_still_prints_its_line(capsys):
    def failing():
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        cputime.timed(failing)
    assert capsys.readouterr().out.startswith("cpu time ")


def test_children_count_in_a_bench_line():
    code = ("import subprocess, sys; from lorgyrotank import cputime; "
            "sys.exit(cputime.timed(lambda: subprocess.run([sys.executable, '-c', "
            "'sum(range(3 * 10 ** 7))']).returncode))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    found = re.fullmatch(r"cpu time (\S+) s \(own (\S+) s, children (\S+) s\)\n", done.stdout)
    total, own, children = map(float, found.groups())
    assert children > 0.2 and children > 2 * own
    assert total == pytest.approx(own + children, abs=0.011)


# the simulator's own time from /proc

def stat(pid, name, parent, user, system):
    return f"{pid} ({name}) S {parent} {pid} {pid} 0 -1 4194304 120 0 0 0 {user} {system} 0 0 20 0 1 0 5 0 0\n"


def fake_proc(root, entries):
    for entry in entries:
        folder = root / str(entry[0])
        folder.mkdir(parents=True)
        (folder / "stat").write_text(stat(*entry))
    return root


def test_simulator_time_is_the_nearest_ngspice_ancestor(tmp_path):
    proc = fake_proc(tmp_path, [(30, "python3", 20, 5, 1), (20, "sh", 10, 0, 0), (10, "ngspice", 7, 1234, 66),
                                (7, "ngspice", 1, 9000, 900)])
    ticks = os.sysconf("SC_CLK_TCK")
    assert cputime.simulator_seconds(30, proc) == pytest.approx(1300 / ticks)
    assert cputime.simulator_seconds(7, proc) == pytest.approx(9900 / ticks)


def test_process_name_with_spaces_and_brackets_is_read(tmp_path):
    proc = fake_proc(tmp_path, [(30, "a (b) c", 10, 5, 1), (10, "ngspice", 1, 200, 100)])
    assert cputime.simulator_seconds(30, proc) == pytest.approx(300 / os.sysconf("SC_CLK_TCK"))


def test_no_simulator_among_ancestors_fails(tmp_path):
    proc = fake_proc(tmp_path, [(30, "python3", 20, 5, 1), (20, "bash", 1, 0, 0)])
    with pytest.raises(CpuTimeError, match="no ngspice"):
        cputime.simulator_seconds(30, proc)


def test_garbled_stat_fails(tmp_path):
    (tmp_path / "30").mkdir()
    (tmp_path / "30" / "stat").write_text("30 (ngspice) S 1 x y\n")
    with pytest.raises(CpuTimeError, match="not understood"):
        cputime.simulator_seconds(30, tmp_path)


def test_simulator_line_outside_ngspice_says_unknown():
    done = subprocess.run([sys.executable, "-m", "lorgyrotank.cputime", "--simulator"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout.startswith("cpu time unknown: no ngspice")


def test_simulator_line_from_a_deck(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nr1 a b 1k\nc1 b 0 1n\nv1 a 0 pulse(0 1 0 1n 1n 1u 2u)\n.control\ntran 1n 200u\n"
                    f"shell PYTHONPATH={ROOT} {sys.executable} -m lorgyrotank.cputime --simulator\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    log = tmp_path / "run.log"
    log.write_text(done.stdout)
    assert 0 <= cputime.read_log(log) < 60
