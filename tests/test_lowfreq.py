# ----------------------------------------------------------------------
# test_lowfreq.py   FM demodulation, toggle start-up and noise readers
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from iriquad import fmcheck, lowfreq, toggle
from iriquad.decks import BenchError
from iriquad.waves import WaveformError

CARRIER = 2.5e9
RIPPLE  = 1e6


# ----------------------------------------------------------------------
# FM deviation from zero crossings
# ----------------------------------------------------------------------

def modulated(deviation, phase=0.0, stop=2.2e-6, step=4e-12, drift=0.0):
    """A tank whose frequency is f0 + deviation sin(2 pi fm t + phase) + drift t."""
    time = np.arange(0, stop, step)
    angle = (2 * math.pi * CARRIER * time
             - deviation / RIPPLE * np.cos(2 * math.pi * RIPPLE * time + phase)
             + math.pi * drift * time ** 2)
    return time, np.sin(angle)


@pytest.mark.parametrize("deviation", [20e3, 700e3])
def test_fm_deviation_known_answer(deviation):
    time, tank = modulated(deviation, phase=0.7)
    found, carrier = fmcheck.deviation_hz(time, tank, RIPPLE, 0.2e-6, 2.2e-6)
    assert found == pytest.approx(deviation, rel=0.01)
    assert carrier == pytest.approx(CARRIER, rel=1e-6)


def test_fm_deviation_ignores_a_slow_drift():
    time, tank = modulated(50e3, drift=1e12)
    found, _ = fmcheck.deviation_hz(time, tank, RIPPLE, 0.2e-6, 2.2e-6)
    assert found == pytest.approx(50e3, rel=0.02)


def test_fm_deviation_needs_crossings():
    time, tank = modulated(50e3, stop=30e-9)
    with pytest.raises(WaveformError, match="crossings"):
        fmcheck.deviation_hz(time, tank, RIPPLE, 0, 30e-9)


# ----------------------------------------------------------------------
# Start-up after an EN toggle
# ----------------------------------------------------------------------

def toggle_record(onsets=(5e-9, 205e-9), off=105e-9, rise=10e-9, stop=405e-9, step=10e-12):
    time = np.arange(0, stop, step)
    enable = np.zeros_like(time)
    envelope = np.zeros_like(time)
    for onset in onsets:
        enable[time >= onset] = 1.8
        grow = time >= onset
        envelope[grow] = 0.4 * (1 - np.exp(-(time[grow] - onset) / rise))
    enable[(time >= off) & (time < onsets[-1])] = 0.0
    envelope[(time >= off) & (time < onsets[-1])] = 0.0
    carrier = np.sin(2 * math.pi * CARRIER * time)
    quadrature = np.sin(2 * math.pi * CARRIER * time - math.pi / 2)
    return {
        "time": time,
        "v(xdut.ip)": 1.4 + envelope * carrier / 2, "v(xdut.in)": 1.4 - envelope * carrier / 2,
        "v(xdut.qp)": 1.4 + envelope * quadrature / 2, "v(xdut.qn)": 1.4 - envelope * quadrature / 2,
        "v(vdd_src)": np.full_like(time, 1.8), "v(en)": enable,
    }


def test_toggle_t90_from_the_second_edge():
    # 90% of an exponential rise is 2.303 time constants after its edge
    figures = toggle.toggle_figures(toggle_record())
    assert figures["t90_toggle_ns"] == pytest.approx(23.03, abs=0.4)
    assert figures["enabled_ns"] == pytest.approx(205, abs=0.01)
    assert figures["swing_toggle_mv"] == pytest.approx(400, rel=0.005)


def test_toggle_with_one_edge_fails():
    record = toggle_record(onsets=(5e-9,), off=1.0)
    with pytest.raises(WaveformError, match="rises 1 times"):
        toggle.toggle_figures(record)


# ----------------------------------------------------------------------
# Noise readers
# ----------------------------------------------------------------------

BANDS = (1e5, 1e6, 1e7)


def band_log(own=1e-6, tail=5e-6, bands=BANDS):
    lines = []
    for offset in bands:
        lines += [f"band {offset:.6g}",
                  f"onoise_total_r.xdut.xctf.xrf.rbody = {own:e}",
                  f"onoise_total_r.xdut.xctf.xrf.rbody_thermal = {own:e}",
                  f"onoise_total.m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8 = {own:e}",
                  f"onoise_total.m.xdut.xsb.xmr.msky130_fd_pr__nfet_01v8_lvt = {tail:e}",
                  f"onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8 = {tail:e}",
                  f"onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8.1overf = {tail:e}",
                  f"onoise_total_riref = {tail:e}"]
    return "\n".join(lines)


def test_centre_tap_own_counts_the_feed_and_the_diode():
    # 1 uV rms each over a band 10% of the offset wide, from the feed's filter and the
    # reference diode that it copies; the core and the shifter bias act through the tails
    densities = lowfreq.centre_tap_own(band_log(), BANDS)
    assert densities == pytest.approx([2e-12 / (0.1 * offset) for offset in BANDS], rel=1e-9)


def test_centre_tap_band_missing_fails():
    with pytest.raises(BenchError, match="2 centre-tap bands"):
        lowfreq.centre_tap_own(band_log(bands=BANDS[:2]), BANDS)


def test_centre_tap_band_without_devices_fails():
    text = "\n".join(f"band {offset:.6g}\nonoise_total = 1e-6" for offset in BANDS)
    with pytest.raises(BenchError, match="lists no device"):
        lowfreq.centre_tap_own(text, BANDS)


def step_results(**moves):
    still = {"hertz": 2.5e9, "vb": 1.0, "ct": 1.3, "vbg": 1.5}
    results = {name: dict(still) for name in ("nominal", "iref_up", "iref_down", "vb_up", "vbg_up",
                                              "ct_up", "ct_down", "tail", "stage_pair")}
    for name, values in moves.items():
        results[name].update(values)
    return results


def test_sensitivities_from_steps():
    results = step_results(
        vb_up={"hertz": 2.5e9 + 1e6, "vb": 1.002},
        iref_up={"hertz": 2.5e9 - 3e6, "vb": 1.001, "ct": 1.31},
        ct_up={"hertz": 2.5e9 - 4e6, "ct": 1.31},
        ct_down={"hertz": 2.5e9 + 4e6, "ct": 1.29},
        vbg_up={"hertz": 2.5e9 - 1e5, "vbg": 1.51},
        tail={"hertz": 2.5e9 + 2e5},
        stage_pair={"hertz": 2.5e9 + 5e4},
    )
    found = lowfreq.sensitivities(results, {"tail": 1e-4})
    assert found["gate_line"] == pytest.approx(500e6)
    assert found["centre_tap"] == pytest.approx(-400e6)
    assert found["gate_bias"] == pytest.approx(-10e6)
    assert found["tail"] == pytest.approx(2e9)
    assert found["stage_pair"] == pytest.approx(5e4 / lowfreq.OFFSET_V)
    assert "main_pair" not in found


@pytest.mark.parametrize("line", ["vb", "vbg"])
def test_step_that_does_not_move_its_node_fails(line):
    results = step_results(vb_up={"vb": 1.002}, vbg_up={"vbg": 1.51}, ct_up={"ct": 1.31}, ct_down={"ct": 1.29})
    results[f"{line}_up"][line] = results["nominal"][line]
    with pytest.raises(BenchError, match=f"moved {line} "):
        lowfreq.sensitivities(results, {})


# ----------------------------------------------------------------------
# Offset in series with one pair gate
# ----------------------------------------------------------------------

CELLS = """* cells
.subckt qvco_core IP IN QP QN VSS
X1 VSS VB xsi.tail VSS sky130_fd_pr__nfet_01v8 w=66 l=0.5
X2 IN IP xsi.tail VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15
X3 xsq.tail QP QN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15
X4 QN xpiq.gp xpiq.sd1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1
X5 QP xpiq.gp IP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends qvco_core
.subckt other IN IP A
X2 IN IP xsi.tail VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15
.ends other
"""


@pytest.mark.parametrize("drain, gate, source, device", [
    ("IN", "IP", "xsi.tail", "X2"),
    ("QN", "QP", "xsq.tail", "X3"),
    ("QN", "xpiq.gp", "xpiq.sd1", "X4"),
])
def test_offset_goes_in_series_with_one_gate(drain, gate, source, device):
    text = lowfreq.offset_netlist(CELLS, drain, gate, source, 5e-3)
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"{device} "))
    assert lines[index].split()[2] == "offset_gate"
    assert lines[index + 1] == f"VOFFSET offset_gate {gate} DC 0.005"
    assert text.count("offset_gate") == 2
    assert text.splitlines()[-2] == "X2 IN IP xsi.tail VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15"


@pytest.mark.parametrize("drain, gate, source", [
    ("IN", "QP", "xsi.tail"),
    ("QP", "xpiq.gp", "IP"),
    ("IP", "IN", "xsq.tail"),
])
def test_offset_without_exactly_one_device_fails(drain, gate, source):
    with pytest.raises(BenchError, match="0 devices"):
        lowfreq.offset_netlist(CELLS, drain, gate, source, 5e-3)


def test_offset_on_two_devices_fails():
    cells = CELLS.replace("X3 xsq.tail QP QN", "X3 IN IP xsi.tail")
    with pytest.raises(BenchError, match="2 devices"):
        lowfreq.offset_netlist(cells, "IN", "IP", "xsi.tail", 5e-3)


def test_offset_without_a_core_fails():
    with pytest.raises(BenchError, match="no qvco_core"):
        lowfreq.offset_netlist(CELLS.replace("qvco_core", "core"), "IN", "IP", "xsi.tail", 5e-3)
