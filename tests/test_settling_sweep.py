import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import settling_wave
from sizing import settling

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
tau_loop_ns = 2.4675
settle_ph2_ns = 18.0
ph2_delay_ns = 0.3
step_ph2_v = 0.41
sr_wave_v_us = 90
tau_fit_ns = 2.3
knee_ns = 2.9
knee_wave_ns = 2.556
revised_wave_ns = 17.652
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
                                tmp_path / "sweep.png", "commit 1234abc")
    text = out.read_text()
    assert "from `make settling-sweep` on commit 1234abc." in text
    # beta * GBW / 2 pi = 0.441 * 147.4 MHz
    assert "| 16 | 147.4 | 0.441 | 65.0 | 64.5 | 126 | 83.5 | 0.400 |" in text
    assert "| 16 | 18.30 | 18.40 | 20.80 | 18.60 | 21.00 | +0.5% | +13.7% | +1.6% | +14.8% |" in text
    assert "| 16 | 0.300 | 18.00 | 0.410 | 90 | 126 | 2.300 | 2.467 |" in text
    assert "| 16 | 18.30 | 17.65 | -3.5% | 2.90 | 2.56 |  |" in text


def test_crossover_error_is_split_into_parts_that_add_up(tmp_path):
    bench = load_bench()
    write_run(tmp_path, "tt_ibias_1.6e-05", GOOD)
    results, _ = settling_sweep.collect(tmp_path, ["tt"], [16e-6])
    row = results["tt"][16.0]
    # the loop prediction as the bench makes it, from fc = 64.5 MHz and the block SR
    revised_loop, _ = bench.predictions(0.4, 0.441, 2 * math.pi * 64.5e6 / 0.441, 126e6)
    row["revised_loop_ns"] = 1e9 * revised_loop
    split = settling_sweep.crossover_split(row)
    assert sum(split.values()) == pytest.approx(row["revised_loop_ns"] - row["settle_ns"], abs=1e-9)
    assert split["delay"] == pytest.approx(-0.3, abs=1e-3)
    assert split["model"] == pytest.approx(17.652 - 18.3, abs=1e-9)
    # the block slews faster than the waveform does, so its prediction is shorter
    assert split["slew"] == pytest.approx(0.4 / 126e-3 - 0.4 / 90e-3, rel=1e-6)
    # and the loop's time constant is longer than the tail's: (n - 1)(2.4675 - 2.3) ns
    assert split["tau"] == pytest.approx((settling_sweep.N - 1) * (1e3 / (2 * math.pi * 64.5) - 2.3),
                                         rel=1e-6)
    # 0.01 V more to cover at PH2, at the waveform's SR
    assert split["start"] == pytest.approx(-0.01 / 90e-3, rel=1e-6)

    out = tmp_path / "sweep.md"
    settling_sweep.write_report(results, [], ["tt"], "make settling-sweep", out, tmp_path / "sweep.png",
                                "commit 1234abc")
    row = next(line for line in out.read_text().splitlines() if line.startswith("| 16 | +"))
    cells = [float(cell) for cell in row.strip("| ").split(" | ")[1:]]
    error = 1e9 * revised_loop - 18.3
    assert cells[0] == pytest.approx(error, abs=0.006)
    assert sum(cells[1:]) == pytest.approx(error, abs=0.04)


@pytest.mark.parametrize("wave, knee, cause", [
    ("21.0", "3.1", "linear part +2.50 ns"),
    ("15.0", "0.1", "slewing part -2.80 ns"),
    ("18.9", "3.1", None),
])
def test_waveform_prediction_outside_the_aim_names_its_cause(wave, knee, cause, tmp_path):
    text = GOOD.replace("revised_wave_ns = 17.652", f"revised_wave_ns = {wave}")
    write_run(tmp_path, "tt_ibias_1.6e-05", text.replace("knee_wave_ns = 2.556", f"knee_wave_ns = {knee}"))
    results, _ = settling_sweep.collect(tmp_path, ["tt"], [16e-6])
    out = tmp_path / "sweep.md"
    settling_sweep.write_report(results, [], ["tt"], "make settling-sweep", out, tmp_path / "sweep.png",
                                "commit 1234abc")
    text = out.read_text()
    if cause:
        assert cause in text
    else:
        assert "slewing part" not in text and "linear part" not in text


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


# waveform of the settling deck
VDD = 1.2
PERIOD = 80e-9
HALF = 40e-9
EDGE = 0.2e-9
P2_WIDTH = HALF - 1.5e-9
WARM = 2
KICK_TIME = 0.1e-9


def trapezoid(time, rises, width):
    """0 to VDD, crossing VDD/2 at each rise and width later."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
    return VDD * level


def error_left(elapsed, distance, slew, tau):
    """Error of the revised model's response, `elapsed` after it starts from `distance`."""
    knee = slew * tau
    if distance <= knee:
        return distance * np.exp(-elapsed / tau)
    slewing = (distance - knee) / slew
    return np.where(elapsed < slewing, distance - slew * elapsed,
                    knee * np.exp(-(elapsed - slewing) / tau))


def write_wave(path, targets, slew=100e6, tau=2.5e-9, delay=0.4e-9, taus=None, away=0.0, kick=0.0,
               header="time v(vout) v(p2) v(xdut.ph2)"):
    """Steps from zero to each target in turn, after WARM cycles without one. Before PH2 closes the
    output runs `away` volts the wrong way; where it closes, it jumps `kick` volts the right way."""
    cycles = WARM + len(targets)
    steps = np.tile([15e-12, 35e-12], int(cycles * PERIOD / 50e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= cycles * PERIOD]
    rises = [k * PERIOD + HALF for k in range(cycles)]
    vout = np.zeros_like(time)
    for k, target in enumerate(targets, start=WARM):
        sign = math.copysign(1, target)
        rise = rises[k]
        closing = rise + delay
        fall = rise + P2_WIDTH
        ramp = (time >= rise - 1e-9) & (time < closing)
        vout[ramp] = -sign * away * (time[ramp] - rise + 1e-9) / (closing - rise + 1e-9)
        jump = (time >= closing) & (time < closing + KICK_TIME)
        vout[jump] = -sign * away + sign * kick * (time[jump] - closing) / KICK_TIME
        settling_part = (time >= closing + KICK_TIME) & (time < fall)
        distance = abs(target) + away - kick
        left = error_left(time[settling_part] - closing - KICK_TIME, distance, slew,
                          (taus or {}).get(k - WARM, tau))
        vout[settling_part] = target - sign * left
    p2 = trapezoid(time, rises, P2_WIDTH)
    ph2 = trapezoid(time, [rise + delay for rise in rises], P2_WIDTH - delay - 0.3e-9)
    lines = [header] + [f"{t:.9e} {v:.9e} {a:.9e} {b:.9e}" for t, v, a, b in zip(time, vout, p2, ph2)]
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_settle(target, slew, tau, delay, away=0.0, kick=0.0):
    band = settling_wave.FRACTION * abs(target)
    distance = abs(target) + away - kick
    return delay + KICK_TIME + settling.settling_time_measured(distance, band, slew, tau)


def test_known_slew_rate_time_constant_and_delay_are_recovered(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [0.4, -0.4, 0.4, -0.4])
    steps = settling_wave.analyse(path, VDD, 4)
    assert [round(step.p2_rise * 1e9, 3) for step in steps] == [200, 280, 360, 440]
    for step in steps:
        assert step.slew == pytest.approx(100e6, rel=0.01)
        assert step.tau == pytest.approx(2.5e-9, rel=0.01)
        assert step.delay == pytest.approx(0.4e-9, abs=2e-12)
        assert step.distance == pytest.approx(0.4, abs=1e-6)
        assert step.settle == pytest.approx(expected_settle(0.4, 100e6, 2.5e-9, 0.4e-9), abs=0.02e-9)
        assert step.predicted == pytest.approx(step.settle, rel=0.01)
        # slewing ends 1.5 ns after the loop closes, at 0.25 V of error
        assert step.knee == pytest.approx(0.4e-9 + KICK_TIME + 1.5e-9, abs=0.02e-9)
        assert step.predicted_knee == pytest.approx(0.4e-9 + 1.5e-9 + 0.04e-9, abs=0.1e-9)


def test_other_slew_rate_and_time_constant(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [-0.4, 0.4], slew=200e6, tau=1.2e-9, delay=0.3e-9)
    step, _ = settling_wave.analyse(path, VDD, 2)
    assert step.slew == pytest.approx(200e6, rel=0.01)
    assert step.tau == pytest.approx(1.2e-9, rel=0.01)
    assert step.delay == pytest.approx(0.3e-9, abs=2e-12)
    assert step.settle == pytest.approx(expected_settle(0.4, 200e6, 1.2e-9, 0.3e-9), abs=0.02e-9)


def test_kick_where_ph2_closes_is_no_slew_rate(tmp_path):
    # 60 mV in 0.1 ns is 600 V/us, six times the slewing
    path = write_wave(tmp_path / "wave.txt", [0.4, -0.4], kick=0.06)
    for step in settling_wave.analyse(path, VDD, 2):
        assert step.slew == pytest.approx(100e6, rel=0.01)
        assert step.settle == pytest.approx(expected_settle(0.4, 100e6, 2.5e-9, 0.4e-9, kick=0.06),
                                            abs=0.02e-9)


def test_step_is_counted_from_where_ph2_closes(tmp_path):
    # The output runs 0.2 V the wrong way before PH2 closes, so 0.6 V are left to cover.
    path = write_wave(tmp_path / "wave.txt", [0.4, -0.4], away=0.2)
    for step in settling_wave.analyse(path, VDD, 2):
        assert step.step == pytest.approx(0.4, abs=1e-6)
        assert step.distance == pytest.approx(0.6, abs=1e-3)
        assert step.predicted == pytest.approx(step.settle, rel=0.01)
        assert step.predicted - step.delay == pytest.approx(
            0.2 / 100e6 + settling.settling_time_measured(0.4, step.band, 100e6, 2.5e-9), abs=0.02e-9)


@pytest.mark.parametrize("delay", [0.4e-9, -0.3e-9])
def test_delay_sign(delay, tmp_path):
    late = settling_wave.analyse(write_wave(tmp_path / "late.txt", [0.4], delay=delay), VDD, 1)[0]
    base = settling_wave.analyse(write_wave(tmp_path / "base.txt", [0.4], delay=0.0), VDD, 1)[0]
    assert late.delay == pytest.approx(delay, abs=2e-12)
    assert base.delay == pytest.approx(0.0, abs=2e-12)
    # from PH2 the two settle alike, from P2 the late one takes the delay longer
    assert late.settle_ph2 == pytest.approx(base.settle_ph2, abs=0.02e-9)
    assert late.settle - base.settle == pytest.approx(delay, abs=0.02e-9)
    assert late.predicted - base.predicted == pytest.approx(delay, abs=0.02e-9)
    assert (late.settle_ph2 < late.settle) == (delay > 0)


@pytest.mark.parametrize("taus", [{0: 3.5e-9}, {1: 3.5e-9}])
def test_slowest_step_is_the_worst_in_either_order(taus, tmp_path):
    steps = settling_wave.analyse(write_wave(tmp_path / "wave.txt", [0.4, -0.4], taus=taus), VDD, 2)
    worst = settling_wave.worst(steps)
    assert worst.tau == pytest.approx(3.5e-9, rel=0.01)
    assert worst is steps[next(iter(taus))]
    assert settling_wave.worst(steps[::-1]) is worst


def test_worst_of_nothing_fails():
    with pytest.raises(settling_wave.WaveError, match="no steps"):
        settling_wave.worst([])


def test_missing_wave_fails(tmp_path):
    with pytest.raises(settling_wave.WaveError, match="no waveform"):
        settling_wave.analyse(tmp_path / "settling_wave.txt", VDD, 4)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("v(vout) v(p2)", "v(p2) v(vout)", 1), "first line"),
    (lambda text: "", "first line"),
    (lambda text: text.splitlines()[0] + "\n", "no waveform after"),
    (lambda text: text.replace("e-", "x-", 1), "unparsed"),
    (lambda text: text.replace("\n", " 1.0\n", 3).replace(" 1.0\n", "\n", 1), "unparsed"),
    (lambda text: text.replace("\n", "\n1e-9\n", 2).replace("\n1e-9\n", "\n", 1), "unparsed"),
    (lambda text: "\n".join(text.splitlines()[:300]) + "\n1e-9 nan 0 0\n", "not finite"),
    (lambda text: "\n".join(text.splitlines()[:300] + text.splitlines()[299:]), "does not rise"),
])
def test_garbled_wave_fails(change, message, tmp_path):
    path = write_wave(tmp_path / "wave.txt", [0.4, -0.4])
    path.write_text(change(path.read_text()))
    with pytest.raises(settling_wave.WaveError, match=message):
        settling_wave.analyse(path, VDD, 2)


def test_too_few_pulses_fail(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [0.4, -0.4])
    with pytest.raises(settling_wave.WaveError, match="4 whole P2 pulses, 5 steps"):
        settling_wave.analyse(path, VDD, 5)


def test_ph2_that_never_closes_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [0.4])
    lines = path.read_text().splitlines()
    lines[1:] = [" ".join(line.split()[:3] + ["0"]) for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(settling_wave.WaveError, match="PH2 does not close"):
        settling_wave.analyse(path, VDD, 1)


def test_output_that_never_moves_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [0.4])
    lines = path.read_text().splitlines()
    lines[1:] = [" ".join(line.split()[:1] + ["0"] + line.split()[2:]) for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(settling_wave.WaveError, match="no step"):
        settling_wave.analyse(path, VDD, 1)


def test_bench_refuses_a_waveform_that_disagrees_with_the_deck(tmp_path):
    bench = load_bench()
    write_wave(tmp_path / settling_wave.WAVE_FILE, [0.4, -0.4])
    settle = 1e9 * expected_settle(0.4, 100e6, 2.5e-9, 0.4e-9)
    figures = bench.waveform_figures(tmp_path, VDD, 2, settle)
    assert figures["ph2_delay_ns"] == pytest.approx(0.4, abs=0.002)
    assert figures["settle_ph2_ns"] == pytest.approx(settle - 0.4, abs=0.02)
    assert figures["sr_wave_v_us"] == pytest.approx(100, rel=0.01)
    assert figures["tau_fit_ns"] == pytest.approx(2.5, rel=0.01)
    with pytest.raises(bench.model_bench.BenchError, match="the deck in"):
        bench.waveform_figures(tmp_path, VDD, 2, settle + 0.2)


def test_bench_reads_the_step_count_and_supply(monkeypatch):
    bench = load_bench()
    assert bench.step_count(bench.SETTLING_DECK.read_text()) == 4
    with pytest.raises(bench.model_bench.BenchError, match="steps=N"):
        bench.step_count(".param warm=8\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert bench.supply() == 1.08
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(bench.model_bench.BenchError, match="not a number"):
        bench.supply()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(bench.model_bench.BenchError, match="not set"):
        bench.supply()
