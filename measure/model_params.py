"""Parameters of the stage model from the block simulations of the model bench."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

VREF = 0.4
FIGURE = re.compile(r"figure\s+([a-z0-9_]+)\s*=\s*(\S+)\s*$")

# ngspice lines that void a run
FAILURE = re.compile(r"Error|error:|too small|aborted|singular matrix|simulation interrupted")

LOGS = {
    "ota": ("servo_diff_v", "gain_db", "slew_span_v", "slew_rise_s", "slew_fall_s"),
    "loop": ("loop_1mhz", "ota_1mhz", "crossover_hz", "crossover_phase_deg", "step_10pct_s",
             "step_1pct_s"),
    "noise": ("amplify_uvrms", "sampled_uvrms", "input_uvrms"),
    "comparator": ("high_threshold_v", "low_threshold_v"),
    "clock": ("ph2_delay_s", "release_delay_s"),
}

# clock delays beyond this are a failed measure
LONGEST_DELAY = 5e-9


class ParameterError(Exception):
    pass


def read_figures(path, names):
    """The `figure NAME = VALUE` lines of one log, every name in names present and finite."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no log at {path}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if FAILURE.search(line):
            raise ParameterError(f"{path}:{number}: simulation failed: {line.strip()}")
        if not line.lstrip().startswith("figure"):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise ParameterError(f"{path}:{number}: unparsed figure line: {line.strip()}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: {name} is {text}")
        if name in found:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{path}: no figure {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class ModelParameters:
    a0: float
    beta: float
    gbw: float
    crossover: float
    phase_margin: float
    tau: float
    slew_rate: float
    offset: float
    amplify_noise: float
    sampled_noise: float
    input_noise: float
    high_offset: float
    low_offset: float
    ph2_delay: float
    release_delay: float

    def verilog(self):
        """Parameter overrides of the stage model, as iverilog -P values."""
        return {
            "GBW": self.settling_gbw(),
            "SR": self.slew_rate,
            "A0": self.a0,
            "BETA": self.beta,
            "OFFSET": self.offset,
            "NOISE_RMS": self.amplify_noise,
            "HIGH_OFFSET": self.high_offset,
            "LOW_OFFSET": self.low_offset,
            "PH2_DELAY": self.ph2_delay,
            "RELEASE_DELAY": self.release_delay,
        }

    def settling_gbw(self):
        """GBW that gives the closed-loop step's time constant, 1/(beta tau)."""
        return 1 / (self.beta * self.tau)

    def figures(self):
        return {
            "a0_db": 20 * math.log10(self.a0),
            "beta": self.beta,
            "loop_gain_db": 20 * math.log10(self.a0 * self.beta),
            "gbw_mrad_s": self.gbw / 1e6,
            "crossover_mhz": self.crossover / (2 * math.pi * 1e6),
            "phase_margin_deg": self.phase_margin,
            "tau_ns": 1e9 * self.tau,
            "settling_gbw_mrad_s": self.settling_gbw() / 1e6,
            "crossover_tau_ns": 1e9 / self.crossover,
            "sr_v_us": self.slew_rate / 1e6,
            "offset_uv": 1e6 * self.offset,
            "amplify_noise_uvrms": 1e6 * self.amplify_noise,
            "sampled_noise_uvrms": 1e6 * self.sampled_noise,
            "noise_uvrms": 1e6 * self.input_noise,
            "threshold_high_error_mv": 1e3 * self.high_offset,
            "threshold_low_error_mv": 1e3 * self.low_offset,
            "ph2_delay_ns": 1e9 * self.ph2_delay,
            "release_delay_ns": 1e9 * self.release_delay,
        }


def _positive(log, name, value):
    if value <= 0:
        raise ParameterError(f"{log}: {name} must be positive, got {value:g}")
    return value


def _delay(log, name, value):
    if abs(value) >= LONGEST_DELAY:
        raise ParameterError(f"{log}: {name} of {value:g} s is no clock delay")
    return value


def extract(folder):
    """Model parameters from the logs of the block decks in folder (ota.log, loop.log and so on)."""
    folder = Path(folder)
    logs = {log: read_figures(folder / f"{log}.log", names) for log, names in LOGS.items()}
    ota, loop, noise, comparator, clock = (logs[log] for log in LOGS)

    # OTA alone: the servo holds the output at zero, so its input is minus the offset
    a0 = 10 ** (ota["gain_db"] / 20)
    offset = -ota["servo_diff_v"]
    span = _positive("ota", "slew_span_v", ota["slew_span_v"])
    rise = _positive("ota", "slew_rise_s", ota["slew_rise_s"])
    fall = _positive("ota", "slew_fall_s", ota["slew_fall_s"])
    slew_rate = span / ((rise + fall) / 2)

    # loop: T = beta A, both read at 1 MHz, and the crossover is beta GBW
    loop_gain = _positive("loop", "loop_1mhz", loop["loop_1mhz"])
    ota_gain = _positive("loop", "ota_1mhz", loop["ota_1mhz"])
    beta = loop_gain / ota_gain
    if beta >= 1:
        raise ParameterError(f"loop: feedback factor {beta:.3g} is not below 1")
    crossover = 2 * math.pi * _positive("loop", "crossover_hz", loop["crossover_hz"])
    phase_margin = 180 + loop["crossover_phase_deg"]

    # closed-loop step: one time constant from 10% to 1% of the step is ln(10) of it
    first = _positive("loop", "step_10pct_s", loop["step_10pct_s"])
    last = _positive("loop", "step_1pct_s", loop["step_1pct_s"])
    if last <= first:
        raise ParameterError("loop: the step reaches 1% before 10%")
    tau = (last - first) / math.log(10)

    # P2 to the loop closing: PH2 rises, and the output reset lets go (before P2 in a design that
    # releases it with P1)
    ph2_delay = _positive("clock", "ph2_delay_s", _delay("clock", "ph2_delay_s", clock["ph2_delay_s"]))
    release_delay = _delay("clock", "release_delay_s", clock["release_delay_s"])

    amplify = 1e-6 * _positive("noise", "amplify_uvrms", noise["amplify_uvrms"])
    sampled = 1e-6 * _positive("noise", "sampled_uvrms", noise["sampled_uvrms"])
    total = 1e-6 * _positive("noise", "input_uvrms", noise["input_uvrms"])

    high = comparator["high_threshold_v"] - VREF / 4
    low = comparator["low_threshold_v"] + VREF / 4
    if comparator["high_threshold_v"] <= comparator["low_threshold_v"]:
        raise ParameterError("comparator: the high threshold is not above the low one")

    return ModelParameters(
        a0=a0, beta=beta, gbw=crossover / beta, crossover=crossover, phase_margin=phase_margin,
        tau=tau, slew_rate=slew_rate, offset=offset, amplify_noise=amplify, sampled_noise=sampled,
        input_noise=total, high_offset=high, low_offset=low, ph2_delay=ph2_delay,
        release_delay=release_delay,
    )
