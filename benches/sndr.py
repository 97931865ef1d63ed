#!/usr/bin/env python3
"""Stico SNDR bench"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import runner  # noqa: E402
from model import stico  # noqa: E402

AMPLITUDES = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -5, -4, -3.5, -3, -2.5, -2, -1.75, -1.5,
              -1.25, -1, -0.75, -0.5, -0.25)


def parse():
    parser = argparse.ArgumentParser(description="Stico SNDR on the loop model")
    parser.add_argument("--tone", type=float, default=100.0, help="tone in Hz, at most 600")
    parser.add_argument("--phases", type=int, default=16, help="runs per amplitude")
    parser.add_argument("--length", type=int, default=stico.FFT_LENGTH, help="codes per FFT")
    parser.add_argument("--seed", type=int, default=1)
    return parser.parse_args()


def main():
    args = parse()
    env = runner.environment("sndr")
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"sndr: corner {corner}", flush=True)
    try:
        params, values, details = blocks.model_parameters(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, folder)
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
    print(f"sndr: VINT range {params.range_low:+.3f} to {params.range_high:+.3f} V about VTH to the output swing, "
          f"DC gain {gain_db:.1f} dB at least (integrator_op)")
    print(f"sndr: SUM window {params.sum_low:+.3f} to {params.sum_high:+.3f} V about VSUM (sum_window), reset level "
          f"{params.reset_level:+.3f} V about VTH (bias_op)")
    print(f"sndr: conveyor offset {params.input_offset * 1e9:+.3f} nA (conveyor_op), SUM lift "
          f"{params.sum_resistance * 1e-3:.1f} kOhm (integrator_tran)")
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
    source = f"sndr bench, corner {corner}, revision {runner.revision()}"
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
    print(f"sndr: {runner.cpu_seconds():.0f} CPU-seconds in ngspice")


if __name__ == "__main__":
    main()
