#!/usr/bin/env python3
"""Stico SNDR bench"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
from model import stico  # noqa: E402

VSUM = 0.40
SUM_WINDOW = (-0.10, 0.20)
DAC_EDGES = 10
NOISE_MARKER = "noise v(vint) iredox dec 20 1 1.5k 1"

# The deck's own integrated noise and the fitted density must agree to this
# fraction, or the density files were read from the wrong plot.
NOISE_FIT_TOLERANCE = 0.10

# Write each case's input-referred density. noise leaves its integrated
# plot current, and the spectrum is the plot before it.
DENSITY_DUMP = """  setplot previous
  set wr_singlescale
  set wr_vecnames
  if $case = 1
    wrdata density_both.txt inoise_spectrum
  else
    wrdata density_sink.txt inoise_spectrum
  end
  setplot next"""

AMPLITUDES = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -5, -4, -3.5, -3, -2.5, -2, -1.75, -1.5,
              -1.25, -1, -0.75, -0.5, -0.25)


def parse():
    parser = argparse.ArgumentParser(description="Stico SNDR on the loop model")
    parser.add_argument("--tone", type=float, default=100.0, help="tone in Hz, at most 600")
    parser.add_argument("--phases", type=int, default=16, help="runs per amplitude")
    parser.add_argument("--length", type=int, default=stico.FFT_LENGTH, help="codes per FFT")
    parser.add_argument("--seed", type=int, default=1)
    return parser.parse_args()


def block_deck(source, header, netlist, edit=None):
    """A block bench deck with the corner's header and netlist included after its title."""
    lines = (ROOT / "benches" / source).read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    return edit(text) if edit else text


def add_density_dump(text):
    if text.count(NOISE_MARKER) != 1:
        raise RuntimeError("the noise deck has no single noise analysis line to follow")
    return text.replace(NOISE_MARKER, NOISE_MARKER + "\n" + DENSITY_DUMP)


def read_density(path):
    """Frequency and input-referred density columns of a wrdata file."""
    try:
        rows = [line.split() for line in path.read_text().splitlines()]
    except OSError as error:
        raise RuntimeError(f"cannot read {path.name}: {error}") from None
    if not rows or rows[0] != ["frequency", "inoise_spectrum"]:
        raise RuntimeError(f"{path.name} has no frequency and inoise_spectrum header")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise RuntimeError(f"{path.name}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise RuntimeError(f"{path.name}: too few rows")
    return data[:, 0], data[:, 1]


def dac_edges(text):
    """Transition charge of each D edge in fC; edges alternate from a D rise."""
    found = re.findall(r"dac_step: edge (\d+) at (\S+) s carries (\S+) fC", text)
    numbers = [int(number) for number, _, _ in found]
    if numbers != list(range(1, DAC_EDGES + 1)):
        raise RuntimeError(f"dac_step reported edges {numbers}, not 1 to {DAC_EDGES}")
    try:
        charges = np.array([float(charge) for _, _, charge in found])
    except ValueError:
        raise RuntimeError("dac_step: an edge charge is not a number") from None
    if not np.all(np.isfinite(charges)):
        raise RuntimeError("dac_step: an edge charge is not finite")
    return charges[0::2], charges[1::2]


def compliance(text):
    """DAC currents in nA at SUM - VSUM of 0, -0.1 and +0.2 V, source then sink."""
    values = []
    for half in ("source", "sink"):
        match = re.search(rf"dac_step: {half} nA at SUM-VSUM 0, -0.1, \+0.2 V: (\S+) (\S+) (\S+)", text)
        if not match:
            raise RuntimeError(f"dac_step printed no {half} compliance line")
        try:
            values.append([float(word) for word in match.groups()])
        except ValueError:
            raise RuntimeError(f"dac_step: a {half} compliance current is not a number") from None
    return values


def revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True)
        return done.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def model_parameters(header, netlist, vdd, folder, noise=True, label="sndr"):
    """Run the block decks at one corner and return the model's parameters and the figures behind them.

    Without noise the noise deck is not run and the model is noiseless, as
    the transient benches are.
    """
    decks = {
        "iref": channel.IREF_DECK.format(
            header=header, netlist=netlist, vdd=vdd, switch="30u", switch_end="30.005u", stop="60u",
            source_from="20u", source_to="29u", sink_from="50u", sink_to="59u", vint_dc=vdd / 2),
        "dac_step": block_deck("dac_step.sp", header, netlist),
        "comparator_tran": block_deck("comparator_tran.sp", header, netlist),
        "integrator_op": block_deck("integrator_op.sp", header, netlist),
    }
    if noise:
        decks["noise"] = block_deck("noise.sp", header, netlist, add_density_dump)
    paths = {}
    for name, text in decks.items():
        if name == "iref":
            text = text.replace(".control\n", ".control\nset num_threads=1\n", 1)
        paths[name] = folder / f"{name}.sp"
        paths[name].write_text(text)

    # run them, two at a time on one thread each
    print(f"{label}: {len(paths)} block decks for the model", flush=True)
    logs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(channel.run_deck, path) for name, path in paths.items()}
        for name, job in jobs.items():
            logs[name], seconds = job.result()
            print(f"{label}: {name} took {seconds:.0f} s", flush=True)

    # read the DAC currents and C_INT
    iref_source = -channel.figure(logs["iref"], "iref_source_a")
    iref_sink = channel.figure(logs["iref"], "iref_sink_a")
    c_int = channel.figure(logs["iref"], "cint_f")

    # read the transition charges and the compliance currents
    rises, falls = dac_edges(logs["dac_step"])
    sources, sinks = compliance(logs["dac_step"])

    # check the comparator's decisions
    if channel.figure(logs["comparator_tran"], "decisions_ok") != 1:
        raise RuntimeError("the comparator bench decided a 1 mV cycle wrongly")
    tau_d = channel.figure(logs["comparator_tran"], "tau_d_ns") * 1e-9
    tresolve = channel.figure(logs["comparator_tran"], "tresolve_ns") * 1e-9

    # read the integrator's range and gain
    vint_high = channel.figure(logs["integrator_op"], "vint_hi_v")
    vint_low = channel.figure(logs["integrator_op"], "vint_lo_v")
    gain_db = channel.figure(logs["integrator_op"], "gain_db_min")

    # fit the noise densities
    white = flicker = sink_white = sink_flicker = 0.0
    if noise:
        noise_total = channel.figure(logs["noise"], "inoise_pa") * 1e-12
        sink_total = channel.figure(logs["noise"], "dac_sink_pa") * 1e-12
        white, flicker = stico.fit_density(*read_density(folder / "density_both.txt"))
        sink_white, sink_flicker = stico.fit_density(*read_density(folder / "density_sink.txt"))
        for name, fitted, total in (("both halves", stico.band_noise(white, flicker), noise_total),
                                    ("sink half", stico.band_noise(sink_white, sink_flicker), sink_total)):
            print(f"{label}: noise, {name}: fit {fitted * 1e12:.2f} pA against {total * 1e12:.2f} pA from .noise")
            if abs(fitted - total) > NOISE_FIT_TOLERANCE * total:
                raise RuntimeError(f"the {name} density fit misses the deck's integrated noise")

    # The comparator bench proves only that 1 mV decides right, so the
    # model takes 1 mV of offset. The sink half's whole noise is taken as
    # noise common to both halves, which bounds the reference's share.
    values = {
        "iref_source": iref_source, "iref_sink": iref_sink, "c_int": c_int,
        "range_low": vint_low - vdd / 2, "range_high": vint_high - vdd / 2, "gain_db": gain_db,
        "sum_low": SUM_WINDOW[0], "sum_high": SUM_WINDOW[1], "reset_level": VSUM - vdd / 2,
        "offset": 1e-3, "tau_d": tau_d,
        "charge_rise": float(np.mean(rises)) * 1e-15, "charge_fall": float(np.mean(falls)) * 1e-15,
        "noise_white": white, "noise_flicker": flicker,
        "gain_noise_white": sink_white / iref_sink ** 2, "gain_noise_flicker": sink_flicker / iref_sink ** 2,
    }
    try:
        params = stico.Parameters.from_mapping(values)
    except stico.ModelError as error:
        raise RuntimeError(f"bad parameters from the block decks: {error}") from None
    details = {"rises": rises, "falls": falls, "sources": sources, "sinks": sinks, "tresolve": tresolve}
    return params, values, details


def main():
    args = parse()
    env = channel.environment("sndr")
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"sndr: corner {corner}", flush=True)
    try:
        params, values, details = model_parameters(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, folder)
    except RuntimeError as error:
        sys.exit(f"sndr: {error}")
    rises, falls = details["rises"], details["falls"]
    sources, sinks = details["sources"], details["sinks"]
    iref_source, iref_sink, c_int = params.iref_source, params.iref_sink, params.c_int
    tau_d, tresolve, gain_db = params.tau_d, details["tresolve"], params.gain_db
    white, flicker = params.noise_white, params.noise_flicker

    # print the parameters
    print(f"sndr: Iref source {iref_source * 1e9:.2f} nA, sink {iref_sink * 1e9:.2f} nA (iref); "
          f"C_INT {c_int * 1e12:.4f} pF (iref)")
    print(f"sndr: DAC at SUM-VSUM 0, -0.1, +0.2 V: source {sources[0]:.2f}, {sources[1]:.2f}, {sources[2]:.2f} nA, "
          f"sink {sinks[0]:.2f}, {sinks[1]:.2f}, {sinks[2]:.2f} nA (dac_step)")
    print(f"sndr: transition charge, D rise {params.charge_rise * 1e15:+.3f} fC "
          f"({', '.join(f'{value:+.2f}' for value in rises)}), D fall {params.charge_fall * 1e15:+.3f} fC "
          f"({', '.join(f'{value:+.2f}' for value in falls)}) (dac_step)")
    print(f"sndr: tau_D {tau_d * 1e9:.2f} ns, {tau_d / stico.PERIOD * 100:.2f}% of T, resolution "
          f"{tresolve * 1e9:.2f} ns at 1 mV, offset taken as {params.offset * 1e3:.1f} mV (comparator_tran)")
    print(f"sndr: VINT range {params.range_low:+.3f} to {params.range_high:+.3f} V about VTH, "
          f"DC gain {gain_db:.1f} dB at least (integrator_op)")
    print(f"sndr: SUM window {params.sum_low:+.2f} to {params.sum_high:+.2f} V about VSUM, reset level "
          f"{params.reset_level:+.3f} V about VTH")
    print(f"sndr: input noise {np.sqrt(white) * 1e12:.3f} pA/rtHz white, {np.sqrt(flicker) * 1e12:.3f} pA/rtHz "
          f"at 1 Hz (noise, both halves)")
    print(f"sndr: gain noise {np.sqrt(params.gain_noise_white) * 1e6:.3f} ppm/rtHz white, "
          f"{np.sqrt(params.gain_noise_flicker) * 1e6:.3f} ppm/rtHz at 1 Hz (noise, sink half)")

    # sweep the amplitude
    started = time.monotonic()
    print(f"sndr: sweep of {len(AMPLITUDES)} amplitudes, {args.phases} phases each, "
          f"{args.length}-point Hann FFT", flush=True)

    def progress(done, total):
        print(f"sndr: {done} of {total} runs", flush=True)

    try:
        result = stico.measure(params, AMPLITUDES, frequency=args.tone, phases=args.phases, length=args.length,
                               seed=args.seed, progress=progress)
        peak_db, peak_dbfs = stico.peak(result)
        dr_db = stico.dynamic_range(result)
    except stico.ModelError as error:
        sys.exit(f"sndr: {error}")
    for amplitude, sndr in zip(result["amplitude_dbfs"], result["sndr_db"]):
        print(f"sndr: {amplitude:7.2f} dBFS  {sndr:6.2f} dB")
    print(f"sndr: tone {result['frequency']:.2f} Hz on bin {result['bin']}, VINT {result['vint_range'][0]:+.3f} to "
          f"{result['vint_range'][1]:+.3f} V about VTH, SUM {result['sum_range'][0] * 1e3:+.1f} to "
          f"{result['sum_range'][1] * 1e3:+.1f} mV about VSUM, sweep took {time.monotonic() - started:.0f} s")

    # write the curve and the spectrum at the peak
    source = f"sndr bench, corner {corner}, revision {revision()}"
    np.savetxt(folder / "sndr_curve.csv", np.column_stack([result["amplitude_dbfs"], result["sndr_db"]]),
               fmt="%.4f", delimiter=",", header=f"{source}\namplitude_dbfs,sndr_db", comments="# ")
    index = int(np.argmax(result["sndr_db"]))
    np.savetxt(folder / "sndr_spectrum.csv",
               np.column_stack([result["spectrum_frequency"], result["spectrum_db"][index]]),
               fmt="%.6g", delimiter=",", comments="# ",
               header=f"{source}, {peak_dbfs:.2f} dBFS at {result['frequency']:.2f} Hz\nfrequency_hz,power_dbfs")
    (folder / "sndr_parameters.json").write_text(json.dumps(values, indent=1) + "\n")

    print(f"peak_db = {peak_db:.3f}")
    print(f"peak_dbfs = {peak_dbfs:.2f}")
    print(f"dr_db = {dr_db:.3f}")
    print(f"tau_d_ns = {tau_d * 1e9:.2f}")


if __name__ == "__main__":
    main()
