import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KNOWN = Path(__file__).parent / "cases" / "model" / "known"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

STANDARD = {
    "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
    "SIGNOFF_NETLIST": "/tmp/run/cells.spice", "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "85", "SIGNOFF_SEED": "", "SIGNOFF_RES": "wcs",
    "SIGNOFF_CAP": "wcs", "SIGNOFF_HBT": "wcs",
}


@pytest.fixture
def environment(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    for name, value in STANDARD.items():
        monkeypatch.setenv(name, value)
    return monkeypatch


def last_value(text, name):
    values = re.findall(rf"^\.param {name}=(\S+)$", text, re.MULTILINE)
    assert values, f"no .param {name} line"
    return float(values[-1])


# settings from the row
def test_defaults(environment):
    run = bench.settings()
    assert run.rate == pytest.approx(20e6)
    assert run.read_time == pytest.approx(20e-9)
    assert run.bias == pytest.approx(20e-6)


def test_rate_sets_read_time_and_current(environment):
    environment.setenv("SIGNOFF_FS", "30000000.0")
    run = bench.settings()
    assert run.rate == pytest.approx(30e6)
    assert run.read_time == pytest.approx(0.4 / 30e6)
    assert run.bias == pytest.approx(30e-6)


def test_row_values_win(environment):
    environment.setenv("SIGNOFF_FS", "30000000.0")
    environment.setenv("SIGNOFF_TAMP", "1.33e-08")
    environment.setenv("SIGNOFF_IBIAS", "2.7e-05")
    run = bench.settings()
    assert run.read_time == pytest.approx(13.3e-9)
    assert run.bias == pytest.approx(27e-6)
    assert run.figures() == pytest.approx({"fs_mhz": 30, "read_ns": 13.3, "ibias_ua": 27})


def test_unknown_setting_fails(environment):
    environment.setenv("SIGNOFF_CLOAD", "2e-12")
    with pytest.raises(bench.BenchError, match="does not apply SIGNOFF_CLOAD"):
        bench.settings()


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_FS", "fast"), ("SIGNOFF_FS", "-20e6"), ("SIGNOFF_TAMP", "20e-9"),
    ("SIGNOFF_IBIAS", "30"), ("SIGNOFF_IBIAS", ""),
])
def test_garbled_setting_fails(environment, name, value):
    environment.setenv("SIGNOFF_FS", "30e6")
    environment.setenv(name, value)
    with pytest.raises(bench.BenchError, match=name):
        bench.settings()


def test_sweep_current_unset(environment):
    assert bench.bias_current() is None
    assert bench.bias_current(rate=10e6) == pytest.approx(10e-6)


# decks at the run's settings
def test_residue_deck_runs_at_the_rate(environment):
    environment.setenv("SIGNOFF_FS", "30e6")
    environment.setenv("SIGNOFF_TAMP", "13.3e-9")
    text = bench.residue_deck("/tmp/header.spice", "/tmp/cells.spice", bench.settings().deck())
    assert last_value(text, "fs") == pytest.approx(30e6)
    assert last_value(text, "tamp") == pytest.approx(13.3e-9)
    assert last_value(text, "ibias") == pytest.approx(30e-6)
    assert text.rstrip().endswith(".end")


def test_residue_deck_parameters_resolve(environment, tmp_path):
    environment.setenv("SIGNOFF_FS", "30e6")
    environment.setenv("SIGNOFF_TAMP", "13.3e-9")
    text = bench.residue_deck("/tmp/header.spice", "/tmp/cells.spice", bench.settings().deck())
    lines = [line for line in text.splitlines() if line.startswith(".param")]
    deck = "\n".join([
        "parameters of the residue deck", ".param vdd=1.2", *lines,
        ".csparam perv={per}", ".csparam tampv={tamp}", ".csparam ibiasv={ibias}",
        "V1 a 0 1", "R1 a 0 1k", ".control",
        'echo "figure per = $&perv"', 'echo "figure tamp = $&tampv"', 'echo "figure ibias = $&ibiasv"',
        ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"figure (\w+) = (\S+)", output.stdout))
    assert float(found["per"]) == pytest.approx(1 / 30e6, rel=1e-5)
    assert float(found["tamp"]) == pytest.approx(13.3e-9, rel=1e-5)
    assert float(found["ibias"]) == pytest.approx(30e-6, rel=1e-5)


def test_block_decks_take_current_and_rate(environment, tmp_path, monkeypatch):
    environment.setenv("SIGNOFF_FS", "30e6")
    decks = {}
    monkeypatch.setattr(bench, "ngspice", lambda folder, name, text: decks.setdefault(name, text))
    monkeypatch.setattr(bench, "extract", lambda folder: "parameters")
    assert bench.block_parameters(tmp_path, "h", "n", run=bench.settings()) == "parameters"
    for name in ("ota", "loop", "noise"):
        assert last_value(decks[name], "ibias") == pytest.approx(30e-6)
        assert ".param fs=" not in decks[name]
    assert last_value(decks["comparator"], "fs") == pytest.approx(30e6)
    assert ".param ibias" not in decks["comparator"]


def test_sweep_current_into_block_decks(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(bench, "ngspice", lambda folder, name, text: decks.setdefault(name, text))
    monkeypatch.setattr(bench, "extract", lambda folder: None)
    bench.block_parameters(tmp_path, "h", "n", 16e-6)
    assert last_value(decks["loop"], "ibias") == pytest.approx(16e-6)
    assert ".param ibias" not in decks["comparator"]


def test_setting_a_deck_does_not_declare_fails():
    with pytest.raises(bench.BenchError, match="no .param fs"):
        bench.block_deck("ota", "h", "n", values={"fs": 30e6})


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param ibias=20u\nR1 a 0 1\n")
    with pytest.raises(bench.BenchError, match="does not end with .end"):
        bench.deck_text(deck, "h", "n", 25e-6)


# the model at the run's read time
def test_read_time_goes_to_the_model(environment):
    environment.setenv("SIGNOFF_FS", "30e6")
    environment.setenv("SIGNOFF_TAMP", "13.3e-9")
    parameters = bench.extract(KNOWN)
    overrides = bench.model_overrides(parameters, bench.settings(), 358.15)
    assert overrides["READ_TIME"] == pytest.approx(13.3e-9)
    assert overrides["TEMPERATURE"] == pytest.approx(358.15)


def test_stage_at_another_rate_fails(environment):
    environment.setenv("SIGNOFF_FS", "30e6")
    run = bench.settings()
    with pytest.raises(bench.BenchError, match="fs"):
        bench.check_settings({"vdd": 1.08, "fs": 20e6, "tamp": run.read_time}, run)
    with pytest.raises(bench.BenchError, match="tamp"):
        bench.check_settings({"vdd": 1.08, "fs": 30e6, "tamp": 20e-9}, run)
    bench.check_settings({"vdd": 1.08, "fs": 30e6, "tamp": run.read_time}, run)


# the stage model's settling, through Icarus
SETTLED = dict(GBW=1 / (0.4 * 2e-9), SR=1e12, A0=1e9, BETA=0.4, OFFSET=0.0, NOISE_RMS=0.0, HIGH_OFFSET=0.0,
               LOW_OFFSET=0.0, READ_TIME=13.3e-9, PH2_DELAY=0.4e-9, RELEASE_DELAY=0.6e-9,
               TEMPERATURE=300.0, NOISE_ON=0)


def model_rows(folder, inputs, **changes):
    (folder / "model_inputs.txt").write_text("".join(f"{vin} {held}\n" for vin, held in inputs))
    bench.icarus(folder, "model_stage_tb", "model_stage_tb", dict(SETTLED, **changes))
    return bench.read_model_residues(folder / "model_residues.txt", len(inputs))


def test_model_settles_from_the_release(tmp_path):
    rows = model_rows(tmp_path, [(0.3, 0.4), (-0.3, -0.4)])
    settled = 0.2 * (1 - math.exp(-(13.3 - 0.6) / 2))
    assert [row[2] for row in rows] == [2, 0]
    assert [row[3] for row in rows] == [0, 0]
    assert rows[0][4] == pytest.approx(settled, abs=1e-7)
    assert rows[1][4] == pytest.approx(-settled, abs=1e-7)


def test_model_settles_from_ph2_with_an_early_release(tmp_path):
    rows = model_rows(tmp_path, [(0.3, 0.4)], RELEASE_DELAY=-1.5e-9)
    vin, held, code, start, value = rows[0]
    assert abs(start) > 0.01
    assert value == pytest.approx(0.2 - (0.2 - start) * math.exp(-(13.3 - 0.4) / 2), abs=1e-7)


def test_model_slews_first(tmp_path):
    rows = model_rows(tmp_path, [(0.3, 0.0)], SR=2e7)
    slewing = (0.2 - 2e7 * 2e-9) / 2e7
    assert rows[0][4] == pytest.approx(0.2 - 0.04 * math.exp(-(12.7e-9 - slewing) / 2e-9), abs=1e-7)


def test_model_value_that_icarus_refuses_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="vvp model_stage_tb failed"):
        model_rows(tmp_path, [(0.3, 0.4)], RELEASE_DELAY="(-1.5e-9)")
