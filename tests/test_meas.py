"""Stico measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import meas  # noqa: E402

T = meas.PERIOD_S
IREF = 320e-9
CINT = 4e-12


def ideal_loop(current, cycles, iref_source=IREF, iref_sink=IREF, start_charge=0.0):
    """First-order loop: bit 1 sinks, charge is C_INT * (VSUM - VINT) after each cycle."""
    charge = [start_charge]
    bits = []
    for _ in range(cycles):
        bit = 1 if charge[-1] > 0 else 0
        dac = -iref_sink if bit else iref_source
        charge.append(charge[-1] + (current + dac) * T)
        bits.append(bit)
    return np.array(bits), np.array(charge)


def window(bits, charge, first, count):
    edges = (np.arange(count + 1) + first) * T
    return edges, bits[first:first + count], charge[first], charge[first + count]


@pytest.mark.parametrize("current", [0.0, 20e-9, -20e-9, 200e-9, -250e-9, 250e-9])
def test_ideal_bitstream_gives_its_input(current):
    print(f"ideal loop at {current * 1e9:+.0f} nA")
    bits, charge = ideal_loop(current, 300)
    estimate = meas.mean_input(*window(bits, charge, 32, 256), IREF, IREF)
    assert estimate == pytest.approx(current, abs=1e-15)


def test_estimate_catches_factor_two_sign_and_swapped_edges():
    current = 137e-9
    bits, charge = ideal_loop(current, 300, start_charge=-0.9 * IREF * T)
    edges, window_bits, start, end = window(bits, charge, 0, 255)
    good = meas.mean_input(edges, window_bits, start, end, IREF, IREF)
    assert good == pytest.approx(current, rel=1e-9)
    halved = meas.mean_input(edges, window_bits, start, end, IREF / 2, IREF / 2)
    assert abs(halved - current) > 0.3 * current
    inverted = meas.mean_input(edges, 1 - window_bits, start, end, IREF, IREF)
    assert abs(inverted - current) > 0.3 * current
    swapped = meas.mean_input(edges, window_bits, end, start, IREF, IREF)
    assert abs(swapped - current) > 1e-9


def test_unequal_dac_halves_shift_only_the_offset():
    source, sink = 330e-9, 310e-9
    estimates = []
    for current in (-200e-9, 0.0, 200e-9):
        bits, charge = ideal_loop(current, 300, source, sink)
        estimates.append(meas.mean_input(*window(bits, charge, 32, 256), source, sink))
    assert estimates == pytest.approx([-200e-9, 0.0, 200e-9], abs=1e-15)
    swapped = []
    for current in (-200e-9, 0.0, 200e-9):
        bits, charge = ideal_loop(current, 300, source, sink)
        swapped.append(meas.mean_input(*window(bits, charge, 32, 256), sink, source))
    assert swapped[1] == pytest.approx(source - sink, rel=1e-9)
    assert meas.gain_error_pct([-200e-9, 0.0, 200e-9], swapped, 320e-9) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_picks_the_worst_in_either_order():
    inputs = [0.0, 100e-9, -100e-9]
    high_first = [5e-9, 109e-9, -97e-9]
    low_first = [5e-9, 107e-9, -99e-9]
    assert meas.gain_error_pct(inputs, high_first, 200e-9) == pytest.approx(2.0)
    assert meas.gain_error_pct(inputs, low_first, 200e-9) == pytest.approx(2.0)
    assert meas.gain_error_pct(inputs[::-1], high_first[::-1], 200e-9) == pytest.approx(2.0)
    assert meas.gain_error_pct(inputs, high_first, 100e-9) == pytest.approx(4.0)


def test_worst_shift_in_either_order():
    assert meas.worst_shift([0, 1, -1], [0.8, 0.8003, 0.7990]) == pytest.approx(1.0e-3)
    assert meas.worst_shift([0, 1, -1], [0.8, 0.7990, 0.8003]) == pytest.approx(1.0e-3)


def test_crossings_find_the_named_edge():
    time = np.linspace(0, 3.9e-6, 3901)
    square = np.where((time % 2e-6) < 1e-6, 0.0, 1.2)
    rising = meas.crossings(time, square, 0.6, rising=True)
    falling = meas.crossings(time, square, 0.6, rising=False)
    assert rising == pytest.approx([1e-6, 3e-6], abs=2e-9)
    assert falling == pytest.approx([2e-6], abs=2e-9)


def test_loop_delay_from_clock_to_bit():
    clock = np.arange(10) * T
    bits = clock[[1, 2, 5, 7]] + 60e-9
    assert meas.loop_delay(clock, bits) == pytest.approx(60e-9)
    with pytest.raises(meas.MeasurementError):
        meas.loop_delay(clock, np.array([]))
    with pytest.raises(meas.MeasurementError):
        meas.loop_delay(clock, clock[[1, 2]] + 0.7 * T)


def test_a_bit_change_between_edges_fails():
    clock = np.arange(10) * T
    bits = np.sort(np.append(clock[[1, 2, 5, 7]] + 60e-9, clock[3] + 900e-9))
    with pytest.raises(meas.MeasurementError, match="from the update edge"):
        meas.loop_delay(clock, bits)


def test_bad_windows_fail():
    bits, charge = ideal_loop(50e-9, 40)
    edges, window_bits, start, end = window(bits, charge, 0, 32)
    with pytest.raises(meas.MeasurementError):
        meas.mean_input(edges[:-1], window_bits, start, end, IREF, IREF)
    with pytest.raises(meas.MeasurementError):
        meas.mean_input(edges * 1.5, window_bits, start, end, IREF, IREF)
    with pytest.raises(meas.MeasurementError):
        meas.mean_input(edges, window_bits * 2, start, end, IREF, IREF)
    with pytest.raises(meas.MeasurementError):
        meas.mean_input(edges, window_bits, start, end, 0.0, IREF)
    with pytest.raises(meas.MeasurementError):
        meas.gain_error_pct([1e-9, 2e-9], [1e-9, 2e-9], IREF)
    with pytest.raises(meas.MeasurementError):
        meas.worst_shift([0, 1], [0.8])


def test_missing_or_garbled_wrdata_fails(tmp_path):
    names = ["v(clk)", "v(xch.d)"]
    with pytest.raises(meas.MeasurementError):
        meas.read_wrdata(tmp_path / "absent.txt", names)
    good = tmp_path / "good.txt"
    good.write_text(" time v(clk) v(xch.d)\n 0 0 0\n 1e-9 1.2 0\n")
    time, signals = meas.read_wrdata(good, names)
    assert signals["v(clk)"][1] == pytest.approx(1.2)
    cases = {
        "no_header.txt": " 0 0 0\n 1e-9 1.2 0\n",
        "missing_column.txt": " time v(clk)\n 0 0\n 1e-9 1.2\n",
        "garbled.txt": " time v(clk) v(xch.d)\n 0 0 0\n 1e-9 x 0\n",
        "ragged.txt": " time v(clk) v(xch.d)\n 0 0 0\n 1e-9 1.2\n",
        "nan.txt": " time v(clk) v(xch.d)\n 0 0 0\n 1e-9 nan 0\n",
        "backwards.txt": " time v(clk) v(xch.d)\n 1e-9 0 0\n 0 1.2 0\n",
        "empty.txt": "",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(meas.MeasurementError):
            meas.read_wrdata(path, names)
