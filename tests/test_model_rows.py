"""Model rows against recorded transistor steps"""

import dataclasses
import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
from model import stico  # noqa: E402

# Written by benches/channel.py as steps.json of a channel run at tt; its
# source line names the run.
RECORD = ROOT / "tests" / "cases" / "channel_tt_steps.json"
ROWS = {"model_agreement": "model_error_pct", "model_ones": "model_ones_error",
        "model_vint_swing": "model_vint_swing_mv", "model_sum": "model_sum_mv", "model_delay": "model_delay_ns"}
WRONG = {
    "doubled C_INT": lambda params: dataclasses.replace(params, c_int=2 * params.c_int),
    "no tau_D": lambda params: dataclasses.replace(params, tau_d=0.0),
    "20 dB integrator": lambda params: dataclasses.replace(params, gain_db=20.0),
}


def limits():
    """Upper limits of the model rows, from the locked file and the project's configuration."""
    found = {}
    for name in ("stico.limits.toml", "stico.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            if row["name"] in ROWS:
                found[ROWS[row["name"]]] = row["max"]
    assert sorted(found) == sorted(ROWS.values()), f"model rows found: {sorted(found)}"
    return found


def worst(params, record):
    """The channel bench's model figures for these parameters on the recorded steps."""
    figures = {name: 0.0 for name in ROWS.values()}
    for step in record["steps"]:
        model = stico.step_figures(params, step["input"], settle=record["settle"], cycles=record["cycles"])
        differences = channel.model_differences(model, step, record["full_scale"], params.tau_d)
        figures["model_error_pct"] = max(figures["model_error_pct"], abs(differences["estimate"]))
        figures["model_ones_error"] = max(figures["model_ones_error"], abs(differences["ones"]))
        figures["model_vint_swing_mv"] = max(figures["model_vint_swing_mv"], abs(differences["vint"]) * 1e3)
        figures["model_sum_mv"] = max(figures["model_sum_mv"], differences["sum"] * 1e3)
        figures["model_delay_ns"] = max(figures["model_delay_ns"], abs(differences["delay"]) * 1e9)
    return figures


@pytest.fixture(scope="module")
def record():
    data = json.loads(RECORD.read_text())
    assert data["source"].startswith("channel bench"), "the record does not name its run"
    return data


def test_recorded_parameters_meet_the_rows(record):
    params = stico.Parameters.from_mapping(record["parameters"])
    figures = worst(params, record)
    print(f"recorded parameters: {figures}")
    failed = [name for name, value in figures.items() if value > limits()[name]]
    assert not failed, f"rows failed with the block decks' own parameters: {failed}"


@pytest.mark.parametrize("case", sorted(WRONG))
def test_a_wrong_parameter_fails_a_row(record, case):
    params = WRONG[case](stico.Parameters.from_mapping(record["parameters"]))
    figures = worst(params, record)
    print(f"{case}: {figures}")
    failed = [name for name, value in figures.items() if value > limits()[name]]
    assert failed, f"{case} passes every model row: {figures}"
