from pathlib import Path

import pytest

from measure import residue

CASES = Path(__file__).parent / "cases"

HEADER = "gadres residue samples\nvdd 1.2 fs 2e+07 tamp 2e-08\n"


def write(tmp_path, body, header=HEADER):
    path = tmp_path / residue.SAMPLE_FILE
    path.write_text(header + body)
    return path


def line(cycle, vin, vout, dh, dl, vref=0.4):
    return f"cycle {cycle} vin {vin} vout {vout} dh {dh} dl {dl} vref {vref}\n"


def worst(tmp_path, body):
    header, samples = residue.read_samples(write(tmp_path, body))
    return residue.figures(samples, header["vdd"])[0]


def test_known_errors_each_code(tmp_path):
    # D = +1, 0, -1 with 0.8 mV, -0.4 mV and 0 error
    body = (line(3, 0.3, 0.2008, 1.2, 1.2)
            + line(4, 0.05, 0.0996, 0.0, 1.2)
            + line(5, -0.3, -0.2, 0.0, 0.0))
    results = worst(tmp_path, body)
    assert results["error_pct_fs"] == pytest.approx(0.1, rel=1e-6)


def test_worst_in_both_orders(tmp_path):
    small = line(3, 0.0, 0.0002, 0.0, 1.2)
    large = line(4, 0.1, 0.1988, 0.0, 1.2)
    first = worst(tmp_path, small + large)["error_pct_fs"]
    second = worst(tmp_path, large + small)["error_pct_fs"]
    assert first == second == pytest.approx(0.15, rel=1e-6)


def test_gain_of_two_and_code_sign(tmp_path):
    # a stage with gain 1 or a swapped sub-DAC sign must show a large error
    settled = line(4, 0.0, 0.0, 0.0, 1.2)
    assert worst(tmp_path, line(3, 0.3, 0.3, 1.2, 1.2) + settled)["error_pct_fs"] > 10
    assert worst(tmp_path, line(3, 0.3, 1.0, 1.2, 1.2) + settled)["error_pct_fs"] > 10


def test_reference_drop(tmp_path):
    results = worst(tmp_path, line(3, 0.0, 0.0, 0.0, 1.2, vref=0.3996)
                    + line(4, 0.3, 0.2, 1.2, 1.2))
    assert results["ref_drop_pct"] == pytest.approx(0.05, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(residue.SampleError):
        residue.read_samples(tmp_path / "none.txt")


def test_failed_measure_fails(tmp_path):
    with pytest.raises(residue.SampleError):
        worst(tmp_path, line(3, 0.0, 1e9, 0.0, 1.2))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(residue.SampleError):
        worst(tmp_path, line(3, 0.0, 0.0, 0.0, 1.2) + "cycle 4 vin 0.1 vout\n")


def test_no_samples_fails(tmp_path):
    with pytest.raises(residue.SampleError):
        worst(tmp_path, "")


def test_undecided_comparator_fails(tmp_path):
    with pytest.raises(residue.SampleError):
        worst(tmp_path, line(3, 0.0, 0.0, 0.6, 1.2))


def test_impossible_code_fails(tmp_path):
    with pytest.raises(residue.SampleError):
        worst(tmp_path, line(3, 0.0, 0.0, 1.2, 0.0))


def test_command_exit_codes(tmp_path, capsys):
    write(tmp_path, line(3, 0.4, 0.4, 1.2, 1.2) + line(4, 0.0, 0.0, 0.0, 1.2))
    assert residue.main([str(tmp_path)]) == 0
    assert "error_pct_fs = 0" in capsys.readouterr().out
    assert residue.main([str(tmp_path / "missing")]) == 1


# offset and gain error

CODES = {1: (1.2, 1.2), 0: (0.0, 1.2), -1: (0.0, 0.0)}
INPUTS = [(-0.4, -1), (-0.3, -1), (-0.15, -1), (-0.05, 0), (0.0, 0), (0.095, 0), (0.15, 1),
          (0.3, 1), (0.4, 1)]


def stage(offset, gain_error, inputs=INPUTS, residual=None):
    body = ""
    for cycle, (vin, code) in enumerate(inputs):
        ideal = 2 * vin - code * residue.VREF
        vout = ideal * (1 + gain_error) + offset + (residual[cycle] if residual else 0.0)
        body += line(cycle, vin, vout, *CODES[code])
    return body


def test_offset_and_gain_known(tmp_path):
    results = worst(tmp_path, stage(offset=0.002, gain_error=-0.0005))
    assert results["offset_mv"] == pytest.approx(2.0, rel=1e-6)
    assert results["gain_error_pct"] == pytest.approx(-0.05, rel=1e-6)
    # 0.2 mV of gain error at the 0.4 V ends is all that is left
    assert results["error_no_offset_pct_fs"] == pytest.approx(0.025, rel=1e-6)
    assert results["error_pct_fs"] == pytest.approx(100 * 0.0022 / 0.8, rel=1e-6)


def test_offset_sign_and_gain_sign(tmp_path):
    results = worst(tmp_path, stage(offset=-0.001, gain_error=0.001))
    assert results["offset_mv"] == pytest.approx(-1.0, rel=1e-6)
    assert results["gain_error_pct"] == pytest.approx(0.1, rel=1e-6)


def test_offset_removed_worst_in_both_orders(tmp_path):
    # The residual is orthogonal to the fitted line, so the fit returns the set offset and gain.
    # Without the offset the second conversion is worst: -0.1 mV of gain error and -0.3 mV.
    inputs = [(-0.3, -1), (-0.05, 0), (0.05, 0), (0.3, 1)]
    residual = [0.2e-3, -0.3e-3, 0.1e-3, 0.0]
    forward = worst(tmp_path, stage(0.0015, 0.001, inputs, residual))
    backward = worst(tmp_path, stage(0.0015, 0.001, inputs[::-1], residual[::-1]))
    for results in (forward, backward):
        assert results["offset_mv"] == pytest.approx(1.5, rel=1e-6)
        assert results["gain_error_pct"] == pytest.approx(0.1, rel=1e-6)
        assert results["error_no_offset_pct_fs"] == pytest.approx(0.05, rel=1e-6)


def test_case_file_known(tmp_path):
    header, samples = residue.read_samples(CASES / "residue_offset_gain.txt")
    results = residue.figures(samples, header["vdd"])[0]
    assert results["offset_mv"] == pytest.approx(-1.9, abs=1e-6)
    assert results["gain_error_pct"] == pytest.approx(-0.055, abs=1e-6)


def test_one_residue_level_fails(tmp_path):
    # every conversion at the same ideal residue leaves offset and gain unresolved
    with pytest.raises(residue.SampleError):
        worst(tmp_path, line(3, 0.0, 0.001, 0.0, 1.2) + line(4, 0.0, 0.0012, 0.0, 1.2))


def test_garbled_case_file_fails(capsys):
    assert residue.main([str(CASES / "residue_garbled")]) == 1
    assert "line 5" in capsys.readouterr().err
