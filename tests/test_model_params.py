import math
import shutil
from pathlib import Path

import pytest

from measure.model_params import ParameterError, extract, read_figures

KNOWN = Path(__file__).parent / "cases" / "model" / "known"


@pytest.fixture
def logs(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(KNOWN, folder)
    return folder


def replace(folder, log, old, new):
    path = folder / f"{log}.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answer
# 80 dB, beta = 50/125, crossover 50 MHz, 0.2 V in the mean of 1 and 1.5 ns, 10% to 1% of the
# step in 2 ns times ln 10, PH2 0.4 ns and the reset's release 0.6 ns after P2
def test_known_answer():
    parameters = extract(KNOWN)
    assert parameters.tau == pytest.approx(2e-9, rel=1e-5)
    assert parameters.ph2_delay == pytest.approx(0.4e-9)
    assert parameters.release_delay == pytest.approx(0.6e-9)
    assert parameters.a0 == pytest.approx(1e4)
    assert parameters.beta == pytest.approx(0.4)
    assert parameters.crossover == pytest.approx(math.pi * 1e8)
    assert parameters.gbw == pytest.approx(7.853982e8, rel=1e-6)
    assert parameters.phase_margin == pytest.approx(70)
    assert parameters.slew_rate == pytest.approx(1.6e8)
    assert parameters.offset == pytest.approx(2.5e-4)
    assert parameters.amplify_noise == pytest.approx(100e-6)
    assert parameters.sampled_noise == pytest.approx(60e-6)
    assert parameters.input_noise == pytest.approx(116.619e-6)
    assert parameters.high_offset == pytest.approx(1.5e-3)
    assert parameters.low_offset == pytest.approx(1.0e-3)


def test_known_figures():
    figures = extract(KNOWN).figures()
    assert figures["a0_db"] == pytest.approx(80)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(4000))
    assert figures["gbw_mrad_s"] == pytest.approx(785.3982, rel=1e-6)
    assert figures["sr_v_us"] == pytest.approx(160)
    assert figures["offset_uv"] == pytest.approx(250)
    assert figures["noise_uvrms"] == pytest.approx(116.619)
    assert figures["tau_ns"] == pytest.approx(2, rel=1e-5)
    assert figures["crossover_tau_ns"] == pytest.approx(1e9 / (math.pi * 1e8))
    assert figures["ph2_delay_ns"] == pytest.approx(0.4)
    assert figures["release_delay_ns"] == pytest.approx(0.6)


def test_verilog_overrides():
    overrides = extract(KNOWN).verilog()
    assert "TAU" not in overrides
    assert overrides["GBW"] == pytest.approx(1 / (0.4 * 2e-9), rel=1e-5)
    assert overrides["PH2_DELAY"] == pytest.approx(0.4e-9)
    assert overrides["RELEASE_DELAY"] == pytest.approx(0.6e-9)
    assert overrides["BETA"] == pytest.approx(0.4)
    assert overrides["NOISE_RMS"] == pytest.approx(100e-6)


# factors of two and swapped signs
def test_double_crossover_doubles_gbw(logs):
    replace(logs, "loop", "figure crossover_hz = 5E+07", "figure crossover_hz = 1E+08")
    parameters = extract(logs)
    assert parameters.gbw == pytest.approx(2 * 7.853982e8, rel=1e-6)
    assert parameters.beta == pytest.approx(0.4)


def test_double_ota_gain_halves_beta(logs):
    replace(logs, "loop", "figure ota_1mhz = 125", "figure ota_1mhz = 250")
    parameters = extract(logs)
    assert parameters.beta == pytest.approx(0.2)
    assert parameters.gbw == pytest.approx(2 * 7.853982e8, rel=1e-6)


def test_six_db_doubles_a0(logs):
    replace(logs, "ota", "figure gain_db = 80", f"figure gain_db = {80 + 20 * math.log10(2)}")
    assert extract(logs).a0 == pytest.approx(2e4)


def test_half_slew_time_doubles_slew_rate(logs):
    replace(logs, "ota", "figure slew_rise_s = 1E-09", "figure slew_rise_s = 5E-10")
    replace(logs, "ota", "figure slew_fall_s = 1.5E-09", "figure slew_fall_s = 7.5E-10")
    assert extract(logs).slew_rate == pytest.approx(3.2e8)


def test_swapped_servo_sign_swaps_offset(logs):
    replace(logs, "ota", "figure servo_diff_v = -2.5e-04", "figure servo_diff_v = 2.5e-04")
    assert extract(logs).offset == pytest.approx(-2.5e-4)


def test_twice_the_step_interval_doubles_tau(logs):
    replace(logs, "loop", "figure step_1pct_s = 8.60517E-09", "figure step_1pct_s = 1.321034E-08")
    assert extract(logs).tau == pytest.approx(4e-9, rel=1e-5)


def test_step_times_count_from_the_10pct_point(logs):
    replace(logs, "loop", "figure step_10pct_s = 4E-09", "figure step_10pct_s = 2E-09")
    replace(logs, "loop", "figure step_1pct_s = 8.60517E-09", "figure step_1pct_s = 6.60517E-09")
    assert extract(logs).tau == pytest.approx(2e-9, rel=1e-5)


def test_swapped_step_times_fail(logs):
    replace(logs, "loop", "figure step_10pct_s = 4E-09", "figure step_10pct_s = 8.60517E-09")
    replace(logs, "loop", "figure step_1pct_s = 8.60517E-09", "figure step_1pct_s = 4E-09")
    with pytest.raises(ParameterError, match="1% before 10%"):
        extract(logs)


def test_release_before_p2_keeps_its_sign(logs):
    replace(logs, "clock", "figure release_delay_s = 6E-10", "figure release_delay_s = -1.5E-09")
    parameters = extract(logs)
    assert parameters.release_delay == pytest.approx(-1.5e-9)
    assert parameters.ph2_delay == pytest.approx(0.4e-9)


def test_swapped_clock_delays_swap(logs):
    replace(logs, "clock", "figure ph2_delay_s = 4E-10", "figure ph2_delay_s = 6E-10")
    replace(logs, "clock", "figure release_delay_s = 6E-10", "figure release_delay_s = 4E-10")
    parameters = extract(logs)
    assert parameters.ph2_delay == pytest.approx(0.6e-9)
    assert parameters.release_delay == pytest.approx(0.4e-9)


def test_swapped_thresholds_fail(logs):
    replace(logs, "comparator", "figure high_threshold_v = 0.1015", "figure high_threshold_v = -0.1015")
    with pytest.raises(ParameterError, match="high threshold"):
        extract(logs)


def test_negative_loop_gain_fails(logs):
    replace(logs, "loop", "figure loop_1mhz = 50", "figure loop_1mhz = -50")
    with pytest.raises(ParameterError, match="loop_1mhz"):
        extract(logs)


# missing and garbled input
@pytest.mark.parametrize("log", ["noise", "clock"])
def test_missing_log_fails(logs, log):
    (logs / f"{log}.log").unlink()
    with pytest.raises(ParameterError, match="no log"):
        extract(logs)


GARBLED = {
    "missing figure": ("ota", "figure gain_db = 80\n", "", "no figure gain_db"),
    "unparsed line": ("loop", "figure crossover_hz = 5E+07", "figure crossover_hz 5E+07", "unparsed"),
    "empty value": ("comparator", "figure low_threshold_v = -0.099", "figure low_threshold_v = ",
                    "unparsed"),
    "word value": ("noise", "figure sampled_uvrms = 60", "figure sampled_uvrms = sixty",
                   "not a number"),
    "nan": ("noise", "figure amplify_uvrms = 100", "figure amplify_uvrms = nan", "amplify_uvrms is"),
    "inf": ("noise", "figure amplify_uvrms = 100", "figure amplify_uvrms = inf", "amplify_uvrms is"),
    "minus inf": ("noise", "figure amplify_uvrms = 100", "figure amplify_uvrms = -inf",
                  "amplify_uvrms is"),
    "repeated figure": ("noise", "figure input_uvrms = 116.619",
                        "figure input_uvrms = 116.619\nfigure input_uvrms = 1", "twice"),
    "failed measure": ("ota", "figure slew_fall_s = 1.5E-09", "figure slew_fall_s = -1",
                       "slew_fall_s must be positive"),
    "simulator error": ("loop", "figure loop_1mhz = 50",
                        "Error: no such vector tmag\nfigure loop_1mhz = 50", "simulation failed"),
    "failed step": ("loop", "figure step_10pct_s = 4E-09", "figure step_10pct_s = -1",
                    "step_10pct_s must be positive"),
    "missing step": ("loop", "figure step_1pct_s = 8.60517E-09\n", "", "no figure step_1pct_s"),
    "failed clock edge": ("clock", "figure release_delay_s = 6E-10", "figure release_delay_s = 1e9",
                          "no clock delay"),
    "ph2 before p2": ("clock", "figure ph2_delay_s = 4E-10", "figure ph2_delay_s = -4E-10",
                      "ph2_delay_s must be positive"),
    "garbled delay": ("clock", "figure ph2_delay_s = 4E-10", "figure ph2_delay_s = 0.4n",
                      "not a number"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_log_fails(logs, case):
    log, old, new, message = GARBLED[case]
    replace(logs, log, old, new)
    with pytest.raises(ParameterError, match=message):
        extract(logs)


def test_read_figures_ignores_other_lines():
    figures = read_figures(KNOWN / "ota.log", ["slew_rise_s"])
    assert figures["slew_rise_s"] == pytest.approx(1e-9)
    assert len(figures) == 5
