import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import settling_sweep  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("sweep_bench", ROOT / "benches" / "sweep" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GOOD = """ibias_ua = 16
settle_ns = 18.3
step_v = 0.4
revised_ns = 18.4
conventional_ns = 20.8
gbw_mrad_s = 926
sr_v_us = 126
beta = 0.441
a0_db = 83.5
"""


def write_run(root, name, text):
    folder = root / "spec" / "settling" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


# predictions
# beta = 0.5, GBW = 1e9 rad/s, so tau = 2 ns; SR = 1e8 V/s makes Veff/beta = 0.2 V
def test_predictions_differ_by_one_time_constant():
    bench = load_bench()
    revised, conventional = bench.predictions(0.4, 0.5, 1e9, 1e8)
    assert conventional - revised == pytest.approx(2e-9)
    assert conventional == pytest.approx(0.4 / 1e8 + 7.2225e-9 * 2, rel=1e-4)


def test_small_step_never_slews():
    bench = load_bench()
    revised, conventional = bench.predictions(0.1, 0.5, 1e9, 1e8)
    assert revised == pytest.approx(2e-9 * 7.2225, rel=1e-4)
    assert conventional > revised


# report
def test_failed_and_missing_points_are_listed(tmp_path):
    write_run(tmp_path, "tt_ibias_1.6e-05", GOOD)
    write_run(tmp_path, "tt_ibias_1.8e-05", "settling: ngspice settling.sp exited with 1\n")
    results, failures = settling_sweep.collect(tmp_path, ["tt", "ss_hot"], [16e-6, 18e-6])
    assert list(results["tt"]) == [16.0]
    reasons = dict(failures)
    assert reasons["tt at 18 µA"].startswith("settling: ngspice")
    assert reasons["ss_hot at 16 µA"] == "no run folder"
    assert reasons["ss_hot at 18 µA"] == "no run folder"


def test_garbled_figure_is_a_failure(tmp_path):
    write_run(tmp_path, "ss_hot_ibias_1.6e-05", GOOD.replace("settle_ns = 18.3", "settle_ns = fast"))
    results, failures = settling_sweep.collect(tmp_path, ["ss_hot"], [16e-6])
    assert not results["ss_hot"]
    assert failures[0][1].startswith("unparsed")


def test_folder_of_unknown_corner_fails(tmp_path):
    write_run(tmp_path, "ff_cold_ibias_1.6e-05", GOOD)
    with pytest.raises(settling_sweep.SweepError, match="not named"):
        settling_sweep.collect(tmp_path, ["tt"], [16e-6])


def test_no_run_folders_fails(tmp_path):
    with pytest.raises(settling_sweep.SweepError, match="no run folders"):
        settling_sweep.collect(tmp_path, ["tt"], [16e-6])
