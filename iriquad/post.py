# ----------------------------------------------------------------------
# post.py   Bench figures from a waveform record
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from iriquad.copies import copy_figures
from iriquad.waves import (QVCO_COLUMNS, SHORT_COLUMNS, SHORT_STOP, WINDOW_STOP, WaveformError, load_record,
                           print_figures, qvco_figures, short_figures)

BENCHES = {
    "qvco": (QVCO_COLUMNS, qvco_figures, WINDOW_STOP),
    "core": (SHORT_COLUMNS, short_figures, SHORT_STOP),
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m iriquad.post",
        description="Print a bench's figures from its waveform record.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("record", type=Path, help="waves.txt written by the bench")
    args = parser.parse_args(argv)

    columns, figures, stop = BENCHES[args.bench]
    try:
        record = load_record(args.record, columns, until=stop)
        results = figures(record)
        if args.bench == "qvco":
            results |= copy_figures(record, args.record.parent)
    except WaveformError as error:
        print(f"post: error: {args.bench}: {error}", file=sys.stderr)
        return 1

    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
