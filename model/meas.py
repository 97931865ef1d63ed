"""Stico channel measurements"""

import math

import numpy as np

PERIOD_S = 1.0 / 384e3


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no wrdata header with a time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column for {', '.join(missing)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasurementError(f"{path}: ragged or empty table")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: data[:, header.index(name)] for name in names}


def crossings(time, value, level, rising):
    """Times at which value crosses level, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def interpolate(time, value, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError("a sample time lies outside the simulated span")
    return np.interp(at, time, value)


def loop_delay(clock_edges, bit_edges, period=PERIOD_S, tolerance=10e-9):
    """Median delay from each bit change back to the clock edge before it.

    Every change must lie within tolerance of that median, so that a latch
    that flips between edges fails the run instead of miscounting a bit.
    """
    if len(bit_edges) == 0:
        raise MeasurementError("the bit never changes, so the loop delay is unknown")
    delays = []
    for edge in bit_edges:
        before = clock_edges[clock_edges <= edge]
        if len(before):
            delays.append(edge - before[-1])
    if not delays:
        raise MeasurementError("no bit change follows a clock edge")
    delay = float(np.median(delays))
    if not 0 < delay < 0.5 * period:
        raise MeasurementError(f"loop delay {delay * 1e9:.1f} ns is outside half a period")
    stray = [value for value in delays if abs(value - delay) > tolerance]
    if stray:
        raise MeasurementError(f"{len(stray)} bit changes lie more than {tolerance * 1e9:.0f} ns "
                               f"from the update edge, the first {stray[0] * 1e9:.1f} ns after a clock edge")
    return delay


def mean_input(update_edges, bits, charge_start, charge_end, iref_source, iref_sink, period=PERIOD_S):
    """Mean input current over a window of whole cycles.

    Each bit is the DAC state for one cycle between update edges: 1 sinks
    iref_sink from SUM, 0 sources iref_source into it. The charge terms are
    C_INT * (VSUM_node - VINT) at the window's first and last update edge.
    """
    bits = np.asarray(bits)
    if len(update_edges) != len(bits) + 1:
        raise MeasurementError("a window needs one more update edge than bits")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasurementError("bits must be 0 or 1")
    if iref_source <= 0 or iref_sink <= 0:
        raise MeasurementError("DAC currents must be positive")
    duration = update_edges[-1] - update_edges[0]
    cycles = len(bits)
    if not math.isclose(duration, cycles * period, rel_tol=0.02):
        raise MeasurementError("the window is not a whole number of clock periods")
    ones = int(np.sum(bits))
    zeros = cycles - ones
    dac_charge = (zeros * iref_source - ones * iref_sink) * period
    return ((charge_end - charge_start) - dac_charge) / duration


def gain_error_pct(inputs, estimates, full_scale):
    """Worst error of estimate against input, offset at zero removed, in % of full scale."""
    inputs = np.asarray(inputs, dtype=float)
    estimates = np.asarray(estimates, dtype=float)
    if inputs.shape != estimates.shape or inputs.size < 2:
        raise MeasurementError("need matching inputs and estimates, two at least")
    zero = np.nonzero(inputs == 0)[0]
    if len(zero) != 1:
        raise MeasurementError("exactly one input must be zero")
    if full_scale <= 0:
        raise MeasurementError("full scale must be positive")
    offset = estimates[zero[0]]
    errors = (estimates - offset) - inputs
    return float(np.max(np.abs(errors)) / full_scale * 100.0)


def worst_shift(inputs, levels):
    """Largest distance of any level from the level at zero input."""
    inputs = np.asarray(inputs, dtype=float)
    levels = np.asarray(levels, dtype=float)
    zero = np.nonzero(inputs == 0)[0]
    if inputs.shape != levels.shape or len(zero) != 1:
        raise MeasurementError("need matching inputs and levels with exactly one zero input")
    return float(np.max(np.abs(levels - levels[zero[0]])))
