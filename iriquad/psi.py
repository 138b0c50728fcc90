# ----------------------------------------------------------------------
# psi.py   Resonator phase from coupled and free-running records
# ----------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from iriquad.waves import (WINDOW_START, WINDOW_STOP, WaveformError, amplitude, frequency, load_record,
                           print_figures)

MIN_FREE_SWING = 0.2
SWEEP_START    = 1.5e9
SWEEP_STOP     = 3.5e9
FREE_START     = 100e-9
FREE_STOP      = 150e-9
MAX_HELD_SWING = 0.01
STAGES         = ("i", "q")
TANK_NODES     = {"i": ("v(xdut.ip)", "v(xdut.in)"), "q": ("v(xdut.qp)", "v(xdut.qn)")}
TANK_COLUMNS   = ("time", *TANK_NODES["i"], *TANK_NODES["q"])
AC_COLUMNS     = {"i": ("frequency", "real(v(xdut.ip,xdut.in))", "imag(v(xdut.ip,xdut.in))"),
                  "q": ("frequency", "real(v(xdut.qp,xdut.qn))", "imag(v(xdut.qp,xdut.qn))")}
FREE_RUNS      = {stage: tuple(f"free_{stage}_{name}.txt" for name in ("probe", "below", "above"))
                  for stage in STAGES}


# ----------------------------------------------------------------------
# Tank impedance
# ----------------------------------------------------------------------

def impedance(path, stage="i"):
    columns = AC_COLUMNS[stage]
    record = load_record(path, columns, axis="frequency")
    hertz = record["frequency"]
    if hertz[0] > SWEEP_START * (1 + 1e-9) or hertz[-1] < SWEEP_STOP * (1 - 1e-9):
        raise WaveformError(
            f"{path}: the sweep covers {hertz[0] / 1e9:.3f} to {hertz[-1] / 1e9:.3f} GHz, "
            f"not {SWEEP_START / 1e9:.1f} to {SWEEP_STOP / 1e9:.1f} GHz")
    return hertz, record[columns[1]] + 1j * record[columns[2]]


def resonance(hertz, z):
    """Frequency where the tank's susceptance crosses zero, capacitive above."""
    susceptance = (1 / z).imag
    index = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if len(index) != 1:
        raise WaveformError(f"{len(index)} resonances in the sweep, one is needed")
    k = index[0]
    return float(hertz[k] - susceptance[k] * (hertz[k + 1] - hertz[k]) / (susceptance[k + 1] - susceptance[k]))


def loaded_q(hertz, z):
    """Q from the phase slope of the impedance at resonance, Q = -(f0/2) dphi/df."""
    f0 = resonance(hertz, z)
    phase = np.unwrap(np.angle(z))
    slope = np.interp(f0, hertz[1:] - np.diff(hertz) / 2, np.diff(phase) / np.diff(hertz))
    if slope >= 0:
        raise WaveformError("the tank's phase does not fall through resonance, so it has no Q")
    return -f0 / 2 * slope


# ----------------------------------------------------------------------
# Free-running frequency at the coupled swing
# ----------------------------------------------------------------------

def tank_signals(path, until):
    record = load_record(path, TANK_COLUMNS, until=until)
    time = record["time"]
    return time, {stage: record[plus] - record[minus] for stage, (plus, minus) in TANK_NODES.items()}


def tank_run(path):
    """Frequency and swing of each tank over the window."""
    time, signals = tank_signals(path, WINDOW_STOP)
    result = {}
    for stage, signal in signals.items():
        hertz = frequency(time, signal, WINDOW_START, WINDOW_STOP)
        result[stage] = (hertz, amplitude(time, signal, WINDOW_START, WINDOW_STOP, hertz))
    return result


def free_run(path, stage):
    """Frequency and swing of a free-running stage, and the held tank's peak against that swing."""
    time, signals = tank_signals(path, FREE_STOP)
    signal = signals[stage]
    hertz = frequency(time, signal, FREE_START, FREE_STOP)
    swing = amplitude(time, signal, FREE_START, FREE_STOP, hertz)

    # Peak rather than fundamental, so the held tank is caught at any frequency.
    held = next(other for other in STAGES if other != stage)
    inside = (time >= FREE_START) & (time <= FREE_STOP)
    held_fraction = float(np.max(np.abs(signals[held][inside]))) / swing
    if held_fraction > MAX_HELD_SWING:
        raise WaveformError(
            f"{path}: held tank {held.upper()} swings {held_fraction * 100:.1f}% of stage {stage.upper()}, "
            f"more than {MAX_HELD_SWING * 100:.0f}%")
    return hertz, swing, held_fraction


def free_frequency_at(swing, runs):
    """Free-running frequency interpolated to a swing that the runs bracket."""
    runs = sorted(runs, key=lambda run: run[1])
    swings = [run[1] for run in runs]
    if swings[0] < MIN_FREE_SWING:
        raise WaveformError(f"a free-running swing of {swings[0] * 1e3:.0f} mV is under {MIN_FREE_SWING * 1e3:.0f} mV")
    if not swings[0] <= swing <= swings[-1]:
        raise WaveformError(
            f"free-running swings {swings[0] * 1e3:.0f} to {swings[-1] * 1e3:.0f} mV do not bracket "
            f"the coupled {swing * 1e3:.0f} mV")
    upper = next(k for k, value in enumerate(swings) if value >= swing)
    lower = max(upper - 1, 0)
    (f_low, s_low), (f_high, s_high) = runs[lower], runs[upper]
    if s_high == s_low:
        return f_low, 1.0
    hertz = f_low + (swing - s_low) * (f_high - f_low) / (s_high - s_low)
    nearest = min(swings, key=lambda value: abs(value - swing))
    return hertz, nearest / swing


def psi_deg(q, coupled_hertz, free_hertz):
    return math.degrees(math.atan(2 * q * (coupled_hertz - free_hertz) / free_hertz))


# ----------------------------------------------------------------------
# psi bench
# ----------------------------------------------------------------------

def load_ratio(folder, stage):
    on = resonance(*impedance(folder / f"ac_on_{stage}.txt", stage))
    off = resonance(*impedance(folder / f"ac_off_{stage}.txt", stage))
    return on / off


def psi_figures(folder):
    folder = Path(folder)
    coupled = tank_run(folder / "coupled.txt")
    q = loaded_q(*impedance(folder / "ac_q.txt"))

    figures = {"q_tank": q}
    angles = {}
    for stage in STAGES:
        free = [free_run(folder / name, stage) for name in FREE_RUNS[stage]]
        hertz, swing = coupled[stage]
        free_hertz, ratio = free_frequency_at(swing, [run[:2] for run in free])

        # The shifter tails are still off in the free-running runs, so their
        # loading must still be corrected. Both sweeps of the ratio hold the
        # other tank as those runs do, so the ratio no longer reads the coupling.
        ratio_load = load_ratio(folder, stage)
        free_hertz *= ratio_load
        angles[stage] = psi_deg(q, hertz, free_hertz)
        figures[f"f_coupled_{stage}_ghz"] = hertz / 1e9
        figures[f"f_free_{stage}_ghz"] = free_hertz / 1e9
        figures[f"load_ratio_{stage}"] = ratio_load
        figures[f"swing_ratio_{stage}"] = ratio
        figures[f"held_swing_{stage}_pct"] = max(run[2] for run in free) * 100
        figures[f"psi_{stage}_deg"] = angles[stage]

    worse = max(angles.values(), key=abs)
    return {"psi_deg": worse, **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iriquad.psi",
                                     description="Print the resonator-phase bench's figures from its run folder.")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        results = psi_figures(args.folder)
    except WaveformError as error:
        print(f"psi: error: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
