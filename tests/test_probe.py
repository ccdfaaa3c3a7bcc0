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
