import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def line(crossing, slope=0.5):
    return lambda code: slope * (code - crossing)


def write_header(path, seed):
    path.write_text(
        f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch\n"
        f".option seed={seed}\n.temp 27\n.param vdd=1.2\n.param vddio=3.3\n")
    return path


@pytest.fixture
def kit(tmp_path):
    init = tmp_path / "init"
    init.mkdir()
    spiceinit = (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (init / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    home = tmp_path / "home"
    home.mkdir()
    run = tmp_path / "run"
    run.mkdir()

    environment = dict(os.environ)
    environment.update(
        HOME=str(home), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(init),
        SIGNOFF_HEADER=str(write_header(tmp_path / "header.sp", 3)),
        SIGNOFF_NETLIST=str(CASES / "trim_probe_cells.sp"), SIGNOFF_DIR=str(run))
    return environment


def run_trim(environment, *arguments, body="trim_probe_body.sp"):
    done = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "trim.py"), "--body", str(CASES / body), *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for text in done.stdout.splitlines():
        name, _, value = text.partition(" = ")
        figures[name] = float(value)
    return done, figures


# search on synthetic offsets

def test_first_trial_is_mid_code():
    result = trim.search(line(7.3))
    assert list(result.offsets)[0] == 16


def test_crossing_late_in_step_picks_upper_code():
    result = trim.search(lambda code: 0.5 * (code - 10) - 0.49)
    assert (result.low, result.code) == (10, 11)
    assert result.offsets[11] == pytest.approx(0.01)


def test_crossing_early_in_step_picks_lower_code():
    result = trim.search(lambda code: 0.5 * (code - 10) - 0.01)
    assert (result.low, result.code) == (10, 10)
    assert result.offsets[10] == pytest.approx(-0.01)


def test_offset_above_range_picks_zero():
    result = trim.search(lambda code: 0.5 * (code - 15.5) + 20)
    assert result.code == 0
    assert 0 in result.offsets and len(result.offsets) == 6


def test_offset_below_range_picks_last_code():
    result = trim.search(lambda code: 0.5 * (code - 15.5) - 20)
    assert result.code == 31
    assert result.high is None and len(result.offsets) == 5


def test_rising_and_falling_lines_differ():
    assert trim.search(line(20.2, 0.5)).code == 20
    assert trim.search(line(20.2, -0.5)).code == 1


def test_every_crossing_ends_within_half_a_step():
    for tenths in range(10, 306):
        crossing = tenths / 10
        result = trim.search(line(crossing))
        assert abs(result.offsets[result.code]) <= 0.25 + 1e-12
        assert abs(result.code - crossing) <= 0.5 + 1e-12
        assert len(result.offsets) == 5


def test_held_minus_sampled_in_millivolts():
    assert trim.offset_mv(0.6012, 0.6002) == pytest.approx(1.0)
    assert trim.offset_mv(0.6, 0.6015) == pytest.approx(-1.5)


def test_report_lists_both_candidates():
    result = trim.search(lambda code: 0.5 * (code - 18) - 0.1)
    figures = dict(text.split(" = ") for text in trim.report(result).splitlines())
    assert figures == {"offset_before_mv": "-1.1", "offset_after_mv": "0.1", "trim_code": "18",
                       "residual_low_mv": "-0.1", "residual_high_mv": "0.4", "trials": "5"}

    result = trim.search(lambda code: 0.5 * (code - 18) - 0.4)
    figures = dict(text.split(" = ") for text in trim.report(result).splitlines())
    assert figures == {"offset_before_mv": "-1.4", "offset_after_mv": "0.1", "trim_code": "19",
                       "residual_low_mv": "-0.4", "residual_high_mv": "0.1", "trials": "5"}


def test_non_finite_offset_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: float("nan"))


def test_error_lines_recognised():
    for text in ("doAnalyses: TRAN:  Timestep too small; time = 9.1e-08", "Error: no such vector as x",
                 " meas tran held find held_wave at=150n failed!", "Error on line 12 or its substitute:"):
        assert trim.ERROR_LINE.search(text), text
    for text in ("Warning: Dynamic gmin stepping failed", "Reset re-loads circuit probe", "trim_value_3 = -1e-04"):
        assert not trim.ERROR_LINE.search(text), text


def test_fallback_lines_refused():
    for text in ("Note: Transient op started", "Transient op finished successfully",
                 "Error: Transient op failed, timestep too small"):
        with pytest.raises(trim.TrimError, match="transient fallback"):
            trim.check_reply(["Doing analysis at TEMP = 27.000000\n", text + "\n"], "run")
    trim.check_reply(["Note: Starting dynamic gmin stepping\n", "Initial Transient Solution\n"], "run")


def test_header_copy_changes_only_the_temperature():
    header = ".lib models.lib mos_tt_mismatch\n.option seed=7\n.temp 27\n.param vdd=1.2\n"
    assert trim.header_at(header, 85) == header.replace(".temp 27", ".temp 85")
    assert trim.header_at(header, 0) == header.replace(".temp 27", ".temp 0")
    assert trim.header_at(header, -40) == header.replace(".temp 27", ".temp -40")


def test_header_without_one_temperature_fails():
    for header in (".option seed=7\n.param vdd=1.2\n", ".temp 27\n.option seed=7\n.temp 85\n", ""):
        with pytest.raises(trim.TrimError, match="one .temp line"):
            trim.header_at(header, 85)


def test_times_in_seconds():
    assert trim.seconds("97.9n") == pytest.approx(97.9e-9)
    assert trim.seconds("50n") == pytest.approx(50e-9)
    assert trim.seconds("20p") == pytest.approx(20e-12)
    assert trim.seconds("1e-7") == pytest.approx(1e-7)
    for text in ("97.9x", "n", "fifty"):
        with pytest.raises(trim.TrimError):
            trim.seconds(text)


# failures through main

class FailingSession:
    def __init__(self, *arguments):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def run(self, code):
        raise trim.TrimError("Timestep too small")


def test_failing_simulation_exits_nonzero(kit, monkeypatch, capsys):
    for name in ("HOME", "SPICE_USERINIT_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, kit[name])
    monkeypatch.setattr(trim, "Session", FailingSession)
    assert trim.main(["--body", str(CASES / "trim_probe_body.sp")]) != 0
    assert "trim_code" not in capsys.readouterr().out


def test_missing_environment_exits_nonzero(kit):
    del kit["SIGNOFF_HEADER"]
    done, figures = run_trim(kit)
    assert done.returncode != 0 and not figures


# real ngspice sessions on the probe deck

def test_probe_search(kit):
    done, figures = run_trim(kit)
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"offset_before_mv": -1.1, "offset_after_mv": 0.1, "trim_code": 18,
                                     "residual_low_mv": -0.1, "residual_high_mv": 0.4, "trials": 5,
                                     "read_drift_mv": 4.0, "offset_cold_mv": -0.37, "offset_hot_mv": 0.48},
                                    abs=1e-4)


def test_probe_search_with_swapped_times_differs(kit):
    done, figures = run_trim(kit, "--hold-at", "72n", "--sample-at", "97n")
    assert done.returncode == 0, done.stderr
    assert figures["trim_code"] == 0


def test_probe_cold_and_hot_follow_the_options(kit):
    done, figures = run_trim(kit, "--cold", "85", "--hot", "0")
    assert done.returncode == 0, done.stderr
    assert figures["offset_cold_mv"] == pytest.approx(0.48, abs=1e-4)
    assert figures["offset_hot_mv"] == pytest.approx(-0.37, abs=1e-4)
    assert figures["trim_code"] == 18


def test_probe_reading_one_period_later(kit):
    done, figures = run_trim(kit, "--period", "25n")
    assert done.returncode == 0, done.stderr
    assert figures["read_drift_mv"] == pytest.approx(4.0, abs=1e-4)
    done, figures = run_trim(kit, "--later", "tran 0.5n 120n")
    assert done.returncode != 0 and not figures


def test_header_without_temperature_exits_nonzero(kit, tmp_path):
    header = tmp_path / "garbled.sp"
    header.write_text(Path(kit["SIGNOFF_HEADER"]).read_text().replace(".temp 27", "* temp line lost"))
    kit["SIGNOFF_HEADER"] = str(header)
    done, figures = run_trim(kit)
    assert done.returncode != 0 and not figures
    assert ".temp" in done.stderr


def test_tran_option_replaces_run(kit):
    done, figures = run_trim(kit, "--tran", "tran 0.5n 100n")
    assert done.returncode == 0 and figures["trim_code"] == 18
    done, figures = run_trim(kit, "--tran", "tran 0.5n 60n")
    assert done.returncode != 0 and not figures


def test_alterparam_and_reset_take_effect_and_keep_mismatch(kit, monkeypatch):
    for name in ("HOME", "PDK", "PDK_ROOT", "SPICE_USERINIT_DIR"):
        monkeypatch.setenv(name, kit[name])
    folder = Path(kit["SIGNOFF_DIR"])

    def drain_and_output(seed):
        header = write_header(folder / f"header_{seed}.sp", seed)
        deck = trim.write_deck(folder, header, CASES / "trim_probe_cells.sp", CASES / "trim_probe_body.sp")
        found = []
        with trim.Session(deck, folder, log_name=f"seed_{seed}.log") as session:
            for code in (10, 20, 10):
                session.run(code)
                found.append((session.find("v(drain)", "97n"), session.find("v(voutp)-v(voutn)", "97n")))
                session.clear()
        return found

    first = drain_and_output(3)
    assert [output for _, output in first] == pytest.approx([-3.1e-3, 1.9e-3, -3.1e-3], abs=1e-7)
    assert first[0][0] == first[1][0] == first[2][0]
    assert abs(drain_and_output(4)[0][0] - first[0][0]) > 1e-4


def test_broken_deck_exits_nonzero(kit):
    done, figures = run_trim(kit, body="trim_broken_body.sp")
    assert done.returncode != 0 and not figures
    assert "probe_missing" in done.stderr


def test_failed_measure_exits_nonzero(kit):
    done, figures = run_trim(kit, "--hold-at", "150n")
    assert done.returncode != 0 and not figures


def test_missing_vector_exits_nonzero(kit):
    done, figures = run_trim(kit, "--out", "v(nosuch)")
    assert done.returncode != 0 and not figures


def test_ngspice_ending_mid_search_exits_nonzero(kit):
    done, figures = run_trim(kit, "--tran", "quit")
    assert done.returncode != 0 and not figures
    assert "ngspice ended" in done.stderr


def test_kit_models_need_the_start_up_file(kit, tmp_path):
    bare = tmp_path / "bare"
    bare.mkdir()
    (bare / ".spiceinit").write_text("set num_threads=1\n")
    kit["SPICE_USERINIT_DIR"] = str(bare)
    done, figures = run_trim(kit)
    assert done.returncode != 0 and not figures
