import re
from pathlib import Path

import pytest

from sizing import corners, sizer, tables
from test_tables import synthetic_table

FIRST_CUT = ["--ts", "19.5e-9", "--error", "7.3e-4", "--beta", "0.43", "--cl", "2.5e-12",
             "--delay", "0", "the first cut's ts has its delays taken out", "--vswing", "0.44", "--gm-id", "15"]


@pytest.fixture
def first_cut(tmp_path):
    """The first-cut arguments, with a square-law table that reaches gm/ID 2.25 to 100."""
    synthetic_table(tables.table_path(tmp_path, "pmos", "ss_hot"), corners.pick("ss_hot"))
    return FIRST_CUT + ["--tables", str(tmp_path)]


def row(text, model):
    match = re.search(rf"^\s+{model}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    assert match, f"no {model} row"
    gbw, mhz, gm, tail = (float(value) for value in match.groups())
    return gbw, mhz, gm, tail


def test_first_cut_report(first_cut, capsys):
    assert sizer.main(first_cut) == 0
    text = capsys.readouterr().out
    assert row(text, "revised") == pytest.approx((9.113e8, 145.0, 2.278, 303.8), rel=1e-3)
    assert row(text, "conventional") == pytest.approx((1.031e9, 164.0, 2.576, 343.5), rel=1e-3)
    assert "next stage" in text and "Cf in series" in text and "CMFB sense" in text
    assert "2.500 pF  (given)" in text


def test_load_is_built_from_its_parts(first_cut, capsys):
    arguments = first_cut[:4] + first_cut[8:]
    assert sizer.main(arguments) == 0
    text = capsys.readouterr().out
    load = sizer.Load()
    assert load.feedback_series() == pytest.approx(1.35 / 2.35 * 1e-12, rel=1e-12)
    assert load.beta() == pytest.approx(1 / 2.35, rel=1e-12)
    used = re.search(r"CL used\s+([\d.]+) pF(.*)", text)
    assert float(used.group(1)) == pytest.approx(load.total() * 1e12, abs=1e-3)
    assert "given" not in used.group(2)
    assert "beta 0.4255" in text


@pytest.mark.parametrize("drop", ["--ts", "--error", "--vswing"])
def test_missing_parameter_exits_non_zero(drop, first_cut, capsys):
    arguments = list(first_cut)
    index = arguments.index(drop)
    del arguments[index:index + 2]
    with pytest.raises(SystemExit) as stop:
        sizer.main(arguments)
    assert stop.value.code != 0
    assert drop in capsys.readouterr().err


def test_missing_gm_id_exits_non_zero(first_cut, capsys):
    with pytest.raises(SystemExit) as stop:
        sizer.main(first_cut[:-4] + first_cut[-2:])
    assert stop.value.code != 0
    assert "--gm-id" in capsys.readouterr().err


@pytest.mark.parametrize("option, value", [("--ts", "0"), ("--beta", "-0.4"), ("--cl", "nan"), ("--gm-id", "-15")])
def test_non_positive_parameter_exits_non_zero(option, value, capsys):
    arguments = list(FIRST_CUT)
    arguments[arguments.index(option) + 1] = value
    with pytest.raises(SystemExit) as stop:
        sizer.main(arguments)
    assert stop.value.code != 0
    assert f"{option} must be positive" in capsys.readouterr().err


def test_gain_that_eats_the_error_budget_exits_non_zero(first_cut, capsys):
    with pytest.raises(SystemExit) as stop:
        sizer.main(first_cut + ["--a0-db", "66"])
    assert stop.value.code != 0
    assert "uses up" in capsys.readouterr().err


def test_gm_id_read_from_a_table(tmp_path, capsys):
    synthetic_table(tables.table_path(tmp_path, "pmos", "ss_hot"), corners.pick("ss_hot"))
    density = 0.5 * 200e-6 * (2 / 15) ** 2 / 0.5e-6
    arguments = FIRST_CUT[:-2] + ["--tables", str(tmp_path), "--l", "0.5", "--id-w", f"{density:.9g}"]
    assert sizer.main(arguments) == 0
    text = capsys.readouterr().out
    assert "gm/ID 15.00 S/A" in text
    assert row(text, "revised") == pytest.approx((9.113e8, 145.0, 2.278, 303.8), rel=1e-3)
    width = re.search(r"revised input device W ([\d.]+) um", text)
    assert float(width.group(1)) == pytest.approx(303.8 / 2 / density, rel=2e-3)


def test_garbled_table_exits_non_zero(tmp_path, capsys):
    case = Path(__file__).parent / "cases" / "gmid_garbled_value.csv"
    (tmp_path / "gmid_pmos_ss_hot.csv").write_text(case.read_text())
    with pytest.raises(SystemExit) as stop:
        sizer.main(FIRST_CUT + ["--tables", str(tmp_path), "--l", "0.5"])
    assert stop.value.code != 0
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("gm_id", ["40", "2"])
def test_gm_id_beyond_the_tables_exits_non_zero(gm_id, tmp_path, capsys):
    # square law from 0.06 V of overdrive up: gm/ID runs from 33.3 down to 2.25 S/A
    synthetic_table(tables.table_path(tmp_path, "pmos", "ss_hot"), corners.pick("ss_hot"), first_vgs=0.36)
    arguments = FIRST_CUT[:-1] + [gm_id, "--tables", str(tmp_path)]
    with pytest.raises(SystemExit) as stop:
        sizer.main(arguments)
    assert stop.value.code != 0
    error = capsys.readouterr().err
    assert f"--gm-id {gm_id} S/A is outside the tables" in error
    assert "2.25 to 33.3 S/A" in error


@pytest.mark.parametrize("gm_id", ["33", "2.3"])
def test_gm_id_inside_the_tables_is_taken(gm_id, tmp_path, capsys):
    synthetic_table(tables.table_path(tmp_path, "pmos", "ss_hot"), corners.pick("ss_hot"), first_vgs=0.36)
    assert sizer.main(FIRST_CUT[:-1] + [gm_id, "--tables", str(tmp_path)]) == 0
    assert f"gm/ID {float(gm_id):.2f} S/A" in capsys.readouterr().out


def test_gm_id_without_tables_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        sizer.main(FIRST_CUT)
    assert stop.value.code != 0
    error = capsys.readouterr().err
    assert "table not found" in error and "make tables" in error


def test_delays_come_off_the_read_time(first_cut, capsys):
    arguments = list(first_cut)
    index = arguments.index("--delay")
    arguments[index:index + 3] = ["--delay", "0.41e-9", "PH2 after P2 at ss_hot", "--delay", "0.09e-9", "read"]
    arguments[arguments.index("--ts") + 1] = "20e-9"
    assert sizer.main(arguments) == 0
    text = capsys.readouterr().out
    assert "read 20.00 ns after P2" in text
    assert "less 0.410 ns: PH2 after P2 at ss_hot" in text and "less 0.090 ns: read" in text
    assert "ts 19.50 ns" in text
    # the same as the first cut, whose 19.5 ns had them taken out already
    assert row(text, "revised") == pytest.approx((9.113e8, 145.0, 2.278, 303.8), rel=1e-3)


def test_missing_delay_exits_non_zero(first_cut, capsys):
    arguments = list(first_cut)
    index = arguments.index("--delay")
    del arguments[index:index + 3]
    with pytest.raises(SystemExit) as stop:
        sizer.main(arguments)
    assert stop.value.code != 0
    assert "--delay" in capsys.readouterr().err


def test_delay_without_its_source_exits_non_zero(first_cut, capsys):
    index = first_cut.index("--delay")
    arguments = first_cut[:index] + first_cut[index + 3:] + ["--delay", "0.41e-9"]
    with pytest.raises(SystemExit) as stop:
        sizer.main(arguments)
    assert stop.value.code != 0
    assert "--delay: expected 2 arguments" in capsys.readouterr().err


@pytest.mark.parametrize("delay", ["19.5e-9", "30e-9"])
def test_delay_as_long_as_ts_exits_non_zero(delay, first_cut, capsys):
    arguments = list(first_cut)
    arguments[arguments.index("--delay") + 1] = delay
    with pytest.raises(SystemExit) as stop:
        sizer.main(arguments)
    assert stop.value.code != 0
    assert "leave nothing of ts" in capsys.readouterr().err
