#!/usr/bin/env python3
"""Settling bench of the sweep: block simulations, the loop bench and a settling run of the stage."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import run as model_bench  # noqa: E402
from measure.model_params import ParameterError, read_figures  # noqa: E402
from sizing import settling  # noqa: E402
from sizing.spice import SpiceError  # noqa: E402

ERROR = 7.3e-4
LOOP_DECK = ROOT / "benches" / "loop.sp"
LOOP_CELLS = ("ota_core", "ota_boost", "cmfb", "bias", "sampler")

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


def main():
    folder, header, netlist = model_bench.environment()
    bias = model_bench.bias_current()
    model_bench.prepare(folder)

    parameters = model_bench.block_parameters(folder, header, netlist, bias)

    # settling of the stage on transistors
    deck = model_bench.deck_text(ROOT / "benches" / "sweep" / "settling.sp", header, netlist, bias)
    log = model_bench.ngspice(folder, "settling", deck)
    measured = read_figures(log, ["settle_ns", "step_v"])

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
            OSError) as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)
