# ----------------------------------------------------------------------
# test_model.py   Known answers of the two-stage model
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from iriquad import model

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------
# Imbalance against asymmetry and coupling
# ----------------------------------------------------------------------

def test_phase_error_at_half_percent_asymmetry():
    # Q kappa G / (2 Gc) = 10 x 0.005 / (2 x 0.5) rad = 2.87 deg
    error, imbalance = model.imbalance(q=10, coupling_ratio=0.5, kappa=0.005)
    assert abs(error) == pytest.approx(2.87, abs=0.05)
    assert abs(imbalance) < 0.01


def test_larger_i_tank_makes_i_lead_by_less():
    plus, _ = model.imbalance(q=10, coupling_ratio=0.5, kappa=0.005)
    minus, _ = model.imbalance(q=10, coupling_ratio=0.5, kappa=-0.005)
    assert plus < -2.8 and minus > 2.8


def test_error_halves_when_coupling_doubles():
    weak, _ = model.imbalance(q=10, coupling_ratio=0.25, kappa=0.005)
    strong, _ = model.imbalance(q=10, coupling_ratio=0.5, kappa=0.005)
    assert weak / strong == pytest.approx(2.0, rel=0.03)


def test_lagging_shifter_puts_tanks_below_resonance():
    stage = model.textbook_stage(q=10, f0=1e9)
    for degrees, expected in ((80, -4.96), (100, 4.96)):
        coupling = 0.5 * stage.g * np.exp(1j * math.radians(degrees))
        result = model.solve(stage, stage, coupling, 1e9, 4.0)
        assert model.resonator_phase_deg(stage, result) == pytest.approx(expected, abs=0.02)
        assert result.iq_phase_deg == pytest.approx(90, abs=1e-6)


def test_coupling_that_sustains_alone_is_refused():
    with pytest.raises(model.ModelError):
        model.imbalance(q=10, coupling_ratio=1.0, kappa=0.005)


# ----------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------

def test_two_coupled_stages_sit_3db_below_one():
    one = model.leeson_dbc(1e6, 2.5e9, 10, 2.0, 1e-3, 27)
    two = model.leeson_dbc(1e6, 2.5e9, model.coupled_q(10, 0.0), 2.0, 1e-3, 27)
    assert one - two == pytest.approx(3.01, abs=0.05)


def test_leeson_slope_is_20db_a_decade():
    near, far = model.leeson_dbc([1e5, 1e6], 2.5e9, 10, 1.0, 1e-3, 27)
    assert near - far == pytest.approx(20.0, abs=1e-9)


def test_tank_alone_has_unit_noise_factor():
    record = model.read_record(CASES / "model_parameters_tt.txt")
    kelvin = record["temp_c"] + model.KELVIN
    record["s_tank_a2hz"] = 4 * model.BOLTZMANN * kelvin / record["rp_ohm"]
    assert model.noise_factor(record, 0.9)["tank"] == pytest.approx(1.0, rel=1e-12)


# ----------------------------------------------------------------------
# Parameter record
# ----------------------------------------------------------------------

def test_record_of_the_tt_run_gives_its_figures():
    # figures of the model bench at tt that wrote this record
    figures = model.figures(model.read_record(CASES / "model_parameters_tt.txt"))
    assert figures["pn_1mhz_dbc"] == pytest.approx(-123.02, abs=0.01)
    assert figures["iq_err_model_plus_deg"] == pytest.approx(-4.461, abs=0.005)
    assert figures["iq_err_model_minus_deg"] == pytest.approx(4.461, abs=0.005)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_record(tmp_path / "parameters.txt")


def test_record_without_a_key_fails(tmp_path):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines()
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("q_tank")))
    with pytest.raises(model.ModelError, match="no q_tank"):
        model.read_record(path)


@pytest.mark.parametrize("line, message", [
    ("q_tank = nine", "not a number"),
    ("q_tank = nan", "not finite"),
    ("q_tank 9.4", "not a known"),
    ("quality = 9.4", "not a known"),
])
def test_garbled_record_fails(tmp_path, line, message):
    text = (CASES / "model_parameters_tt.txt").read_text()
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(line if old.startswith("q_tank") else old for old in text.splitlines()))
    with pytest.raises(model.ModelError, match=message):
        model.read_record(path)


def test_key_given_twice_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text((CASES / "model_parameters_tt.txt").read_text() + "q_tank = 9.4\n")
    with pytest.raises(model.ModelError, match="twice"):
        model.read_record(path)
