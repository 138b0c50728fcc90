# ----------------------------------------------------------------------
# test_tuning.py   Tuning curve figures on synthetic steps
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from iriquad import tuning
from iriquad.waves import WaveformError, short_figures

TANK_CM = 1.6


def step_record(vtune, hertz, lead_deg=90.0, swing=0.6, stop=120e-9, step=10e-12):
    time = np.arange(0, stop + step / 2, step)
    angle = 2 * np.pi * hertz * time
    lag = math.radians(lead_deg)
    tank_i = swing * np.sin(angle)
    tank_q = swing * np.sin(angle - lag)
    return {
        "time":       time,
        "v(xdut.ip)": TANK_CM + tank_i / 2, "v(xdut.in)": TANK_CM - tank_i / 2,
        "v(xdut.qp)": TANK_CM + tank_q / 2, "v(xdut.qn)": TANK_CM - tank_q / 2,
        "v(out_ip)":  1.5 + tank_i / 2, "v(out_in)": 1.5 - tank_i / 2,
        "v(out_qp)":  1.5 + tank_q / 2, "v(out_qn)": 1.5 - tank_q / 2,
        "v(vtune)":   np.full_like(time, vtune),
    }


def steps_of(curve, leads=None):
    leads = leads or [90.0] * len(curve)
    return [short_figures(step_record(v, f, lead)) for (v, f), lead in zip(curve, leads)]


# ----------------------------------------------------------------------
# Step figures
# ----------------------------------------------------------------------

def test_step_reads_frequency_phase_and_swing():
    step = short_figures(step_record(0.8, 2.51e9, lead_deg=87.0, swing=0.45))
    assert step["vtune_v"] == pytest.approx(0.8)
    assert step["f_ghz"] * 1e9 == pytest.approx(2.51e9, rel=1e-5)
    assert step["iq_phase_deg"] == pytest.approx(87.0, abs=0.01)
    assert step["swing_mv"] / 1e3 == pytest.approx(0.45, rel=1e-3)


# ----------------------------------------------------------------------
# Crossing of 2.5 GHz
# ----------------------------------------------------------------------

def test_crossing_interpolates_between_steps():
    steps = steps_of([(0.2, 2.30e9), (0.4, 2.40e9), (0.6, 2.48e9), (0.8, 2.56e9), (1.0, 2.60e9)])
    level, gain = tuning.crossing(steps)
    assert level == pytest.approx(0.65, abs=1e-4)
    assert gain == pytest.approx(0.4e9, rel=1e-4)


def test_crossing_on_a_step():
    steps = steps_of([(0.2, 2.40e9), (0.4, 2.50e9), (0.6, 2.60e9)])
    assert tuning.crossing(steps)[0] == pytest.approx(0.4, abs=1e-4)


def test_falling_curve_is_refused():
    steps = steps_of([(0.2, 2.40e9), (0.4, 2.55e9), (0.6, 2.52e9), (0.8, 2.60e9)])
    with pytest.raises(WaveformError, match="does not rise from VTUNE 0.40 to 0.60"):
        tuning.crossing(steps)


def test_target_outside_the_range_is_refused():
    steps = steps_of([(0.2, 2.52e9), (0.4, 2.58e9)])
    with pytest.raises(WaveformError, match="outside the tuning range"):
        tuning.crossing(steps)


def test_figures_take_the_worst_phase_over_the_steps():
    steps = steps_of([(0.2, 2.40e9), (0.4, 2.52e9), (0.6, 2.60e9)], leads=[89.0, 45.0, 91.5])
    figures = tuning.tuning_figures(steps)
    assert figures["iq_phase_min_deg"] == pytest.approx(45.0, abs=0.01)
    assert figures["iq_phase_max_deg"] == pytest.approx(91.5, abs=0.01)
    assert figures["f_low_ghz"] == pytest.approx(2.40, rel=1e-5)


def test_missing_step_records_fail(tmp_path, capsys):
    assert tuning.main([str(tmp_path)]) == 1
    assert "0 step records" in capsys.readouterr().err
