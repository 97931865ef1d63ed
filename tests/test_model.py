"""Stico loop model tests"""

import dataclasses
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import meas, stico  # noqa: E402
from model.decimator import FULL_SCALE  # noqa: E402

T = stico.PERIOD
IREF = 320e-9
SWAPPED_DAC = ROOT / "tests" / "cases" / "model_swapped_dac.patch"

# Ideal first-order loop at OSR 128 with tau_D of 4% of T, after sinc2,
# for a 100 Hz tone, from the design review of the plan.
REFERENCE_DB = {-3.0: 63.7, -1.0: 66.6}


def slow_like():
    """Parameters near the slow corner's block figures."""
    return stico.Parameters(
        iref_source=278.7e-9, iref_sink=277.9e-9, c_int=4.0e-12, range_low=-0.366, range_high=0.379,
        gain_db=52.1, sum_low=-0.10, sum_high=0.20, reset_level=-0.14, offset=1e-3, tau_d=86e-9,
        charge_rise=1.7e-15, charge_fall=-0.96e-15, noise_white=6e-25, noise_flicker=0.0,
        gain_noise_white=1e-11, gain_noise_flicker=0.0)


def mapping(params):
    return {field.name: getattr(params, field.name) for field in dataclasses.fields(params)}


@pytest.mark.parametrize("current", [0.0, 20e-9, -20e-9, 200e-9, -250e-9, 250e-9])
def test_ideal_loop_gives_its_input(current):
    print(f"ideal loop at {current * 1e9:+.0f} nA")
    estimate = stico.mean_current(stico.Parameters.ideal(), current)
    assert estimate == pytest.approx(current, abs=1e-15)


def test_transition_charge_adds_its_known_share():
    params = dataclasses.replace(stico.Parameters.ideal(), charge_rise=1.7e-15, charge_fall=-0.9e-15)
    for current in (0.0, 137e-9, -61e-9):
        print(f"transition charge at {current * 1e9:+.0f} nA")
        trace = stico.run_loop(params, np.full(289, current))
        before, after = trace.bits[32:288], trace.bits[33:289]
        rises = np.count_nonzero((after == 1) & (before == 0))
        falls = np.count_nonzero((after == 0) & (before == 1))
        assert rises + falls > 20
        expected = current + (rises * 1.7e-15 - falls * 0.9e-15) / (256 * T)
        estimate = stico.mean_current(params, current)
        assert estimate == pytest.approx(expected, abs=1e-15)
        assert abs(estimate - current) > 1e-12


def test_two_tone_record_has_its_known_sndr():
    print("two tones on their bins")
    index = np.arange(stico.FFT_LENGTH)
    for main, spur, expected in ((0.5, 0.005, 40.0), (0.5, 0.01, 33.979), (0.25, 0.005, 33.979)):
        codes = FULL_SCALE * (main * np.sin(2 * np.pi * 34 * index / stico.FFT_LENGTH)
                              + spur * np.sin(2 * np.pi * 211 * index / stico.FFT_LENGTH + 0.3))
        signal, noise = stico.sndr_parts(codes, 34)
        assert 10 * math.log10(signal / noise) == pytest.approx(expected, abs=1e-3)
    frequency, power = stico.spectrum(FULL_SCALE * np.sin(2 * np.pi * 34 * index / stico.FFT_LENGTH))
    assert power[34] == pytest.approx(1.0, rel=1e-9)
    assert power[33:36].sum() == pytest.approx(1.5, rel=1e-9)
    assert frequency[34] == pytest.approx(34 * stico.OUTPUT_RATE / stico.FFT_LENGTH)


def test_ideal_loop_meets_the_reference_figures():
    print("ideal loop at -3 and -1 dBFS, 16 phases")
    result = stico.measure(stico.Parameters.ideal(), list(REFERENCE_DB), phases=16)
    for amplitude, sndr in zip(result["amplitude_dbfs"], result["sndr_db"]):
        print(f"  {amplitude:.0f} dBFS: {sndr:.2f} dB against {REFERENCE_DB[amplitude]:.1f} dB")
        assert sndr == pytest.approx(REFERENCE_DB[amplitude], abs=0.5)


def test_half_period_retiming_loses_3_db():
    amplitudes = [-4, -3, -2, -1.5, -1, -0.5]
    peaks = {}
    for falling in (False, True):
        print(f"peak SNDR, DAC on the {'falling' if falling else 'delayed rising'} edge")
        result = stico.measure(stico.Parameters.ideal(), amplitudes, phases=3, length=512, falling_edge=falling)
        peaks[falling], _ = stico.peak(result)
        print(f"  {peaks[falling]:.2f} dB")
    assert peaks[False] - peaks[True] >= 3.0


def test_slow_like_parameters_stay_near_the_ideal_peak():
    print("slow-like parameters against the ideal loop at -1 dBFS")
    ideal = stico.measure(stico.Parameters.ideal(iref=278e-9, tau_d=86e-9), [-1], phases=4, length=512)
    real = stico.measure(slow_like(), [-1], phases=4, length=512)
    print(f"  ideal {ideal['sndr_db'][0]:.2f} dB, slow-like {real['sndr_db'][0]:.2f} dB")
    assert real["sndr_db"][0] < ideal["sndr_db"][0] + 1.0
    assert real["sndr_db"][0] > ideal["sndr_db"][0] - 6.0
    assert -0.40 < real["vint_range"][0] < real["vint_range"][1] < 0.40


def test_inverted_bits_read_with_the_opposite_sign():
    print("bits read with the DAC's sense swapped")
    params = stico.Parameters.ideal()
    trace = stico.run_loop(params, np.full(289, 137e-9))
    edges = (np.arange(257) + 32) * T + trace.update_delay
    good = meas.mean_input(edges, trace.bits[32:288], trace.charge[32], trace.charge[288], IREF, IREF)
    swapped = meas.mean_input(edges, 1 - trace.bits[32:288], trace.charge[32], trace.charge[288], IREF, IREF)
    assert good == pytest.approx(137e-9, abs=1e-15)
    assert swapped == pytest.approx(-137e-9, abs=5e-9)

    bin_number, frequency = stico.tone(100.0)
    current = stico.sine_input(0.8 * IREF, frequency, 0.0, (stico.FFT_LENGTH + 6) * 128)
    bits = stico.run_loop(params, current[:, 0]).bits
    signal, noise, _ = stico.score(bits, 0.8 * IREF, frequency, 0.0, bin_number, IREF)
    assert 10 * math.log10(signal / noise) > 60
    with pytest.raises(stico.ModelError, match="gain"):
        stico.score(1 - bits, 0.8 * IREF, frequency, 0.0, bin_number, IREF)
    with pytest.raises(stico.ModelError, match="gain"):
        stico.score(bits, 0.4 * IREF, frequency, 0.0, bin_number, IREF)


def test_sign_swapped_dac_is_never_a_good_result(tmp_path):
    print("sign-swapped DAC, planted in a copy of the model")
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the planted DAC swap cannot run")
    shutil.copytree(ROOT / "model", tmp_path / "model")
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(SWAPPED_DAC)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (tmp_path / "model" / "stico.py").read_text() != (ROOT / "model" / "stico.py").read_text()
    script = """
import json
from model import stico
params = stico.Parameters.ideal()
out = {"estimate": stico.mean_current(params, 137e-9)}
try:
    out["sndr"] = float(stico.measure(params, [-1.0], phases=2, length=256)["sndr_db"][0])
except stico.ModelError as error:
    out["rejected"] = str(error)
print(json.dumps(out))
"""
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    result = json.loads(done.stdout.strip().splitlines()[-1])
    print(f"  {result}")
    assert abs(result["estimate"] - 137e-9) > 0.5 * 137e-9
    assert "rejected" in result or result["sndr"] < 20.0


@pytest.mark.parametrize("name, value", [
    ("iref_source", None), ("iref_sink", "abc"), ("c_int", "4e-12x"), ("tau_d", float("nan")),
    ("gain_db", float("inf")), ("offset", True), ("range_low", 0.2), ("range_high", -0.1),
    ("iref_source", -320e-9), ("tau_d", T), ("sum_low", 0.05), ("noise_white", -1e-25),
    ("charge_rise", 10e-12), ("reset_level", 1.5)])
def test_garbled_parameters_fail(name, value):
    print(f"{name} = {value!r}")
    values = mapping(slow_like())
    values[name] = value
    with pytest.raises(stico.ModelError):
        stico.Parameters.from_mapping(values)


def test_missing_or_unknown_parameters_fail():
    print("missing and unknown parameters")
    values = mapping(slow_like())
    assert stico.Parameters.from_mapping({name: str(value) for name, value in values.items()}) == slow_like()
    for name in values:
        partial = dict(values)
        del partial[name]
        with pytest.raises(stico.ModelError, match=name):
            stico.Parameters.from_mapping(partial)
    with pytest.raises(stico.ModelError, match="unknown"):
        stico.Parameters.from_mapping({**values, "iref": 320e-9})
    with pytest.raises(TypeError):
        stico.Parameters(**{name: value for name, value in values.items() if name != "tau_d"})


def test_bad_inputs_fail():
    print("bad inputs to the loop and the measurement")
    params = stico.Parameters.ideal()
    with pytest.raises(stico.ModelError):
        stico.run_loop(params, [0.0, float("nan"), 0.0])
    with pytest.raises(stico.ModelError):
        stico.measure(params, [0.5])
    with pytest.raises(stico.ModelError):
        stico.tone(1300.0)
    with pytest.raises(stico.ModelError):
        stico.sndr_parts(np.zeros(1024), 1)
    with pytest.raises(stico.ModelError):
        stico.fit_density([1, 10, 100], [1e-12, 1e-12, 1e-12])
    with pytest.raises(stico.ModelError):
        stico.fit_density([1, 10, 100, 1000], [1e-12, -1e-12, 1e-12, 1e-12])
    with pytest.raises(stico.ModelError):
        stico.dynamic_range({"amplitude_dbfs": np.array([-60.0, -40.0, -3.0]),
                             "sndr_db": np.array([5.0, 25.0, 62.0])})


def test_sweep_figures_have_their_known_answers():
    print("peak and dynamic range of a made-up sweep")
    result = {"amplitude_dbfs": np.array([-60.0, -50.0, -40.0, -3.0, -1.0, -0.5]),
              "sndr_db": np.array([9.0, 21.0, 30.0, 63.0, 64.5, 64.0])}
    assert stico.peak(result) == (64.5, -1.0)
    assert stico.dynamic_range(result) == pytest.approx(70.0)
    reversed_result = {name: values[::-1] for name, values in result.items()}
    assert stico.peak(reversed_result) == (64.5, -1.0)
    assert stico.dynamic_range(reversed_result) == pytest.approx(70.0)


def test_noise_sequence_has_its_density():
    print("shaped noise and its density fit")
    white, flicker = 4e-25, 2e-23
    frequency = np.logspace(0, math.log10(1500), 40)
    assert stico.fit_density(frequency, np.sqrt(white + flicker / frequency)) == pytest.approx((white, flicker))
    assert stico.band_noise(white, 0.0) == pytest.approx(math.sqrt(white * 1499.0))
    assert stico.band_noise(0.0, flicker) == pytest.approx(math.sqrt(flicker * math.log(1500.0)))
    sequence = stico.shaped_noise(np.random.default_rng(3), white, 0.0, 1 << 16, 4)
    assert np.var(sequence) == pytest.approx(white / (2 * T), rel=0.03)
    again = stico.shaped_noise(np.random.default_rng(3), white, 0.0, 1 << 16, 4)
    assert np.array_equal(sequence, again)
