import numpy as np
import pytest

from sizing import corners, spice, tables


# two-point DC sweep in ngspice's ASCII raw format
DC_SWEEP_RAW = """Title: * two-point sweep
Date: Thu Jan  1 00:00:00  1970
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\t@n.xn0_0.nsg13_lv_nmos[gm]\tadmittance
\t2\ti(@n.xn0_0.nsg13_lv_nmos[ids])\tcurrent
Values:
 0\t1.000000000000000e-01
\t2.000000000000000e-06
\t1.000000000000000e-07

 1\t2.000000000000000e-01
\t4.000000000000000e-05
\t3.000000000000000e-06

"""


def write_raw(folder, text):
    path = folder / "sweep.raw"
    path.write_text(text)
    return path


def test_raw_file_is_read_with_plain_names(tmp_path):
    data = spice.parse_raw(write_raw(tmp_path, DC_SWEEP_RAW))
    assert sorted(data) == ["@n.xn0_0.nsg13_lv_nmos[gm]", "@n.xn0_0.nsg13_lv_nmos[ids]", "v(v-sweep)"]
    assert data["v(v-sweep)"] == pytest.approx([0.1, 0.2])
    assert data["@n.xn0_0.nsg13_lv_nmos[ids]"] == pytest.approx([1e-7, 3e-6])


def test_truncated_raw_file_fails(tmp_path):
    truncated = DC_SWEEP_RAW[:DC_SWEEP_RAW.rindex("\t3.0")]
    with pytest.raises(spice.SpiceError, match="values"):
        spice.parse_raw(write_raw(tmp_path, truncated))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not written"):
        spice.parse_raw(tmp_path / "out.raw")


def test_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="num_threads"):
        spice.run("* no thread setting\n.end\n", tmp_path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SpiceError, match="kit not found"):
        spice.osdi_lines()


RESISTOR = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 {lower}
.control
set num_threads=1
set filetype=ascii
op
write out.raw
.endc
.end
"""


def test_run_returns_vectors(tmp_path):
    data = spice.run(RESISTOR.format(lower="3k"), tmp_path, vectors=["v(b)"])
    assert data["v(b)"] == pytest.approx([0.75], rel=1e-9)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert [line.split()[0] for line in lines] == ["osdi"] * 4


def test_run_fails_on_a_missing_vector(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.run(RESISTOR.format(lower="3k"), tmp_path, vectors=["v(c)"])


def test_run_fails_on_a_netlist_error(tmp_path):
    deck = RESISTOR.format(lower="3k").replace("r2 b 0 3k", "x2 b 0 nosuchcell")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, vectors=["v(b)"])


def test_run_fails_on_time_out(tmp_path):
    deck = """* long run
v1 a 0 sin(0 1 1g)
r1 a 0 1k
.control
set num_threads=1
tran 1f 1u
.endc
.end
"""
    with pytest.raises(spice.SpiceError, match="ran past"):
        spice.run(deck, tmp_path, timeout=1)


def test_typical_tables_agree_with_the_kit_notes(tmp_path):
    # Threshold by linear extrapolation at 50 mV and gm/gds at gm/ID = 12, VDS 0.3 V,
    # typed in from the tools-and-kit notes for tt, 27 C.
    corner = corners.pick("tt")
    thresholds = {"nmos": (0.50, 0.34, 0.30, 0.26, 0.24), "pmos": (0.46, 0.40, 0.38, 0.37, 0.36)}
    gains = {"nmos": (19, 24, 29, 35), "pmos": (44, 68, 103, 158)}
    for device in tables.DEVICES:
        rows, measured = tables.sweep(device, corner, tmp_path / device)
        assert np.array(measured[:5]) == pytest.approx(thresholds[device], abs=0.015)

        tables.write(tables.table_path(tmp_path, device, "tt"), device, corner, rows, "test")
        table = tables.load(tmp_path, device, "tt")
        found = [table.lookup(length, 0.3, "gm_gds", "gm_id", 12) for length in (0.5, 1, 2, 4)]
        assert np.array(found) == pytest.approx(gains[device], rel=0.06)
