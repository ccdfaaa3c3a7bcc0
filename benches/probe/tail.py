"""Time constant of a settling tail, fitted against its own final value.

    python3 benches/probe/tail.py RUN_FOLDER [--cycle 9]
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent))

import analyse  # noqa: E402

FIT_FROM_NS = analyse.FIT_FROM_NS
MIN_POINTS = 8


class TailError(Exception):
    pass


def tail_fit(times, values, start, stop):
    """(tau, final, amplitude) of values = final + amplitude * exp(-(t - start) / tau) on [start, stop].

    The final value is a free parameter, so a static error (finite gain, sampled charge) that an
    ideal residue would count as unsettled does not stretch the time constant.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise TailError("times and values must be finite and of one length")
    mask = (times >= start) & (times <= stop)
    if mask.sum() < MIN_POINTS:
        raise TailError(f"{mask.sum()} points in the window, at least {MIN_POINTS} needed")
    t, v = times[mask] - start, values[mask]
    if np.any(np.diff(t) <= 0):
        raise TailError("time must rise")

    # start from the log-linear fit against the last point
    span = t[-1]
    guess_final = v[-1]
    step = v - guess_final
    inside = np.abs(step[:-1]) > 0
    if inside.sum() >= 2 and (np.all(step[:-1][inside] > 0) or np.all(step[:-1][inside] < 0)):
        slope = np.polyfit(t[:-1][inside], np.log(np.abs(step[:-1][inside])), 1)[0]
        guess_tau = -1 / slope if slope < 0 else span / 3
    else:
        guess_tau = span / 3
    guess_tau = min(max(guess_tau, span / 50), 3 * span)

    def model(x, amplitude, tau, final):
        return final + amplitude * np.exp(-x / tau)

    try:
        (amplitude, tau, final), _ = curve_fit(model, t, v, p0=(v[0] - guess_final, guess_tau, guess_final),
                                               maxfev=5000)
    except (RuntimeError, ValueError) as error:
        raise TailError(f"no exponential fits the window: {error}") from None
    if not (0 < tau < 5 * span) or not math.isfinite(final):
        raise TailError(f"no settling tail in the window (tau {tau:.3g})")
    return float(tau), float(final), float(amplitude)


def conversion_tail(folder, cycle):
    """Tail figures of one conversion of a probe run folder, times in ns and levels in mV."""
    folder = Path(folder)
    sample, code, ideal, _ = analyse.conversion(folder, cycle)
    settings = analyse.read_settings(folder / analyse.SETTINGS_FILE)
    wave = analyse.read_table(folder / analyse.WAVE_FILE, ("v(voutp)", "v(voutn)"))
    period = 1 / settings["fs"]
    start = cycle * period + period / 2
    ns = 1e-9
    times = (wave["time"] - start) / ns
    vout = wave["v(voutp)"] - wave["v(voutn)"]
    tau, final, amplitude = tail_fit(times, vout, FIT_FROM_NS, settings["tamp"] / ns)
    window = (times >= FIT_FROM_NS) & (times <= settings["tamp"] / ns)
    fitted = final + amplitude * np.exp(-(times[window] - FIT_FROM_NS) / tau)
    return {
        "tau_final_ns": tau,
        "final_error_mv": 1e3 * (final - ideal),
        "tail_residual_uv": 1e6 * float(np.sqrt(np.mean((vout[window] - fitted) ** 2))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cycle", type=int, default=analyse.CYCLE)
    args = parser.parse_args(argv)
    try:
        result = conversion_tail(args.folder, args.cycle)
    except (TailError, analyse.ProbeError) as error:
        print(f"tail: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
