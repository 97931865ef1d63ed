#!/usr/bin/env python3
"""Stico channel bench"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import runner  # noqa: E402
from model import meas, stico  # noqa: E402

PERIOD = meas.PERIOD_S
# Clock cycles with RST_N low in the transient. The operating point is
# already the reset state, with RST_N low and WE precharged to VSET
# (STEP_DECK), so one cycle with the clock running is enough before the
# release.
RESET_CYCLES = 1
SWING_INPUT = 100e-9


# Solver settings of the step decks, the same at every corner. reltol=1e-5
# ran every typical and fast step of the first channel where 1e-4 stopped
# about half of them, and the breakpoint sources in each step deck carry
# the switching events that still stopped it (see breakpoint_sources).
# Leaner breakpoints at reltol=1e-4 stopped a slow and a fast 256-cycle
# step in CI, so the step decks keep this setting. A stopped run fails the
# bench and is never retried. The 1 TOhm shunt on every node leaks 0.4 pA
# from SUM, far below the limits.
SOLVER_OPTIONS = "rshunt=1e12 reltol=1e-5"

STEP_DECK = """* channel step {name}
.include {header}
.include {netlist}
.include {root}/spice/stico_channel.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* VSET from the bench through its source impedance
vsetsrc vset_src 0 {vset}
rset vset_src vset 10k
cset vset 0 5p

* cell: counter electrode, double layer with the redox source, solution resistance
vce ce 0 {vset}
ccell ce m 100p
iredox ce m dc {input}
rsol m we 10k
cpad we 0 2p

* clock and reset through 1 kOhm with 5 ns edges
vclk clk_src 0 pulse(0 {vdd} {half} 5n 5n {high} {period})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {reset_end} 0 {reset_rise} {vdd})
rrst rst_src rst_n 1k

xch vdd vss we vset clk rst_n bit stico_channel
cbit bit 0 50f

* timestep breakpoints through the clocked events of every cycle
{breakpoints}

* Start the operating point's search in the reset state: READY low, as
* the latch is cleared in reset, and WE at VSET, where the precharge
* switch holds it.
.nodeset v(xch.we_ready)=0 v(we)={vset} v(vset)={vset}

* solver settings, written by the bench
.option {options}

.save v(clk) v(rst_n) v(we) v(bit) v(xch.vint) v(xch.vth) v(xch.sum) v(xch.vsum) v(xch.d) i(vdd)
.control
* Where Newton, gmin and source stepping find no operating point, as at
* some slow-corner inputs, it is found as the chip starts: every node at
* 0 V, the supplies, VSET, the cell and its current ramped up in 10 us,
* then 100 us with RST_N low, the reset time of the datasheet. 20 ns
* steps stopped that ramp at the fast corner and 10 ns steps did not.
optran 1 1 1 10n 110u 10u
tran 10n {stop} 0 {max_step}
set wr_singlescale
set wr_vecnames
wrdata {data} v(clk) v(we) v(xch.vint) v(xch.vth) v(xch.sum) v(xch.vsum) v(xch.d) i(vdd)
echo "step {name} done"
.endc
.end
"""



def breakpoint_sources(half, period, reset_end):
    """Unloaded pulse sources whose corners hold the timestep short at every clocked event.

    PSP has no voltage limiting, so Newton diverges to NaN when one step
    spans the StrongARM's regeneration or the delay cell and flip-flop
    switching on the slow RC edge, and ngspice retries from that NaN
    iterate until 'timestep too small'. ngspice cuts the step to a tenth of
    the gap at each source corner. Ten 1 ns pulses cover the regeneration
    in the first 10 ns after CLK rises, ten more the StrongARM's precharge
    after CLK falls, six 20 ns pulses cover the delayed-clock edges from
    20 to 140 ns after each CLK edge, at every corner, and a 0.5 ns
    staircase covers the first 20 ns of the reset release.
    """
    lines = []

    # regeneration after the CLK rise, and precharge after the CLK fall
    for edge, name in ((half, "br"), (period, "bq")):
        for number in range(10):
            start = edge + number * 1e-9
            lines.append(f"v{name}{number} {name}{number} 0 pulse(0 1 {start:.6e} 0.2n 0.2n 0.3n {period})")
            lines.append(f"r{name}{number} {name}{number} 0 1meg")

    # delayed-clock edges after the CLK rise and fall
    for edge, name in ((half, "bp"), (period, "bf")):
        for number in range(6):
            start = edge + 20e-9 + number * 20e-9
            lines.append(f"v{name}{number} {name}{number} 0 pulse(0 1 {start:.6e} 1n 1n 8n {period})")
            lines.append(f"r{name}{number} {name}{number} 0 1meg")

    # reset release
    corners = " ".join(f"{reset_end + number * 0.5e-9:.6e} {number % 2}" for number in range(41))
    lines.append(f"vbrst brst 0 pwl(0 0 {corners})")
    lines.append("rbrst brst 0 1meg")
    return "\n".join(lines)


def write_step_deck(path, env, vdd, name, input_text, stop, vset=0.80, max_step="20n"):
    """Write a channel deck that releases reset after RESET_CYCLES and saves its waveforms beside the deck."""
    reset_end = (RESET_CYCLES + 0.25) * PERIOD
    path.write_text(STEP_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT, vdd=vdd, name=name, vset=vset,
        input=input_text, half=PERIOD / 2, high=PERIOD / 2 - 5e-9, period=PERIOD, reset_end=reset_end,
        reset_rise=reset_end + 5e-9, stop=stop, max_step=max_step, data=path.with_suffix(".txt").name,
        options=SOLVER_OPTIONS, breakpoints=breakpoint_sources(PERIOD / 2, PERIOD, reset_end)))
    return path


def parse():
    parser = argparse.ArgumentParser(description="Stico channel steps")
    parser.add_argument("--steps", default="0,20,-20,200,-200,250,-250", help="inputs in nA")
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--settle", type=int, default=32)
    parser.add_argument("--vset", type=float, default=0.80, help="WE potential in V")
    parser.add_argument("--max-step", default="20n")
    parser.add_argument("--no-model", action="store_true", help="run the DAC deck alone, without the model")
    return parser.parse_args()


def step_result(data_path, input_na, iref_source, iref_sink, cint, vdd, settle, cycles):
    names = ["v(clk)", "v(we)", "v(xch.vint)", "v(xch.vth)", "v(xch.sum)", "v(xch.vsum)", "v(xch.d)"]
    time_s, signals = meas.read_wrdata(data_path, names)
    clock = meas.crossings(time_s, signals["v(clk)"], vdd / 2, rising=True)
    bit_edges = np.concatenate([
        meas.crossings(time_s, signals["v(xch.d)"], vdd / 2, rising=True),
        meas.crossings(time_s, signals["v(xch.d)"], vdd / 2, rising=False)])
    reset_end = (RESET_CYCLES + 0.25) * PERIOD
    clock = clock[clock > reset_end + 1e-9]
    bit_edges = bit_edges[bit_edges > reset_end]
    delay = meas.loop_delay(clock, np.sort(bit_edges))
    edges = clock[settle:settle + cycles + 1] + delay
    if len(edges) != cycles + 1:
        raise RuntimeError(f"{data_path.name}: only {len(clock)} clock edges after reset")
    bits = (meas.interpolate(time_s, signals["v(xch.d)"], edges[:-1] + PERIOD / 2) > vdd / 2).astype(int)
    charge = cint * (meas.interpolate(time_s, signals["v(xch.sum)"], edges)
                     - meas.interpolate(time_s, signals["v(xch.vint)"], edges))
    estimate = meas.mean_input(edges, bits, charge[0], charge[-1], iref_source, iref_sink)
    window = (time_s >= edges[0]) & (time_s <= edges[-1])
    we = np.trapezoid(signals["v(we)"][window], time_s[window]) / (edges[-1] - edges[0])
    vint = signals["v(xch.vint)"][window] - signals["v(xch.vth)"][window]
    sum_node = signals["v(xch.sum)"][window] - signals["v(xch.vsum)"][window]
    return {"input": input_na * 1e-9, "estimate": estimate, "we": we, "delay": delay,
            "vint_min": float(vint.min()), "vint_max": float(vint.max()),
            "sum_min": float(sum_node.min()), "sum_max": float(sum_node.max()),
            "ones": float(bits.mean())}


def main():
    args = parse()
    env = runner.environment("channel")
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    steps = [float(word) for word in args.steps.split(",")]
    if 0.0 not in steps:
        sys.exit("channel: the steps need a zero input")
    # end three quarters of a period after the window's last clock edge
    reset_end = (RESET_CYCLES + 0.25) * PERIOD
    stop = reset_end + (args.settle + args.cycles + 1) * PERIOD

    # write the decks
    decks = []
    for value in steps:
        name = f"{value:+.0f}na".replace("+0na", "0na")
        deck = write_step_deck(folder / f"step_{name}.sp", env, vdd, name, f"{value}n", stop, args.vset,
                               args.max_step)
        decks.append((value, deck))

    # run the block decks of the model, or the DAC deck alone, beside the steps, one thread each
    print(f"channel: {len(decks)} steps of {args.cycles} cycles and the "
          f"{'DAC deck' if args.no_model else 'block decks of the model'}", flush=True)
    with ThreadPoolExecutor(max_workers=len(decks) + 1) as pool:
        if args.no_model:
            iref_deck = folder / "iref.sp"
            iref_deck.write_text(blocks.iref_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd))
            block_job = pool.submit(runner.run_deck, iref_deck)
        else:
            block_job = pool.submit(blocks.model_parameters, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd,
                                    folder, noise=False, label="channel", spread=False)
        step_jobs = [(value, pool.submit(runner.run_deck, deck)) for value, deck in decks]
        try:
            block = block_job.result()
            times = {}
            for value, job in step_jobs:
                _, seconds, wait = job.result()
                times[value] = seconds
                print(f"channel: step {value:+.0f} nA took {seconds:.0f} s after {wait:.0f} s in the queue",
                      flush=True)
        except (RuntimeError, stico.ModelError) as error:
            sys.exit(f"channel: {error}")

    # measure
    if args.no_model:
        params = None
        iref_source = -runner.figure(block[0], "iref_source_a")
        iref_sink = runner.figure(block[0], "iref_sink_a")
        cint = runner.figure(block[0], "cint_f")
    else:
        params = block[0]
        iref_source, iref_sink, cint = params.iref_source, params.iref_sink, params.c_int
    iref = 0.5 * (iref_source + iref_sink)
    if not (2e-12 < cint < 8e-12 and 100e-9 < iref_source < 1e-6 and 100e-9 < iref_sink < 1e-6):
        sys.exit(f"channel: DAC deck gave Iref {iref_source:.3e} A and {iref_sink:.3e} A, C_INT {cint:.3e} F")
    try:
        results = [step_result(deck.with_suffix(".txt"), value, iref_source, iref_sink, cint, vdd,
                               args.settle, args.cycles) for value, deck in decks]
    except (meas.MeasurementError, RuntimeError) as error:
        sys.exit(f"channel: {error}")
    for result in results:
        print(f"channel: input {result['input'] * 1e9:+7.1f} nA  estimate {result['estimate'] * 1e9:+8.3f} nA  "
              f"ones {result['ones']:.3f}  WE {result['we']:.5f} V  VINT-VTH {result['vint_min']:+.3f} to "
              f"{result['vint_max']:+.3f} V  SUM-VSUM {result['sum_min'] * 1e3:+.1f} to {result['sum_max'] * 1e3:+.1f} mV  "
              f"delay {result['delay'] * 1e9:.1f} ns")
    inputs = [result["input"] for result in results]
    estimates = [result["estimate"] for result in results]
    zero = results[steps.index(0.0)]
    print(f"channel: Iref source {iref_source * 1e9:.2f} nA, sink {iref_sink * 1e9:.2f} nA, C_INT {cint * 1e12:.3f} pF")
    if len(results) > 1:
        print(f"gain_error_pct = {meas.gain_error_pct(inputs, estimates, iref):.4f}")
        print(f"we_shift_mv = {meas.worst_shift(inputs, [r['we'] for r in results]) * 1e3:.4f}")
    print(f"we_offset_mv = {(zero['we'] - args.vset) * 1e3:.4f}")
    print(f"iref_na = {iref * 1e9:.3f}")
    print(f"offset_na = {zero['estimate'] * 1e9:.4f}")
    offset = zero["estimate"]
    margin = min(iref_sink - 250e-9 - offset, iref_source - 250e-9 + offset)
    print(f"range_margin_na = {margin * 1e9:.3f}")
    print(f"sum_low_mv = {min(r['sum_min'] for r in results) * 1e3:.2f}")
    print(f"sum_high_mv = {max(r['sum_max'] for r in results) * 1e3:.2f}")
    print(f"tau_d_ns = {np.median([r['delay'] for r in results]) * 1e9:.2f}")
    print(f"step_seconds = {max(times.values()):.0f}")
    print(f"channel: {runner.cpu_seconds():.0f} CPU-seconds in ngspice")

    # run the noiseless model on the same inputs
    if params is None:
        return
    record = {"source": f"channel bench, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, revision "
                        f"{runner.revision()}", "settle": args.settle, "cycles": args.cycles,
              "full_scale": iref, "parameters": block[1], "steps": results}
    (folder / "steps.json").write_text(json.dumps(record, indent=1) + "\n")
    worst = {"estimate": 0.0, "ones": 0.0, "vint": 0.0, "sum": 0.0, "delay": 0.0}
    for result in results:
        model = stico.step_figures(params, result["input"], settle=args.settle, cycles=args.cycles)
        differences = model_differences(model, result, iref, params.tau_d)
        worst = {name: max(worst[name], abs(value)) for name, value in differences.items()}
        print(f"channel: input {result['input'] * 1e9:+7.1f} nA  model {model['estimate'] * 1e9:+8.3f} nA, "
              f"ones {model['ones']:.3f}, VINT-VTH {model['vint_min']:+.3f} to {model['vint_max']:+.3f} V, "
              f"SUM-VSUM {model['sum_min'] * 1e3:+.1f} to {model['sum_max'] * 1e3:+.1f} mV  "
              f"difference {differences['estimate']:+.4f}% FS")
    print(f"channel: model with tau_D {params.tau_d * 1e9:.1f} ns, transition charge "
          f"{params.charge_rise * 1e15:+.3f}/{params.charge_fall * 1e15:+.3f} fC, VINT range "
          f"{params.range_low:+.3f} to {params.range_high:+.3f} V, SUM window {params.sum_low * 1e3:+.0f} to "
          f"{params.sum_high * 1e3:+.0f} mV, from the block decks")
    print(f"model_error_pct = {worst['estimate']:.4f}")
    print(f"model_ones_error = {worst['ones']:.4f}")
    print(f"model_vint_swing_mv = {worst['vint'] * 1e3:.2f}")
    print(f"model_sum_mv = {worst['sum'] * 1e3:.2f}")
    print(f"model_delay_ns = {worst['delay'] * 1e9:.2f}")


def model_differences(model, result, full_scale, tau_d):
    """Model less transistors for one step.

    The mean input is in % FS. VINT is compared on its swing, and only from
    SWING_INPUT up, because near zero input the loop's idle pattern may
    settle with a period of two or of four cycles, which doubles the swing
    on a difference of a few millivolts. SUM is compared on both ends, and
    the model's update delay against the loop delay read from the bit edges.
    """
    swing = 0.0
    if abs(result["input"]) >= SWING_INPUT:
        swing = (model["vint_max"] - model["vint_min"]) - (result["vint_max"] - result["vint_min"])
    return {"estimate": (model["estimate"] - result["estimate"]) / full_scale * 100.0,
            "ones": model["ones"] - result["ones"],
            "vint": swing,
            "sum": max(abs(model["sum_min"] - result["sum_min"]), abs(model["sum_max"] - result["sum_max"])),
            "delay": tau_d - result["delay"]}


if __name__ == "__main__":
    main()
