# ----------------------------------------------------------------------
# plots.py   Datasheet plots from bench records
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from iriquad.waves import QVCO_COLUMNS, WINDOW_STOP, WaveformError, envelope, load_record


def qvco_plot(record, path):
    time = record["time"]
    tank_i = record["v(xdut.ip)"] - record["v(xdut.in)"]
    tank_q = record["v(xdut.qp)"] - record["v(xdut.qn)"]
    out_i = record["v(out_ip)"] - record["v(out_in)"]
    out_q = record["v(out_qp)"] - record["v(out_qn)"]

    figure, (start, steady) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)

    # start-up envelopes
    for signal, label in ((tank_i, "tank I"), (tank_q, "tank Q")):
        times, peaks = envelope(time, signal)
        start.plot(times * 1e9, peaks * 1e3, label=label)
    start.set_xlabel("time (ns)")
    start.set_ylabel("peak differential swing (mV)")
    start.legend(loc="lower right")
    start.grid(alpha=0.3)

    # last 1.2 ns of the outputs
    last = time >= WINDOW_STOP - 1.2e-9
    steady.plot((time[last] - time[last][0]) * 1e12, out_i[last] * 1e3, label="OUT_I")
    steady.plot((time[last] - time[last][0]) * 1e12, out_q[last] * 1e3, label="OUT_Q")
    steady.set_xlabel(f"time after {time[last][0] * 1e9:.1f} ns (ps)")
    steady.set_ylabel("output, differential (mV)")
    steady.set_ylim(top=1.4 * max(out_i[last].max(), out_q[last].max()) * 1e3)
    steady.legend(loc="upper right", ncol=2)
    steady.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iriquad.plots", description="Draw a bench's plot.")
    parser.add_argument("bench", choices=["qvco"])
    parser.add_argument("record", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)
    try:
        record = load_record(args.record, QVCO_COLUMNS, until=WINDOW_STOP)
    except WaveformError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    qvco_plot(record, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
