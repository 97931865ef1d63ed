#!/usr/bin/env python3
"""Stico power bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import runner  # noqa: E402
from model import meas  # noqa: E402

CYCLES = 16
DECIMATOR_NETLIST = ROOT / "build" / "decimator" / "stico_sinc2.spice"


def analog_deck(env, folder, vdd):
    """A channel step at zero input, where the DAC switches every cycle."""
    reset_end = (channel.RESET_CYCLES + 0.25) * channel.PERIOD
    deck = channel.write_step_deck(folder / "analog.sp", env, vdd, "0na", "0n",
                                   reset_end + (CYCLES + 1) * channel.PERIOD)
    return deck, reset_end


def decimator_deck(env, folder):
    """The decimator deck with the corner's header and its synthesised netlist."""
    if not DECIMATOR_NETLIST.exists():
        raise RuntimeError(f"{DECIMATOR_NETLIST.relative_to(ROOT)} is missing; run make netlists")
    include = ".include build/decimator/stico_sinc2.spice"

    def locate(text):
        if include not in text.splitlines():
            raise RuntimeError("the decimator deck does not include its netlist")
        return text.replace(include, f".include {DECIMATOR_NETLIST}", 1)

    deck = folder / "decimator.sp"
    deck.write_text(runner.block_deck("decimator_power.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], locate))
    return deck


def main():
    env = runner.environment("power")
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    try:
        analog, reset_end = analog_deck(env, folder, vdd)
        decimator = decimator_deck(env, folder)
    except RuntimeError as error:
        sys.exit(f"power: {error}")

    # run the channel and the decimator side by side, one thread each
    print(f"power: {CYCLES} channel cycles at zero input, and the decimator alone", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(runner.run_deck, deck) for name, deck in (("analog", analog),
                                                                              ("decimator", decimator))}
        try:
            logs = {}
            for name, job in jobs.items():
                logs[name], seconds, wait = job.result()
                print(f"power: {name} deck took {seconds:.0f} s after {wait:.0f} s in the queue", flush=True)
        except RuntimeError as error:
            sys.exit(f"power: {error}")

    # average the supply current over whole cycles after reset
    try:
        time, signals = meas.read_wrdata(folder / "analog.txt", ["i(vdd)"])
        decimator_uw = runner.figure(logs["decimator"], "decimator_uw")
    except (meas.MeasurementError, RuntimeError) as error:
        sys.exit(f"power: {error}")
    stop = reset_end + CYCLES * channel.PERIOD
    window = (time >= reset_end) & (time <= stop)
    if time[-1] < stop or window.sum() < 100:
        sys.exit("power: the analog run ended before its window")
    current = -np.trapezoid(signals["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
    analog_uw = current * vdd * 1e6
    if not (0.0 < analog_uw < 1e3 and 0.0 < decimator_uw < 1e3):
        sys.exit(f"power: analog {analog_uw:.3g} uW or decimator {decimator_uw:.3g} uW is out of range")
    print("power: decimator_uw is scaled to 384 kHz from its energy per cycle at 10 MHz, plus leakage")
    print(f"analog_uw = {analog_uw:.3f}")
    print(f"decimator_uw = {decimator_uw:.3f}")
    print(f"total_uw = {analog_uw + decimator_uw:.3f}")
    print(f"power: {runner.cpu_seconds():.0f} CPU-seconds in ngspice")


if __name__ == "__main__":
    main()
