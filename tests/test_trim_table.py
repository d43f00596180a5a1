import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trim_table  # noqa: E402


def line(crossing, slope=0.5, shift=0.0):
    return lambda code: slope * (code - crossing) + shift


def table_text(samples, codes=range(32)):
    lines = [f"{sample} {code} {transfer(code):.9g}" for sample, transfer in samples for code in codes]
    return "\n".join(lines + ["done"]) + "\n"


def run(tmp_path, capsys, text):
    path = tmp_path / "trim.txt"
    path.write_text(text)
    status = trim_table.main([str(path)])
    captured = capsys.readouterr()
    rows = [text.split() for text in captured.out.splitlines()]
    return status, rows, captured.err


# known answers

def test_offset_late_in_step_picks_upper_code(tmp_path, capsys):
    status, rows, _ = run(tmp_path, capsys, table_text([(1, line(10, shift=-0.49))]))
    assert status == 0
    sample, before, after, code, trials = rows[0]
    assert (sample, code) == ("1", "11")
    assert float(before) == pytest.approx(2.51)
    assert float(after) == pytest.approx(0.01)
    assert int(trials) in (5, 6)


def test_offset_early_in_step_picks_lower_code(tmp_path, capsys):
    status, rows, _ = run(tmp_path, capsys, table_text([(1, line(10, shift=-0.01))]))
    assert status == 0
    assert rows[0][3] == "10"
    assert float(rows[0][2]) == pytest.approx(0.01)


def test_samples_printed_in_order(tmp_path, capsys):
    text = table_text([(7, line(20)), (3, line(4, shift=0.2))])
    status, rows, _ = run(tmp_path, capsys, text)
    assert status == 0
    assert [(row[0], row[3]) for row in rows] == [("3", "4"), ("7", "20")]
    assert float(rows[0][1]) == pytest.approx(6.2)
    assert float(rows[1][1]) == pytest.approx(-2.0)


# range limits: the residual is printed

def test_offset_above_range_ends_at_code_zero(tmp_path, capsys):
    status, rows, _ = run(tmp_path, capsys, table_text([(1, line(16, shift=20.0))]))
    assert status == 0
    assert rows[0][3] == "0"
    assert float(rows[0][2]) == pytest.approx(12.0)


def test_offset_below_range_ends_at_code_31(tmp_path, capsys):
    status, rows, _ = run(tmp_path, capsys, table_text([(1, line(16, shift=-20.0))]))
    assert status == 0
    assert rows[0][3] == "31"
    assert float(rows[0][2]) == pytest.approx(12.5)


# broken tables

def test_garbled_line_fails(tmp_path, capsys):
    text = table_text([(1, line(10))]).replace("1 5 -2.5", "1 5 -2.5 mV")
    status, rows, error = run(tmp_path, capsys, text)
    assert (status, rows) == (1, [])
    assert "line 6" in error


def test_missing_code_fails(tmp_path, capsys):
    text = table_text([(1, line(10)), (2, line(12))]).replace("2 17 2.5\n", "")
    status, rows, error = run(tmp_path, capsys, text)
    assert (status, rows) == (1, [])
    assert "sample 2 lacks code 17" in error


def test_duplicate_code_fails(tmp_path, capsys):
    text = table_text([(1, line(10))]).replace("1 3 -3.5\n", "1 3 -3.5\n1 3 -3.5\n")
    status, rows, error = run(tmp_path, capsys, text)
    assert (status, rows) == (1, [])
    assert "code 3 twice" in error


def test_code_out_of_range_fails(tmp_path, capsys):
    text = table_text([(1, line(10))]).replace("done", "1 32 11\ndone")
    status, rows, error = run(tmp_path, capsys, text)
    assert (status, rows) == (1, [])
    assert "code 32" in error


def test_nan_fails(tmp_path, capsys):
    text = table_text([(1, line(10))]).replace("1 16 3\n", "1 16 nan\n")
    status, rows, error = run(tmp_path, capsys, text)
    assert (status, rows) == (1, [])
    assert "nan" in error


def test_missing_done_fails(tmp_path, capsys):
    text = table_text([(1, line(10))]).replace("done\n", "")
    status, rows, error = run(tmp_path, capsys, text)
    assert (status, rows) == (1, [])
    assert "done" in error


def test_empty_table_fails(tmp_path, capsys):
    status, rows, error = run(tmp_path, capsys, "done\n")
    assert (status, rows) == (1, [])
    assert "no sample" in error


def test_missing_file_fails(tmp_path, capsys):
    status = trim_table.main([str(tmp_path / "absent.txt")])
    assert status == 1
    assert "absent.txt" in capsys.readouterr().err
