import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rule_check.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, cell="ota"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x0, y0, x1, y1, contact=True):
    shapes = [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]
    if contact:
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        shapes.append((CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    return shapes


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def run_check(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


def measure(tmp_path, shapes, name="case.gds"):
    done, figures = run_check(write_gds(tmp_path / name, shapes))
    assert done.returncode == 0, done.stderr
    return figures


# LU.b tie distance

@pytest.mark.parametrize("area, distance", [((3, 3, 17, 22), 25.0), ((3, 3, 8, 10), 10.0), ((3, 0, 30, 2), 28.0)])
def test_farthest_point_of_nplus(tmp_path, area, distance):
    figures = measure(tmp_path, tie(0, 0, 2, 2) + nplus(*area))
    assert figures["ota_lu_tie_um"] == pytest.approx(distance, abs=0.005)
    assert figures["ota_lu_tie_violations"] == (1 if distance > 20 else 0)
    assert figures["ota_lu_tie_nplus_areas"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_two_areas_report_the_farther(tmp_path, order):
    areas = [nplus(3, 3, 17, 22), nplus(3, -10, 8, -1)]
    shapes = tie(0, 0, 2, 2) + sum(areas[::order], [])
    figures = measure(tmp_path, shapes)
    assert figures["ota_lu_tie_um"] == pytest.approx(25.0, abs=0.005)
    assert figures["ota_lu_tie_violations"] == 1
    assert figures["ota_lu_tie_nplus_areas"] == 2


def test_uncontacted_and_nwell_ties_do_not_count(tmp_path):
    shapes = tie(0, 0, 2, 2) + nplus(3, 3, 8, 10) + tie(9, 9, 10, 10, contact=False)
    shapes += tie(4, 12, 5, 13) + [(NWELL, (3, 11, 6, 14))]
    figures = measure(tmp_path, shapes)
    assert figures["ota_lu_tie_um"] == pytest.approx(10.0, abs=0.005)


def test_nplus_inside_nwell_is_not_measured(tmp_path):
    shapes = nplus(3, 3, 40, 40) + [(NWELL, (2, 2, 41, 41))] + tie(50, 50, 52, 52)
    done, figures = run_check(write_gds(tmp_path / "case.gds", shapes))
    assert done.returncode == 0, done.stderr
    assert figures["ota_lu_tie_nplus_areas"] == 0
    assert "ota_lu_tie_um" not in figures
    assert "no N+ Activ outside NWell" in done.stdout


def test_missing_tie_is_a_violation_without_a_distance(tmp_path):
    done, figures = run_check(write_gds(tmp_path / "case.gds", nplus(0, 0, 5, 5) + tie(8, 8, 9, 9, contact=False)))
    assert done.returncode == 0, done.stderr
    assert figures["ota_lu_tie_violations"] == 1
    assert "ota_lu_tie_um" not in figures


# wide-line spacing

def wide_m1(top=0.5):
    return [(METAL1, (0, 0, 10, top))]


@pytest.mark.parametrize("run, violations", [(2.0, 1), (1.01, 1), (1.0, 0), (0.8, 0)])
def test_metal1_run_length(tmp_path, run, violations):
    done, figures = run_check(write_gds(tmp_path / "case.gds", wide_m1() + [(METAL1, (4, 0.7, 4 + run, 0.9))]))
    assert done.returncode == 0, done.stderr
    assert figures["ota_m1_wide_wide_lines"] == 1
    assert figures["ota_m1_wide_violations"] == violations
    if violations:
        assert figures["ota_m1_wide_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    else:
        assert "ota_m1_wide_margin_um" not in figures


def test_gap_at_the_rule_is_not_a_violation(tmp_path):
    figures = measure(tmp_path, wide_m1() + [(METAL1, (4, 0.72, 6, 0.92))])
    assert figures["ota_m1_wide_violations"] == 0
    assert figures["ota_m1_wide_margin_um"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("above, below", [(0.25, 0.3), (0.3, 0.25)])
@pytest.mark.parametrize("order", [1, -1])
def test_smaller_of_two_gaps(tmp_path, above, below, order):
    neighbours = [(METAL1, (1, 0.5 + above, 4, 0.7 + above)), (METAL1, (6, -0.2 - below, 9, -below))]
    figures = measure(tmp_path, wide_m1() + neighbours[::order])
    assert figures["ota_m1_wide_margin_um"] == pytest.approx(0.03, abs=1e-6)
    assert figures["ota_m1_wide_violations"] == 0


def test_narrow_metal1_is_not_a_wide_line(tmp_path):
    done, figures = run_check(write_gds(tmp_path / "case.gds", [(METAL1, (0, 0, 10, 0.2)), (METAL1, (0, 0.4, 10, 0.6))]))
    assert done.returncode == 0, done.stderr
    assert figures["ota_m1_wide_wide_lines"] == 0
    assert figures["ota_m1_wide_violations"] == 0
    assert "ota_m1_wide_margin_um" not in figures


@pytest.mark.parametrize("wide_length, violations", [(0.6, 0), (1.5, 1)])
def test_run_counts_beside_the_wide_part_only(tmp_path, wide_length, violations):
    line = [(METAL1, (0, 0.3, 10, 0.5)), (METAL1, (4, 0, 4 + wide_length, 0.5))]
    figures = measure(tmp_path, line + [(METAL1, (3, 0.7, 7, 0.9))])
    assert figures["ota_m1_wide_wide_lines"] == 1
    assert figures["ota_m1_wide_violations"] == violations


@pytest.mark.parametrize("width, wide_lines", [(0.39, 0), (0.4, 1)])
def test_metal2_width_threshold(tmp_path, width, wide_lines):
    figures = measure(tmp_path, [(METAL2, (0, 0, 10, width)), (METAL2, (2, width + 0.22, 6, width + 0.42))])
    assert figures["ota_mx_wide_wide_lines"] == wide_lines
    assert figures["ota_mx_wide_violations"] == wide_lines
    if wide_lines:
        assert figures["ota_mx_wide_margin_um"] == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize("run, violations", [(15, 1), (8, 0)])
def test_ten_micron_rule(tmp_path, run, violations):
    figures = measure(tmp_path, [(METAL3, (0, 0, 20, 12)), (METAL3, (2, 12.5, 2 + run, 13))])
    assert figures["ota_wide10_wide_lines"] == 1
    assert figures["ota_wide10_violations"] == violations
    assert figures["ota_mx_wide_margin_um"] == pytest.approx(0.26, abs=1e-6)
    if violations:
        assert figures["ota_wide10_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    else:
        assert "ota_wide10_margin_um" not in figures


def test_topmetal2_rule(tmp_path):
    figures = measure(tmp_path, [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (2, 10, 57, 12))])
    assert figures["ota_tm2_wide_wide_lines"] == 1
    assert figures["ota_tm2_wide_violations"] == 1
    assert figures["ota_tm2_wide_margin_um"] == pytest.approx(-1.0, abs=1e-6)


def test_each_file_is_named_by_its_top_cell(tmp_path):
    first = write_gds(tmp_path / "ota.gds", wide_m1() + [(METAL1, (4, 0.7, 6, 0.9))], cell="ota")
    second = write_gds(tmp_path / "bias.gds", wide_m1() + [(METAL1, (4, 0.75, 6, 0.95))], cell="bias")
    done, figures = run_check(first, second)
    assert done.returncode == 0, done.stderr
    assert figures["ota_m1_wide_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["bias_m1_wide_margin_um"] == pytest.approx(0.03, abs=1e-6)


# broken input

def test_missing_file_fails(tmp_path):
    done, figures = run_check(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not figures


@pytest.mark.parametrize("header", [b"", b"\x00\x06\x00\x02\x02\x58"])
def test_random_bytes_fail(tmp_path, header):
    path = tmp_path / "noise.gds"
    path.write_bytes(header + random.Random(11).randbytes(4096))
    done, figures = run_check(path)
    assert done.returncode != 0
    assert not figures


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", wide_m1()).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    done, figures = run_check(path)
    assert done.returncode != 0
    assert "unreadable GDS" in done.stderr
    assert not figures


def test_file_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    done, figures = run_check(path)
    assert done.returncode != 0
    assert "no top cell" in done.stderr
    assert not figures


def test_layer_outside_the_kit_fails(tmp_path):
    done, figures = run_check(write_gds(tmp_path / "case.gds", wide_m1() + [((250, 0), (0, 0, 1, 1))]))
    assert done.returncode != 0
    assert "250/0" in done.stderr
    assert not figures


def test_file_without_activ_or_metal_fails(tmp_path):
    done, figures = run_check(write_gds(tmp_path / "case.gds", [(NWELL, (0, 0, 5, 5))]))
    assert done.returncode != 0
    assert not figures


def test_missing_second_file_fails(tmp_path):
    done, figures = run_check(write_gds(tmp_path / "ota.gds", wide_m1()), tmp_path / "bias.gds")
    assert done.returncode != 0
    assert "bias.gds: no such file" in done.stderr


# the drawing must be a cell of the netlist that the run simulates

def test_cell_of_the_netlist_is_measured(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT ota vdd vss\n.ends\n.subckt bias vdd\n.ends\n")
    done, figures = run_check(write_gds(tmp_path / "case.gds", tie(0, 0, 2, 2) + nplus(3, 3, 8, 10)), "--netlist", netlist)
    assert done.returncode == 0, done.stderr
    assert figures["ota_lu_tie_um"] == pytest.approx(10.0, abs=0.005)


def test_cell_missing_from_the_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd\n.ends\n* .subckt ota in a comment\n")
    done, figures = run_check(write_gds(tmp_path / "case.gds", tie(0, 0, 2, 2) + nplus(3, 3, 8, 10)), "--netlist", netlist)
    assert done.returncode != 0
    assert "no subcircuit" in done.stderr
    assert not figures


def test_missing_netlist_fails(tmp_path):
    done, figures = run_check(write_gds(tmp_path / "case.gds", tie(0, 0, 2, 2) + nplus(3, 3, 8, 10)), "--netlist", tmp_path / "none.spice")
    assert done.returncode != 0
    assert not figures
