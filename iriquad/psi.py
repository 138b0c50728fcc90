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
TANK_COLUMNS   = ("time", "v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)")
AC_COLUMNS     = ("frequency", "real(v(xdut.ip,xdut.in))", "imag(v(xdut.ip,xdut.in))")
FREE_RUNS      = ("free1.txt", "free2.txt", "free3.txt")


# ----------------------------------------------------------------------
# Tank impedance
# ----------------------------------------------------------------------

def impedance(path):
    record = load_record(path, AC_COLUMNS, axis="frequency")
    return record["frequency"], record[AC_COLUMNS[1]] + 1j * record[AC_COLUMNS[2]]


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

def tank_run(path):
    """Frequency and swing of each tank over the window."""
    record = load_record(path, TANK_COLUMNS, until=WINDOW_STOP)
    time = record["time"]
    result = {}
    for stage, (plus, minus) in (("i", ("v(xdut.ip)", "v(xdut.in)")), ("q", ("v(xdut.qp)", "v(xdut.qn)"))):
        signal = record[plus] - record[minus]
        hertz = frequency(time, signal, WINDOW_START, WINDOW_STOP)
        result[stage] = (hertz, amplitude(time, signal, WINDOW_START, WINDOW_STOP, hertz))
    return result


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

def psi_figures(folder):
    folder = Path(folder)
    coupled = tank_run(folder / "coupled.txt")
    free = [tank_run(folder / name) for name in FREE_RUNS]

    # Shifters switched off unload the tank, so scale the free-running
    # frequency by the small-signal resonance shift that switching them causes.
    load_ratio = resonance(*impedance(folder / "ac_on.txt")) / resonance(*impedance(folder / "ac_off.txt"))
    q = loaded_q(*impedance(folder / "ac_q.txt"))

    figures = {"q_tank": q, "load_ratio": load_ratio}
    angles = {}
    for stage in ("i", "q"):
        hertz, swing = coupled[stage]
        free_hertz, ratio = free_frequency_at(swing, [run[stage] for run in free])
        free_hertz *= load_ratio
        angles[stage] = psi_deg(q, hertz, free_hertz)
        figures[f"f_coupled_{stage}_ghz"] = hertz / 1e9
        figures[f"f_free_{stage}_ghz"] = free_hertz / 1e9
        figures[f"swing_ratio_{stage}"] = ratio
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
