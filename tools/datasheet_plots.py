"""The datasheet's model plots: doc/model_dnl_inl.png and doc/model_spectrum.png.

Generator of the committed pictures. Reads the records that the converter
bench's model (python3 -m benches.converter) leaves in its run folder: dnl_inl_{low,full}.txt (the
worst-DNL draw's code-density test) and sndr_{low,full}.txt (the worst-SNDR
draw's coherent record), and names that folder on each plot.

    python3 tools/datasheet_plots.py RUN_FOLDER OUT_FOLDER "LABEL"

LABEL names the run on each plot (bench, corner, netlist, commit).

Needs matplotlib (python3 -m pip install matplotlib); CI does not run it.
"""

import os
import sys

import numpy as np

RANGES = (("low", "+-0.5 V range"), ("full", "+-1.0 V range"))


def load_dnl_inl(folder, r):
    path = os.path.join(folder, f"dnl_inl_{r}.txt")
    try:
        data = np.loadtxt(path, comments="#")
    except (OSError, ValueError) as err:
        raise SystemExit(f"datasheet_plots: {path}: {err}")
    if data.ndim != 2 or data.shape != (1022, 3) or not np.isfinite(data).all():
        raise SystemExit(f"datasheet_plots: {path}: expected 1022 rows of code, DNL, INL")
    return data


def load_codes(folder, r):
    path = os.path.join(folder, f"sndr_{r}.txt")
    try:
        codes = np.loadtxt(path, comments="#", dtype=int)
    except (OSError, ValueError) as err:
        raise SystemExit(f"datasheet_plots: {path}: {err}")
    if codes.shape != (4096,) or codes.min() < 0 or codes.max() > 1023:
        raise SystemExit(f"datasheet_plots: {path}: expected 4096 codes in 0..1023")
    return codes


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    folder, out, run = argv[1], argv[2], argv[3]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 2, figsize=(9, 5), sharex=True)
    for col, (r, title) in enumerate(RANGES):
        data = load_dnl_inl(folder, r)
        for row, (index, name) in enumerate(((1, "DNL"), (2, "INL"))):
            ax = axes[row][col]
            ax.plot(data[:, 0], data[:, index], lw=0.6)
            ax.axhline(0, color="grey", lw=0.5)
            ax.set_ylabel(f"{name} (LSB)")
            ax.grid(alpha=0.3)
            if row == 0:
                ax.set_title(f"{title}: worst-DNL draw of 30")
            else:
                ax.set_xlabel("code")
    fig.suptitle(f"Model, code-density test on the extracted array ({run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_dnl_inl.png"), dpi=90)

    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for ax, (r, title) in zip(axes, RANGES):
        codes = load_codes(folder, r)
        n = len(codes)
        spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        db = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
        freq = np.arange(len(spectrum)) * 250.0 / n
        ax.plot(freq, db, lw=0.5)
        ax.set_title(f"{title}: worst-SNDR draw, 109.9 kHz, -1 dBFS", fontsize=9)
        ax.set_xlabel("frequency (kHz)")
        ax.set_ylim(-130, 5)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("dB to the fundamental")
    fig.suptitle(f"Model output spectrum, 4096 samples at 250 kS/s ({run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_spectrum.png"), dpi=90)


if __name__ == "__main__":
    main(sys.argv)
