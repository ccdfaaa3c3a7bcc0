from pathlib import Path

import pytest

from flow import lvs_report

CASES = Path(__file__).parent / "cases" / "lvs"


def count(database, log="match.log"):
    return lvs_report.mismatches(CASES / database, CASES / log, "inverter")


def test_match_counts_zero():
    assert count("inverter_match.lvsdb") == 0


def test_width_mismatch_counts_circuit_nets_and_device():
    # the circuit, nets A, VSS and Y, and the nmos whose width differs
    assert count("inverter_width.lvsdb", "mismatch.log") == 5


def test_port_error_in_log_counts():
    assert count("inverter_port.lvsdb", "mismatch.log") == 1


def test_main_prints_figure(capsys):
    args = [str(CASES / "inverter_width.lvsdb"), "--log", str(CASES / "mismatch.log"),
            "--top", "inverter"]
    assert lvs_report.main(args) == 0
    assert capsys.readouterr().out == "lvs_mismatches = 5\n"


@pytest.mark.parametrize("database, log", [
    ("missing.lvsdb", "match.log"),
    ("inverter_match.lvsdb", "missing.log"),
    ("inverter_truncated.lvsdb", "match.log"),
    ("inverter_no_xref.lvsdb", "match.log"),
    ("match.log", "match.log"),
    ("inverter_match.lvsdb", "unfinished.log"),
    ("inverter_match.lvsdb", "mismatch.log"),
])
def test_unreadable_run_fails(database, log):
    with pytest.raises(lvs_report.ReportError):
        count(database, log)


def test_wrong_top_fails():
    with pytest.raises(lvs_report.ReportError):
        lvs_report.mismatches(CASES / "inverter_match.lvsdb", CASES / "match.log", "other")


def test_main_fails_without_figure(capsys):
    args = [str(CASES / "inverter_truncated.lvsdb"), "--log", str(CASES / "match.log"),
            "--top", "inverter"]
    assert lvs_report.main(args) == 1
    assert capsys.readouterr().out == ""
