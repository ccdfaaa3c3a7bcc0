#!/usr/bin/env python3
"""Settling bench of the sweep: block simulations, the loop bench and a settling run of the stage."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import run as model_bench  # noqa: E402
from measure import settling_wave  # noqa: E402
from measure.model_params import ParameterError, read_figures  # noqa: E402
from sizing import settling  # noqa: E402
from sizing.spice import SpiceError  # noqa: E402

ERROR = 7.3e-4
LOOP_DECK = ROOT / "benches" / "loop.sp"
LOOP_CELLS = ("ota_core", "ota_boost", "cmfb", "bias", "sampler")

SETTLING_DECK = ROOT / "benches" / "sweep" / "settling.sp"
STEPS = re.compile(r"^\.param warm=\d+ steps=(\d+)$", re.MULTILINE)

# The waveform is read again in Python, and its worst settling time must agree with the deck's.
AGREEMENT = 0.05e-9

DIFF_LOOP = "let pm_deg = 180 + diff_phase_deg\n"


def predictions(step, beta, gbw, slew_rate):
    """Settling time to ERROR of the step under the revised and the conventional model."""
    n = settling.time_constants(ERROR)
    veff = slew_rate / gbw
    small = settling.small_signal_time(n, beta, gbw)
    revised = settling.slewing_time_revised(step, beta, veff, gbw) + small
    conventional = settling.slewing_time_conventional(step, veff, gbw) + small
    return revised, conventional


def loop_deck(header, netlist, bias=None):
    """benches/loop.sp with our header and cells, the bias current of the settling deck, and its
    differential crossover printed as a figure."""
    text = LOOP_DECK.read_text()
    first, *rest = (f".include design/{cell}.spice\n" for cell in LOOP_CELLS)
    replacements = [(first, f".include {header}\n.include {netlist}\n")]
    replacements += [(line, "") for line in rest]
    replacements += [
        (".include benches/nextstage.spice\n", f".include {ROOT}/benches/nextstage.spice\n"),
        (".include $ROOT/design/wiring.spice\n", f".include {ROOT}/design/wiring.spice\n"),
        (".param vdd=1.2\n", ""),
        (DIFF_LOOP, DIFF_LOOP + 'echo "figure diff_crossover_hz = $&diff_crossover_hz"\n'),
    ]
    if bias is not None:
        replacements.append((".param ibias=20u\n", f".param ibias={bias:.6g}\n"))
    return model_bench.substitute(text, replacements, LOOP_DECK)


def loop_crossover(folder, header, netlist, bias=None):
    """Differential crossover of the loop bench in Hz. Its deck leaves 0 where the measure failed."""
    log = model_bench.ngspice(folder, "loop_bench", loop_deck(header, netlist, bias))
    crossover = read_figures(log, ["diff_crossover_hz"])["diff_crossover_hz"]
    if crossover <= 0:
        raise model_bench.BenchError(f"{log}: the loop gain never crosses 1")
    return crossover


def supply():
    vdd = model_bench.setting("SIGNOFF_VDD", 0, 5)
    if vdd is None:
        raise model_bench.BenchError("SIGNOFF_VDD is not set")
    return vdd


def step_count(text):
    match = STEPS.search(text)
    if not match:
        raise model_bench.BenchError(f"{SETTLING_DECK}: no '.param warm=N steps=N' line")
    return int(match.group(1))


def waveform_figures(folder, vdd, steps, deck_settle):
    """The worst step of the settling deck's waveform, against the waveform's own prediction."""
    found = settling_wave.analyse(folder / settling_wave.WAVE_FILE, vdd, steps)
    for step in found:
        print(f"# step at {1e9 * step.p2_rise:.2f} ns: {step.start:+.4f} to {step.final:+.4f} V,"
              f" {step.at_ph2:+.4f} V where PH2 closes {1e9 * step.delay:.3f} ns after P2,"
              f" settles in {1e9 * step.settle:.3f} ns, SR {step.slew / 1e6:.1f} V/us,"
              f" tau {1e9 * step.tau:.3f} ns, predicted {1e9 * step.predicted:.3f} ns")
    worst = settling_wave.worst(found)
    if abs(worst.settle - 1e-9 * deck_settle) > AGREEMENT:
        raise model_bench.BenchError(
            f"waveform settles in {1e9 * worst.settle:.3f} ns, the deck in {deck_settle:.3f} ns")
    return {
        "settle_ph2_ns": 1e9 * worst.settle_ph2,
        "ph2_delay_ns": 1e9 * worst.delay,
        "step_ph2_v": worst.distance,
        "sr_wave_v_us": worst.slew / 1e6,
        "tau_fit_ns": 1e9 * worst.tau,
        "knee_ns": 1e9 * worst.knee,
        "knee_wave_ns": 1e9 * worst.predicted_knee,
        "revised_wave_ns": 1e9 * worst.predicted,
    }


def main():
    folder, header, netlist = model_bench.environment()
    bias = model_bench.bias_current()
    vdd = supply()
    model_bench.prepare(folder)

    parameters = model_bench.block_parameters(folder, header, netlist, bias)

    # settling of the stage on transistors
    deck = model_bench.deck_text(SETTLING_DECK, header, netlist, bias)
    log = model_bench.ngspice(folder, "settling", deck)
    measured = read_figures(log, ["settle_ns", "step_v"])
    wave = waveform_figures(folder, vdd, step_count(deck), measured["settle_ns"])

    revised, conventional = predictions(measured["step_v"], parameters.beta, parameters.gbw,
                                        parameters.slew_rate)

    # the same with beta*GBW replaced by the loop bench's own crossover
    crossover = loop_crossover(folder, header, netlist, bias)
    revised_loop, conventional_loop = predictions(
        measured["step_v"], parameters.beta, 2 * math.pi * crossover / parameters.beta,
        parameters.slew_rate)
    figures = {
        "ibias_ua": 1e6 * (bias if bias is not None else 20e-6),
        "settle_ns": measured["settle_ns"],
        "step_v": measured["step_v"],
        "revised_ns": 1e9 * revised,
        "conventional_ns": 1e9 * conventional,
        "revised_loop_ns": 1e9 * revised_loop,
        "conventional_loop_ns": 1e9 * conventional_loop,
        "loop_crossover_mhz": crossover / 1e6,
        "tau_loop_ns": 1e9 / (2 * math.pi * crossover),
        **wave,
        "gbw_mrad_s": parameters.gbw / 1e6,
        "sr_v_us": parameters.slew_rate / 1e6,
        "beta": parameters.beta,
        "a0_db": 20 * math.log10(parameters.a0),
    }
    model_bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.BenchError, ParameterError, SpiceError, settling.SettlingError,
            settling_wave.WaveError, OSError) as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)
