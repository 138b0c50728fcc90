# ----------------------------------------------------------------------
# test_waves.py   Waveform figures on synthetic quadrature records
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from iriquad import waves
from iriquad.waves import WaveformError

ROOT = Path(__file__).resolve().parent.parent

STOP      = 200e-9
STEP      = 15e-12
JITTER    = 0.5
HERTZ     = 2.5e9
EN_HALF   = 5.05e-9
ONSET     = 8e-9
TANK_CM   = 1.6
OUTPUT_CM = 1.5
VTUNE     = 0.9
SUPPLY    = 1.8
CURRENT   = 8.5e-3
TAIL      = 0.45
SOURCE    = 0.70


# ----------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------

def uneven_grid(stop=STOP, step=STEP, seed=7):
    generator = np.random.default_rng(seed)
    count = int(1.2 * stop / step)
    steps = step * (1 + JITTER * generator.uniform(-1, 1, count))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - step / 10], stop)


def rise(time, tau):
    return np.where(time > ONSET, -np.expm1(-(time - ONSET) / tau), 0.0)


def quadrature_columns(time, hertz=HERTZ, lead_deg=90.0, swing_i=0.58, swing_q=0.58,
                       output_i=0.6, output_q=0.6, tau_i=4e-9, tau_q=4e-9, tail_i=TAIL, tail_q=TAIL):
    angle = 2 * np.pi * hertz * time
    lag = math.radians(lead_deg)
    tank_i = swing_i * rise(time, tau_i) * np.sin(angle)
    tank_q = swing_q * rise(time, tau_q) * np.sin(angle - lag)
    out_i = output_i * rise(time, tau_i) * np.sin(angle + 0.4)
    out_q = output_q * rise(time, tau_q) * np.sin(angle + 0.4 - lag)
    ripple = 0.5e-3 * np.sin(2 * angle)
    return {
        "time":       time,
        "v(xdut.ip)": TANK_CM + tank_i / 2,
        "v(xdut.in)": TANK_CM - tank_i / 2,
        "v(xdut.qp)": TANK_CM + tank_q / 2,
        "v(xdut.qn)": TANK_CM - tank_q / 2,
        "v(out_ip)":  OUTPUT_CM + out_i / 2,
        "v(out_in)":  OUTPUT_CM - out_i / 2,
        "v(out_qp)":  OUTPUT_CM + out_q / 2,
        "v(out_qn)":  OUTPUT_CM - out_q / 2,
        "v(vtune)":   np.full_like(time, VTUNE),
        "v(vdd_src)": np.full_like(time, SUPPLY),
        "i(vdd)":     -(CURRENT + ripple),
        "v(en)":      np.interp(time, [0, 5e-9, 5.1e-9, 1], [0, 0, SUPPLY, SUPPLY]),
        "v(xdut.xcore.xsi.tail)": np.full_like(time, tail_i),
        "v(xdut.xcore.xsq.tail)": np.full_like(time, tail_q),
        "v(xdut.xcore.xpiq.s1)":  np.full_like(time, SOURCE),
        "v(xdut.xcore.xpiq.s2)":  np.full_like(time, SOURCE),
        "v(xdut.xcore.xpqi.s1)":  np.full_like(time, SOURCE),
        "v(xdut.xcore.xpqi.s2)":  np.full_like(time, SOURCE),
        "v(xdut.xcore.xpiq.sd0)": np.full_like(time, SOURCE),
        "v(xdut.xcore.xpqi.sd0)": np.full_like(time, SOURCE),
    }


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<18}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .10e", delimiter="  ")
    return path


def run_main(arguments, capsys):
    code = waves.main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.fixture(scope="module")
def grid():
    return uneven_grid()


@pytest.fixture(scope="module")
def nominal(grid, tmp_path_factory):
    return write_record(tmp_path_factory.mktemp("nominal") / "waves.txt", quadrature_columns(grid))


# ----------------------------------------------------------------------
# Frequency, amplitude and phase
# ----------------------------------------------------------------------

@pytest.mark.parametrize("hertz", [2.5e9, 5.0e9])
def test_frequency_is_the_true_one(grid, hertz):
    signal = 0.29 * np.sin(2 * np.pi * hertz * grid + 0.3)
    measured = waves.frequency(grid, signal, 150e-9, 200e-9)
    assert measured == pytest.approx(hertz, rel=1e-5)


@pytest.mark.parametrize("peak", [0.29, 0.58])
def test_amplitude_is_the_true_one(grid, peak):
    signal = peak * np.sin(2 * np.pi * HERTZ * grid + 1.1)
    assert waves.amplitude(grid, signal, 150e-9, 200e-9) == pytest.approx(peak, rel=1e-5)


def test_amplitude_ignores_harmonics(grid):
    angle = 2 * np.pi * HERTZ * grid
    signal = 0.3 * np.sin(angle) + 0.06 * np.sin(3 * angle + 0.5) + 0.02
    assert waves.amplitude(grid, signal, 150e-9, 200e-9) == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("lead_deg", [90.0, -90.0, 87.3, 179.5, -179.5, 0.0])
def test_phase_lead(grid, lead_deg):
    angle = 2 * np.pi * HERTZ * grid
    lead = 0.3 * np.sin(angle)
    lag = 0.2 * np.sin(angle - math.radians(lead_deg))
    measured = waves.phase_lead_deg(grid, lead, lag, 150e-9, 200e-9)
    assert measured == pytest.approx(lead_deg, abs=0.1)
    assert -180 < measured <= 180


def test_unlocked_signals_are_refused(grid):
    lead = np.sin(2 * np.pi * HERTZ * grid)
    lag = np.sin(2 * np.pi * 1.01 * HERTZ * grid)
    with pytest.raises(WaveformError, match="not locked"):
        waves.phase_lead_deg(grid, lead, lag, 150e-9, 200e-9)


def test_short_window_is_refused(grid):
    signal = np.sin(2 * np.pi * HERTZ * grid)
    with pytest.raises(WaveformError, match="cycles"):
        waves.frequency(grid, signal, 150e-9, 155e-9)


def test_power_is_time_weighted():
    dense = np.linspace(0, 100e-9, 100001)
    sparse = np.linspace(100e-9, 200e-9, 5001)
    time = np.concatenate((dense, sparse[1:]))
    current = np.where(time < 100e-9, 10e-3, 5e-3)
    mean = waves.time_average(time, current, 0, 200e-9)
    assert mean == pytest.approx(7.5e-3, rel=1e-3)


# ----------------------------------------------------------------------
# qvco figures
# ----------------------------------------------------------------------

def test_qvco_figures(grid):
    figures = waves.qvco_figures(quadrature_columns(grid, output_i=0.6, output_q=0.5))
    assert figures["f_ghz"] == pytest.approx(2.5, rel=1e-5)
    assert figures["f_first_ghz"] == pytest.approx(2.5, rel=1e-5)
    assert figures["f_second_ghz"] == pytest.approx(2.5, rel=1e-5)
    assert figures["iq_phase_deg"] == pytest.approx(90, abs=0.1)
    assert figures["iq_err_deg"] == pytest.approx(0, abs=0.1)
    assert figures["amp_imb_db"] == pytest.approx(20 * math.log10(0.6 / 0.5), abs=1e-3)
    assert figures["swing_mv"] == pytest.approx(580, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(SUPPLY * CURRENT * 1e3, rel=1e-4)
    assert figures["var_vgs_max_v"] == pytest.approx(TANK_CM + 0.29 - VTUNE, abs=1e-3)
    assert figures["vds_max_v"] == pytest.approx(TANK_CM + 0.29 - TAIL, abs=1e-3)
    assert figures["vgs_max_v"] == pytest.approx(TANK_CM + 0.29 - TAIL, abs=1e-3)
    assert figures["vgd_max_v"] == pytest.approx(0.58, abs=1e-3)
    assert figures["device_v_max_v"] == pytest.approx(TANK_CM + 0.29 - TAIL, abs=1e-3)


@pytest.mark.parametrize("tail_i, tail_q", [(0.45, 0.25), (0.25, 0.45)])
def test_device_stress_takes_the_worse_stage(grid, tail_i, tail_q):
    figures = waves.qvco_figures(quadrature_columns(grid, tail_i=tail_i, tail_q=tail_q))
    assert figures["vds_max_v"] == pytest.approx(TANK_CM + 0.29 - 0.25, abs=1e-3)
    assert figures["device_v_max_v"] == pytest.approx(TANK_CM + 0.29 - 0.25, abs=1e-3)


@pytest.mark.parametrize("source", ["v(xdut.xcore.xpqi.s2)", "v(xdut.xcore.xpqi.sd0)"])
def test_device_stress_reads_the_shifter_sources(grid, source):
    columns = quadrature_columns(grid)
    columns[source] = np.full_like(grid, 0.05)
    figures = waves.qvco_figures(columns)
    assert figures["vds_max_v"] == pytest.approx(TANK_CM + 0.29 - 0.05, abs=1e-3)
    assert figures["vgs_max_v"] == pytest.approx(TANK_CM + 0.29 - 0.05, abs=1e-3)


def test_gate_to_drain_stress_of_a_large_swing(grid):
    figures = waves.qvco_figures(quadrature_columns(grid, swing_i=1.6, swing_q=1.6))
    assert figures["vgd_max_v"] == pytest.approx(1.6, abs=2e-3)
    assert figures["device_v_max_v"] == pytest.approx(TANK_CM + 0.8 - TAIL, abs=2e-3)


def test_swapped_outputs_read_minus_90(grid):
    columns = quadrature_columns(grid)
    columns["v(out_ip)"], columns["v(out_qp)"] = columns["v(out_qp)"], columns["v(out_ip)"]
    columns["v(out_in)"], columns["v(out_qn)"] = columns["v(out_qn)"], columns["v(out_in)"]
    figures = waves.qvco_figures(columns)
    assert figures["iq_phase_deg"] == pytest.approx(-90, abs=0.1)
    assert figures["iq_err_deg"] == pytest.approx(-180, abs=0.1)


def test_frequency_drift_halves():
    time = uneven_grid()
    start_hertz, slope = 2.5e9, 2e6 / 50e-9
    angle = 2 * np.pi * (start_hertz * time + slope * time**2 / 2)
    columns = quadrature_columns(time)
    tank = 0.58 * rise(time, 4e-9) * np.sin(angle)
    columns["v(xdut.ip)"] = TANK_CM + tank / 2
    columns["v(xdut.in)"] = TANK_CM - tank / 2
    figures = waves.qvco_figures(columns)
    assert figures["f_first_ghz"] * 1e9 == pytest.approx(start_hertz + slope * 162.5e-9, rel=1e-5)
    assert figures["f_second_ghz"] * 1e9 == pytest.approx(start_hertz + slope * 187.5e-9, rel=1e-5)
    drift = (start_hertz + slope * 187.5e-9) / (start_hertz + slope * 162.5e-9) - 1
    assert figures["f_drift_pct"] == pytest.approx(drift * 100, abs=2e-3)


@pytest.mark.parametrize("swing_i, swing_q", [(0.45, 0.58), (0.58, 0.45)])
def test_swing_is_the_smaller_tank(grid, swing_i, swing_q):
    figures = waves.qvco_figures(quadrature_columns(grid, swing_i=swing_i, swing_q=swing_q))
    assert figures["swing_mv"] == pytest.approx(450, rel=1e-4)
    assert figures["swing_i_mv"] == pytest.approx(swing_i * 1e3, rel=1e-4)
    assert figures["swing_q_mv"] == pytest.approx(swing_q * 1e3, rel=1e-4)


def test_t90_of_exponential_envelope(grid):
    tau = 10e-9
    figures = waves.qvco_figures(quadrature_columns(grid, tau_i=tau, tau_q=tau))
    expected = ONSET + tau * math.log(10) - EN_HALF
    assert figures["t90_ns"] == pytest.approx(expected * 1e9, abs=0.02)


@pytest.mark.parametrize("tau_i, tau_q", [(4e-9, 12e-9), (12e-9, 4e-9)])
def test_t90_takes_the_later_tank(grid, tau_i, tau_q):
    figures = waves.qvco_figures(quadrature_columns(grid, tau_i=tau_i, tau_q=tau_q))
    expected = ONSET + 12e-9 * math.log(10) - EN_HALF
    assert figures["t90_ns"] == pytest.approx(expected * 1e9, abs=0.02)


def test_missing_enable_edge_is_refused(grid):
    columns = quadrature_columns(grid)
    columns["v(en)"] = np.zeros_like(grid)
    with pytest.raises(WaveformError, match="EN"):
        waves.qvco_figures(columns)


def test_dead_tank_is_refused(grid):
    columns = quadrature_columns(grid)
    columns["v(xdut.qp)"] = columns["v(xdut.qn)"]
    with pytest.raises(WaveformError, match="cycles"):
        waves.qvco_figures(columns)


# ----------------------------------------------------------------------
# Record loading and command line
# ----------------------------------------------------------------------

def test_load_record_columns(nominal, grid):
    record = waves.load_record(nominal, waves.QVCO_COLUMNS, until=200e-9)
    assert list(record) == list(waves.QVCO_COLUMNS)
    assert np.allclose(record["time"], grid, rtol=1e-9, atol=0)


def test_command_prints_every_figure(nominal, capsys):
    code, out, err = run_main(["qvco", str(nominal)], capsys)
    assert code == 0 and err == ""
    names = [line.split(" = ")[0] for line in out.splitlines()]
    values = [float(line.split(" = ")[1]) for line in out.splitlines()]
    assert names == ["f_ghz", "f_first_ghz", "f_second_ghz", "f_drift_pct", "iq_phase_deg", "iq_err_deg",
                     "amp_imb_db", "swing_mv", "swing_i_mv", "swing_q_mv", "t90_ns",
                     "power_mw", "var_vgs_max_v", "vds_max_v", "vgs_max_v", "vgd_max_v",
                     "device_v_max_v"]
    assert all(math.isfinite(value) for value in values)


def damage_truncated(lines):
    return lines[: int(len(lines) * 0.7)]


def damage_column(lines):
    return [" ".join(line.split()[:-1]) for line in lines]


def damage_garbled(lines):
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[3] = "1.2x5e+00"
    return lines[:middle] + [" ".join(fields)] + lines[middle + 1:]


def damage_short_row(lines):
    middle = len(lines) // 2
    return lines[:middle] + [" ".join(lines[middle].split()[:-2])] + lines[middle + 1:]


def damage_time(lines):
    middle = len(lines) // 2
    return lines[:middle] + [lines[middle + 1], lines[middle]] + lines[middle + 2:]


DAMAGE = [
    (damage_truncated, "ends at"),
    (damage_column, "no column v\\(xdut.xcore.xpqi.sd0\\)"),
    (damage_garbled, "not numeric"),
    (damage_short_row, "fields"),
    (damage_time, "does not increase"),
]


@pytest.mark.parametrize("damage, message", DAMAGE, ids=[d.__name__ for d, _ in DAMAGE])
def test_damaged_record_fails(nominal, tmp_path, capsys, damage, message):
    lines = nominal.read_text().splitlines()
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(damage(lines)) + "\n")

    with pytest.raises(WaveformError, match=message):
        waves.load_record(path, waves.QVCO_COLUMNS, until=200e-9)

    code, out, err = run_main(["qvco", str(path)], capsys)
    assert code != 0 and out == ""
    assert len(err.splitlines()) == 1 and err.startswith("waves: error:")


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent" / "waves.txt"
    with pytest.raises(WaveformError, match="cannot read"):
        waves.load_record(path)
    code, out, err = run_main(["qvco", str(path)], capsys)
    assert code != 0 and len(err.splitlines()) == 1


def test_module_command(nominal, tmp_path):
    command = [sys.executable, "-m", "iriquad.waves", "qvco"]
    good = subprocess.run(command + [str(nominal)], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "t90_ns = " in good.stdout

    bad = subprocess.run(command + [str(tmp_path / "waves.txt")], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
    assert bad.stderr.startswith("waves: error:") and len(bad.stderr.splitlines()) == 1
