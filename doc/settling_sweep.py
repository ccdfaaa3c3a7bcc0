"""Settling sweep report: settling time on transistors against both settling models.

Reads the run folders of `make settling-sweep` and writes doc/settling-sweep.md and its plot. Both are
generated files: rerun `make settling-sweep` to remake them.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import settling  # noqa: E402

FIGURES = ("ibias_ua", "settle_ns", "step_v", "revised_ns", "conventional_ns", "revised_loop_ns",
           "conventional_loop_ns", "loop_crossover_mhz", "gbw_mrad_s", "sr_v_us", "beta", "a0_db",
           "tau_loop_ns", "settle_ph2_ns", "ph2_delay_ns", "step_ph2_v", "sr_wave_v_us", "tau_fit_ns",
           "knee_ns", "knee_wave_ns", "revised_wave_ns")
N = settling.time_constants(7.3e-4)
AIM = 0.10
# predictions against the measured time: (figure, column heading)
PREDICTIONS = (("revised_ns", "revised"), ("conventional_ns", "conventional"),
               ("revised_loop_ns", "revised, loop"), ("conventional_loop_ns", "conventional, loop"))
LINE = re.compile(r"^([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class SweepError(Exception):
    pass


def read_run(folder):
    """Figures of one run folder, or the reason it has none."""
    log = folder / "command.log"
    if not log.is_file():
        return None, "no command.log"
    found = {}
    reason = "no figures printed"
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                return None, f"unparsed: {line.strip()}"
        elif line.startswith("settling:"):
            reason = line.strip()
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return None, reason if not found else f"no {', '.join(missing)}"
    return found, None


def point(folder, corners):
    """Corner and bench current of a run folder named like ss_hot_ibias_1.4e-05."""
    for corner in sorted(corners, key=len, reverse=True):
        prefix = corner + "_ibias_"
        if folder.name.startswith(prefix):
            try:
                return corner, float(folder.name[len(prefix):])
            except ValueError:
                break
    raise SweepError(f"{folder}: not named CORNER_ibias_VALUE for a corner of {', '.join(corners)}")


def collect(run, corners, biases):
    folders = sorted((run / "spec" / "settling").glob("*"))
    if not folders:
        raise SweepError(f"no run folders under {run}/spec/settling")
    results = {corner: {} for corner in corners}
    failures = []
    seen = set()
    for folder in folders:
        corner, bias = point(folder, corners)
        seen.add((corner, round(bias * 1e6, 3)))
        figures, reason = read_run(folder)
        if figures is None:
            failures.append((f"{corner} at {bias * 1e6:g} µA", reason))
            continue
        results[corner][round(bias * 1e6, 3)] = figures
    for corner in corners:
        for bias in biases:
            if (corner, round(bias * 1e6, 3)) not in seen:
                failures.append((f"{corner} at {bias * 1e6:g} µA", "no run folder"))
    return results, failures


def paper_time(step, slew, tau):
    """Section 4.1 as the crossover predictions apply it: n time constants after the knee."""
    return settling.slewing_time_measured(step, slew, tau) + N * tau


def crossover_split(row):
    """The revised, loop prediction less the measured time, in parts that add up to it (ns).

    We go from the waveform's prediction to the crossover one, one input at a time.
    """
    band = 7.3e-4 * row["step_v"]
    delay = row["ph2_delay_ns"]
    wave = row["revised_wave_ns"]
    exact = 1e9 * settling.settling_time_measured(row["step_ph2_v"], band, 1e6 * row["sr_wave_v_us"],
                                                  1e-9 * row["tau_fit_ns"])
    counted = 1e9 * paper_time(row["step_ph2_v"], 1e6 * row["sr_wave_v_us"], 1e-9 * row["tau_fit_ns"])
    nominal = 1e9 * paper_time(row["step_v"], 1e6 * row["sr_wave_v_us"], 1e-9 * row["tau_fit_ns"])
    block_slew = 1e9 * paper_time(row["step_v"], 1e6 * row["sr_v_us"], 1e-9 * row["tau_fit_ns"])
    return {
        "model": wave - row["settle_ns"],
        "delay": exact - wave,
        "count": counted - exact,
        "start": nominal - counted,
        "slew": block_slew - nominal,
        "tau": row["revised_loop_ns"] - block_slew,
    }


def wave_cause(row):
    """For a waveform prediction outside the aim: the part of the step that it gets wrong."""
    error = row["revised_wave_ns"] / row["settle_ns"] - 1
    if abs(error) <= AIM:
        return ""
    slewing = row["knee_wave_ns"] - row["knee_ns"]
    linear = (row["revised_wave_ns"] - row["knee_wave_ns"]) - (row["settle_ns"] - row["knee_ns"])
    if abs(slewing) >= abs(linear):
        return (f"slewing part {slewing:+.2f} ns: the output does not slew at its largest slope"
                f" from PH2 to SR·τ")
    return (f"linear part {linear:+.2f} ns: the error does not fall with the tail's τ from SR·τ"
            f" to the 6 ns where the fit starts")


def write_report(results, failures, corners, command, out, plot, state):
    lines = [
        "# Settling sweep",
        "",
        f"Generated by doc/settling_sweep.py from `{command}` on {state}. Do not edit by hand.",
        "",
        "The bench current IBIAS is swept, which scales every current of the stage, the OTA tail among",
        "them. At each point the model bench's block simulations give GBW, SR and β, and a settling run",
        "of the whole stage on transistors (drawn blocks extracted) times a full-scale step: the output",
        "leaves the P1 reset for ±0.4 V, and the settling time is counted from P2 rising at the bench",
        "until the output stays within 0.073% of the step. The amplify phase lasts 38 ns here",
        "(12.5 MS/s), so the settled value is read well after the last time constant. Of the four",
        "steps of a run, the one that settles last is reported.",
        "",
        "## Predictions",
        "",
        "The crossover predictions take the step from the P1 reset and start at P2 rising:",
        "",
        "- revised: Vstep/SR + (n − 1)/(β·GBW), or n/(β·GBW) for a step too small to slew",
        "- conventional: Vstep/SR + n/(β·GBW)",
        "",
        "with n = ln(1/0.00073) = 7.22 and SR from the block deck. The columns marked \"loop\" put",
        "2π·fc in place of β·GBW, where fc is the differential crossover of the loop bench",
        "(benches/loop.sp) at the same corner and bench current.",
        "",
        "The waveform prediction reads its inputs from the settling run itself: the delay from P2",
        "rising to PH2 closing (the stage's own PH2 crossing VDD/2), the output where PH2 closes, the",
        "largest slope of the output from 0.5 ns after PH2 on (SR), and τ fitted to ln|error| from",
        "6 ns after P2 to the settling time. It applies the rule of the revised model for the end",
        "of slewing, where the exponential's slope error/τ has fallen to SR, so at an error of SR·τ:",
        "",
        "- waveform: delay + (Vstep at PH2 − SR·τ)/SR + τ·ln(SR·τ/band)",
        "",
        "where the band is 0.073% of the step. The last term counts time constants from SR·τ down to",
        "the band, where the crossover predictions count n of them. We aim for it to lie within",
        f"±{100 * AIM:.0f}% of the measured time. Because SR and τ come from the waveform, what is left",
        "tests where the model ends slewing. The measured end of slewing is the first time after PH2",
        "that the error falls to SR·τ.",
        "",
        "The crossover predictions miss for four reasons, each given in the split tables below in",
        "nanoseconds, the parts adding up to the error of the revised, loop prediction. They start at",
        "P2, not at PH2 (delay). They count n time constants from SR·τ, where the band lies fewer than n",
        "of them away (count). They take the step from the P1 reset, not from where the output stands",
        "when PH2 closes (start). They take the block's SR (slew) and 1/(2π·fc) in place of the tail's",
        "τ (τ). The last column is the error of the waveform prediction itself. The parts are found by",
        "changing one input at a time from the waveform prediction to the crossover one, in the order",
        "of the columns.",
        "",
    ]
    for corner in corners:
        rows = results[corner]
        lines += [f"## {corner}", ""]
        if not rows:
            lines += ["No point of this corner was measured.", ""]
            continue
        lines += [
            "| IBIAS (µA) | GBW (MHz) | β | β·GBW/2π (MHz) | loop fc (MHz) | SR (V/µs) |"
            " DC gain (dB) | step (V) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for bias in sorted(rows):
            row = rows[bias]
            gbw_mhz = row["gbw_mrad_s"] / (2 * math.pi)
            lines.append(
                f"| {bias:g} | {gbw_mhz:.1f} | {row['beta']:.3f} | {row['beta'] * gbw_mhz:.1f} |"
                f" {row['loop_crossover_mhz']:.1f} | {row['sr_v_us']:.0f} | {row['a0_db']:.1f} |"
                f" {row['step_v']:.3f} |")
        lines += [
            "",
            "| IBIAS (µA) | measured (ns) | "
            + " | ".join(f"{heading} (ns)" for _, heading in PREDICTIONS) + " | "
            + " | ".join(f"{heading} error" for _, heading in PREDICTIONS) + " |",
            "|---|---|" + "---|" * (2 * len(PREDICTIONS)),
        ]
        for bias in sorted(rows):
            row = rows[bias]
            times = [row[name] for name, _ in PREDICTIONS]
            errors = [100 * (time / row["settle_ns"] - 1) for time in times]
            lines.append(
                f"| {bias:g} | {row['settle_ns']:.2f} | "
                + " | ".join(f"{time:.2f}" for time in times) + " | "
                + " | ".join(f"{error:+.1f}%" for error in errors) + " |")
        lines += [
            "",
            "| IBIAS (µA) | PH2 after P2 (ns) | from PH2 (ns) | step at PH2 (V) | SR, waveform (V/µs) |"
            " SR, block (V/µs) | τ, tail fit (ns) | 1/(2π·fc) (ns) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for bias in sorted(rows):
            row = rows[bias]
            lines.append(
                f"| {bias:g} | {row['ph2_delay_ns']:.3f} | {row['settle_ph2_ns']:.2f} |"
                f" {row['step_ph2_v']:.3f} | {row['sr_wave_v_us']:.0f} | {row['sr_v_us']:.0f} |"
                f" {row['tau_fit_ns']:.3f} | {row['tau_loop_ns']:.3f} |")
        lines += [
            "",
            "| IBIAS (µA) | measured (ns) | waveform (ns) | error | end of slewing, measured (ns) |"
            " end of slewing, predicted (ns) | cause |",
            "|---|---|---|---|---|---|---|",
        ]
        for bias in sorted(rows):
            row = rows[bias]
            error = 100 * (row["revised_wave_ns"] / row["settle_ns"] - 1)
            lines.append(
                f"| {bias:g} | {row['settle_ns']:.2f} | {row['revised_wave_ns']:.2f} | {error:+.1f}% |"
                f" {row['knee_ns']:.2f} | {row['knee_wave_ns']:.2f} | {wave_cause(row)} |")
        lines += [
            "",
            "| IBIAS (µA) | revised, loop error (ns) | delay | count | start | slew | τ | waveform"
            " prediction's own |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for bias in sorted(rows):
            row = rows[bias]
            split = crossover_split(row)
            lines.append(
                f"| {bias:g} | {row['revised_loop_ns'] - row['settle_ns']:+.2f} |"
                + " |".join(f" {split[name]:+.2f}" for name in
                            ("delay", "count", "start", "slew", "tau", "model")) + " |")
        lines.append("")
    lines += ["## Failed points", ""]
    if failures:
        lines += ["| point | reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in failures]
    else:
        lines.append("None: every point of the sweep was measured.")
    lines += ["", f"![settling time against IBIAS](img/{plot.name})", ""]
    out.write_text("\n".join(lines))


def draw(results, corners, plot):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, colour in zip(corners, ("C0", "C3", "C2", "C1")):
        rows = results[corner]
        if not rows:
            continue
        biases = sorted(rows)
        axes.plot(biases, [rows[b]["settle_ns"] for b in biases], "o", color=colour,
                  label=f"{corner}, transistors")
        axes.plot(biases, [rows[b]["revised_wave_ns"] for b in biases], "-", color=colour,
                  label=f"{corner}, revised model, waveform SR and τ")
        axes.plot(biases, [rows[b]["revised_ns"] for b in biases], "-.", color=colour,
                  label=f"{corner}, revised model")
        axes.plot(biases, [rows[b]["revised_loop_ns"] for b in biases], ":", color=colour,
                  label=f"{corner}, revised model, loop fc")
        axes.plot(biases, [rows[b]["conventional_ns"] for b in biases], "--", color=colour,
                  label=f"{corner}, conventional model")
    axes.set_xlabel("IBIAS (µA)")
    axes.set_ylabel("settling time to 0.073% (ns)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(plot, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--bias", required=True, help="bench currents in A, with commas")
    parser.add_argument("--command", required=True)
    parser.add_argument("--state", required=True, help="commit or design state the run was made on")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    biases = [float(value) for value in args.bias.split(",")]
    results, failures = collect(args.run, corners, biases)
    if not any(results.values()):
        raise SweepError("no point of the sweep was measured")
    write_report(results, failures, corners, args.command, args.out, args.plot, args.state)
    draw(results, corners, args.plot)
    for name, reason in failures:
        print(f"failed: {name}: {reason}")
    print(f"wrote {args.out} and {args.plot}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"settling sweep: {error}", file=sys.stderr)
        sys.exit(1)
