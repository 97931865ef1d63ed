#!/usr/bin/env python3
"""Stico overload bench"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import channel  # noqa: E402
import runner  # noqa: E402
from model import meas, stico  # noqa: E402

PERIOD = channel.PERIOD
FRAME = 128

# A code is within 0.1% FS once the charge still held beyond the zero-input
# band, spread over one decimator frame, is under 0.1% of full scale.
RECOVERY_FS = 1e-3


def parse():
    parser = argparse.ArgumentParser(description="Stico overload and recovery")
    parser.add_argument("--levels", default="1.1,1.3", help="overload inputs in units of the measured full scale")
    parser.add_argument("--overload", type=int, default=24, help="cycles of overload after reset")
    parser.add_argument("--after", type=int, default=24, help="cycles at 0 nA after the overload")
    return parser.parse_args()


def step_deck(env, folder, vdd, name, current, switch, stop):
    """A channel deck whose input drops from current to 0 at switch."""
    return channel.write_step_deck(folder / f"overload_{name}.sp", env, vdd, name,
                                   f"0 pwl(0 {current:.6e} {switch:.6e} {current:.6e} {switch + 5e-9:.6e} 0)", stop)


def recovery(vint_at_decision, start, band, widen):
    """Cycles from start until VINT at each later decision stays within the band, widened."""
    low, high = band[0] - widen, band[1] + widen
    outside = np.nonzero((vint_at_decision[start:] < low) | (vint_at_decision[start:] > high))[0]
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def transistor_cycles(path, vdd, cycles):
    """VINT about VTH at each decision edge, the bits and SUM about VSUM at the edges, from the first after reset."""
    names = ["v(clk)", "v(xch.vint)", "v(xch.vth)", "v(xch.sum)", "v(xch.vsum)", "v(xch.d)"]
    time_s, signals = meas.read_wrdata(path, names)
    clock = meas.crossings(time_s, signals["v(clk)"], vdd / 2, rising=True)
    clock = clock[clock > (channel.RESET_CYCLES + 0.25) * PERIOD + 1e-9][:cycles]
    if len(clock) != cycles:
        raise RuntimeError(f"{path.name}: {len(clock)} clock edges after reset, not {cycles}")
    vint = meas.interpolate(time_s, signals["v(xch.vint)"] - signals["v(xch.vth)"], clock)
    sum_node = meas.interpolate(time_s, signals["v(xch.sum)"] - signals["v(xch.vsum)"], clock)
    bits = (meas.interpolate(time_s, signals["v(xch.d)"], clock + PERIOD / 2) > vdd / 2).astype(int)
    return vint, sum_node, bits


def main():
    args = parse()
    env = runner.environment("overload")
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    levels = [float(word) for word in args.levels.split(",")]
    cycles = args.overload + args.after
    reset_end = (channel.RESET_CYCLES + 0.25) * PERIOD
    first_edge = reset_end + PERIOD / 4
    switch = first_edge + args.overload * PERIOD
    stop = first_edge + (cycles + 1) * PERIOD

    # measure full scale first, then run the overload steps beside the model's block decks
    print(f"overload: {len(levels)} levels for {args.overload} cycles, then {args.after} cycles at 0 nA",
          flush=True)
    try:
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        with ThreadPoolExecutor(max_workers=len(levels) + 1) as pool:
            block_job = pool.submit(blocks.model_parameters, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd,
                                    model_folder, noise=False, label="overload", spread=False)
            iref_deck = folder / "iref.sp"
            iref_deck.write_text(blocks.iref_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd))
            iref_log, _, _ = runner.run_deck(iref_deck)
            full_scale = 0.5 * (-runner.figure(iref_log, "iref_source_a") + runner.figure(iref_log, "iref_sink_a"))
            decks = [(level, step_deck(env, folder, vdd, f"{level:.1f}fs".replace(".", "p"), level * full_scale,
                                       switch, stop)) for level in levels]
            step_jobs = [(level, pool.submit(runner.run_deck, deck)) for level, deck in decks]
            for level, job in step_jobs:
                _, seconds, wait = job.result()
                print(f"overload: {level:.1f} FS step took {seconds:.0f} s after {wait:.0f} s in the queue",
                      flush=True)
            params = block_job.result()[0]
    except (RuntimeError, stico.ModelError) as error:
        sys.exit(f"overload: {error}")

    # compare each level with the model, cycle by cycle
    widen = RECOVERY_FS * full_scale * FRAME * PERIOD / params.c_int
    worst = {"recovery": 0, "model_recovery": 0, "vint": 0.0, "ones": 0.0}
    for level, deck in decks:
        try:
            vint, sum_node, bits = transistor_cycles(deck.with_suffix(".txt"), vdd, cycles)
        except (meas.MeasurementError, RuntimeError) as error:
            sys.exit(f"overload: {error}")
        current = np.r_[np.full(args.overload, level * full_scale), np.zeros(args.after + 1)]
        trace = stico.run_loop(params, current)
        model_vint = trace.vint_cycle[0][:cycles]
        tail = slice(cycles - 8, cycles)
        found = recovery(vint, args.overload, (vint[tail].min(), vint[tail].max()), widen)
        model_found = recovery(model_vint, args.overload, (model_vint[tail].min(), model_vint[tail].max()), widen)
        held = slice(2, args.overload)
        clipped = slice(args.overload - 4, args.overload)
        vint_error = abs(vint[clipped].mean() - model_vint[clipped].mean())
        ones_error = abs(bits[held].mean() - trace.bits[held].mean())
        print(f"overload: {level:.1f} FS ({level * full_scale * 1e9:.1f} nA): transistors hold VINT-VTH "
              f"{vint[held].min():+.3f} to {vint[held].max():+.3f} V, SUM-VSUM {sum_node[held].min() * 1e3:+.1f} to "
              f"{sum_node[held].max() * 1e3:+.1f} mV, ones {bits[held].mean():.3f}, back in {found} cycles; model "
              f"VINT-VTH {model_vint[held].min():+.3f} to {model_vint[held].max():+.3f} V, ones "
              f"{trace.bits[held].mean():.3f}, back in {model_found} cycles")
        worst["recovery"] = max(worst["recovery"], found)
        worst["model_recovery"] = max(worst["model_recovery"], abs(found - model_found))
        worst["vint"] = max(worst["vint"], vint_error)
        worst["ones"] = max(worst["ones"], ones_error)

    print(f"overload: within 0.1% FS means VINT within {widen * 1e3:.1f} mV of the zero-input band "
          f"(0.1% FS over a {FRAME}-cycle frame on C_INT)")
    print(f"overload: {runner.cpu_seconds():.0f} CPU-seconds in ngspice")
    print(f"recovery_cycles = {worst['recovery']}")
    print(f"model_recovery_error = {worst['model_recovery']}")
    print(f"model_clip_mv = {worst['vint'] * 1e3:.2f}")
    print(f"model_ones_error = {worst['ones']:.4f}")


if __name__ == "__main__":
    main()
