import math
from pathlib import Path

import numpy as np
import pytest

from sizing import corners, tables

CASES = Path(__file__).parent / "cases"
THERMAL = 0.025852  # kT/q at 27 C


def square_law(vgs, vt=0.3, k=200e-6, squares=20):
    overdrive = vgs - vt
    ids = 0.5 * k * squares * overdrive ** 2
    gm = k * squares * overdrive
    return ids, gm


def synthetic_table(path, corner, length=0.5, vds=0.3, vt=0.3, k=200e-6, first_vgs=0.32):
    """A square-law device written in the generator's format."""
    vgs = np.arange(first_vgs, 1.2, 0.01)
    squares = tables.WIDTH_UM / length
    ids, gm = square_law(vgs, vt, k, squares)
    gds = ids / 5.0
    cgg = np.full(vgs.size, 20e-15)
    columns = tables.derive(vgs, ids, gm, gds, cgg, tables.WIDTH_UM * 1e-6)
    columns["l_um"] = np.full(vgs.size, length)
    columns["vds"] = np.full(vgs.size, vds)
    columns["vth"] = np.full(vgs.size, vt)
    rows = np.column_stack([columns[column] for column in tables.COLUMNS])
    tables.write(path, "pmos", corner, rows, "python3 -m sizing.tables --out build/tables")


# arithmetic

def test_square_law_gm_id_is_two_over_overdrive():
    vgs = np.array([0.4, 0.5, 0.7])
    ids, gm = square_law(vgs)
    columns = tables.derive(vgs, ids, gm, gm / 10, np.full(3, 10e-15), 10e-6)
    assert columns["gm_id"] == pytest.approx(2 / (vgs - 0.3), rel=1e-12)
    assert columns["id_w"] == pytest.approx(ids / 10e-6, rel=1e-12)
    assert columns["gm_gds"] == pytest.approx(np.full(3, 10.0), rel=1e-12)
    assert columns["ft"] == pytest.approx(gm / (2 * math.pi * 10e-15), rel=1e-12)


def test_pmos_signs_give_the_same_magnitudes():
    vgs = np.array([0.4, 0.5, 0.7])
    ids, gm = square_law(vgs)
    nmos = tables.derive(vgs, ids, gm, ids / 10, np.full(3, 10e-15), 10e-6)
    pmos = tables.derive(-vgs, -ids, gm, ids / 10, np.full(3, 10e-15), 10e-6)
    for column in nmos:
        assert pmos[column] == pytest.approx(nmos[column], rel=1e-12)


def test_numeric_gm_of_an_exponential_device():
    slope = 1.3
    vgs = np.arange(0.0, 0.3, 0.001)
    ids = 1e-12 * np.exp(vgs / (slope * THERMAL))
    gm_id = tables.numeric_gm(vgs, ids)[1:-1] / ids[1:-1]
    assert gm_id == pytest.approx(np.full(gm_id.size, 1 / (slope * THERMAL)), rel=1e-3)


def test_gm_check_passes_a_consistent_device_and_catches_a_factor_of_two():
    vgs = np.arange(0.32, 1.2, 0.01)
    ids, gm = square_law(vgs)
    tables.check_gm(vgs, ids, gm, "square law")
    with pytest.raises(tables.TableError, match="differ"):
        tables.check_gm(vgs, ids, 2 * gm, "square law")
    with pytest.raises(tables.TableError, match="differ"):
        tables.check_gm(vgs, ids, 0.5 * gm, "square law")


def test_gm_id_above_q_over_kt_is_refused():
    tables.check_gm_id(np.array([10.0, 38.0]), 27, "fine")
    with pytest.raises(tables.TableError, match="q/kT"):
        tables.check_gm_id(np.array([10.0, 2 * 30.0]), 27, "doubled")
    tables.check_gm_id(np.array([48.0]), -40, "cold")


def test_square_current_threshold_of_an_exponential_device():
    slope, vt0, i0 = 1.4, 0.35, 1e-7
    vgs = np.arange(0.02, 0.8, 0.01)
    ids = i0 * np.exp((vgs - vt0) / (slope * THERMAL))
    squares = 20
    expected = vt0 + slope * THERMAL * math.log(tables.SQUARE_CURRENT * squares / i0)
    assert tables.square_current_vth(vgs, ids, squares) == pytest.approx(expected, abs=1e-9)
    assert tables.square_current_vth(-vgs, -ids, squares) == pytest.approx(expected, abs=1e-9)


def test_square_current_threshold_outside_the_sweep_fails():
    vgs = np.arange(0.02, 0.2, 0.01)
    ids = 1e-12 * np.exp(vgs / 0.035)
    with pytest.raises(tables.TableError, match="outside"):
        tables.square_current_vth(vgs, ids, 20)


def test_extrapolated_threshold_of_a_linear_region_device():
    vt, vds, k, smooth = 0.35, 0.05, 2e-3, 0.002
    vgs = np.arange(0.0, 1.2, 0.001)
    ids = k * vds * smooth * np.log1p(np.exp((vgs - vt - vds / 2) / smooth))
    gm = k * vds / (1 + np.exp(-(vgs - vt - vds / 2) / smooth))
    assert tables.extrapolated_vth(vgs, ids, gm, vds) == pytest.approx(vt, abs=1e-4)
    assert tables.extrapolated_vth(-vgs, -ids, gm, -vds) == pytest.approx(vt, abs=1e-4)


# file format

def test_table_round_trip_and_known_lookup(tmp_path):
    corner = corners.Corner("ss_hot", "ss", 1.08, 85)
    path = tables.table_path(tmp_path, "pmos", "ss_hot")
    synthetic_table(path, corner)
    table = tables.load(tmp_path, "pmos", "ss_hot")
    assert (table.cell, table.corner, table.vdd, table.temp) == ("sg13_lv_pmos", "ss_hot", 1.08, 85)

    # gm/ID = 15 means an overdrive of 2/15 V on a square law
    expected = 0.5 * 200e-6 * (2 / 15) ** 2 / 0.5e-6
    assert table.lookup(0.5, 0.3, "id_w", "gm_id", 15) == pytest.approx(expected, rel=1e-6)
    assert table.lookup(0.5, 0.3, "gm_id", "id_w", expected) == pytest.approx(15, rel=1e-6)
    assert table.lookup(0.5, 0.3, "gm_id", "id_w", 4 * expected) == pytest.approx(7.5, rel=1e-6)


def test_lookup_outside_the_table_fails(tmp_path):
    corner = corners.Corner("tt", "tt", 1.2, 27)
    synthetic_table(tables.table_path(tmp_path, "pmos", "tt"), corner)
    table = tables.load(tmp_path, "pmos", "tt")
    with pytest.raises(tables.TableError, match="outside"):
        table.lookup(0.5, 0.3, "id_w", "gm_id", 500)
    with pytest.raises(tables.TableError, match="no sweep"):
        table.lookup(2.0, 0.3, "id_w", "gm_id", 15)


@pytest.mark.parametrize("case, message", [
    ("gmid_garbled_value.csv", "not a number"),
    ("gmid_nan_value.csv", "non-finite"),
    ("gmid_swapped_columns.csv", "columns"),
    ("gmid_short_row.csv", "fields"),
    ("gmid_no_origin.csv", "not a generated table"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(tables.TableError, match=message):
        tables.Table(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="not found"):
        tables.load(tmp_path, "nmos", "tt")


# corners

def test_corners_of_the_limits_file():
    found = corners.load()
    assert list(found) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert found["ss_hot"] == corners.Corner("ss_hot", "ss", 1.08, 85, "wcs")
    assert found["ff_cold"] == corners.Corner("ff_cold", "ff", 1.32, -40, "bcs")


def test_corner_without_supply_fails():
    with pytest.raises(ValueError, match="vdd"):
        corners.load(CASES / "corners_missing_vdd.toml")


def test_unknown_corner_fails():
    with pytest.raises(KeyError, match="nocorner"):
        corners.pick("nocorner")


# deck

def test_deck_sweeps_every_length_and_drain_voltage():
    corner = corners.Corner("ss_cold", "ss", 1.08, -40)
    text, saves = tables.deck("pmos", corner)
    assert "mos_ss" in text and ".temp -40" in text and "set num_threads=1" in text
    assert "dc vg -0.02 -1.0810 -0.01" in text
    assert "vd5 d5 0 -0.6" in text
    count = len(tables.LENGTHS_UM) * len(tables.DRAIN_VOLTAGES)
    assert len(saves) == count * len(tables.OP_PARAMETERS) + 2 * len(tables.LENGTHS_UM)
