"""Figures of the probe bench: what the stage does in the first nanoseconds of one amplify phase.

Reads what benches/probe/probe.sp writes into a run folder (probe_settings.txt, residue_samples.txt,
probe_wave.txt, probe_branches.txt) and prints, for one conversion, the residue error at fixed times
into P2, the time constant of the tail, the output and summing node at the P2 edge, the clock delays,
the slewing, the branch currents and the headroom of the OTA core, and the common mode. Times are
counted from P2 rising (the residue bench's own origin, k·T + T/2).

    python3 benches/probe/analyse.py RUN_FOLDER [--cycle 9]
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import residue  # noqa: E402

SETTINGS_FILE = "probe_settings.txt"
SETTINGS_TITLE = "gadres probe"
SETTINGS = ("vdd", "vcm", "fs", "tamp", "ibias")
WAVE_FILE = "probe_wave.txt"
BRANCH_FILE = "probe_branches.txt"
CYCLE = 9

ERROR_TIMES_NS = (1, 3, 6, 10, 13.3)
QUIESCENT_NS = -3  # in P1, before P1E falls 2 ns ahead of P2
NONOVERLAP_NS = -2  # P1E falls: the stage leaves its reset from here on
EARLY_NS = 6  # end of the large-signal part
FIT_FROM_NS = 6  # the time constant is fitted from here to the read
STEERED = 0.1  # the pair is fully steered while its smaller side carries under 10% of the two
SLEW_SKIP_NS = 0.5  # slope and current of the slewing are taken from this long after PH2 closes
ENABLES = {1: "v(xdut.eh)", 0: "v(xdut.ez)", -1: "v(xdut.el)"}


class ProbeError(Exception):
    pass


def read_settings(path):
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"no settings at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or lines[0].strip() != SETTINGS_TITLE:
        raise ProbeError(f"{path}: not a probe settings file")
    words = lines[1].split()
    if words[0::2] != list(SETTINGS):
        raise ProbeError(f"{path}: expected {' '.join(SETTINGS)}, got: {lines[1].strip()}")
    try:
        values = [float(word) for word in words[1::2]]
    except ValueError:
        raise ProbeError(f"{path}: not a number in: {lines[1].strip()}") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ProbeError(f"{path}: settings must be positive: {lines[1].strip()}")
    return dict(zip(SETTINGS, values))


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, each name present."""
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"no waveforms at {path}")
    with open(path) as table:
        header = table.readline().split()
        rows = []
        for number, line in enumerate(table, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise ProbeError(f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ProbeError(f"{path}:{number}: not a number in: {line.strip()}") from None
    if not header or header[0] != "time":
        raise ProbeError(f"{path}: the first column is not time")
    missing = [name for name in names if name not in header]
    if missing:
        raise ProbeError(f"{path}: no column {', '.join(missing)}")
    data = np.array(rows, dtype=float)
    if len(data) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ProbeError(f"{path}: time must rise and every value be finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def at(table, name, time):
    """The value of one column at a time inside the run, interpolated."""
    times = table["time"]
    if not times[0] <= time <= times[-1]:
        raise ProbeError(f"{time * 1e9:.2f} ns lies outside the run")
    return float(np.interp(time, times, table[name]))


def during(table, start, stop):
    """Index mask of a window that holds at least two points."""
    mask = (table["time"] >= start) & (table["time"] <= stop)
    if mask.sum() < 2:
        raise ProbeError(f"no points from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return mask


def rising(table, name, level, start, stop):
    """First time in [start, stop] at which a column rises through level."""
    mask = during(table, start, stop)
    times, values = table["time"][mask], table[name][mask]
    above = values >= level
    if above[0]:
        raise ProbeError(f"{name} is already above {level:.3g} at {start * 1e9:.2f} ns")
    crossed = np.nonzero(above)[0]
    if not len(crossed):
        raise ProbeError(f"{name} does not rise through {level:.3g} by {stop * 1e9:.2f} ns")
    k = crossed[0]
    return float(np.interp(level, values[k - 1:k + 1], times[k - 1:k + 1]))


def time_constant(times, errors):
    """Least-squares time constant of an error that decays as one exponential, errors of one sign."""
    if len(errors) < 2 or not (np.all(errors > 0) or np.all(errors < 0)):
        raise ProbeError("the error changes sign inside the fit window")
    slope = np.polyfit(times, np.log(np.abs(errors)), 1)[0]
    if slope >= 0:
        raise ProbeError("the error does not decay inside the fit window")
    return -1 / slope


def figures(settings, sample, code, ideal, wave, branches, start):
    """Figures of the conversion whose P2 rises at time start."""
    vdd, vcm = settings["vdd"], settings["vcm"]
    read = start + settings["tamp"]
    ns = 1e-9
    both = dict(wave, **{name: values for name, values in branches.items() if name != "time"})
    if len(branches["time"]) != len(wave["time"]) or np.any(branches["time"] != wave["time"]):
        raise ProbeError("the waveform and branch files have different time points")

    both["vout"] = wave["v(voutp)"] - wave["v(voutn)"]
    both["vtop"] = wave["v(xdut.topp)"] - wave["v(xdut.topn)"]
    both["outcm"] = (wave["v(voutp)"] + wave["v(voutn)"]) / 2
    both["error"] = both["vout"] - ideal
    both["pair_min"] = np.minimum(branches["i_pair_xp"], branches["i_pair_xn"])
    both["pair_sum"] = branches["i_pair_xp"] + branches["i_pair_xn"]
    both["out_p"] = branches["i_pcas_p"] - branches["i_ncas_p"]
    both["out_n"] = branches["i_pcas_n"] - branches["i_ncas_n"]

    result = {}
    for time in ERROR_TIMES_NS:
        name = f"error_{time:g}ns_mv".replace(".", "p")
        result[name] = 1e3 * at(both, "error", start + time * ns)
    result["error_read_mv"] = 1e3 * at(both, "error", read)
    fit = during(both, start + FIT_FROM_NS * ns, read)
    result["tau_ns"] = time_constant(both["time"][fit] / ns, both["error"][fit])

    # the edge: where the output and the summing node stand, how far the bottom plates of Cs have
    # moved since they tracked the input in P1, and what the next stage holds
    quiet = start + QUIESCENT_NS * ns
    result["vout_p2_v"] = at(both, "vout", start)
    result["vtop_p2_mv"] = 1e3 * at(both, "vtop", start)
    for side in ("p", "n"):
        plate = f"v(xdut.xsampler.bs{side})"
        result[f"plate_{side}_moved_mv"] = 1e3 * (at(both, plate, start) - at(both, plate, quiet))
    result["next_held_v"] = at(both, "v(levd)", start)

    # clock delays after P2 rising
    result["ph2_delay_ns"] = (rising(both, "v(xdut.ph2)", vdd / 2, start, read) - start) / ns
    enable = rising(both, ENABLES[code], vdd / 2, start, read)
    result["dac_delay_ns"] = (enable - start) / ns

    # slewing: the pair fully steered, after PH2 has closed the loop. A small step that never
    # steers the pair, or steers it too briefly for a slope, has no slewing figures.
    closed = start + result["ph2_delay_ns"] * ns
    early = during(both, closed, start + EARLY_NS * ns)
    steered = both["pair_min"][early] < STEERED * both["pair_sum"][early]
    end = both["time"][early][np.nonzero(steered)[0][-1]] if steered.any() else closed
    result["steered_until_ns"] = (end - start) / ns
    slewing = (both["time"] >= closed + SLEW_SKIP_NS * ns) & (both["time"] <= end)
    if slewing.sum() >= 2:
        slope = np.polyfit(both["time"][slewing], both["vout"][slewing], 1)[0]
        result["slew_v_us"] = abs(slope) / 1e6
        per_side = (np.abs(both["out_p"][slewing]) + np.abs(both["out_n"][slewing])) / 2
        result["slew_current_ua"] = 1e6 * float(per_side.mean())

    # branch currents and headroom: P1 before the step, then the large-signal part
    window = during(both, start + NONOVERLAP_NS * ns, start + EARLY_NS * ns)
    amplify = during(both, start, read)
    sinks = np.minimum(both["i_sink_xp"], both["i_sink_xn"])
    result["tail_quiescent_ua"] = 1e6 * at(both, "i_tail", quiet)
    result["tail_min_ua"] = 1e6 * float(both["i_tail"][window].min())
    result["tail_max_ua"] = 1e6 * float(both["i_tail"][window].max())
    result["sink_quiescent_ua"] = 1e6 * at(both, "i_sink_xp", quiet)
    result["sink_min_ua"] = 1e6 * float(sinks[window].min())
    result["tail_vsd_quiescent_v"] = vdd - at(both, "v(xdut.xota.tail)", quiet)
    result["tail_vsd_min_v"] = vdd - float(both["v(xdut.xota.tail)"][window].max())
    result["vx_quiescent_v"] = at(both, "v(xdut.xp)", quiet)
    result["vx_min_v"] = float(np.minimum(both["v(xdut.xp)"], both["v(xdut.xn)"])[window].min())
    ncas = np.minimum(both["v(voutp)"] - both["v(xdut.xp)"], both["v(voutn)"] - both["v(xdut.xn)"])
    pcas = np.minimum(both["v(xdut.yp)"] - both["v(voutp)"], both["v(xdut.yn)"] - both["v(voutn)"])
    loads = vdd - np.maximum(both["v(xdut.yp)"], both["v(xdut.yn)"])
    result["ncas_vds_min_v"] = float(ncas[amplify].min())
    result["ncas_vds_read_v"] = float(np.interp(read, both["time"], ncas))
    result["pcas_vsd_min_v"] = float(pcas[amplify].min())
    result["pcas_vsd_read_v"] = float(np.interp(read, both["time"], pcas))
    result["load_vsd_min_v"] = float(loads[amplify].min())

    # common mode
    result["out_cm_dev_mv"] = 1e3 * float(np.abs(both["outcm"][window] - vcm).max())
    result["out_cm_read_mv"] = 1e3 * (at(both, "outcm", read) - vcm)
    cmc = at(both, "v(xdut.cmc)", quiet)
    result["cmc_dev_mv"] = 1e3 * float(np.abs(both["v(xdut.cmc)"][window] - cmc).max())
    return result


WAVES = ("v(voutp)", "v(voutn)", "v(levd)", "v(xdut.topp)", "v(xdut.topn)", "v(xdut.xota.tail)",
         "v(xdut.xp)", "v(xdut.xn)", "v(xdut.yp)", "v(xdut.yn)", "v(xdut.cmc)", "v(xdut.ph2)",
         "v(xdut.xsampler.bsp)", "v(xdut.xsampler.bsn)", *ENABLES.values())
BRANCHES = ("i_tail", "i_pair_xp", "i_pair_xn", "i_sink_xp", "i_sink_xn", "i_ncas_p", "i_ncas_n",
            "i_pcas_p", "i_pcas_n")


def conversion(folder, cycle):
    """Figures of one conversion of a probe run folder."""
    folder = Path(folder)
    settings = read_settings(folder / SETTINGS_FILE)
    try:
        header, samples = residue.read_samples(folder / residue.SAMPLE_FILE)
        rows = residue.residue_errors(samples, header["vdd"])
    except residue.SampleError as error:
        raise ProbeError(str(error)) from None
    found = [row for row in rows if row[0].cycle == cycle]
    if not found:
        raise ProbeError(f"no conversion in cycle {cycle}; the run holds {rows[0][0].cycle} to"
                         f" {rows[-1][0].cycle}")
    sample, code, ideal, _, _ = found[0]
    wave = read_table(folder / WAVE_FILE, WAVES)
    branches = read_table(folder / BRANCH_FILE, BRANCHES)
    period = 1 / settings["fs"]
    start = cycle * period + period / 2
    return sample, code, ideal, figures(settings, sample, code, ideal, wave, branches, start)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cycle", type=int, default=CYCLE)
    args = parser.parse_args(argv)
    try:
        sample, code, ideal, result = conversion(args.folder, args.cycle)
    except ProbeError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    print(f"# cycle {args.cycle}: vin {sample.vin:+.4f} V, D {code:+d}, ideal {ideal:+.4f} V")
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
