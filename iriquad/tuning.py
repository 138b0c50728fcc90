# ----------------------------------------------------------------------
# tuning.py   Tuning curve and its 2.5 GHz point
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from iriquad.waves import WaveformError, amplitude, frequency, load_record, phase_lead_deg, print_figures

TARGET_HZ    = 2.5e9
STEP_START   = 90e-9
STEP_STOP    = 120e-9
STEP_COLUMNS = ("time", "v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)",
                "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "v(vtune)")


def step_figures(record, start=STEP_START, stop=STEP_STOP):
    """VTUNE, frequency, I/Q phase and smaller swing of one step."""
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    tank_i = record["v(xdut.ip)"] - record["v(xdut.in)"]
    tank_q = record["v(xdut.qp)"] - record["v(xdut.qn)"]
    out_i = record["v(out_ip)"] - record["v(out_in)"]
    out_q = record["v(out_qp)"] - record["v(out_qn)"]
    hertz = frequency(time, tank_i, start, stop)
    return {
        "vtune": float(np.mean(record["v(vtune)"][inside])),
        "hertz": hertz,
        "iq_phase": phase_lead_deg(time, out_i, out_q, start, stop),
        "swing": min(amplitude(time, tank_i, start, stop, hertz),
                     amplitude(time, tank_q, start, stop, hertz)),
    }


def crossing(steps, target=TARGET_HZ):
    """VTUNE where the curve crosses target, and the gain there, on a rising curve."""
    vtune = np.array([step["vtune"] for step in steps])
    hertz = np.array([step["hertz"] for step in steps])
    if np.any(np.diff(hertz) <= 0):
        falling = int(np.flatnonzero(np.diff(hertz) <= 0)[0])
        raise WaveformError(
            f"the frequency does not rise from VTUNE {vtune[falling]:.2f} to {vtune[falling + 1]:.2f} V "
            f"({hertz[falling] / 1e9:.4f} to {hertz[falling + 1] / 1e9:.4f} GHz)")
    if not hertz[0] <= target <= hertz[-1]:
        raise WaveformError(
            f"{target / 1e9:.3f} GHz lies outside the tuning range "
            f"({hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz)")
    k = min(int(np.searchsorted(hertz, target)), len(hertz) - 1)
    k = max(k, 1)
    gain = (hertz[k] - hertz[k - 1]) / (vtune[k] - vtune[k - 1])
    return float(vtune[k - 1] + (target - hertz[k - 1]) / gain), float(gain)


def tuning_figures(steps):
    level, gain = crossing(steps)
    phases = [step["iq_phase"] for step in steps]
    return {
        "vtune_2g5_v":      level,
        "kvco_mhz_per_v":   gain / 1e6,
        "f_low_ghz":        steps[0]["hertz"] / 1e9,
        "f_high_ghz":       steps[-1]["hertz"] / 1e9,
        "iq_phase_min_deg": min(phases),
        "iq_phase_max_deg": max(phases),
        "swing_min_mv":     min(step["swing"] for step in steps) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iriquad.tuning",
                                     description="Print the tuning bench's figures from its step records.")
    parser.add_argument("folder", type=Path, help="run folder holding tune_1.txt, tune_2.txt, ...")
    args = parser.parse_args(argv)

    paths = sorted(args.folder.glob("tune_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    try:
        if len(paths) < 2:
            raise WaveformError(f"{args.folder}: {len(paths)} step records, at least 2 are needed")
        steps = []
        for path in paths:
            step = step_figures(load_record(path, STEP_COLUMNS, until=STEP_STOP))
            print(f"step {path.stem}: vtune {step['vtune']:.3f} V, f {step['hertz'] / 1e9:.4f} GHz, "
                  f"I leads Q {step['iq_phase']:.2f} deg, swing {step['swing'] * 1e3:.1f} mV")
            steps.append(step)
        results = tuning_figures(steps)
    except WaveformError as error:
        print(f"tuning: error: {error}", file=sys.stderr)
        return 1

    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
