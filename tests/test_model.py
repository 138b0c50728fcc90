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


def test_leeson_known_answer():
    # F 1, Q 10, 1 mW, 2.5 GHz carrier, 1 MHz offset, 27 C
    assert model.leeson_dbc(1e6, 2.5e9, 10, 1.0, 1e-3, 27) == pytest.approx(-128.88, abs=0.01)


@pytest.mark.parametrize("phase, expected", [(70, 0.099), (110, -0.099)])
def test_amplitude_imbalance_changes_sign_with_coupling_phase(phase, expected):
    # larger I tank, Q 10, Gc/G 0.5; a lagging and a leading shifter
    _, imbalance = model.imbalance(10, 0.5, 0.005, coupling_phase_deg=phase)
    assert imbalance == pytest.approx(expected, abs=0.003)


# ----------------------------------------------------------------------
# Low-frequency FM
# ----------------------------------------------------------------------

def low_frequency_sources(offsets, scale=1.0):
    density = np.full(len(offsets), 1e-16 * scale)
    sources = [model.LowFrequencySource(name, 1, 0.0, density) for name in model.LOW_FREQUENCY_SOURCES]
    sources[0].sensitivity = 1e8
    return sources


def test_fm_known_answer():
    # 10 nV/rtHz on a line of 100 MHz/V is 1 Hz/rtHz of FM, 1/(2 fm^2) at 1 MHz
    offsets = np.array([1e5, 1e6, 1e7])
    parts = model.frequency_noise(offsets, low_frequency_sources(offsets), 1e6)
    assert parts["gate_line"][0] == pytest.approx(1.0, rel=1e-9)
    assert model.fm_dbc(1e6, parts["gate_line"])[0] == pytest.approx(-123.01, abs=0.01)


def test_fm_counts_each_copy_and_falls_30db_a_decade_for_flicker():
    offsets = np.array([1e5, 1e6, 1e7])
    sources = low_frequency_sources(offsets)
    sources[0].density = 1e-16 * 1e6 / offsets
    sources[0].count = 2
    parts = model.frequency_noise(offsets, sources, [1e5, 1e6])
    levels = model.fm_dbc([1e5, 1e6], parts["gate_line"])
    assert levels[1] == pytest.approx(-123.01 + 3.01, abs=0.01)
    assert levels[0] - levels[1] == pytest.approx(30.0, abs=0.01)


def test_white_and_fm_parts_add_as_powers():
    assert model.add_dbc(-120.0, -120.0) == pytest.approx(-116.99, abs=0.01)
    assert model.add_dbc(-110.0, -130.0) == pytest.approx(-109.96, abs=0.01)


def test_fm_part_enters_the_total():
    record = model.read_record(CASES / "model_parameters_tt.txt")
    offsets = np.array([1e5, 1e6, 1e7])
    white = model.figures(record)
    sources = low_frequency_sources(offsets)
    both = model.figures(record, (offsets, sources))
    assert both["pn_fm_1mhz_dbc"] == pytest.approx(-123.01, abs=0.01)
    assert both["pn_white_1mhz_dbc"] == pytest.approx(white["pn_1mhz_dbc"], abs=1e-9)
    assert both["pn_1mhz_dbc"] == pytest.approx(model.add_dbc(white["pn_1mhz_dbc"], -123.01), abs=0.01)


def test_offsets_outside_the_record_are_refused():
    offsets = np.array([1e5, 1e6, 1e7])
    with pytest.raises(model.ModelError, match="outside"):
        model.frequency_noise(offsets, low_frequency_sources(offsets), 2e7)


def test_low_frequency_record_round_trip(tmp_path):
    offsets = np.array([1e5, 1e6, 1e7])
    path = tmp_path / "lowfreq.txt"
    model.write_low_frequency(path, offsets, low_frequency_sources(offsets), "test")
    read_offsets, sources = model.read_low_frequency(path)
    assert np.allclose(read_offsets, offsets)
    assert [source.name for source in sources] == list(model.LOW_FREQUENCY_SOURCES)
    assert sources[0].sensitivity == pytest.approx(1e8)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("centre_tap")], "no centre_tap"),
    (lambda lines: lines + [lines[-1]], "twice"),
    (lambda lines: [line.replace("1.000000000e-16", "-1.0e-16", 1) if line.startswith("gate_line") else line
                    for line in lines], "negative density"),
    (lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("gate_line") else line for line in lines],
     "densities for"),
    (lambda lines: [line.replace("gate_line 1", "gate_line one") for line in lines], "not a count"),
    (lambda lines: lines[1:2] + lines[3:], "does not begin"),
    (lambda lines: [], "does not begin"),
])
def test_garbled_low_frequency_record_fails(tmp_path, edit, message):
    offsets = np.array([1e5, 1e6, 1e7])
    path = tmp_path / "lowfreq.txt"
    model.write_low_frequency(path, offsets, low_frequency_sources(offsets), "test")
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(model.ModelError, match=message):
        model.read_low_frequency(path)


def test_missing_low_frequency_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_low_frequency(tmp_path / "lowfreq.txt")


# ----------------------------------------------------------------------
# Parameter record
# ----------------------------------------------------------------------

def test_record_of_the_tt_run_gives_its_figures():
    # figures of the model bench at tt that wrote this record
    figures = model.figures(model.read_record(CASES / "model_parameters_tt.txt"))
    assert figures["pn_1mhz_dbc"] == pytest.approx(-121.40, abs=0.01)
    assert figures["iq_err_model_plus_deg"] == pytest.approx(-4.314, abs=0.005)
    assert figures["iq_err_model_minus_deg"] == pytest.approx(4.314, abs=0.005)


def test_records_of_the_tt_run_give_its_total():
    # the same run's low-frequency record, every path counted
    figures = model.figures(model.read_record(CASES / "model_parameters_tt.txt"),
                            model.read_low_frequency(CASES / "model_lowfreq_tt.txt"))
    assert figures["pn_fm_1mhz_dbc"] == pytest.approx(-115.67, abs=0.01)
    assert figures["pn_1mhz_dbc"] == pytest.approx(-114.64, abs=0.01)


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
