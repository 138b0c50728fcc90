# ----------------------------------------------------------------------
# test_psi.py   Resonator phase figures on a synthetic run folder
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from iriquad import psi
from iriquad.waves import WaveformError

STEP      = 20e-12
TANK_CM   = 1.5
F_COUPLED = 2.560e9
SWING     = 0.95
HELD      = 0.2e-3
SLOPE     = -0.10e9

# own frequency at the coupled swing, and the on/off resonances of each stage's sweeps
F_OWN     = {"i": 2.5650e9, "q": 2.5620e9}
F_AC_ON   = {"i": 2.5934e9, "q": 2.5880e9}
F_AC_OFF  = {"i": 2.5884e9, "q": 2.5900e9}
RUN_SWING = {"probe": 0.90, "below": 0.86, "above": 1.20}

F_TANK    = 2.62e9
Q_TANK    = 9.0
R_TANK    = 500.0


# ----------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------

def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<26}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .10e", delimiter="  ")


def tank_record(path, stop, tanks):
    """Differential tanks (stage: (peak, hertz, phase)) about a common mode."""
    time = np.arange(0, stop + STEP / 2, STEP)
    columns = {"time": time}
    for stage, (plus, minus) in psi.TANK_NODES.items():
        peak, hertz, phase = tanks[stage]
        signal = peak * np.sin(2 * np.pi * hertz * time + phase)
        columns[plus] = TANK_CM + signal / 2
        columns[minus] = TANK_CM - signal / 2
    write_record(path, columns)


def ac_record(path, stage, resonance, q=Q_TANK):
    """Parallel RLC across the tank, swept as the bench sweeps it."""
    hertz = np.linspace(psi.SWEEP_START, psi.SWEEP_STOP, 2001)
    omega = 2 * np.pi * hertz
    capacitance = q / (R_TANK * 2 * np.pi * resonance)
    inductance = 1 / ((2 * np.pi * resonance) ** 2 * capacitance)
    z = 1 / (1 / R_TANK + 1j * (omega * capacitance - 1 / (omega * inductance)))
    _, real, imaginary = psi.AC_COLUMNS[stage]
    write_record(path, {"frequency": hertz, real: z.real, imaginary: z.imag})


def free_hertz(stage, swing):
    return F_OWN[stage] + SLOPE * (swing - SWING)


def write_folder(folder, held=HELD):
    tank_record(folder / "coupled.txt", 200e-9,
                {"i": (SWING, F_COUPLED, 0.0), "q": (SWING, F_COUPLED, -math.pi / 2)})
    for stage in psi.STAGES:
        other = "q" if stage == "i" else "i"
        for run, swing in RUN_SWING.items():
            hertz = free_hertz(stage, swing)
            tank_record(folder / f"free_{stage}_{run}.txt", 150e-9,
                        {stage: (swing, hertz, 0.0), other: (held, hertz, 1.0)})
        ac_record(folder / f"ac_on_{stage}.txt", stage, F_AC_ON[stage])
        ac_record(folder / f"ac_off_{stage}.txt", stage, F_AC_OFF[stage])
    ac_record(folder / "ac_q.txt", "i", F_TANK)
    return folder


def expected_psi(stage):
    own = F_OWN[stage] * F_AC_ON[stage] / F_AC_OFF[stage]
    return math.degrees(math.atan(2 * Q_TANK * (F_COUPLED - own) / own))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return write_folder(tmp_path_factory.mktemp("psi"))


@pytest.fixture
def copy(nominal, tmp_path):
    """The nominal folder as links, so a test can replace one record."""
    for record in nominal.iterdir():
        (tmp_path / record.name).symlink_to(record)
    return tmp_path


RECORDS = sorted(["coupled.txt", "ac_q.txt"]
                 + [name for stage in psi.STAGES for name in psi.FREE_RUNS[stage]]
                 + [f"ac_{state}_{stage}.txt" for state in ("on", "off") for stage in psi.STAGES])


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_figures_of_each_stage(nominal):
    figures = psi.psi_figures(nominal)
    assert figures["q_tank"] == pytest.approx(Q_TANK, rel=1e-3)
    for stage in psi.STAGES:
        ratio = F_AC_ON[stage] / F_AC_OFF[stage]
        assert figures[f"load_ratio_{stage}"] == pytest.approx(ratio, abs=1e-6)
        assert figures[f"f_free_{stage}_ghz"] * 1e9 == pytest.approx(F_OWN[stage] * ratio, abs=20e3)
        assert figures[f"psi_{stage}_deg"] == pytest.approx(expected_psi(stage), abs=0.02)
        assert figures[f"held_swing_{stage}_pct"] == pytest.approx(HELD / RUN_SWING["below"] * 100, rel=0.01)
    assert figures["psi_deg"] == figures["psi_i_deg"]


def test_held_tank_that_starts_is_refused(tmp_path):
    folder = write_folder(tmp_path, held=0.05)
    with pytest.raises(WaveformError, match="held tank Q swings"):
        psi.psi_figures(folder)


# ----------------------------------------------------------------------
# Missing and damaged records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", RECORDS)
def test_missing_record_fails(copy, name, capsys):
    (copy / name).unlink()
    with pytest.raises(WaveformError, match="cannot read"):
        psi.psi_figures(copy)
    assert psi.main([str(copy)]) == 1
    assert capsys.readouterr().err.startswith("psi: error:")


@pytest.mark.parametrize("name", RECORDS)
def test_truncated_record_fails(copy, nominal, name):
    lines = (nominal / name).read_text().splitlines()
    (copy / name).unlink()
    (copy / name).write_text("\n".join(lines[: int(len(lines) * 0.8)]) + "\n")
    with pytest.raises(WaveformError, match="ends at|sweep covers"):
        psi.psi_figures(copy)


def test_sweep_of_the_other_tank_fails(copy, nominal):
    (copy / "ac_on_q.txt").unlink()
    (copy / "ac_on_q.txt").symlink_to(nominal / "ac_on_i.txt")
    with pytest.raises(WaveformError, match="no column"):
        psi.psi_figures(copy)
