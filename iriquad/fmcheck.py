# ----------------------------------------------------------------------
# fmcheck.py   FM from a 1 MHz ripple on IREF
# ----------------------------------------------------------------------
"""The low-frequency path of the model, checked in one whole-oscillator transient.

A 1% sine at 1 MHz rides on IREF. The deviation that the model predicts is the
phasor sum, over the gate line, the centre tap and VBG, of each line's static
frequency sensitivity times its response to IREF at 1 MHz (.ac). The transient's
deviation is read from the tank's zero crossings.
"""

import math
import sys

import numpy as np

from iriquad import lowfreq
from iriquad.decks import command_main, preamble, printed, run, sampler_load, top_level
from iriquad.waves import WaveformError, load_record, rising_crossings

RIPPLE      = 0.01
RIPPLE_HZ   = 1e6
SETTLE      = 200e-9
CYCLES      = 2


def transient_deck(environment, stop):
    """The IP with the IREF sine, enabled from the start, the tank written at 1 ps."""
    driven = lowfreq.sources(iref_ripple=(RIPPLE, RIPPLE_HZ))
    return "\n".join([
        preamble("fm: whole oscillator with a 1 MHz sine on IREF", environment),
        top_level(),
        sampler_load(),
        driven,
        f'.include "{lowfreq.ROOT / "benches/noise_pwl.spice"}"',
        f".tran 2p {stop * 1e9:g}n 0 4p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let tank = v(xdut.ip) - v(xdut.in)",
        "wrdata fm.txt tank",
        ".endc",
    ])


def deviation_hz(time, tank, hertz, start, stop):
    """Peak FM deviation at the ripple's frequency from the rising zero crossings.

    The crossing times are fitted with a quadratic drift and a sine and cosine at
    the ripple frequency. A phase modulation (df/fm) sin(2 pi fm t) moves each crossing
    by (df/fm)/(2 pi f0), so df is fm 2 pi f0 times the fitted time amplitude.
    """
    crossings = rising_crossings(time, tank, start, stop)
    if len(crossings) < 100:
        raise WaveformError(f"{len(crossings)} crossings from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    index = np.arange(len(crossings), dtype=float)
    angle = 2 * math.pi * hertz * crossings
    basis = np.column_stack([np.ones_like(index), index, index ** 2, np.sin(angle), np.cos(angle)])
    solution, *_ = np.linalg.lstsq(basis, crossings, rcond=None)
    carrier = 1 / solution[1]
    amplitude = math.hypot(solution[3], solution[4])
    return hertz * 2 * math.pi * carrier * amplitude, carrier


def bench(folder, environment):
    prediction = lowfreq.gate_line_fm(folder / "static", environment, RIPPLE_HZ)
    stop = SETTLE + CYCLES / RIPPLE_HZ
    run(folder, "fm", transient_deck(environment, stop))
    record = load_record(folder / "fm.txt", ("tank",), until=stop)
    measured, carrier = deviation_hz(record["time"], record["tank"], RIPPLE_HZ, SETTLE, stop)
    predicted = prediction["iref_hz_per_a"] * RIPPLE * lowfreq.IREF
    return {
        "fm_carrier_ghz":        carrier / 1e9,
        "fm_measured_khz":       measured / 1e3,
        "fm_predicted_khz":      abs(predicted) / 1e3,
        "fm_difference_db":      20 * math.log10(measured / abs(predicted)),
        "iref_static_mhz_per_unit": prediction["iref_mhz_per_unit"],
        "gate_line_mhz_per_v":   prediction["gate_line_hz_per_v"] / 1e6,
        "vb_per_iref_kohm":      prediction["vb_per_a"] / 1e3,
    }


def main():
    return command_main("fmcheck", bench, ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"), (WaveformError,))


if __name__ == "__main__":
    sys.exit(main())
