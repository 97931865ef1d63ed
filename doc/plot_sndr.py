#!/usr/bin/env python3
"""SNDR plots of the model"""

# Generator of doc/sndr_curve.png and doc/sndr_spectrum.png, from the files
# that the sndr bench writes at the slow corner:
#   python3 doc/plot_sndr.py build/signoff/sndr_slow/spec/sndr/slow

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def read(path):
    """Source line and columns of a file written by benches/sndr.py."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        sys.exit(f"plot_sndr: cannot read {path}: {error}")
    if len(lines) < 4 or not lines[0].startswith("# sndr bench"):
        sys.exit(f"plot_sndr: {path} was not written by the sndr bench")
    try:
        data = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
    except ValueError as error:
        sys.exit(f"plot_sndr: {path}: {error}")
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        sys.exit(f"plot_sndr: {path} does not hold two finite columns")
    return lines[0][2:], data


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_sndr.py SNDR_RUN_FOLDER")
    folder = Path(sys.argv[1])
    source, curve = read(folder / "sndr_curve.csv")
    spectrum_source, spectrum = read(folder / "sndr_spectrum.csv")
    if "corner slow" not in source:
        sys.exit(f"plot_sndr: the run is not at the slow corner ({source})")

    # draw SNDR against amplitude
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(curve[:, 0], curve[:, 1], marker="o", markersize=3)
    best = int(np.argmax(curve[:, 1]))
    axes.annotate(f"{curve[best, 1]:.1f} dB at {curve[best, 0]:.2f} dBFS", (curve[best, 0], curve[best, 1]),
                  xytext=(-170, -45), textcoords="offset points", arrowprops={"arrowstyle": "->"})
    axes.axhline(62.0, color="tab:red", linewidth=0.8, linestyle="--", label="specification, 62 dB")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 1.5 kHz (dB)")
    axes.set_ylim(10 * np.floor(curve[:, 1].min() / 10) - 5, 75)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"Model SNDR against amplitude\n{source}", fontsize=8)
    figure.tight_layout()
    output = HERE / "sndr_curve.png"
    figure.savefig(output, dpi=100)
    print(f"plot_sndr: wrote {output}")

    # draw the spectrum at the peak
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(spectrum[:, 0], spectrum[:, 1], linewidth=0.8)
    axes.set_xlim(0, spectrum[-1, 0])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("code power (dBFS, Hann)")
    axes.set_ylim(-140, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Model output spectrum at the peak\n{spectrum_source}", fontsize=8)
    figure.tight_layout()
    output = HERE / "sndr_spectrum.png"
    figure.savefig(output, dpi=100)
    print(f"plot_sndr: wrote {output}")


if __name__ == "__main__":
    main()
