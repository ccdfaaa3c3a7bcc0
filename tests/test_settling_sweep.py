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
revised_loop_ns = 18.6
conventional_loop_ns = 21.0
loop_crossover_mhz = 64.5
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


# the loop bench inside the sweep
def test_loop_deck_takes_our_cells_and_current():
    bench = load_bench()
    text = bench.loop_deck("/run/header.spice", "/run/cells.spice", 1.4e-5)
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in text
    assert ".include design/" not in text
    assert ".param vdd=" not in text
    assert ".param ibias=1.4e-05\n" in text
    assert "Ibias vdd ibias {ibias}\nRibias vdd ibias 1meg\n" in text
    assert text.count('echo "figure diff_crossover_hz = $&diff_crossover_hz"') == 1


def test_loop_deck_without_its_crossover_fails(tmp_path, monkeypatch):
    bench = load_bench()
    deck = tmp_path / "loop.sp"
    deck.write_text(bench.LOOP_DECK.read_text().replace(bench.DIFF_LOOP, ""))
    monkeypatch.setattr(bench, "LOOP_DECK", deck)
    with pytest.raises(bench.model_bench.BenchError, match="no 'let pm_deg"):
        bench.loop_deck("h", "n", None)


def test_failed_crossover_measure_is_refused(tmp_path, monkeypatch):
    bench = load_bench()
    log = tmp_path / "loop_bench.log"
    log.write_text("figure diff_crossover_hz = 0\n")
    monkeypatch.setattr(bench.model_bench, "ngspice", lambda folder, name, text: log)
    with pytest.raises(bench.model_bench.BenchError, match="never crosses"):
        bench.loop_crossover(tmp_path, "h", "n", None)


# report
def test_report_prints_both_predictions(tmp_path):
    write_run(tmp_path, "tt_ibias_1.6e-05", GOOD)
    results, failures = settling_sweep.collect(tmp_path, ["tt"], [16e-6])
    out = tmp_path / "sweep.md"
    settling_sweep.write_report(results, failures, ["tt"], "make settling-sweep", out,
                                tmp_path / "sweep.png")
    text = out.read_text()
    # beta * GBW / 2 pi = 0.441 * 147.4 MHz
    assert "| 16 | 147.4 | 0.441 | 65.0 | 64.5 | 126 | 83.5 | 0.400 |" in text
    assert "| 16 | 18.30 | 18.40 | 20.80 | 18.60 | 21.00 | +0.5% | +13.7% | +1.6% | +14.8% |" in text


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
