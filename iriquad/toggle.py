# ----------------------------------------------------------------------
# toggle.py   Start-up after an EN toggle
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from iriquad.waves import (WaveformError, amplitude, frequency, load_record, print_figures, rising_crossings,
                           settling_time)

TOGGLE_COLUMNS = ("time", "v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)", "v(vdd_src)", "v(en)")
WINDOW_START = 355e-9
WINDOW_STOP  = 405e-9


def toggle_figures(record, start=WINDOW_START, stop=WINDOW_STOP):
    """t90 from the last EN rising edge, against the swing settled after it."""
    time = record["time"]
    edges = rising_crossings(time, record["v(en)"] - record["v(vdd_src)"] / 2)
    if len(edges) < 2:
        raise WaveformError(f"EN rises {len(edges)} times, the toggle needs two rising edges")
    enabled = float(edges[-1])
    if enabled >= start:
        raise WaveformError("EN rises again inside the settled window")

    after = time >= enabled
    tanks = [record["v(xdut.ip)"] - record["v(xdut.in)"], record["v(xdut.qp)"] - record["v(xdut.qn)"]]
    settled = max(settling_time(time[after], tank[after], start, stop) for tank in tanks)
    hertz = frequency(time, tanks[0], start, stop)
    swing = min(amplitude(time, tank, start, stop, hertz) for tank in tanks)
    return {
        "t90_toggle_ns":   (settled - enabled) * 1e9,
        "swing_toggle_mv": swing * 1e3,
        "f_toggle_ghz":    hertz / 1e9,
        "enabled_ns":      enabled * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iriquad.toggle",
                                     description="Start-up figures of the toggle bench's record.")
    parser.add_argument("record", type=Path)
    args = parser.parse_args(argv)
    try:
        figures = toggle_figures(load_record(args.record, TOGGLE_COLUMNS, until=WINDOW_STOP))
    except WaveformError as error:
        print(f"toggle: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
