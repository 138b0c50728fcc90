# ----------------------------------------------------------------------
# tuning.py   Tuning curve and its 2.5 GHz point
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from iriquad.waves import SHORT_COLUMNS, SHORT_STOP, WaveformError, load_record, print_figures, short_figures

TARGET_HZ = 2.5e9
LEVEL_TOLERANCE = 0.02


def crossing(steps, target=TARGET_HZ):
    """VTUNE where the curve crosses target, and the gain there, on a rising curve."""
    vtune = np.array([step["vtune_v"] for step in steps])
    hertz = np.array([step["f_ghz"] for step in steps]) * 1e9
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
    phases = [step["iq_phase_deg"] for step in steps]
    return {
        "vtune_2g5_v":      level,
        "kvco_mhz_per_v":   gain / 1e6,
        "f_low_ghz":        steps[0]["f_ghz"],
        "f_high_ghz":       steps[-1]["f_ghz"],
        "iq_phase_min_deg": min(phases),
        "iq_phase_max_deg": max(phases),
        "swing_min_mv":     min(step["swing_mv"] for step in steps),
    }


def deck_levels(deck):
    """VTUNE levels of the tuning deck's foreach loop, in step order."""
    deck = Path(deck)
    try:
        text = deck.read_text()
    except OSError as error:
        raise WaveformError(f"{deck}: cannot read the deck ({error.strerror or error})") from None
    match = re.search(r"^\s*foreach\s+level\s+(.+)$", text, re.MULTILINE)
    if not match:
        raise WaveformError(f"{deck}: no 'foreach level' line")
    try:
        return [float(level) for level in match.group(1).split()]
    except ValueError:
        raise WaveformError(f"{deck}: the levels '{match.group(1).strip()}' are not numbers") from None


def step_paths(folder):
    """tune_1.txt, tune_2.txt, ... of a run folder, refusing a gap in the numbering."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WaveformError(f"{folder}: no run folder")
    numbered = {}
    for path in folder.glob("tune_*.txt"):
        suffix = path.stem.split("_", 1)[1]
        if suffix.isdigit():
            numbered[int(suffix)] = path
    if len(numbered) < 2:
        raise WaveformError(f"{folder}: {len(numbered)} step records, at least 2 are needed")
    gaps = [number for number in range(1, max(numbered) + 1) if number not in numbered]
    if gaps:
        raise WaveformError(f"{folder}: no step record tune_{gaps[0]}.txt")
    return [numbered[number] for number in sorted(numbered)]


def read_steps(folder, levels=None):
    """Figures of every step record of a run folder, in step order.

    With levels, the folder must hold one record for each level, at that VTUNE.
    """
    paths = step_paths(folder)
    if levels is not None and len(paths) != len(levels):
        raise WaveformError(f"{folder}: {len(paths)} step records, the deck steps {len(levels)} levels")
    steps = []
    for index, path in enumerate(paths):
        record = load_record(path, SHORT_COLUMNS, until=SHORT_STOP)
        try:
            step = short_figures(record)
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None
        if levels is not None and abs(step["vtune_v"] - levels[index]) > LEVEL_TOLERANCE:
            raise WaveformError(
                f"{path}: VTUNE is {step['vtune_v']:.3f} V, the deck's step {index + 1} is {levels[index]:.3f} V")
        steps.append(step)
    return paths, steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iriquad.tuning",
                                     description="Print the tuning bench's figures from its step records.")
    parser.add_argument("folder", type=Path, help="run folder holding tune_1.txt, tune_2.txt, ...")
    args = parser.parse_args(argv)

    try:
        paths, steps = read_steps(args.folder, deck_levels(args.folder / "run.sp"))
        for path, step in zip(paths, steps):
            print(f"step {path.stem}: vtune {step['vtune_v']:.3f} V, f {step['f_ghz']:.4f} GHz, "
                  f"I leads Q {step['iq_phase_deg']:.2f} deg, swing {step['swing_mv']:.1f} mV")
        results = tuning_figures(steps)
    except WaveformError as error:
        print(f"tuning: error: {error}", file=sys.stderr)
        return 1

    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
