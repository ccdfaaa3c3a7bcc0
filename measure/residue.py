"""Residue error of the stage from the samples that benches/residue.sp writes."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

FULL_SCALE = 0.8
VREF = 0.4
TITLE = "gadres residue samples"
SAMPLE_FILE = "residue_samples.txt"


class SampleError(Exception):
    pass


@dataclass
class Sample:
    cycle: int
    vin: float
    vout: float
    dh: float
    dl: float
    vref: float


def _fields(line, names, number):
    words = line.split()
    if len(words) != 2 * len(names) or words[0::2] != list(names):
        raise SampleError(f"line {number}: expected {' '.join(names)}, got: {line.strip()}")
    try:
        values = [float(word) for word in words[1::2]]
    except ValueError:
        raise SampleError(f"line {number}: not a number in: {line.strip()}") from None
    return values


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"no sample file at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].strip() != TITLE:
        raise SampleError(f"{path}: first line is not '{TITLE}'")
    if len(lines) < 3:
        raise SampleError(f"{path}: no samples")
    vdd, fs, tamp = _fields(lines[1], ("vdd", "fs", "tamp"), 2)
    if min(vdd, fs, tamp) <= 0:
        raise SampleError(f"{path}: supply, rate and read time must be positive")
    samples = []
    for number, line in enumerate(lines[2:], start=3):
        cycle, *voltages = _fields(line, ("cycle", "vin", "vout", "dh", "dl", "vref"), number)
        # ngspice leaves our 1e9 marker in place when a measure fails
        if any(abs(value) > 100 for value in voltages):
            raise SampleError(f"line {number}: a measure failed: {line.strip()}")
        samples.append(Sample(int(cycle), *voltages))
    return {"vdd": vdd, "fs": fs, "tamp": tamp}, samples


def logic_level(voltage, vdd):
    if voltage < 0.2 * vdd:
        return 0
    if voltage > 0.8 * vdd:
        return 1
    raise SampleError(f"{voltage:.3f} V is no logic level at VDD = {vdd:.3f} V")


def decision(sample, vdd):
    high = logic_level(sample.dh, vdd)
    low = logic_level(sample.dl, vdd)
    if high and not low:
        raise SampleError(f"cycle {sample.cycle}: DH set without DL")
    return high + low - 1


def residue_errors(samples, vdd):
    rows = []
    for sample in samples:
        code = decision(sample, vdd)
        ideal = 2 * sample.vin - code * VREF
        error = sample.vout - ideal
        rows.append((sample, code, ideal, error, 100 * abs(error) / FULL_SCALE))
    return rows


def offset_and_gain(rows):
    """Least-squares line through the errors: error = gain_error * ideal + offset."""
    ideals = [row[2] for row in rows]
    errors = [row[3] for row in rows]
    count = len(rows)
    mean_ideal = sum(ideals) / count
    mean_error = sum(errors) / count
    spread = sum((ideal - mean_ideal) ** 2 for ideal in ideals)
    # With fewer than two distinct residues offset and gain cannot be told apart.
    if spread < (1e-3 * FULL_SCALE) ** 2:
        raise SampleError("the residues do not spread enough to separate offset and gain error")
    gain_error = sum((ideal - mean_ideal) * (error - mean_error)
                     for ideal, error in zip(ideals, errors)) / spread
    offset = mean_error - gain_error * mean_ideal
    return offset, gain_error


def figures(samples, vdd):
    if not samples:
        raise SampleError("no samples")
    rows = residue_errors(samples, vdd)
    worst = max(row[4] for row in rows)
    drop = max(100 * abs(sample.vref - VREF) / FULL_SCALE for sample in samples)
    offset, gain_error = offset_and_gain(rows)
    worst_no_offset = max(100 * abs(row[3] - offset) / FULL_SCALE for row in rows)
    results = {
        "error_pct_fs": worst,
        "ref_drop_pct": drop,
        "offset_mv": 1e3 * offset,
        "gain_error_pct": 100 * gain_error,
        "error_no_offset_pct_fs": worst_no_offset,
    }
    return results, rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("usage: python3 -m measure.residue RUN_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        header, samples = read_samples(Path(folder) / SAMPLE_FILE)
        results, rows = figures(samples, header["vdd"])
    except SampleError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1

    print(f"residue at fs {header['fs'] / 1e6:.1f} MHz, read {header['tamp'] * 1e9:.1f} ns into P2")
    print(" cycle    vin V  D   ideal V    vout V   error mV  % of FS")
    for sample, code, ideal, error, percent in rows:
        print(f" {sample.cycle:5d} {sample.vin:+8.3f} {code:+2d} {ideal:+9.4f} {sample.vout:+9.4f}"
              f" {1e3 * error:+10.3f} {percent:8.4f}")
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
