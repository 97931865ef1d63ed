"""Stico block decks of the model"""

import re
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

import runner
from model import stico

DAC_EDGES = 10
NOISE_MARKER = "noise v(vint) iredox dec 20 1 1.5k 1"

# the current steps of integrator_tran
INTEGRATOR_STEP = 320e-9

# The fixed seeds of the comparator's mismatch run. A model that stands for
# a chip takes the comparator offset as 3 sigma about the samples' mean, on
# the mean's side.
COMPARATOR_SEEDS = range(1, 9)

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
set num_threads=1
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


def iref_deck(header, netlist, vdd):
    """The DAC current and C_INT deck: source half from 20 to 29 us, sink half from 50 to 59 us."""
    return IREF_DECK.format(header=header, netlist=netlist, vdd=vdd, switch="30u", switch_end="30.005u",
                            stop="60u", source_from="20u", source_to="29u", sink_from="50u", sink_to="59u",
                            vint_dc=vdd / 2)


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


def set_bias(text, bias):
    """The integrator deck with VSUM, VTH and the OTA's bias current set to the given values."""
    for name, value in bias.items():
        lines = [line for line in text.splitlines() if line.startswith(f".param {name} = ")]
        if len(lines) != 1:
            raise RuntimeError(f"the integrator deck has {len(lines)} lines setting {name}")
        text = text.replace(lines[0], f".param {name} = {value:.6e}")
    return text


def mismatch_header(header, seed):
    """The corner's header with its MOS models drawn with mismatch, at a fixed seed."""
    text = Path(header).read_text()
    text = re.sub(r"^(\.lib \S+/cornerMOS(?:lv|hv)\.lib mos_[a-z]+)$", r"\1_mismatch", text, flags=re.M)
    if len(re.findall(r"^\.lib \S+/cornerMOS(?:lv|hv)\.lib mos_[a-z]+_mismatch$", text, flags=re.M)) != 2:
        raise RuntimeError(f"{header} names no low- and high-voltage MOS corner to draw with mismatch")
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeds == 0:
        text += f".option seed={seed}\n"
    return text


def comparator_offset(offsets):
    """The model's comparator offset: 3 sigma about the samples' mean, on the mean's side."""
    mean = float(np.mean(offsets))
    sigma = float(np.std(offsets, ddof=1))
    return mean + (3.0 * sigma if mean >= 0.0 else -3.0 * sigma), mean, sigma


def model_parameters(header, netlist, vdd, folder, noise=True, label="sndr", spread=True):
    """Run the block decks at one corner and return the model's parameters and the figures behind them.

    Without noise the noise deck is not run and the model is noiseless, as
    the transient benches are. With spread the comparator offset is the
    3-sigma of the mismatch run, for a model that stands for a chip; without
    it the offset is the nominal comparator's, for a model compared with a
    transistor run that has no mismatch.
    """
    # the bias first, whose VSUM, VTH and IINTA bias the integrator deck
    print(f"{label}: bias_op, then the other block decks for the model", flush=True)
    logs = {}
    bias_path = folder / "bias_op.sp"
    bias_path.write_text(runner.block_deck("bias_op.sp", header, netlist))
    logs["bias_op"], seconds, _ = runner.run_deck(bias_path)
    print(f"{label}: bias_op took {seconds:.0f} s", flush=True)
    bias = {name: runner.figure(logs["bias_op"], key)
            for name, key in (("vsum", "vsum_v"), ("vth", "vth_v"), ("ibias", "iinta_na"))}
    bias["ibias"] = abs(bias["ibias"]) * 1e-9

    biased = partial(set_bias, bias=bias)
    decks = {
        "integrator_op": runner.block_deck("integrator_op.sp", header, netlist, biased),
        "integrator_tran": runner.block_deck("integrator_tran.sp", header, netlist, biased),
        "iref": iref_deck(header, netlist, vdd),
        "dac_step": runner.block_deck("dac_step.sp", header, netlist),
        "comparator_tran": runner.block_deck("comparator_tran.sp", header, netlist),
        "sum_window": runner.block_deck("sum_window.sp", header, netlist),
        "conveyor_op": runner.block_deck("conveyor_op.sp", header, netlist),
    }
    if noise:
        decks["noise"] = runner.block_deck("noise.sp", header, netlist, add_density_dump)
    if spread:
        for seed in COMPARATOR_SEEDS:
            drawn = folder / f"header_mismatch_{seed}.spice"
            drawn.write_text(mismatch_header(header, seed))
            decks[f"comparator_offset_{seed}"] = runner.block_deck("comparator_offset.sp", drawn, netlist)
    else:
        decks["comparator_offset"] = runner.block_deck("comparator_offset.sp", header, netlist)
    paths = {}
    for name, text in decks.items():
        paths[name] = folder / f"{name}.sp"
        paths[name].write_text(text)

    # run the others two at a time on one thread each
    print(f"{label}: {len(paths)} more block decks", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(runner.run_deck, path) for name, path in paths.items()}
        for name, job in jobs.items():
            logs[name], seconds, _ = job.result()
            print(f"{label}: {name} took {seconds:.0f} s", flush=True)

    # read the DAC currents and C_INT
    iref_source = -runner.figure(logs["iref"], "iref_source_a")
    iref_sink = runner.figure(logs["iref"], "iref_sink_a")
    c_int = runner.figure(logs["iref"], "cint_f")

    # read the transition charges and the compliance currents
    rises, falls = dac_edges(logs["dac_step"])
    sources, sinks = compliance(logs["dac_step"])

    # check the comparator's decisions
    if runner.figure(logs["comparator_tran"], "decisions_ok") != 1:
        raise RuntimeError("the comparator bench decided a 1 mV cycle wrongly")
    tau_d = runner.figure(logs["comparator_tran"], "tau_d_ns") * 1e-9
    tresolve = runner.figure(logs["comparator_tran"], "tresolve_ns") * 1e-9

    # the comparator's switching point, over the mismatch samples or nominal
    if spread:
        offsets = [runner.figure(logs[f"comparator_offset_{seed}"], "offset_mv") * 1e-3
                   for seed in COMPARATOR_SEEDS]
        offset, offset_mean, offset_sigma = comparator_offset(offsets)
        print(f"{label}: comparator offset over {len(offsets)} mismatch samples: mean {offset_mean * 1e3:+.2f} mV, "
              f"sigma {offset_sigma * 1e3:.2f} mV; the model takes {offset * 1e3:+.2f} mV", flush=True)
    else:
        offset = runner.figure(logs["comparator_offset"], "offset_mv") * 1e-3
        print(f"{label}: nominal comparator offset {offset * 1e3:+.2f} mV, which the model takes", flush=True)

    # read the integrator's output swing, where VINT stops with SUM driven
    # 0.3 V past VSUM, and its gain
    vint_high = runner.figure(logs["integrator_op"], "vint_max_v")
    vint_low = runner.figure(logs["integrator_op"], "vint_min_v")
    gain_db = runner.figure(logs["integrator_op"], "gain_db_min")

    # SUM's lift per ampere, from the integrator's excursions under its 320 nA steps
    sum_lift = 0.5 * (runner.figure(logs["integrator_tran"], "sum_pos_mv")
                      + runner.figure(logs["integrator_tran"], "sum_neg_mv")) * 1e-3
    sum_resistance = sum_lift / INTEGRATOR_STEP

    # read the SUM window, the reset level and the conveyor's offset
    sum_low = runner.figure(logs["sum_window"], "sum_low_mv") * 1e-3
    sum_high = runner.figure(logs["sum_window"], "sum_high_mv") * 1e-3
    reset_level = runner.figure(logs["bias_op"], "vsum_v") - runner.figure(logs["bias_op"], "vth_v")
    input_offset = runner.figure(logs["conveyor_op"], "offset_na") * 1e-9

    # fit the noise densities
    white = flicker = sink_white = sink_flicker = 0.0
    if noise:
        noise_total = runner.figure(logs["noise"], "inoise_pa") * 1e-12
        sink_total = runner.figure(logs["noise"], "dac_sink_pa") * 1e-12
        white, flicker = stico.fit_density(*read_density(folder / "density_both.txt"))
        sink_white, sink_flicker = stico.fit_density(*read_density(folder / "density_sink.txt"))
        for name, fitted, total in (("both halves", stico.band_noise(white, flicker), noise_total),
                                    ("sink half", stico.band_noise(sink_white, sink_flicker), sink_total)):
            print(f"{label}: noise, {name}: fit {fitted * 1e12:.2f} pA against {total * 1e12:.2f} pA from .noise")
            if abs(fitted - total) > NOISE_FIT_TOLERANCE * total:
                raise RuntimeError(f"the {name} density fit misses the deck's integrated noise")

    # The sink half's whole noise is taken as noise common to both halves,
    # which bounds the reference's share.
    values = {
        "iref_source": iref_source, "iref_sink": iref_sink, "c_int": c_int,
        "range_low": vint_low - vdd / 2, "range_high": vint_high - vdd / 2, "gain_db": gain_db,
        "sum_low": sum_low, "sum_high": sum_high, "reset_level": reset_level, "input_offset": input_offset,
        "sum_resistance": sum_resistance,
        "offset": offset, "tau_d": tau_d,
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
