"""Datasheet plots from a sign-off run"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ocadel import spectrum  # noqa: E402
from ocadel.benches.model import BAND_EDGE_BIN, TONE_BIN  # noqa: E402
from ocadel.design import MODES  # noqa: E402

CORNERS = ("tt", "slow", "fast")
NAMES = {1: "40 kHz mode", 0: "10 kHz mode"}


def bits_file(run, corner, mode):
    path = run / "spec" / "model" / corner / f"model_bits_mode{mode}.txt"
    if not path.is_file():
        sys.exit(f"plot_datasheet: {path} is missing; run the model bench first")
    return path


def agreement_file(run, corner, mode):
    matches = sorted((run / "spec" / "agreement").glob(f"{corner}_mode_{mode}*/agreement_mode{mode}.csv"))
    if len(matches) != 1:
        sys.exit(f"plot_datasheet: expected one agreement table for {corner}, mode {mode}, found {len(matches)}")
    return matches[0]


def plot_spectrum(plt, run, corner, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, mode in zip(axes, (1, 0)):
        bits = np.loadtxt(bits_file(run, corner, mode), dtype=int)
        levels = 2.0 * bits - 1.0
        count = levels.size
        window = np.hanning(count)

        # a full-scale sine reads 0 dBFS
        power = np.abs(np.fft.rfft(levels * window)) ** 2 / (np.sum(window) / 2) ** 2
        clock = MODES[mode].clock_hz
        frequency = np.arange(power.size) * clock / count
        sndr = spectrum.sndr_db(bits, TONE_BIN, BAND_EDGE_BIN)
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.6)
        axis.axvline(MODES[mode].bandwidth_hz, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{NAMES[mode]}, SNDR {sndr:.1f} dB", fontsize=9)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.set_ylim(-160, 5)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("dBFS (Hann window)", fontsize=8)
    figure.suptitle(f"Model output spectrum, -6 dBFS tone, {corner} corner, 2^15 clocks", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"plot_datasheet: wrote {out}")


def plot_impulse(plt, run, out):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    markers = {"tt": "o", "slow": "v", "fast": "^"}
    for column, mode in enumerate((1, 0)):
        upper, lower = axes[0][column], axes[1][column]
        for corner in CORNERS:
            table = np.genfromtxt(agreement_file(run, corner, mode), delimiter=",", names=True, skip_header=1)
            upper.plot(table["sample"], table["transistors"], markers[corner], color="black", fillstyle="none",
                       label=f"transistors, {corner}")
            upper.plot(table["sample"], table["model"], markers[corner], color="tab:red", markersize=3,
                       label=f"model, {corner}")
            largest = np.max(np.abs(table["transistors"]))
            lower.plot(table["sample"], 100 * (table["model"] - table["transistors"]) / largest,
                       markers[corner] + "-", color="tab:red", markersize=4, linewidth=0.6, label=corner)
        upper.plot(table["sample"], table["ideal"], color="grey", linewidth=0.8, label="ideal, n + 1")
        upper.set_title(NAMES[mode], fontsize=9)
        lower.axhspan(-5, 5, color="0.92")
        lower.set_ylim(-6, 6)
        lower.set_xlabel("sample n", fontsize=8)
        for axis in (upper, lower):
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("impulse response (units)", fontsize=8)
    axes[1][0].set_ylabel("model - transistors\n(% of largest)", fontsize=8)
    axes[0][1].legend(fontsize=6, loc="upper left")
    axes[1][1].legend(fontsize=6, loc="lower left", ncol=3)
    figure.suptitle("Loop impulse samples: model against transistors with the extracted core "
                    "(shaded: the 5% limit)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"plot_datasheet: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/ocadel"), help="sign-off run folder")
    parser.add_argument("--corner", default="tt", help="corner of the spectrum plot")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = Path(args.run)
    plot_spectrum(plt, run, args.corner, ROOT / "doc/model_spectrum.png")
    plot_impulse(plt, run, ROOT / "doc/impulse_agreement.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
