#!/usr/bin/env python3
"""Settling bench of the sweep: the model bench's block simulations, then a settling run of the stage."""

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


def predictions(step, beta, gbw, slew_rate):
    """Settling time to ERROR of the step under the revised and the conventional model."""
    n = settling.time_constants(ERROR)
    veff = slew_rate / gbw
    small = settling.small_signal_time(n, beta, gbw)
    revised = settling.slewing_time_revised(step, beta, veff, gbw) + small
    conventional = settling.slewing_time_conventional(step, veff, gbw) + small
    return revised, conventional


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
    figures = {
        "ibias_ua": 1e6 * (bias if bias is not None else 20e-6),
        "settle_ns": measured["settle_ns"],
        "step_v": measured["step_v"],
        "revised_ns": 1e9 * revised,
        "conventional_ns": 1e9 * conventional,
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
