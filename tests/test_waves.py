# ----------------------------------------------------------------------
# test_waves.py   Waveform figures on synthetic quadrature records
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from iriquad import copies, post, waves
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
GATE_LINE = 1.0
GATE_BIAS = 1.6
DIVIDER   = 0.5
UNIT_TAIL = 0.35
VDSAT     = 0.28
MAIN_MEAN = 0.75e-3
MAIN_PEAK = 1.1
UNIT_MEAN = 0.14e-3
UNIT_PEAK = 1.25

# each shifter pair's sides as pshift wires them, OUTP side first
SIDES = {
    "peak_ratio_main_iq":   (("xpiq_xm1",), ("xpiq_xm2",)),
    "peak_ratio_main_qi":   (("xpqi_xm1",), ("xpqi_xm2",)),
    "peak_ratio_direct_iq": (("xpiq_xm10", "xpiq_xm14"), ("xpiq_xm9", "xpiq_xm13")),
    "peak_ratio_direct_qi": (("xpqi_xm10", "xpqi_xm14"), ("xpqi_xm9", "xpqi_xm13")),
}

# every tail copy under its figure, with its drain and that drain's level in copy_columns
TAILS = {
    "tail_headroom_stage_v":  {"xsi_xm3": ("xsi_tail", TAIL), "xsq_xm3": ("xsq_tail", TAIL)},
    "tail_headroom_main_v":   {f"{shifter}_{device}": (f"{shifter}_{node}", SOURCE)
                               for shifter in ("xpiq", "xpqi") for device, node in (("xm3", "s1"), ("xm4", "s2"))},
    "tail_headroom_direct_v": {f"{shifter}_{device}": (f"{shifter}_{node}", UNIT_TAIL)
                               for shifter in ("xpiq", "xpqi") for device, node in (("xm12", "sd1"), ("xm16", "sd2"))},
}

# signoff's start-up file and the head of its run deck at tt
START_UP = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
KIT_PARAMETERS = (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
                  ("mismatch_factor", 1))
KIT_FILES = (
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
)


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
        "v(xdut.vb)":             np.full_like(time, GATE_LINE),
        "v(xdut.vbc)":            np.full_like(time, GATE_LINE),
        **{f"v(xdut.xcore.{shifter}.{node})": np.full_like(time, UNIT_TAIL)
           for shifter in ("xpiq", "xpqi") for node in ("sd1", "sd2")},
        "v(xdut.xcore.xpiq.gp)":  GATE_BIAS + DIVIDER * tank_i / 2,
        "v(xdut.xcore.xpiq.gn)":  GATE_BIAS - DIVIDER * tank_i / 2,
        "v(xdut.xcore.xpqi.gp)":  GATE_BIAS + DIVIDER * tank_q / 2,
        "v(xdut.xcore.xpqi.gn)":  GATE_BIAS - DIVIDER * tank_q / 2,
        **{f"v(xdut.xcore.{shifter}.{node})": np.full_like(time, GATE_LINE)
           for shifter in ("xpiq", "xpqi") for node in ("tg1", "tg2")},
    }


def side_current(time, mean, peak, shift=0.0):
    return mean * (1 + peak * np.cos(2 * np.pi * HERTZ * time + shift))


def copy_columns(time):
    """A copies record: each side at its peak ratio, every tail at its level against VDSAT."""
    columns = {"time": time}
    for name, (outp, outn) in SIDES.items():
        mean, peak = (MAIN_MEAN, MAIN_PEAK) if "main" in name else (UNIT_MEAN, UNIT_PEAK)
        lag = math.pi / 2 if name.endswith("qi") else 0.0
        for side, shift in ((outp, 0.0), (outn, math.pi)):
            for copy in side:
                columns[f"id_{copy}"] = side_current(time, mean, peak, shift - lag)
    for tails in TAILS.values():
        for copy, (drain, level) in tails.items():
            columns[f"vdsat_{copy}"] = np.full_like(time, VDSAT)
            columns[f"v({drain})"] = np.full_like(time, level)
    return columns


def copy_figures(columns):
    return copies.shifter_figures(columns, HERTZ, 150e-9, 200e-9)


def write_run_folder(root, record):
    """A signoff run folder: the record, its deck's model header and signoff's start-up file."""
    folder = root / "spec" / "qvco" / "tt_vtune_0.9"
    folder.mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "spice" / ".spiceinit").write_text(START_UP)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    header = [f".param {name}={value}" for name, value in KIT_PARAMETERS]
    header += [f".include {kit / name}" for name in KIT_FILES]
    (folder / "run.sp").write_text("\n".join(["* run at tt", *header, ".temp 27", ".include cells.spice", ""]))
    return write_record(folder / "waves.txt", record)


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<18}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .10e", delimiter="  ")
    return path


def run_main(arguments, capsys):
    code = post.main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.fixture(scope="module")
def grid():
    return uneven_grid()


@pytest.fixture(scope="module")
def nominal(grid, tmp_path_factory):
    return write_run_folder(tmp_path_factory.mktemp("nominal"), quadrature_columns(grid))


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
    assert figures["vgs_max_v"] == pytest.approx(GATE_BIAS + DIVIDER * 0.29 - 0.05, abs=1e-3)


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
# Shifter peak ratio and tail headroom
# ----------------------------------------------------------------------

def test_peak_ratio_of_a_known_current(grid):
    current = side_current(grid, 0.5e-3, 0.7, 0.3) + 0.1e-3 * np.cos(4 * np.pi * HERTZ * grid)
    assert waves.peak_ratio(grid, current, HERTZ, 150e-9, 200e-9) == pytest.approx(0.7, rel=1e-4)


@pytest.mark.parametrize("mean", [0.0, -0.5e-3])
def test_peak_ratio_without_current_is_refused(grid, mean):
    current = mean + 0.1e-3 * np.cos(2 * np.pi * HERTZ * grid)
    with pytest.raises(WaveformError, match="no peak ratio"):
        waves.peak_ratio(grid, current, HERTZ, 150e-9, 200e-9)


def test_shifter_figures(grid):
    figures = copy_figures(copy_columns(grid))
    assert figures["peak_ratio_main_iq"] == pytest.approx(MAIN_PEAK, rel=1e-4)
    assert figures["peak_ratio_main_qi"] == pytest.approx(MAIN_PEAK, rel=1e-4)
    assert figures["peak_ratio_direct_iq"] == pytest.approx(UNIT_PEAK, rel=1e-4)
    assert figures["peak_ratio_direct_qi"] == pytest.approx(UNIT_PEAK, rel=1e-4)
    assert figures["tail_headroom_stage_v"] == pytest.approx(TAIL - VDSAT, abs=1e-9)
    assert figures["tail_headroom_main_v"] == pytest.approx(SOURCE - VDSAT, abs=1e-9)
    assert figures["tail_headroom_direct_v"] == pytest.approx(UNIT_TAIL - VDSAT, abs=1e-9)
    assert figures["tail_headroom_v"] == pytest.approx(UNIT_TAIL - VDSAT, abs=1e-9)


@pytest.mark.parametrize("name", list(SIDES))
@pytest.mark.parametrize("outp_peak, outn_peak", [(0.8, 1.3), (1.3, 0.8)])
def test_peak_ratio_takes_the_worse_side(grid, name, outp_peak, outn_peak):
    columns = copy_columns(grid)
    for side, peak in zip(SIDES[name], (outp_peak, outn_peak)):
        for copy in side:
            columns[f"id_{copy}"] = side_current(grid, 0.2e-3, peak)
    assert copy_figures(columns)[name] == pytest.approx(1.3, rel=1e-4)


@pytest.mark.parametrize("shifter", ["iq", "qi"])
def test_direct_side_sums_both_units(grid, shifter):
    columns = copy_columns(grid)
    outp, outn = SIDES[f"peak_ratio_direct_{shifter}"]
    for copy, peak in zip(outp, (1.0, 1.4)):
        columns[f"id_{copy}"] = side_current(grid, UNIT_MEAN, peak)
    for copy in outn:
        columns[f"id_{copy}"] = side_current(grid, UNIT_MEAN, 0.5, math.pi)
    assert copy_figures(columns)[f"peak_ratio_direct_{shifter}"] == pytest.approx(1.2, rel=1e-4)


@pytest.mark.parametrize("shifter", ["xpiq", "xpqi"])
def test_direct_units_that_are_off_fail(grid, shifter):
    columns = copy_columns(grid)
    for device in (9, 10, 13, 14):
        columns[f"id_{shifter}_xm{device}"] = np.zeros_like(grid)
    with pytest.raises(WaveformError, match=f"{shifter}_xm10 \\+ {shifter}_xm14 averages 0 uA"):
        copy_figures(columns)


@pytest.mark.parametrize("name, copy", [(name, copy) for name, tails in TAILS.items() for copy in tails])
def test_headroom_takes_the_lowest_tail(grid, name, copy):
    columns = copy_columns(grid)
    drain, _ = TAILS[name][copy]
    columns[f"v({drain})"] = 0.30 + 0.08 * np.sin(2 * np.pi * HERTZ * grid)
    figures = copy_figures(columns)
    assert figures[name] == pytest.approx(0.22 - VDSAT, abs=2e-3)
    assert figures["tail_headroom_v"] == pytest.approx(0.22 - VDSAT, abs=2e-3)


def test_headroom_follows_vdsat_in_time(grid):
    columns = copy_columns(grid)
    columns["vdsat_xpqi_xm16"] = np.interp(grid, [150e-9, 200e-9], [0.26, 0.30])
    assert copy_figures(columns)["tail_headroom_direct_v"] == pytest.approx(UNIT_TAIL - 0.30, abs=1e-6)


def test_headroom_leaves_out_the_start_up(grid):
    columns = copy_columns(grid)
    for tails in TAILS.values():
        for drain, _ in tails.values():
            columns[f"v({drain})"] = np.where(grid < 149e-9, 0.0, columns[f"v({drain})"])
    assert copy_figures(columns)["tail_headroom_v"] == pytest.approx(UNIT_TAIL - VDSAT, abs=1e-9)


# ----------------------------------------------------------------------
# Device copies
# ----------------------------------------------------------------------

# drain, gate and source of each copy, from pshift's ports: XPIQ takes IP, IN to QP, QN
# and XPQI takes QP, QN to IN, IP
WIRING = {
    "xsi_xm3":   ("xsi_tail", "vb", "0"),           "xsq_xm3":   ("xsq_tail", "vb", "0"),
    "xpiq_xm1":  ("qp", "xpiq_gp", "xpiq_s1"),      "xpqi_xm1":  ("in", "xpqi_gp", "xpqi_s1"),
    "xpiq_xm2":  ("qn", "xpiq_gn", "xpiq_s2"),      "xpqi_xm2":  ("ip", "xpqi_gn", "xpqi_s2"),
    "xpiq_xm3":  ("xpiq_s1", "vbc", "0"),           "xpqi_xm3":  ("xpqi_s1", "vbc", "0"),
    "xpiq_xm4":  ("xpiq_s2", "vbc", "0"),           "xpqi_xm4":  ("xpqi_s2", "vbc", "0"),
    "xpiq_xm9":  ("qn", "xpiq_gp", "xpiq_sd1"),     "xpqi_xm9":  ("ip", "xpqi_gp", "xpqi_sd1"),
    "xpiq_xm10": ("qp", "xpiq_gn", "xpiq_sd1"),     "xpqi_xm10": ("in", "xpqi_gn", "xpqi_sd1"),
    "xpiq_xm12": ("xpiq_sd1", "xpiq_tg1", "0"),     "xpqi_xm12": ("xpqi_sd1", "xpqi_tg1", "0"),
    "xpiq_xm13": ("qn", "xpiq_gp", "xpiq_sd2"),     "xpqi_xm13": ("ip", "xpqi_gp", "xpqi_sd2"),
    "xpiq_xm14": ("qp", "xpiq_gn", "xpiq_sd2"),     "xpqi_xm14": ("in", "xpqi_gn", "xpqi_sd2"),
    "xpiq_xm16": ("xpiq_sd2", "xpiq_tg2", "0"),     "xpqi_xm16": ("xpqi_sd2", "xpqi_tg2", "0"),
}


def test_copies_follow_the_schematic():
    devices = copies.copied_devices()
    assert {name: nodes[:3] for name, nodes in devices.items()} == WIRING
    nfet, low_threshold = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
    assert devices["xpiq_xm1"][3].split()[:4] == [nfet, "L=0.15", "W=48", "nf=12"]
    assert devices["xsq_xm3"][3].split()[:4] == [nfet, "L=0.5", "W=66", "nf=22"]
    assert devices["xpqi_xm12"][3].split()[:4] == [nfet, "L=0.5", "W=12", "nf=4"]
    assert devices["xpqi_xm14"][3].split()[:4] == [low_threshold, "L=0.5", "W=8", "nf=1"]


def test_copies_are_nominal_devices(grid):
    header = [".param MC_MM_SWITCH=1", ".include models.spice"]
    record = quadrature_columns(grid)
    deck = copies.copies_deck(header, record, np.linspace(150e-9, 151e-9, 5), copies.copied_devices())
    assert re.findall(r"(?m)^\.param MC_MM_SWITCH=(\d)", deck) == ["1", "0"]


def test_schematic_without_a_copied_device_fails(tmp_path):
    for name in ("lc_stage.spice", "pshift.spice"):
        (tmp_path / name).write_text((copies.NETLIST / name).read_text())
    text = (tmp_path / "pshift.spice").read_text()
    (tmp_path / "pshift.spice").write_text("\n".join(line for line in text.splitlines() if not line.startswith("XM16")))
    with pytest.raises(WaveformError, match="no XM16"):
        copies.copied_devices(tmp_path)


def test_copies_run_on_the_record(nominal):
    record = waves.load_record(nominal, waves.QVCO_COLUMNS, until=200e-9)
    solved = copies.run_copies(nominal.parent, record, HERTZ)
    time = solved["time"]
    assert time[0] == pytest.approx(150e-9) and np.all(np.diff(time) > 0)
    assert np.allclose(solved["v(xpiq_s1)"], SOURCE) and np.allclose(solved["v(xpqi_sd2)"], UNIT_TAIL)
    assert np.allclose(solved["v(qp)"], np.interp(time, record["time"], record["v(xdut.qp)"]), atol=1e-6)

    # Half a period later XM2 sees what XM1 saw, if both are wired as pshift. The
    # tolerance covers the linear interpolation of this record's 15 ps grid.
    half = copies.COPY_POINTS // 2
    first, second = solved["id_xpiq_xm1"][:-half], solved["id_xpiq_xm2"][half:]
    assert np.allclose(first, second, rtol=0, atol=0.02 * np.max(first))
    assert np.all(solved["id_xpiq_xm1"] > 0)
    assert np.all((solved["vdsat_xsi_xm3"] > 0.05) & (solved["vdsat_xsi_xm3"] < 0.6))


@pytest.mark.parametrize("deck, message", [
    (None, "cannot read the run deck"),
    ("* run\n.temp 27\n", "models of the run are unknown"),
    ("* run\n.include /nonexistent/models.spice\n.include cells.spice\n", "ngspice failed"),
])
def test_copies_without_a_sound_run_deck_fail(nominal, tmp_path, capsys, deck, message):
    path = write_run_folder(tmp_path, waves.load_record(nominal))
    if deck is None:
        (path.parent / "run.sp").unlink()
    else:
        (path.parent / "run.sp").write_text(deck)
    with pytest.raises(WaveformError, match=message):
        copies.run_copies(path.parent, waves.load_record(path), HERTZ)
    code, out, err = run_main(["qvco", str(path)], capsys)
    assert code != 0 and out == "" and err.startswith("post: error:")


@pytest.mark.parametrize("column", ["v(xdut.vbc)", "v(xdut.xcore.xpiq.sd2)", "v(xdut.xcore.xpqi.tg1)"])
def test_record_without_a_copied_node_fails(grid, tmp_path, capsys, column):
    columns = quadrature_columns(grid)
    del columns[column]
    path = write_run_folder(tmp_path, columns)
    code, out, err = run_main(["qvco", str(path)], capsys)
    assert code != 0 and out == ""
    assert err.startswith("post: error:") and f"no column {column}" in err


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
                     "device_v_max_v", "peak_ratio_main_iq", "peak_ratio_main_qi",
                     "peak_ratio_direct_iq", "peak_ratio_direct_qi", "tail_headroom_stage_v",
                     "tail_headroom_main_v", "tail_headroom_direct_v", "tail_headroom_v"]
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
    (damage_column, f"no column {re.escape(waves.QVCO_COLUMNS[-1])}"),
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
    assert len(err.splitlines()) == 1 and err.startswith("post: error:")


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent" / "waves.txt"
    with pytest.raises(WaveformError, match="cannot read"):
        waves.load_record(path)
    code, out, err = run_main(["qvco", str(path)], capsys)
    assert code != 0 and len(err.splitlines()) == 1


def test_module_command(nominal, tmp_path):
    command = [sys.executable, "-m", "iriquad.post", "qvco"]
    good = subprocess.run(command + [str(nominal)], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "t90_ns = " in good.stdout

    bad = subprocess.run(command + [str(tmp_path / "waves.txt")], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
    assert bad.stderr.startswith("post: error:") and len(bad.stderr.splitlines()) == 1
