# ----------------------------------------------------------------------
# test_tuning.py   Tuning curve figures on synthetic steps
# ----------------------------------------------------------------------

import math
from pathlib import Path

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
    (tmp_path / "run.sp").write_text(DECK)
    assert tuning.main([str(tmp_path)]) == 1
    assert "0 step records" in capsys.readouterr().err


def test_run_folder_without_its_deck_fails(tmp_path, capsys):
    assert tuning.main([str(tmp_path)]) == 1
    assert "cannot read the deck" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

DECK = """tuning: frequency and quadrature over the tuning range
.control
foreach level 0.2 0.4 0.6
  alterparam vtune = $level
end
.endc
"""


def write_step(path, vtune, hertz):
    columns = step_record(vtune, hertz)
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, data, fmt="% .10e")
    return path


@pytest.fixture
def run(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    for number, (vtune, hertz) in enumerate([(0.2, 2.40e9), (0.4, 2.50e9), (0.6, 2.60e9)], start=1):
        write_step(tmp_path / f"tune_{number}.txt", vtune, hertz)
    return tmp_path


def test_deck_levels_of_the_bench():
    root = Path(__file__).resolve().parent.parent
    assert tuning.deck_levels(root / "benches" / "tuning.sp") == pytest.approx(
        [0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read the deck"):
        tuning.deck_levels(tmp_path / "run.sp")


def test_read_steps_in_step_order(run):
    paths, steps = tuning.read_steps(run, tuning.deck_levels(run / "run.sp"))
    assert [path.name for path in paths] == ["tune_1.txt", "tune_2.txt", "tune_3.txt"]
    assert [step["f_ghz"] for step in steps] == pytest.approx([2.40, 2.50, 2.60], rel=1e-5)


def test_missing_step_in_the_middle_fails(run, capsys):
    (run / "tune_2.txt").unlink()
    with pytest.raises(WaveformError, match="no step record tune_2.txt"):
        tuning.read_steps(run)
    assert tuning.main([str(run)]) == 1
    assert "tune_2.txt" in capsys.readouterr().err


def test_missing_last_step_fails_against_the_deck(run):
    (run / "tune_3.txt").unlink()
    with pytest.raises(WaveformError, match="2 step records, the deck steps 3 levels"):
        tuning.read_steps(run, tuning.deck_levels(run / "run.sp"))


def test_truncated_step_fails(run):
    path = run / "tune_3.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(WaveformError, match="ends at"):
        tuning.read_steps(run)


def test_step_at_another_level_fails(run):
    write_step(run / "tune_2.txt", 0.5, 2.50e9)
    with pytest.raises(WaveformError, match="VTUNE is 0.500 V, the deck's step 2 is 0.400 V"):
        tuning.read_steps(run, tuning.deck_levels(run / "run.sp"))
