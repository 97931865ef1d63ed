#!/usr/bin/env python3
"""Stico channel bench"""

import argparse
import fcntl
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import meas, stico  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = meas.PERIOD_S
RESET_CYCLES = 4
ERROR_WORDS = ("error", "timestep too small", "singular matrix", "aborted", "no such vector")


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

* solver settings, written by the bench
.option {options}

.save v(clk) v(rst_n) v(we) v(bit) v(xch.vint) v(xch.sum) v(xch.vsum) v(xch.d) i(vdd)
.control
tran 10n {stop} 0 {max_step}
set wr_singlescale
set wr_vecnames
wrdata {data} v(clk) v(we) v(xch.vint) v(xch.sum) v(xch.vsum) v(xch.d) i(vdd)
echo "step {name} done"
.endc
.end
"""

IREF_DECK = """* channel DAC currents and C_INT
.include {header}
.include {netlist}

* bias, DAC and integrator in the channel's order, so that a mismatch
* sample draws the same devices as the channel decks
xbias vdd vss vsum vth vdump idacp idacn iconvp iconva iinta stico_bias
xcore vdd vss sum_hold vsum vint_c int_out_c rst_n iinta d d_b vdump idacp idacn stico_core

* supplies and receivers of the other bias outputs
vdd vdd 0 {vdd}
vss vss 0 0
rconvp vdd iconvp 1meg
rconva iconva 0 1meg

* SUM held at VSUM; the ammeter reads the DAC current into it
esum sum_e 0 vsum 0 1
vsumamp sum_e sum_hold 0

* DAC drive: source into SUM first, then sink
vd d_src 0 pwl(0 0 {switch} 0 {switch_end} {vdd})
rd d_src d 1k
vdb db_src 0 pwl(0 {vdd} {switch} {vdd} {switch_end} 0)
rdb db_src d_b 1k
vrst rst_n 0 {vdd}

* C_INT seen from SUM with VINT driven and INT_OUT left open
vintac vint_c 0 dc {vint_dc} ac 1

.control
tran 20n {stop} 0 100n
meas tran isource avg i(vsumamp) from={source_from} to={source_to}
meas tran isink avg i(vsumamp) from={sink_from} to={sink_to}
echo "iref_source_a = $&isource"
echo "iref_sink_a = $&isink"
ac lin 1 1k 1k
let cint = mag(i(vsumamp))/(2*pi*1e3)
echo "cint_f = $&cint"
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


def parse():
    parser = argparse.ArgumentParser(description="Stico channel steps")
    parser.add_argument("--steps", default="0,20,-20,200,-200,250,-250", help="inputs in nA")
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--settle", type=int, default=32)
    parser.add_argument("--vset", type=float, default=0.80, help="WE potential in V")
    parser.add_argument("--max-step", default="20n")
    parser.add_argument("--no-model", action="store_true", help="run the DAC deck alone, without the model")
    return parser.parse_args()


def environment(bench="channel"):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: not run by signoff, {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def take_slot():
    """Hold one of the machine's ngspice slots, shared by every channel bench that runs at once."""
    folder = ROOT / "build" / "ngspice_slots"
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(os.cpu_count() or 1):
            handle = open(folder / str(number), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(2)


def run_deck(path):
    """Run one deck in a slot; any error line or exit code fails it."""
    slot = take_slot()
    try:
        started = time.monotonic()
        log = path.with_suffix(".log")
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                                  cwd=path.parent)
    finally:
        slot.close()
    output = log.read_text(errors="replace")
    # a singular matrix that gmin stepping recovers is only a warning
    bad = [line for line in output.splitlines() if any(word in line.lower() for word in ERROR_WORDS)
           and not line.startswith("Warning: singular matrix")]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"{path.name} failed (exit {done.returncode}): {' | '.join(bad[:2])}")
    return output, time.monotonic() - started


def figure(text, name):
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"no {name} in the log")


def step_result(data_path, input_na, iref_source, iref_sink, cint, vdd, settle, cycles):
    names = ["v(clk)", "v(we)", "v(xch.vint)", "v(xch.sum)", "v(xch.vsum)", "v(xch.d)"]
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
    vint = signals["v(xch.vint)"][window]
    sum_node = signals["v(xch.sum)"][window] - signals["v(xch.vsum)"][window]
    return {"input": input_na * 1e-9, "estimate": estimate, "we": we, "delay": delay,
            "vint_min": float(vint.min()), "vint_max": float(vint.max()),
            "sum_min": float(sum_node.min()), "sum_max": float(sum_node.max()),
            "ones": float(bits.mean())}


def main():
    args = parse()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    steps = [float(word) for word in args.steps.split(",")]
    if 0.0 not in steps:
        sys.exit("channel: the steps need a zero input")
    reset_end = (RESET_CYCLES + 0.25) * PERIOD
    stop = reset_end + (args.settle + args.cycles + 2) * PERIOD

    # write the decks
    common = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "root": ROOT, "vdd": vdd}
    decks = []
    for value in steps:
        name = f"{value:+.0f}na".replace("+0na", "0na")
        deck = folder / f"step_{name}.sp"
        deck.write_text(STEP_DECK.format(
            **common, name=name, vset=args.vset, input=f"{value}n", half=PERIOD / 2, high=PERIOD / 2 - 5e-9,
            period=PERIOD, reset_end=reset_end, reset_rise=reset_end + 5e-9, stop=stop,
            max_step=args.max_step, data=deck.with_suffix(".txt").name, options=SOLVER_OPTIONS,
            breakpoints=breakpoint_sources(PERIOD / 2, PERIOD, reset_end)))
        decks.append((value, deck))

    # run the block decks of the model, or the DAC deck alone, beside the steps, one thread each
    import sndr  # imported here, because sndr imports this module
    print(f"channel: {len(decks)} steps of {args.cycles} cycles and the "
          f"{'DAC deck' if args.no_model else 'block decks of the model'}", flush=True)
    with ThreadPoolExecutor(max_workers=len(decks) + 1) as pool:
        if args.no_model:
            iref_deck = folder / "iref.sp"
            iref_deck.write_text(IREF_DECK.format(
                **common, switch="30u", switch_end="30.005u", stop="60u", source_from="20u", source_to="29u",
                sink_from="50u", sink_to="59u", vint_dc=vdd / 2))
            block_job = pool.submit(run_deck, iref_deck)
        else:
            block_job = pool.submit(sndr.model_parameters, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd,
                                    folder, False, "channel")
        step_jobs = [(value, pool.submit(run_deck, deck)) for value, deck in decks]
        try:
            block = block_job.result()
            times = {}
            for value, job in step_jobs:
                _, seconds = job.result()
                times[value] = seconds
                print(f"channel: step {value:+.0f} nA took {seconds:.0f} s", flush=True)
        except (RuntimeError, stico.ModelError) as error:
            sys.exit(f"channel: {error}")

    # measure
    if args.no_model:
        params = None
        iref_source = -figure(block[0], "iref_source_a")
        iref_sink = figure(block[0], "iref_sink_a")
        cint = figure(block[0], "cint_f")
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
              f"ones {result['ones']:.3f}  WE {result['we']:.5f} V  VINT {result['vint_min']:.3f} to "
              f"{result['vint_max']:.3f} V  SUM-VSUM {result['sum_min'] * 1e3:+.1f} to {result['sum_max'] * 1e3:+.1f} mV  "
              f"delay {result['delay'] * 1e9:.1f} ns")
    inputs = [result["input"] for result in results]
    estimates = [result["estimate"] for result in results]
    zero = results[steps.index(0.0)]
    print(f"channel: Iref source {iref_source * 1e9:.2f} nA, sink {iref_sink * 1e9:.2f} nA, C_INT {cint * 1e12:.3f} pF")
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

    # run the noiseless model on the same inputs
    if params is None:
        return
    worst = 0.0
    for result in results:
        model = stico.mean_current(params, result["input"], settle=args.settle, cycles=args.cycles)
        error = (model - result["estimate"]) / iref * 100.0
        worst = max(worst, abs(error))
        print(f"channel: input {result['input'] * 1e9:+7.1f} nA  model {model * 1e9:+8.3f} nA  "
              f"transistors {result['estimate'] * 1e9:+8.3f} nA  difference {error:+.4f}% FS")
    print(f"channel: model with tau_D {params.tau_d * 1e9:.1f} ns, transition charge "
          f"{params.charge_rise * 1e15:+.3f}/{params.charge_fall * 1e15:+.3f} fC, VINT range "
          f"{params.range_low:+.3f} to {params.range_high:+.3f} V, from the block decks")
    print(f"model_error_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
