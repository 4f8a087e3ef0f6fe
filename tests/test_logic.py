from pathlib import Path

import pytest

from lorgyrotank import logic

BENCH_OUTPUT = """note tt wanted: target count 2170, code 12, range_error 0, last count 2170, 6105 cycles
fail tt: sweep 4: code 10 (418.651 MHz) is not the nearest to 423.000 MHz at 2663.650 us
checks = 86
failures = 1
"""


def table_text(corners=("tt", "ss_cold"), skip=None):
    lines = ["# f0 against code", "corner,code,f0_hz"]
    for corner in corners:
        for code in range(32):
            if (corner, code) != skip:
                lines.append(f"{corner},{code},{400e6 + code * 1e6:.0f}")
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


# bench output

def test_results_are_read():
    assert logic.parse_output(BENCH_OUTPUT, logic.BENCH_RESULTS) == {"checks": 86, "failures": 1}


def test_missing_result_line_fails():
    text = BENCH_OUTPUT.replace("failures = 1\n", "")
    with pytest.raises(logic.LogicError, match="no result line for failures"):
        logic.parse_output(text, logic.BENCH_RESULTS)


def test_empty_output_fails():
    with pytest.raises(logic.LogicError, match="no result line"):
        logic.parse_output("", logic.RESET_RESULTS)


@pytest.mark.parametrize("line", [
    "failures = x",
    "failures = ",
    "failures = -1",
    "failures: 0",
    "ERROR: rtl/tb/tb_f0_tune.sv:170: $readmemh: Unable to open f0_tt.hex for reading.",
    "unknown_after_reset = 0",
])
def test_unparsed_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.parse_output(BENCH_OUTPUT + line + "\n", logic.BENCH_RESULTS)


def test_result_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse_output(BENCH_OUTPUT + "failures = 0\n", logic.BENCH_RESULTS)


# model table

def test_project_table_is_read():
    table = logic.read_table(logic.TABLE)
    assert sorted(table) == ["ff_cold", "ss_cold", "ss_hot", "tt"]
    assert all(len(values) == 32 for values in table.values())
    for values in table.values():
        assert all(low < high for low, high in zip(values, values[1:]))
        assert values[0] < 434e6 < values[-1]


def test_table_keeps_code_order(tmp_path):
    rows = table_text(corners=("tt",)).splitlines()
    shuffled = "\n".join(rows[:2] + rows[:1:-1]) + "\n"
    table = logic.read_table(write(tmp_path, shuffled))
    assert table["tt"][0] == 400000000
    assert table["tt"][31] == 431000000


def test_missing_code_fails(tmp_path):
    with pytest.raises(logic.LogicError, match=r"ss_cold lacks codes \[7\]"):
        logic.read_table(write(tmp_path, table_text(skip=("ss_cold", 7))))


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("tt,3,403000000", "tt,3,4o3000000"), "row"),
    (lambda text: text.replace("tt,3,403000000", "tt,3"), "fields"),
    (lambda text: text + "tt,5,405000000\n", "twice"),
    (lambda text: text.replace("corner,code,f0_hz", "corner,code,f0_mhz"), "columns"),
], ids=["garbled_f0", "short_row", "repeated_code", "wrong_columns"])
def test_bad_table_fails(tmp_path, edit, reason):
    with pytest.raises(logic.LogicError, match=reason):
        logic.read_table(write(tmp_path, edit(table_text())))


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_table(tmp_path / "absent.csv")


def test_memory_file_holds_hex_words(tmp_path):
    path = tmp_path / "f0.hex"
    logic.write_memory(path, [434000000, 270222127])
    assert path.read_text() == "19de5080\n101b432f\n"


# command

def test_bad_table_prints_no_failures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    status = logic.main(["--table", str(write(tmp_path, table_text(skip=("tt", 0))))])
    output = capsys.readouterr()
    assert status != 0
    assert "failures =" not in output.out
    assert "lacks codes" in output.err
