#!/usr/bin/env python3
"""Model bench: block simulations for the model's parameters, the stage on transistors, the model in Icarus."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import residue  # noqa: E402
from measure.model_params import FAILURE, ParameterError, extract  # noqa: E402
from sizing.spice import SpiceError, osdi_lines  # noqa: E402

FULL_SCALE = 0.8
VREF = 0.4
BLOCKS = ("ota", "loop", "noise", "comparator", "clock")
MODEL = [ROOT / "model" / "gadres_stage.sv", ROOT / "model" / "gadres_pipeline.sv"]
LEVEL_FILE = "model_levels.txt"
LEVEL_TITLE = "gadres next-stage levels"
PIPELINE_POINTS = 4096
PIPELINE_CYCLES = 1031
PIPELINE_LATENCY = 8

# run settings
RATE = 20e6
READ_FRACTION = 0.8
AMPS_PER_HERTZ = 1e-12
STANDARD_SETTINGS = ("DIR", "HEADER", "NETLIST", "CORNER", "PROCESS", "VDD", "TEMP", "SEED", "RES",
                     "CAP", "HBT")
ROW_SETTINGS = ("FS", "TAMP", "IBIAS")

# deck parameters that each block deck takes from the run's settings
BLOCK_SETTINGS = {"ota": ("ibias",), "loop": ("ibias",), "noise": ("ibias",), "comparator": ("fs",),
                  "clock": ("fs",)}


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return Path(values["SIGNOFF_DIR"]), values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"]


def kelvin():
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        return 273.15 + float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {text}") from None


def substitute(text, replacements, source):
    for old, new in replacements:
        if old not in text:
            raise BenchError(f"{source}: no '{old.strip()}' to replace")
        text = text.replace(old, new)
    return text


def setting(name, low, high):
    """A number from the environment, or None where it is not set."""
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text}") from None
    if not low < value < high:
        raise BenchError(f"{name} out of range: {text}")
    return value


def bias_current(rate=None):
    """The bench current into IBIAS: SIGNOFF_IBIAS where it is set, else 1 uA per MS/s of rate where
    that is given, else None (the decks' own 20 uA)."""
    value = setting("SIGNOFF_IBIAS", 0, 1e-3)
    if value is None and rate is not None:
        value = rate * AMPS_PER_HERTZ
    return value


@dataclass(frozen=True)
class Settings:
    rate: float
    read_time: float
    bias: float

    def deck(self):
        return {"fs": self.rate, "tamp": self.read_time, "ibias": self.bias}

    def figures(self):
        return {"fs_mhz": self.rate / 1e6, "read_ns": 1e9 * self.read_time,
                "ibias_ua": 1e6 * self.bias}


def settings():
    """Rate, read time and bench current of this run. A row setting that the bench does not apply
    fails, so that no row is reported at settings it never ran."""
    names = sorted(name.removeprefix("SIGNOFF_") for name in os.environ if name.startswith("SIGNOFF_"))
    unknown = [name for name in names if name not in STANDARD_SETTINGS and name not in ROW_SETTINGS]
    if unknown:
        raise BenchError("the model bench does not apply "
                         + ", ".join(f"SIGNOFF_{name}" for name in unknown))

    rate = setting("SIGNOFF_FS", 1e6, 200e6)
    if rate is None:
        rate = RATE
    half = 0.5 / rate
    read_time = setting("SIGNOFF_TAMP", 0, half)
    if read_time is None:
        read_time = READ_FRACTION * half
    return Settings(rate=rate, read_time=read_time, bias=bias_current(rate))


def declares(text, name):
    pattern = re.compile(rf"^\.param\b.*\b{name}\s*=", re.IGNORECASE | re.MULTILINE)
    return pattern.search(text) is not None


def override(text, values, source):
    """The deck with a .param line for each of values just before its .end, where it wins over the
    deck's own default and the header's. A deck that declares no such parameter fails."""
    for name in values:
        if not declares(text, name):
            raise BenchError(f"{source}: no .param {name} to set")
    lines = text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise BenchError(f"{source}: does not end with .end")
    settings_lines = [f".param {name}={value:.9g}" for name, value in values.items()]
    return "\n".join(lines[:-1] + settings_lines + lines[-1:]) + "\n"


def deck_text(source, header, netlist, bias=None, values=None):
    """A deck of ours with the run's header and cells, bias into its ibias parameter and every
    entry of values into the parameter of that name."""
    text = source.read_text()

    # The sub-ADC deck draws no bias current, so only decks with an ibias parameter take one.
    values = dict(values or {})
    if bias is not None and declares(text, "ibias"):
        values["ibias"] = bias
    text = override(text, values, source)
    text = substitute(text, [("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist)], source)
    return text.replace("$ROOT", str(ROOT))


def block_deck(name, header, netlist, bias=None, values=None):
    return deck_text(ROOT / "benches" / "model" / f"{name}.sp", header, netlist, bias, values)


def residue_deck(header, netlist, values=None):
    """benches/residue.sp with our cells, the run's settings and a log of the next stage's held
    level in each cycle."""
    source = ROOT / "benches" / "residue.sp"
    text = override(source.read_text(), values or {}, source)
    return substitute(text, [
        (".include design/gadres.spice\n",
         f".include {header}\n.include {netlist}\n.include {ROOT}/design/gadres.spice\n"),
        (".include benches/nextstage.spice\n", f".include {ROOT}/benches/nextstage.spice\n"),
        ("\n.control\n", "\n.save v(levd)\n.control\n"),
        ("wrdata residue_wave.txt v(voutp) v(voutn) v(p2)\n", ""),
        ("let k = first\n", f'echo "{LEVEL_TITLE}" > {LEVEL_FILE}\nlet k = first\n'),
        ("  meas tran vrn find v(vrefn) at=$&tread\n",
         "  meas tran vrn find v(vrefn) at=$&tread\n"
         "  let vlev = 1e9\n"
         "  meas tran vlev find v(levd) at=$&tread\n"),
        ("  let k = k + 1\n",
         f'  echo "cycle $&k level $&vlev" >> {LEVEL_FILE}\n  let k = k + 1\n'),
    ], source)


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice {deck.name} exited with {result.returncode}, see {log}")
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if FAILURE.search(line):
            raise BenchError(f"{log}:{number}: {line.strip()}")
    return log


def data_lines(path, title, what):
    """The lines of a file written by one of our decks or benches, after its title line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].strip() != title:
        raise BenchError(f"{path}: first line is not '{title}'")
    return lines


def read_levels(path, cycles):
    lines = data_lines(path, LEVEL_TITLE, "level file")
    levels = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != 4 or words[0] != "cycle" or words[2] != "level":
                raise ValueError
            cycle, level = int(float(words[1])), float(words[3])
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed: {line.strip()}") from None
        if not math.isfinite(level) or abs(level) > 100:
            raise BenchError(f"{path}:{number}: a measure failed: {line.strip()}")
        levels[cycle] = level
    missing = [cycle for cycle in cycles if cycle not in levels]
    if missing:
        raise BenchError(f"{path}: no level for cycles {missing}")
    return [levels[cycle] for cycle in cycles]


def icarus(folder, name, top, parameters, plusargs=()):
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary), "-s", top]
    command += [f"-P{top}.{key}={value!r}" for key, value in parameters.items()]
    command += [str(path) for path in MODEL] + [str(ROOT / "tb" / f"{name}.sv")]
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        built = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise BenchError(f"iverilog {name} exited with {built.returncode}, see {log}")
        ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, stdout=output,
                             stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # iverilog only warns about a -P value it cannot take, and then keeps the default
    if ran.returncode != 0 or "FATAL" in text or "ERROR" in text or "error:" in text:
        raise BenchError(f"vvp {name} failed, see {log}")
    return log


def read_model_residues(path, count):
    lines = data_lines(path, "gadres model residues", "model residues")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if words[0::2] != ["vin", "held", "code", "start", "residue"]:
            raise BenchError(f"{path}:{number}: unparsed: {line.strip()}")
        try:
            values = [float(word) for word in words[1::2]]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) != count:
        raise BenchError(f"{path}: {len(rows)} residues for {count} inputs")
    return rows


def read_codes(path):
    """Dout of every whole sample, stage k's code taken k - 1 clocks and the flash's 8 after its edge."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no pipeline codes at {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("gadres pipeline codes"):
        raise BenchError(f"{path}: not a code file")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            stages, flash = (int(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed: {line.strip()}") from None
        codes.append((stages, flash))
    if len(codes) != PIPELINE_POINTS + PIPELINE_LATENCY:
        raise BenchError(f"{path}: {len(codes)} clocks, expected {PIPELINE_POINTS + PIPELINE_LATENCY}")

    outputs = []
    for n in range(PIPELINE_POINTS):
        total = codes[n + PIPELINE_LATENCY][1]
        for k in range(1, 9):
            code = (codes[n + k - 1][0] >> (2 * k - 2)) & 3
            if code == 3:
                raise BenchError(f"{path}: stage {k} gave code 3 for sample {n}")
            total += code << (9 - k)
        outputs.append(total)
    return np.array(outputs, dtype=float)


def sndr(outputs, cycles):
    spectrum = np.abs(np.fft.rfft(outputs - outputs.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    return 10 * math.log10(signal / rest)


def block_parameters(folder, header, netlist, bias=None, run=None):
    """Model parameters from the block simulations, run one after the other in folder. With run,
    each deck takes the settings of the run that it depends on (BLOCK_SETTINGS)."""
    for name in BLOCKS:
        values = {}
        if run is not None:
            values = {key: run.deck()[key] for key in BLOCK_SETTINGS[name]}
        ngspice(folder, name, block_deck(name, header, netlist, bias, values))
    return extract(folder)


def prepare(folder):
    """The run folder, with a .spiceinit that loads the kit's OSDI models."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "\n".join(osdi_lines()) + "\n")


def check_settings(values, run):
    """The rate and read time that the stage deck wrote against those of the run."""
    for name, wanted in (("fs", run.rate), ("tamp", run.read_time)):
        if not math.isclose(values[name], wanted, rel_tol=1e-6):
            raise BenchError(f"the stage ran at {name} {values[name]:g}, not {wanted:g}")


def model_overrides(parameters, run, temperature):
    return dict(parameters.verilog(), READ_TIME=run.read_time, TEMPERATURE=temperature)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def main():
    folder, header, netlist = environment()
    run = settings()
    temperature = kelvin()
    prepare(folder)

    # whole stage on transistors, beside the block simulations
    # The stage run takes longer than the blocks together, so it gets a second
    # process of its own, one thread each.
    with ThreadPoolExecutor(max_workers=1) as pool:
        stage_run = pool.submit(ngspice, folder, "residue",
                                residue_deck(header, netlist, run.deck()))
        parameters = block_parameters(folder, header, netlist, run=run)
        stage_run.result()

    header_values, samples = residue.read_samples(folder / residue.SAMPLE_FILE)
    check_settings(header_values, run)
    levels = read_levels(folder / LEVEL_FILE, [sample.cycle for sample in samples])
    circuit = residue.residue_errors(samples, header_values["vdd"])

    # stage model, noise off
    with open(folder / "model_inputs.txt", "w") as inputs:
        for sample, level in zip(samples, levels):
            inputs.write(f"{sample.vin:.9e} {level:.9e}\n")
    common = model_overrides(parameters, run, temperature)
    stage = dict(common, NOISE_ON=0)
    icarus(folder, "model_stage_tb", "model_stage_tb", stage)
    model = read_model_residues(folder / "model_residues.txt", len(samples))

    differences = []
    errors = []
    for (sample, code, *_), row in zip(circuit, model):
        vin, held, model_code, start, value = row
        model_ideal = 2 * vin - (model_code - 1) * VREF
        differences.append(abs(value - sample.vout))
        errors.append(abs(value - model_ideal))
        print(f"# cycle {sample.cycle} vin {vin:+.4f} held {held:+.3f} D {code:+d}/{int(model_code) - 1:+d}"
              f" transistors {sample.vout:+.6f} model {value:+.6f} start {start:+.4f}", file=sys.stderr)

    # pipeline, noise on
    pipeline = dict(common, NOISE_ON=1, SEED=1, POINTS=PIPELINE_POINTS, CYCLES=PIPELINE_CYCLES)
    icarus(folder, "model_pipeline_tb", "model_pipeline_tb", pipeline)
    outputs = read_codes(folder / "pipeline_codes.txt")

    figures = {
        "agreement_pct_fs": 100 * max(differences) / FULL_SCALE,
        "residue_error_pct_fs": 100 * max(errors) / FULL_SCALE,
        "circuit_error_pct_fs": max(row[4] for row in circuit),
        "sndr_db": sndr(outputs, PIPELINE_CYCLES),
    }
    figures.update(parameters.figures())
    figures.update(run.figures())
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ParameterError, residue.SampleError, SpiceError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
