"""Tests of the noise contribution ranking"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_rank  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_devices_of_a_known_file():
    devices, total = noise_rank.contributions(noise_rank.read_ascii_raw(CASES / "noise_small_raw.txt"))
    assert total == pytest.approx(5e-11)
    assert devices["xbias.xmpm"] == pytest.approx(3e-11)
    assert devices["xdac.xmnr"] == pytest.approx(4e-11)

    # the resistor's bogus body entry must not count
    assert devices["xdac.xrn1"] == 0.0
    assert sum(value ** 2 for value in devices.values()) ** 0.5 == pytest.approx(total)


def test_report_ranks_largest_first(capsys):
    noise_rank.report(CASES / "noise_small_raw.txt", "case", 2)
    lines = capsys.readouterr().out.splitlines()
    assert "by block (pA): xdac 40.0, xbias 30.0" in lines[0]
    assert "xdac.xmnr" in lines[1] and "xbias.xmpm" in lines[2]


def test_sum_that_misses_the_total_fails(tmp_path):
    text = (CASES / "noise_small_raw.txt").read_text().replace("\t5.0e-11", "\t9.0e-11", 1)
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(noise_rank.RawError, match="sum to"):
        noise_rank.report(path, "case", 2)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(noise_rank.RawError):
        noise_rank.read_ascii_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text((CASES / "noise_small_raw.txt").read_text().replace("3.0e-11", "x3"))
    with pytest.raises(noise_rank.RawError):
        noise_rank.read_ascii_raw(garbled)
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join((CASES / "noise_small_raw.txt").read_text().splitlines()[:-3]))
    with pytest.raises(noise_rank.RawError):
        noise_rank.read_ascii_raw(cut)
