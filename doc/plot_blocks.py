#!/usr/bin/env python3
"""Conveyor phase margin and input noise plots"""

# Generator of doc/conveyor_pm.png and doc/input_noise.png. It runs the
# conveyor_stb and noise benches through signoff at each corner, then
# reruns copies of their decks, one with a finer current sweep and one that
# also writes the input-referred noise density:
#   python3 doc/plot_blocks.py

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import runner  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CURRENTS = np.linspace(-250e-9, 250e-9, 11)
SWEEP_LINE = "foreach current 0 250e-9 -250e-9"
VSET_LINE = "foreach vset 0.75 0.8 0.85"
VSET = 0.8


def bench_deck(bench, corner):
    """Run one bench at one corner through signoff and return its deck."""
    out = ROOT / "build" / "plots" / f"{bench}_{corner}"
    print(f"plot_blocks: {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/stico.toml", bench, "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    deck = out / "spec" / bench / corner / "run.sp"
    if done.returncode != 0 or not deck.exists():
        sys.exit(f"plot_blocks: {bench} at {corner} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return deck


def run_copy(deck, name, edit):
    """Run an edited copy of a deck and return its log."""
    copy = deck.with_name(name)
    try:
        copy.write_text(edit(deck.read_text()))
    except RuntimeError as error:
        sys.exit(f"plot_blocks: {deck}: {error}")

    # take the run's OSDI models along
    init = deck.parents[3] / "spice" / ".spiceinit"
    (deck.parent / ".spiceinit").write_text(init.read_text())
    done = subprocess.run(["ngspice", "-b", copy.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "error" in log.lower():
        sys.exit(f"plot_blocks: {copy} failed:\n{log[-2000:]}")
    return log


def margins(log):
    """Phase margin at each swept current, in the order of the sweep."""
    currents = [float(value) for value in re.findall(r"^conveyor_stb at \S+ V, (\S+) A: loop gain", log, re.M)]
    values = [float(value) for value in re.findall(r"^conveyor_stb at \S+ V, \S+ A: phase margin (\S+) deg", log, re.M)]
    if len(currents) != len(CURRENTS) or len(values) != len(CURRENTS):
        sys.exit(f"plot_blocks: {len(values)} phase margins for {len(CURRENTS)} currents")
    return np.array(currents), np.array(values)


def main():
    source = f"signoff sim at revision {runner.revision()}, core extracted"
    sweep = " ".join(f"{value:.4g}" for value in CURRENTS)

    def sweep_edit(text):
        for line in (SWEEP_LINE, VSET_LINE):
            if line not in text:
                raise RuntimeError(f"no line '{line}'")
        text = text.replace(VSET_LINE, f"foreach vset {VSET}", 1)
        return text.replace(SWEEP_LINE, f"foreach current {sweep}", 1)

    pm_figure, pm_axes = plt.subplots(figsize=(6, 3.5))
    noise_figure, noise_axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:

        # sweep the conveyor's input current
        deck = bench_deck("conveyor_stb", corner)
        currents, values = margins(run_copy(deck, "sweep.sp", sweep_edit))
        order = np.argsort(currents)
        pm_axes.plot(currents[order] * 1e9, values[order], marker="o", label=corner)
        print(f"plot_blocks: conveyor PM at {corner} {values.min():.1f} to {values.max():.1f} deg", flush=True)

        # write the noise density of the both-halves case
        deck = bench_deck("noise", corner)
        run_copy(deck, "density.sp", blocks.add_density_dump)
        try:
            frequency, value = blocks.read_density(deck.parent / "density_both.txt")
        except RuntimeError as error:
            sys.exit(f"plot_blocks: {error}")
        noise_axes.loglog(frequency, value * 1e12, label=corner)

    pm_axes.axhline(55, color="grey", linestyle="--", linewidth=0.8)
    pm_axes.set_xlabel("input current (nA)")
    pm_axes.set_ylabel("phase margin (deg)")
    pm_axes.set_title(f"Conveyor phase margin at VSET {VSET} V (conveyor_stb)\n{source}", fontsize=10)
    pm_axes.legend()
    pm_axes.grid(alpha=0.3)
    pm_figure.tight_layout()
    pm_figure.savefig(ROOT / "doc" / "conveyor_pm.png", dpi=100)

    noise_axes.set_xlabel("frequency (Hz)")
    noise_axes.set_ylabel("input noise (pA/rtHz)")
    noise_axes.set_title(f"Input-referred noise density, .noise estimate (noise)\n{source}", fontsize=10)
    noise_axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    noise_axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    noise_axes.legend()
    noise_axes.grid(alpha=0.3, which="both")
    noise_figure.tight_layout()
    noise_figure.savefig(ROOT / "doc" / "input_noise.png", dpi=100)
    print("plot_blocks: wrote doc/conveyor_pm.png and doc/input_noise.png")


if __name__ == "__main__":
    main()
