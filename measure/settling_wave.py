"""Settling of the stage's steps read from the waveform that benches/sweep/settling.sp writes."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import settling

WAVE_FILE = "settling_wave.txt"
COLUMNS = ("time", "v(vout)", "v(p2)", "v(xdut.ph2)")
FRACTION = 7.3e-4

# read times, as in the deck
START_BEFORE = 2e-9
FINAL_BEFORE_FALL = 1.6e-9

# The switches' charge kicks the output within about 0.2 ns of PH2 closing, many times faster than
# any slewing, so the search for the slew rate starts 0.5 ns after PH2 closes.
GUARD = 0.5e-9
SECANT = 0.2e-9
FIT_FROM = 6e-9
SHORTEST_FIT = 1e-9
GRID = 10e-12


class WaveError(Exception):
    pass


@dataclass(frozen=True)
class Wave:
    time: np.ndarray
    vout: np.ndarray
    p2: np.ndarray
    ph2: np.ndarray


@dataclass(frozen=True)
class Step:
    """One step, times in seconds from P2 rising."""
    p2_rise: float
    delay: float
    start: float
    at_ph2: float
    final: float
    band: float
    settle: float
    tau: float
    slew: float
    knee: float
    predicted_knee: float
    predicted: float

    @property
    def step(self):
        return abs(self.final - self.start)

    @property
    def distance(self):
        """What is left to cover where PH2 closes the loop."""
        return abs(self.final - self.at_ph2)

    @property
    def settle_ph2(self):
        return self.settle - self.delay

    @property
    def error(self):
        return self.predicted / self.settle - 1


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise WaveError(f"{path}: first line is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != len(COLUMNS):
                raise ValueError
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: unparsed: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: no waveform after the title line")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not rise from line to line")
    return Wave(*data.T)


def crossings(time, values, level, rising, start, stop):
    """Times where values cross level in one direction between start and stop, interpolated."""
    above = values >= level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    found = []
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= crossing <= stop:
            found.append(crossing)
    return found


def settling_time(grid, error, band):
    """Last time on the grid where the error leaves the band, interpolated onto the band's edge."""
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        raise WaveError("the output never leaves the band")
    last = outside[-1]
    if last + 1 >= grid.size:
        raise WaveError("the output is outside the band at the settled read")
    e0, e1 = abs(error[last]), abs(error[last + 1])
    return grid[last] + (e0 - band) * (grid[last + 1] - grid[last]) / (e0 - e1)


def tail_time_constant(grid, error, start, stop):
    """Time constant of ln|error| against time from start to stop, by least squares."""
    if stop - start < SHORTEST_FIT:
        raise WaveError(f"settled {1e9 * stop:.2f} ns into P2, too early for a fit from"
                        f" {1e9 * start:.1f} ns")
    inside = (grid >= start) & (grid <= stop)
    part = error[inside]
    if np.any(part == 0) or np.any(np.sign(part) != np.sign(part[0])):
        raise WaveError(f"the error changes sign between {1e9 * start:.1f} and {1e9 * stop:.2f} ns")
    slope, _ = np.polyfit(grid[inside], np.log(np.abs(part)), 1)
    if slope >= 0:
        raise WaveError(f"the error does not fall between {1e9 * start:.1f} and {1e9 * stop:.2f} ns")
    return -1 / slope


def largest_slope(grid, error, start):
    """Largest rate at which the error falls from start on, over secants of SECANT."""
    width = max(1, round(SECANT / (grid[1] - grid[0])))
    magnitude = np.abs(error)
    slopes = (magnitude[:-width] - magnitude[width:]) / (grid[width:] - grid[:-width])
    middle = (grid[width:] + grid[:-width]) / 2
    slopes = slopes[middle >= start]
    if slopes.size == 0 or slopes.max() <= 0:
        raise WaveError("the output never moves toward its settled value")
    return slopes.max()


def first_below(grid, error, level, start):
    """First time from start on where |error| falls to level, interpolated."""
    magnitude = np.abs(error)
    below = np.flatnonzero((grid >= start) & (magnitude <= level))
    if below.size == 0:
        raise WaveError(f"the error never falls to {1e3 * level:.1f} mV")
    index = below[0]
    if index == 0 or grid[index - 1] < start:
        return grid[index]
    e0, e1 = magnitude[index - 1], magnitude[index]
    return grid[index - 1] + (e0 - level) * (grid[index] - grid[index - 1]) / (e0 - e1)


def analyse_step(wave, rise, fall, vdd, fraction=FRACTION):
    tbefore = rise - START_BEFORE
    tread = fall - FINAL_BEFORE_FALL
    if tbefore < wave.time[0] or tread <= rise:
        raise WaveError(f"P2 pulse at {1e9 * rise:.2f} ns leaves no room for the reads")
    start = float(np.interp(tbefore, wave.time, wave.vout))
    final = float(np.interp(tread, wave.time, wave.vout))
    step = abs(final - start)
    if step == 0:
        raise WaveError(f"no step at the P2 pulse at {1e9 * rise:.2f} ns")
    band = fraction * step

    closing = crossings(wave.time, wave.ph2, vdd / 2, True, tbefore, tread)
    if not closing:
        raise WaveError(f"PH2 does not close within the P2 pulse at {1e9 * rise:.2f} ns")
    delay = closing[0] - rise

    grid = np.arange(0, tread - rise, GRID)
    error = np.interp(rise + grid, wave.time, wave.vout) - final
    at_ph2 = float(np.interp(closing[0], wave.time, wave.vout))

    settle = settling_time(grid, error, band)
    tau = tail_time_constant(grid, error, FIT_FROM, settle)
    slew = largest_slope(grid, error, delay + GUARD)

    # where slewing ends, from the waveform and from the model
    distance = abs(final - at_ph2)
    knee_level = min(slew * tau, distance)
    knee = first_below(grid, error, knee_level, delay)
    predicted_knee = delay + settling.slewing_time_measured(distance, slew, tau)
    predicted = delay + settling.settling_time_measured(distance, band, slew, tau)
    return Step(rise, delay, start, at_ph2, final, band, settle, tau, slew, knee, predicted_knee,
                predicted)


def analyse(path, vdd, steps, fraction=FRACTION):
    """The last `steps` whole P2 pulses of the waveform, in time order."""
    wave = read_wave(path)
    if not 0 < vdd < 10:
        raise WaveError(f"supply out of range: {vdd!r}")
    if steps < 1:
        raise WaveError(f"no steps asked for: {steps!r}")
    end = wave.time[-1]
    rises = crossings(wave.time, wave.p2, vdd / 2, True, wave.time[0], end)
    falls = crossings(wave.time, wave.p2, vdd / 2, False, wave.time[0], end)
    pulses = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            pulses.append((rise, after[0]))
    if len(pulses) < steps:
        raise WaveError(f"{path}: {len(pulses)} whole P2 pulses, {steps} steps asked for")
    return [analyse_step(wave, rise, fall, vdd, fraction) for rise, fall in pulses[-steps:]]


def worst(steps):
    """The step that settles last."""
    if not steps:
        raise WaveError("no steps")
    return max(steps, key=lambda step: step.settle)
