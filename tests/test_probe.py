import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("probe_bench", "benches/probe/run.py")
analyse = sys.modules["analyse"]
NETLIST = (CASES / "probe_ota_core.spice").read_text()


# branches of the core
def test_every_device_finds_its_branch():
    found = bench.branches(NETLIST)
    names = {branch: sorted(instance for instance, _ in members) for branch, members in found.items()}
    assert names["tail"] == ["X0", "X1"]
    assert names["pair_xp"] == ["Xinn"]
    assert names["pair_xn"] == ["Xinp"]
    assert names["sink_xp"] == ["Xcmcp", "Xsinkp", "Xsinkp2"]
    assert names["sink_xn"] == ["Xcmcn", "Xsinkn"]
    assert names["ncas_n"] == ["Xcasnn"]
    assert names["load_n"] == ["Xloadn"]
    assert all("X2" not in members for members in names.values())


def test_unknown_device_fails():
    text = NETLIST.replace("C0 OUTP VSS 3e-14", "Xextra OUTP VBN VSS VSS sg13_lv_nmos w=1u l=1u")
    with pytest.raises(bench.model_bench.BenchError, match="no branch for Xextra"):
        bench.branches(text)


def test_missing_branch_fails():
    text = NETLIST.replace("Xcaspn OUTN GYN YN VDD sg13_lv_pmos w=80u l=0.2u\n", "")
    with pytest.raises(bench.model_bench.BenchError, match="no device in pcas_n"):
        bench.branches(text)


def test_missing_core_fails():
    with pytest.raises(bench.model_bench.BenchError, match="no subcircuit ota_core"):
        bench.branches(NETLIST.replace("ota_core", "ota_other"))


def test_sums_save_each_device_once():
    saves, sums = bench.branch_lines(bench.branches(NETLIST))
    assert saves.count("@n.xdut.xota.") == 15
    assert "@n.xdut.xota.xsinkp2.nsg13_lv_nmos[ids]" in saves
    assert "let i_tail = i_tail + @n.xdut.xota.x1.nsg13_lv_pmos[ids]" in sums
    assert sums.splitlines()[-1].startswith(f"wrdata {analyse.BRANCH_FILE} i_tail i_pair_xp")


def test_clamp_lines_only_when_asked(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    off = bench.deck_text("header.spice", str(netlist))
    on = bench.deck_text("header.spice", str(netlist), clamp_on=1)
    assert "\nBCLAMP " not in off and "\n*clamp BCLAMP " in off
    assert "\nBCLAMP " in on and "\n*clamp " not in on


# analysis on a made-up conversion: P2 rises at 75 ns, the error decays with tau = 2.5 ns from
# 0.3 V, the pair is fully steered until 2 ns into P2, PH2 closes at 0.4 ns and EL at 0.6 ns
START = 75e-9
TAU = 2.5e-9


def ramp(t, at, high):
    return high * np.clip((t - at) / 0.1e-9 + 0.5, 0, 1)


def conversion(ideal=-0.4):
    t = np.linspace(65e-9, 100e-9, 3501)
    after = t - START
    error = np.where(after > 0, 0.3 * np.exp(-np.maximum(after, 0) / TAU), 0.3)
    vout = ideal + error
    steered = after < 2e-9
    ones = np.ones_like(t)
    wave = {"time": t, "v(voutp)": 0.5 + vout / 2, "v(voutn)": 0.5 - vout / 2, "v(levd)": 0.4 * ones,
            "v(xdut.topp)": 0.4 * ones, "v(xdut.topn)": 0.4 * ones, "v(xdut.xota.tail)": 0.8 * ones,
            "v(xdut.xp)": 0.22 * ones, "v(xdut.xn)": 0.22 * ones, "v(xdut.yp)": 0.85 * ones,
            "v(xdut.yn)": 0.85 * ones, "v(xdut.cmc)": 0.38 * ones,
            "v(xdut.xsampler.bsp)": 0.3 + 0.02 * (t > START - 1e-9),
            "v(xdut.xsampler.bsn)": 0.7 * ones,
            "v(xdut.ph2)": ramp(t, START + 0.4e-9, 1.0), "v(xdut.eh)": 0 * ones,
            "v(xdut.ez)": 0 * ones, "v(xdut.el)": ramp(t, START + 0.6e-9, 1.0)}
    branches = {"time": t, "i_tail": 320e-6 * ones,
                "i_pair_xp": np.where(steered, 0, 160e-6), "i_pair_xn": np.where(steered, 320e-6, 160e-6),
                "i_sink_xp": 320e-6 * ones, "i_sink_xn": 320e-6 * ones,
                "i_ncas_p": np.where(steered, 320e-6, 160e-6), "i_ncas_n": np.where(steered, 0, 160e-6),
                "i_pcas_p": 160e-6 * ones, "i_pcas_n": 160e-6 * ones}
    return wave, branches


SETTINGS = {"vdd": 1.0, "vcm": 0.5, "fs": 20e6, "tamp": 20e-9, "ibias": 20e-6}


def test_figures_of_a_known_conversion():
    wave, branches = conversion()
    result = analyse.figures(SETTINGS, None, -1, -0.4, wave, branches, START)
    assert result["error_6ns_mv"] == pytest.approx(300 * math.exp(-6 / 2.5), rel=1e-3)
    assert result["tau_ns"] == pytest.approx(2.5, rel=1e-3)
    assert result["vout_p2_v"] == pytest.approx(-0.1, abs=1e-6)
    assert result["plate_p_moved_mv"] == pytest.approx(20)
    assert result["plate_n_moved_mv"] == pytest.approx(0)
    assert result["ph2_delay_ns"] == pytest.approx(0.4, abs=0.02)
    assert result["dac_delay_ns"] == pytest.approx(0.6, abs=0.02)
    assert result["steered_until_ns"] == pytest.approx(2.0, abs=0.02)
    assert result["slew_current_ua"] == pytest.approx(160, rel=1e-6)
    assert result["tail_vsd_min_v"] == pytest.approx(0.2)
    assert result["ncas_vds_read_v"] == pytest.approx(0.5 - 0.2 - 0.22, abs=1e-3)
    assert result["out_cm_dev_mv"] == pytest.approx(0, abs=1e-9)


def test_small_step_has_no_slewing_figures():
    wave, branches = conversion()
    branches["i_pair_xp"] = branches["i_pair_xn"] = 160e-6 * np.ones_like(wave["time"])
    result = analyse.figures(SETTINGS, None, -1, -0.4, wave, branches, START)
    assert result["steered_until_ns"] == pytest.approx(0.4, abs=0.02)
    assert "slew_v_us" not in result and "slew_current_ua" not in result


def test_enable_of_the_wrong_code_fails():
    wave, branches = conversion()
    with pytest.raises(analyse.ProbeError, match="v\\(xdut.eh\\) does not rise"):
        analyse.figures(SETTINGS, None, 1, -0.4, wave, branches, START)


def test_error_that_changes_sign_has_no_time_constant():
    times = np.array([6.0, 8.0, 10.0])
    with pytest.raises(analyse.ProbeError, match="changes sign"):
        analyse.time_constant(times, np.array([1e-3, 2e-4, -1e-5]))


def test_table_with_a_short_row_fails(tmp_path):
    path = tmp_path / "probe_wave.txt"
    path.write_text(" time v(voutp)\n 0 0.5\n 1e-9\n")
    with pytest.raises(analyse.ProbeError, match="1 columns"):
        analyse.read_table(path, ["v(voutp)"])


def test_table_without_a_column_fails(tmp_path):
    path = tmp_path / "probe_wave.txt"
    path.write_text(" time v(voutp)\n 0 0.5\n 1e-9 0.6\n")
    with pytest.raises(analyse.ProbeError, match="no column v\\(voutn\\)"):
        analyse.read_table(path, ["v(voutp)", "v(voutn)"])


def test_settings_need_every_value(tmp_path):
    path = tmp_path / analyse.SETTINGS_FILE
    path.write_text("gadres probe\nvdd 1.08 vcm 0.54 fs 2e+07 tamp 2e-08\n")
    with pytest.raises(analyse.ProbeError, match="expected vdd vcm fs tamp ibias"):
        analyse.read_settings(path)


# parameters from the header
def test_header_parameters_go_after_the_defaults(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.lib models.lib mos_ss\n.param vdd=1.08\n.param fs=30000000.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    overrides = bench.parameters(header)
    assert overrides == [".param vdd=1.08", ".param fs=30000000.0"]
    text = bench.deck_text(str(header), str(netlist), overrides=overrides)
    assert text.index(".param fs=30000000.0") > text.index(".param fs=20e6")
    assert text.rstrip().endswith(".param fs=30000000.0\n.end")


# tail fit against the final value
tail = load("probe_tail", "benches/probe/tail.py")


def test_tail_fit_finds_time_constant_and_final_value():
    t = np.linspace(6, 13.3, 400)
    for amplitude, final in ((40e-3, -0.3997), (-25e-3, 0.2004)):
        values = final + amplitude * np.exp(-(t - 6) / 1.87)
        tau, fitted, fitted_amplitude = tail.tail_fit(t, values, 6, 13.3)
        assert tau == pytest.approx(1.87, rel=1e-4)
        assert fitted == pytest.approx(final, abs=1e-7)
        assert fitted_amplitude == pytest.approx(amplitude, rel=1e-3)


def test_tail_fit_ignores_a_static_error_that_the_ideal_fit_counts():
    t = np.linspace(6, 13.3, 400)
    ideal = -0.4
    values = ideal + 0.25e-3 + 40e-3 * np.exp(-(t - 6) / 1.64)
    assert tail.tail_fit(t, values, 6, 13.3)[0] == pytest.approx(1.64, rel=1e-4)
    assert analyse.time_constant(t, values - ideal) > 1.7


def test_tail_fit_needs_points_and_finite_values():
    t = np.linspace(0, 10, 50)
    with pytest.raises(tail.TailError, match="points in the window"):
        tail.tail_fit(t, np.exp(-t), 9.9, 10)
    values = np.exp(-t)
    values[20] = np.nan
    with pytest.raises(tail.TailError, match="finite"):
        tail.tail_fit(t, values, 0, 10)


def test_tail_fit_refuses_a_rising_signal():
    t = np.linspace(0, 8, 100)
    with pytest.raises(tail.TailError):
        tail.tail_fit(t, np.exp(t / 2), 0, 8)


def test_tail_of_a_missing_run_fails(tmp_path):
    with pytest.raises(analyse.ProbeError, match="no sample file|no settings"):
        tail.conversion_tail(tmp_path, 9)


# static amplify-phase decks
static = load("probe_static", "benches/probe/static.py")


def test_shunts_follow_the_code():
    plus = static.shunt_pairs(1, 1)
    minus = static.shunt_pairs(1, -1)
    assert plus == [("xsampler.bsp", "vrefp"), ("xsampler.bsn", "vrefn")]
    assert minus == [("xsampler.bsp", "vrefn"), ("xsampler.bsn", "vrefp")]
    assert static.shunt_pairs(1, 0) == [("xsampler.bsp", "vcm"), ("xsampler.bsn", "vcm")]
    assert static.shunt_pairs(0, 1) == []
    assert len(static.shunt_pairs(15, 0)) == 10


def test_circuit_sets_the_code_and_the_cells():
    text = static.circuit("/run/header.spice", "/run/cells.spice", 1, 2)
    assert "\nVeh eh 0 {1*vdd}\nVehb ehb 0 {0*vdd}\nVez ez 0 {0*vdd}\n" in text
    assert "\nVel el 0 {0*vdd}\nVelb elb 0 {1*vdd}\n" in text
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in text
    assert ".include design/" not in text and ".control" not in text
    assert "Rshunt0 xsampler.bfp outp 10\nRshunt1 xsampler.bfn outn 10\n" in text


def test_circuit_without_a_code_line_fails(tmp_path, monkeypatch):
    loop = tmp_path / "loop.sp"
    loop.write_text((ROOT / "benches" / "loop.sp").read_text().replace("Vez ez 0 {vdd}\n", ""))
    monkeypatch.setattr(static, "LOOP", loop)
    with pytest.raises(static.model_bench.BenchError, match="Vez"):
        static.circuit("h", "n", 0, 0)


def test_loop_deck_prints_crossings_after_the_header_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n.param ibias=3e-05\n")
    text = static.loop_deck(str(header), "cells.spice", -1, 3)
    assert 'echo "diff_crossover_mhz = $&diff_crossover_mhz"' in text
    assert "let boost_yn_crossover_mhz = ac10.boost_yn_crossover_hz/1e6" in text
    assert "* common-mode loop, P1\nalter rshunt0 = 1e12\n" in text
    assert text.index(".param ibias=3e-05") > text.index(".param ibias=20u")
    assert text.rstrip().endswith(".param ibias=3e-05\n.end")


def test_code_setting_must_be_a_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DAC", "-1.0")
    assert static.dac_code() == -1
    for text in ("2", "0.5", "high"):
        monkeypatch.setenv("SIGNOFF_DAC", text)
        with pytest.raises(static.model_bench.BenchError, match="SIGNOFF_DAC"):
            static.dac_code()


def test_log_figures_need_each_name_once(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("diff_crossover_hz   =  9.708084e+07\npm_deg = 91.6715\ngm_ms = 2.25\n")
    assert static.log_figures(log, ("pm_deg", "gm_ms")) == {"pm_deg": 91.6715, "gm_ms": 2.25}
    with pytest.raises(static.model_bench.BenchError, match="no cm_pm_deg"):
        static.log_figures(log, ("pm_deg", "cm_pm_deg"))
    log.write_text("pm_deg = 91.6\npm_deg = 91.7\n")
    with pytest.raises(static.model_bench.BenchError, match="twice"):
        static.log_figures(log, ("pm_deg",))


# probe experiments
trial = load("probe_trial", "benches/probe/trial.py")


def test_no_experiment_adds_nothing():
    assert trial.experiment_lines(0, 0, 0) == ""


def test_experiment_lines():
    lines = trial.experiment_lines(9, 0, 1).splitlines()
    shunts = [line for line in lines if line.startswith("BSHUNT")]
    assert len(shunts) == 8
    assert any(line.startswith("BSHUNT8_1 xnext.topn vcmi2 ") for line in shunts)
    assert not any(line.startswith("BSHUNT2_") for line in shunts)
    assert lines[-2].startswith("BCMP 0 voutp i = 0.01 * (v(vcmpin) - ")
    held = trial.experiment_lines(0, 1, 0, cycle=11)
    assert held.count("BHOLD") == len(trial.HELD)
    assert "{11*per + half - 3e-9}" in held


def test_experiment_settings_must_be_in_range(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SHUNT", "16")
    with pytest.raises(trial.model_bench.BenchError, match="SIGNOFF_SHUNT"):
        trial.setting("shunt", 15)
    monkeypatch.setenv("SIGNOFF_HOLD", "yes")
    with pytest.raises(trial.model_bench.BenchError, match="SIGNOFF_HOLD"):
        trial.setting("hold", 1)
