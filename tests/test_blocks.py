"""Stico block deck helpers: the comparator's mismatch header and offset"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* ss
.lib {KIT}/cornerMOSlv.lib mos_ss
.lib {KIT}/cornerMOShv.lib mos_ss
.lib {KIT}/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 27
"""


def test_header_draws_both_mos_corners_with_mismatch(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = blocks.mismatch_header(path, 5)
    print(text)
    assert f".lib {KIT}/cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert f".lib {KIT}/cornerMOShv.lib mos_ss_mismatch\n" in text
    assert f".lib {KIT}/cornerRES.lib res_wcs\n" in text
    assert ".option seed=5 method=gear" in text
    assert "seed=1" not in text


def test_header_without_a_seed_gets_one(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace("seed=1 ", ""))
    assert blocks.mismatch_header(path, 3).endswith(".option seed=3\n")


def test_header_without_mos_corners_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace("cornerMOShv", "cornerHBT"))
    with pytest.raises(RuntimeError, match="MOS corner"):
        blocks.mismatch_header(path, 1)


@pytest.mark.parametrize("offsets, expected", [
    ([1e-3, 3e-3], 2e-3 + 3 * 2 ** 0.5 * 1e-3),
    ([-1e-3, -3e-3], -2e-3 - 3 * 2 ** 0.5 * 1e-3),
])
def test_offset_is_three_sigma_on_the_side_of_the_mean(offsets, expected):
    offset, mean, sigma = blocks.comparator_offset(offsets)
    print(f"offsets {offsets}: model takes {offset * 1e3:+.3f} mV")
    assert offset == pytest.approx(expected)
    assert sigma == pytest.approx(2 ** 0.5 * 1e-3)
