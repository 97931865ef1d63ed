"""Stico loop model"""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy import optimize

from model import meas
from model.decimator import FULL_SCALE, RATIO, sinc2

PERIOD = meas.PERIOD_S
CLOCK = 1.0 / PERIOD
OUTPUT_RATE = CLOCK / RATIO
BAND = 1.5e3
TONE_LIMIT = 600.0
FFT_LENGTH = 1024
SETTLING_CODES = 4


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Loop parameters in SI units. Charges are into SUM, voltages about VTH or VSUM."""

    iref_source: float
    iref_sink: float
    c_int: float
    range_low: float
    range_high: float
    gain_db: float
    sum_low: float
    sum_high: float
    reset_level: float
    offset: float
    tau_d: float
    charge_rise: float
    charge_fall: float
    noise_white: float
    noise_flicker: float
    gain_noise_white: float
    gain_noise_flicker: float
    input_offset: float = 0.0
    sum_resistance: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ModelError(f"{field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ModelError(f"{field.name} is not finite")
            object.__setattr__(self, field.name, float(value))

        # check the physical ranges
        checks = [
            ("iref_source", 10e-9 < self.iref_source < 10e-6),
            ("iref_sink", 10e-9 < self.iref_sink < 10e-6),
            ("c_int", 0.1e-12 < self.c_int < 100e-12),
            ("range_low", -2.0 < self.range_low < 0.0),
            ("range_high", 0.0 < self.range_high < 2.0),
            ("gain_db", 0.0 < self.gain_db < 300.0),
            ("sum_low", -1.0 < self.sum_low < 0.0),
            ("sum_high", 0.0 < self.sum_high < 1.0),
            ("reset_level", self.range_low <= self.reset_level <= self.range_high),
            ("offset", self.range_low < self.offset < self.range_high),
            ("tau_d", 0.0 <= self.tau_d < PERIOD),
            ("charge_rise", abs(self.charge_rise) < 0.01 * self.iref_sink * PERIOD),
            ("charge_fall", abs(self.charge_fall) < 0.01 * self.iref_source * PERIOD),
            ("noise_white", self.noise_white >= 0.0),
            ("noise_flicker", self.noise_flicker >= 0.0),
            ("gain_noise_white", self.gain_noise_white >= 0.0),
            ("gain_noise_flicker", self.gain_noise_flicker >= 0.0),
            ("input_offset", abs(self.input_offset) < 0.1 * min(self.iref_source, self.iref_sink)),
            ("sum_resistance", 0.0 <= self.sum_resistance < 1e7),
        ]
        bad = [name for name, good in checks if not good]
        if bad:
            raise ModelError(f"out of range: {', '.join(f'{name} = {getattr(self, name):.4g}' for name in bad)}")

    @classmethod
    def from_mapping(cls, values):
        """Parameters from a mapping of names to numbers or numeric strings."""
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        extra = [name for name in values if name not in names]
        if missing or extra:
            raise ModelError(f"missing {missing}, unknown {extra}")
        parsed = {}
        for name in names:
            value = values[name]
            if isinstance(value, str):
                try:
                    value = float(value)
                except ValueError:
                    raise ModelError(f"{name} is {value!r}, not a number") from None
            parsed[name] = value
        return cls(**parsed)

    @classmethod
    def ideal(cls, iref=320e-9, c_int=4e-12, tau_d=0.04 * PERIOD):
        """A loop with equal halves, no clipping, no charge injection and no noise."""
        return cls(iref_source=iref, iref_sink=iref, c_int=c_int, range_low=-1.9, range_high=1.9,
                   gain_db=280.0, sum_low=-0.9, sum_high=0.9, reset_level=0.0, offset=0.0, tau_d=tau_d,
                   charge_rise=0.0, charge_fall=0.0, noise_white=0.0, noise_flicker=0.0,
                   gain_noise_white=0.0, gain_noise_flicker=0.0)

    @property
    def full_scale(self):
        return 0.5 * (self.iref_source + self.iref_sink)


@dataclass
class Trace:
    """Loop state per cycle; a second axis, where present, is the run."""

    bits: np.ndarray
    charge: np.ndarray
    vint: np.ndarray
    sum: np.ndarray
    update_delay: float
    vint_cycle: np.ndarray
    sum_cycle: np.ndarray


def fit_density(frequency, density):
    """White and 1/f terms (A^2/Hz and A^2) of a measured density in A/rtHz, fitted in relative terms."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 4:
        raise ModelError("a density needs matching frequency and value columns, four points at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("a density point is not finite")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ModelError("a density point is not positive")
    power = density ** 2
    terms = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) / power[:, None]
    (white, flicker), _ = optimize.nnls(terms, np.ones_like(frequency))
    return white, flicker


def band_noise(white, flicker, low=1.0, high=BAND):
    """Rms of a white plus 1/f density integrated from low to high."""
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


def shaped_noise(rng, white, flicker, cycles, runs):
    """Per-cycle mean of a noise of density white + flicker/f, one column a run."""
    if white == 0.0 and flicker == 0.0:
        return np.zeros((cycles, runs))
    frequency = np.fft.rfftfreq(cycles, PERIOD)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt((white + flicker / frequency[1:]) * CLOCK / 2.0)
    spectrum = np.fft.rfft(rng.standard_normal((cycles, runs)), axis=0)
    return np.fft.irfft(spectrum * shape[:, None], n=cycles, axis=0)


def run_loop(params, current, seed=1, falling_edge=False):
    """Run the loop from reset for an input current per cycle (A).

    current is one value per cycle, or a cycles x runs array. Cycle n
    decides at its CLK rise, the DAC keeps the previous bit for the update
    delay and then takes the new one, with the transition charge at the
    switch. charge is C_INT * (SUM - VINT) at each update edge.
    """
    current = np.asarray(current, dtype=float)
    single = current.ndim == 1
    if single:
        current = current[:, None]
    if current.ndim != 2 or current.shape[0] < 2 or not np.all(np.isfinite(current)):
        raise ModelError("the input must be finite, one value per cycle, two cycles at least")
    cycles, runs = current.shape
    p = params
    delay = 0.5 * PERIOD if falling_edge else p.tau_d

    # draw the noise sequences
    rng = np.random.default_rng(seed)
    noise = shaped_noise(rng, p.noise_white, p.noise_flicker, cycles, runs)
    gain = 1.0 + shaped_noise(rng, p.gain_noise_white, p.gain_noise_flicker, cycles, runs)
    drive = current + noise + p.input_offset

    # Limit the charge where VINT ends its range and SUM leaves its window.
    # Below the window the NMOS sinks on SUM leave saturation and their
    # charge is lost. Above it the pass device runs out of drain voltage,
    # so the cell's charge stays on the cell (held) and comes back once
    # SUM is inside the window again.
    lowest = p.c_int * (p.reset_level - p.range_high + p.sum_low)
    highest = p.c_int * (p.reset_level - p.range_low + p.sum_high)

    def limit(charge, held):
        """Return the held charge to SUM, hold what is past the top, and drop what is past the bottom, in place."""
        charge += held
        np.maximum(charge - highest, 0.0, out=held)
        np.minimum(np.maximum(charge, lowest, out=charge), highest, out=charge)

    follow = 1.0 / (1.0 + 10.0 ** (-p.gain_db / 20.0))

    # VINT below VTH plus the offset is a charge above this threshold. The
    # integrator lags a current into SUM, which lifts SUM and VINT together
    # by sum_resistance times that current without moving the charge.
    threshold = p.c_int * (p.reset_level - p.offset / follow)

    # split each cycle's input charge at the update edge
    early = drive * delay
    late = drive * (PERIOD - delay)

    charge = np.zeros(runs)
    held = np.zeros(runs)
    previous = np.zeros(runs, dtype=bool)
    level = np.full(runs, p.iref_source)
    bits = np.zeros((cycles, runs), dtype=bool)
    at_edge = np.zeros((cycles, runs))
    at_update = np.zeros((cycles, runs))
    flowing = np.zeros((4, cycles, runs))
    before = np.zeros(runs)
    injects = p.charge_rise != 0.0 or p.charge_fall != 0.0
    for n in range(cycles):
        at_edge[n] = charge

        # decide at the CLK rise on VINT as lifted by the current just before it
        bit = charge > threshold + p.c_int * p.sum_resistance * before / follow
        bits[n] = bit
        flowing[0, n] = before
        flowing[1, n] = drive[n] + level * gain[n]

        # keep the previous packet until the update edge
        charge += early[n] + level * gain[n] * delay
        limit(charge, held)

        # add the transition charge at the switch
        if injects:
            charge += (bit ^ previous) * np.where(bit, p.charge_rise, p.charge_fall)
        at_update[n] = charge
        flowing[2, n] = drive[n] + level * gain[n]

        # run the new packet to the next CLK rise
        level = np.where(bit, -p.iref_sink, p.iref_source)
        flowing[3, n] = drive[n] + level * gain[n]
        before = flowing[3, n]
        charge += late[n] + level * gain[n] * (PERIOD - delay)
        limit(charge, held)
        previous = bit

    # find VINT and SUM just before and after the decision and update edges
    states = np.stack([at_edge, at_edge, at_update, at_update])
    vint = np.clip((p.reset_level - states / p.c_int) * follow + p.sum_resistance * flowing,
                   p.range_low, p.range_high)
    sum_node = states / p.c_int - p.reset_level + vint
    trace = Trace(bits=bits.astype(np.int8), charge=at_update,
                  vint=np.stack([vint.min(axis=(0, 1)), vint.max(axis=(0, 1))]),
                  sum=np.stack([sum_node.min(axis=(0, 1)), sum_node.max(axis=(0, 1))]), update_delay=delay,
                  vint_cycle=vint, sum_cycle=sum_node)
    if single:
        trace.bits, trace.charge = trace.bits[:, 0], at_update[:, 0]
        trace.vint, trace.sum = trace.vint[:, 0], trace.sum[:, 0]
        trace.vint_cycle, trace.sum_cycle = trace.vint_cycle[..., 0], trace.sum_cycle[..., 0]
    return trace


def mean_current(params, current, settle=32, cycles=256, seed=1, falling_edge=False):
    """Mean input over a window of whole cycles, measured as on the transistors."""
    if settle < 0 or cycles < 1:
        raise ModelError("settle must be 0 or more and the window one cycle at least")
    trace = run_loop(params, np.full(settle + cycles + 1, float(current)), seed=seed, falling_edge=falling_edge)
    edges = (np.arange(cycles + 1) + settle) * PERIOD + trace.update_delay
    bits = trace.bits[settle:settle + cycles]
    return meas.mean_input(edges, bits, trace.charge[settle], trace.charge[settle + cycles],
                           params.iref_source, params.iref_sink)


def step_figures(params, current, settle=32, cycles=256, seed=1):
    """Mean input, ones density and the VINT and SUM excursions over a step's window, as the channel bench reads them.

    VINT is about VTH and SUM about VSUM. The excursions are taken at the
    decision and update edges, where the model's piecewise-linear states
    turn.
    """
    if settle < 0 or cycles < 1:
        raise ModelError("settle must be 0 or more and the window one cycle at least")
    trace = run_loop(params, np.full(settle + cycles + 1, float(current)), seed=seed)
    edges = (np.arange(cycles + 1) + settle) * PERIOD + trace.update_delay
    bits = trace.bits[settle:settle + cycles]
    window = slice(settle, settle + cycles + 1)
    vint = trace.vint_cycle[:, window]
    sum_node = trace.sum_cycle[:, window]
    return {"estimate": meas.mean_input(edges, bits, trace.charge[settle], trace.charge[settle + cycles],
                                        params.iref_source, params.iref_sink),
            "ones": float(bits.mean()), "vint_min": float(vint.min()), "vint_max": float(vint.max()),
            "sum_min": float(sum_node.min()), "sum_max": float(sum_node.max())}


def tone(frequency, length=FFT_LENGTH):
    """FFT bin and frequency of the coherent tone nearest the asked frequency."""
    if not 0 < frequency <= TONE_LIMIT:
        raise ModelError(f"the tone must lie above 0 and at most {TONE_LIMIT:.0f} Hz")
    bin_number = max(3, round(frequency * length / OUTPUT_RATE))
    return bin_number, bin_number * OUTPUT_RATE / length


def sine_input(amplitude, frequency, phase, cycles):
    """Mean of a sine over each clock cycle, one column per amplitude and phase pair."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    phase = np.atleast_1d(np.asarray(phase, dtype=float))
    omega = 2.0 * np.pi * frequency
    start = np.arange(cycles)[:, None] * PERIOD
    return amplitude * (np.cos(omega * start + phase) - np.cos(omega * (start + PERIOD) + phase)) / (omega * PERIOD)


def code_times(count, skip=0):
    """Time of the centre of each sinc2 word's window, counted from reset."""
    return (np.arange(count) + skip + 1) * RATIO * PERIOD


def spectrum(codes):
    """Hann-windowed power spectrum of codes; a full-scale sine on a bin reads 1 there."""
    codes = np.asarray(codes, dtype=float)
    length = len(codes)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(length) / length)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    full_scale = (FULL_SCALE * np.sum(window) / 2.0) ** 2
    return np.fft.rfftfreq(length, 1.0 / OUTPUT_RATE), power / full_scale


def sndr_parts(codes, bin_number):
    """Signal and noise power of one record of codes, the tone on bin_number."""
    frequency, power = spectrum(codes)
    if not 3 <= bin_number < len(power) - 2 or frequency[bin_number] > TONE_LIMIT:
        raise ModelError(f"tone bin {bin_number} is outside the band")
    band = (frequency <= BAND) & (np.arange(len(power)) >= 3)
    signal = power[bin_number - 1:bin_number + 2].sum()
    noise = power[band].sum() - signal
    return signal, noise


def codes_gain(codes, amplitude, frequency, phase, full_scale, skip):
    """Gain of the codes against the input sine, from a fit at the words' centres."""
    times = code_times(len(codes), skip)
    reference = np.sin(2.0 * np.pi * frequency * times + phase)
    scaled = (np.asarray(codes, dtype=float) / FULL_SCALE) * full_scale
    scaled = scaled - scaled.mean()
    return float(np.dot(scaled, reference) / np.dot(reference, reference) / amplitude)


def score(bits, amplitude, frequency, phase, bin_number, full_scale, length=FFT_LENGTH):
    """Signal power, noise power and spectrum of one run's bits, checked against its input sine."""
    codes = sinc2(bits)[SETTLING_CODES:SETTLING_CODES + length]
    if len(codes) != length:
        raise ModelError(f"the run gave {len(codes)} codes after settling, not {length}")
    signal, noise = sndr_parts(codes, bin_number)

    # reject a record whose tone has the wrong sign or scale
    gain = codes_gain(codes, amplitude, frequency, phase, full_scale, SETTLING_CODES)
    if signal > noise and not 0.7 < gain < 1.4:
        raise ModelError(f"the codes follow the input sine with a gain of {gain:.3f}")
    return signal, noise, spectrum(codes)[1]


def measure(params, amplitudes_dbfs, frequency=100.0, phases=4, length=FFT_LENGTH, seed=1,
            falling_edge=False, batch=48, progress=None):
    """SNDR in dB at each amplitude (dBFS) of a sine, with the spectrum of each point.

    Each point sums the signal and noise power of several runs whose tones
    start at evenly spread phases, because an ideal first-order loop never
    forgets its start and one run's figure spreads by about 2 dB.
    """
    amplitudes_dbfs = np.atleast_1d(np.asarray(amplitudes_dbfs, dtype=float))
    if amplitudes_dbfs.ndim != 1 or len(amplitudes_dbfs) == 0 or not np.all(np.isfinite(amplitudes_dbfs)):
        raise ModelError("amplitudes must be finite values in dBFS")
    if np.any(amplitudes_dbfs > 0.0):
        raise ModelError("an amplitude lies above full scale")
    if phases < 1 or length < 64:
        raise ModelError("need one phase and 64 codes at least")
    bin_number, frequency = tone(frequency, length)
    cycles = (length + SETTLING_CODES + 2) * RATIO
    pairs = [(index, phase) for index in range(len(amplitudes_dbfs)) for phase in range(phases)]
    seeds = np.random.SeedSequence(seed).spawn(math.ceil(len(pairs) / batch))
    signal = np.zeros(len(amplitudes_dbfs))
    noise = np.zeros(len(amplitudes_dbfs))
    power = None
    ranges = {"vint": [np.inf, -np.inf], "sum": [np.inf, -np.inf]}

    for start in range(0, len(pairs), batch):
        chunk = pairs[start:start + batch]
        amplitude = params.full_scale * 10.0 ** (amplitudes_dbfs[[index for index, _ in chunk]] / 20.0)
        phase = 2.0 * np.pi * np.array([number for _, number in chunk]) / phases
        current = sine_input(amplitude, frequency, phase, cycles)

        # run the loop and score each run
        trace = run_loop(params, current, seed=seeds[start // batch], falling_edge=falling_edge)
        for name in ranges:
            values = getattr(trace, name)
            ranges[name] = [min(ranges[name][0], values[0].min()), max(ranges[name][1], values[1].max())]
        for column, (index, _) in enumerate(chunk):
            part_signal, part_noise, record = score(trace.bits[:, column], amplitude[column], frequency,
                                                    phase[column], bin_number, params.full_scale, length)
            signal[index] += part_signal
            noise[index] += part_noise
            if power is None:
                power = np.zeros((len(amplitudes_dbfs), len(record)))
            power[index] += record / phases
        if progress:
            progress(min(start + batch, len(pairs)), len(pairs))

    if np.any(noise <= 0.0):
        raise ModelError("no noise in the band, the record is not a converter's")
    sndr = 10.0 * np.log10(signal / noise)
    frequencies = np.fft.rfftfreq(length, 1.0 / OUTPUT_RATE)
    return {"amplitude_dbfs": amplitudes_dbfs, "sndr_db": sndr, "frequency": frequency, "bin": bin_number,
            "spectrum_frequency": frequencies, "spectrum_db": 10.0 * np.log10(np.maximum(power, 1e-30)),
            "vint_range": ranges["vint"], "sum_range": ranges["sum"]}


def peak(result):
    """Highest SNDR of a sweep, and its amplitude."""
    index = int(np.argmax(result["sndr_db"]))
    return float(result["sndr_db"][index]), float(result["amplitude_dbfs"][index])


def dynamic_range(result, below=-20.0, points=3):
    """Distance from full scale to the amplitude where SNDR reaches 0 dB.

    The crossing is extrapolated on a slope of 1 dB/dB from the points at
    or below the given amplitude, which sit on the noise floor.
    """
    amplitude = np.asarray(result["amplitude_dbfs"])
    sndr = np.asarray(result["sndr_db"])
    low = (amplitude <= below) & (sndr > 0.0)
    if np.count_nonzero(low) < points:
        raise ModelError(f"need {points} points at or below {below:.0f} dBFS with SNDR above 0 dB")
    return float(np.mean(sndr[low] - amplitude[low]))
