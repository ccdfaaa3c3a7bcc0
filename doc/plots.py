"""Datasheet plots from a residue run at tt and from the settling models.

Writes doc/img/*.png. The PNGs are generated files: rerun `make plots` after the run
that the datasheet names.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import residue  # noqa: E402
from sizing import settling  # noqa: E402

FIRST_CUT = dict(ts=19.5e-9, error=7.3e-4, beta=0.43, cl=2.5e-12, vswing=0.44, gm_id=15)


def ideal_residue(vin):
    code = np.where(vin > 0.1, 1, np.where(vin > -0.1, 0, -1))
    return 2 * vin - code * residue.VREF


def plot_transfer(header, samples, out, label):
    rows = residue.residue_errors(samples, header["vdd"])
    vin = np.linspace(-0.4, 0.4, 801)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(vin, ideal_residue(vin), color="0.6", label="2·Vin − D·Vref")
    top.plot([s.vin for s in samples], [s.vout for s in samples], "o", label="measured")
    top.set_ylabel("residue (V, differential)")
    top.legend(loc="upper left")
    top.grid(True, alpha=0.3)
    bottom.plot([row[0].vin for row in rows], [row[4] for row in rows], "s")
    bottom.axhline(0.15, color="r", linestyle="--", label="limit 0.15%")
    bottom.set_xlabel("input (V, differential)")
    bottom.set_ylabel("|error| (% of FS)")
    bottom.legend(loc="upper center")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Residue transfer, tt, 20 MS/s, read 20 ns into P2", fontsize=10)
    figure.text(0.01, 0.005, label, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_settling(run, header, samples, out, label):
    data = np.loadtxt(run / "residue_wave.txt", skiprows=1)
    time, vout = data[:, 0], data[:, 1] - data[:, 2]
    period = 1 / header["fs"]
    half = period / 2
    figure, axis = plt.subplots(figsize=(6, 3.6))

    # the two full-scale jumps after the first conversion
    for sample in samples[1:3]:
        ideal = ideal_residue(np.array(sample.vin))
        start = sample.cycle * period + half
        window = (time >= start) & (time <= start + half - 1.5e-9)
        error = 100 * np.abs(vout[window] - ideal) / residue.FULL_SCALE
        axis.semilogy(1e9 * (time[window] - start), np.maximum(error, 1e-4),
                      label=f"cycle {sample.cycle}, residue {float(ideal):+.2f} V")
    axis.axhline(0.15, color="r", linestyle="--", label="limit 0.15%")
    axis.axvline(1e9 * header["tamp"], color="0.5", linestyle=":", label="read at 20 ns")
    axis.set_xlabel("time into P2 (ns)")
    axis.set_ylabel("|error| (% of FS)")
    axis.set_ylim(1e-3, 200)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Settling after full-scale input jumps, tt", fontsize=10)
    figure.text(0.01, 0.005, label, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_models(out):
    times = np.linspace(12e-9, 40e-9, 57)
    tails = {"revised": [], "conventional": []}
    for ts in times:
        _, _, results = settling.size(**dict(FIRST_CUT, ts=ts))
        for model in tails:
            tails[model].append(1e6 * results[model].tail)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for model, values in tails.items():
        axis.plot(1e9 * times, values, label=model)
    axis.axvline(19.5, color="0.5", linestyle=":", label="first cut, 19.5 ns")
    axis.set_xlabel("settling time ts (ns)")
    axis.set_ylabel("tail current (µA)")
    axis.set_title("Input-pair tail current for 0.073% settling, β 0.43, CL 2.5 pF", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.text(0.01, 0.005, "model: sizing.settling, gm/ID 15, 0.44 V step", fontsize=6,
                color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="run folder of the residue bench at tt")
    parser.add_argument("--label", required=True, help="the run that made the data")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent / "img")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        header, samples = residue.read_samples(arguments.run / residue.SAMPLE_FILE)
        plot_transfer(header, samples, arguments.out / "residue_transfer.png", arguments.label)
        plot_settling(arguments.run, header, samples, arguments.out / "residue_settling.png",
                      arguments.label)
    except (residue.SampleError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    plot_models(arguments.out / "tail_current.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
