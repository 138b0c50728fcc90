# ----------------------------------------------------------------------
# characteristics.py   Electrical characteristics table from a sign-off run
# ----------------------------------------------------------------------

import argparse
import csv
import datetime
import fnmatch
import itertools
import math
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG   = Path("signoff/iriquad.toml")
PENDING  = Path("signoff/pending")
OUTPUT   = Path("doc/characteristics.rst")
COLUMNS  = ("row", "where", "value", "unit")
TYPICAL  = "tt"
MID_TUNE = 0.9
DIGITS   = 4
NO_VALUE = "n/a"
WIDTH    = 96

# benches that hold qvco_core simulate the extracted core
SOURCES = {
    "qvco":    "extracted",
    "psi":     "extracted",
    "tuning":  "extracted",
    "tank":    "extracted",
    "toggle":  "extracted",
    "shifter": "schematic",
    "bias":    "schematic",
    "buffer":  "schematic",
    "ct_feed": "schematic",
    "model":   "model",
}

# figures of a command bench that come from its transistor runs, not its model
FIGURE_SOURCES = {
    "model.coupling_phase_deg":       "extracted",
    "model.supply_pushing_mhz_per_v": "extracted",
}

HEADINGS = ("Row", "Limit", "Unit", "Min", "Typ", "Max", "Points", "Source", "Status")
NUMERIC  = {"Min", "Typ", "Max", "Points"}


class CharacteristicsError(Exception):
    pass


@dataclass
class Row:
    name:    str
    figure:  str
    bench:   str
    unit:    str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: list = None
    at:      dict = field(default_factory=dict)
    samples: int = 0


@dataclass
class Point:
    corner:     str
    conditions: dict
    sample:     int
    value:      float
    unit:       str


# ----------------------------------------------------------------------
# Configuration and pending list
# ----------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise CharacteristicsError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteristicsError(f"{path}: {error}") from None


def spec_row(entry, path):
    if "name" not in entry or "." not in entry.get("figure", ""):
        raise CharacteristicsError(f"{path}: a [[spec]] entry needs a name and a figure BENCH.NAME")
    at = {key.lower(): value if isinstance(value, list) else [value] for key, value in entry.get("at", {}).items()}
    return Row(name=entry["name"], figure=entry["figure"], bench=entry["figure"].split(".", 1)[0],
               unit=entry.get("unit", ""), minimum=entry.get("min"), maximum=entry.get("max"),
               stretch=entry.get("stretch", False), corners=entry.get("corners"), at=at,
               samples=entry.get("samples", 0))


def load_configuration(config, root):
    """Names, corners, and the rows of the included specification apart from the project's own."""
    settings = read_toml(config)
    includes = settings.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    corners, specification = [], []
    for include in includes:
        _, more_corners, included, own = load_configuration(root / include, root)
        corners += more_corners
        specification += included + own

    corners += [entry["name"] for entry in settings.get("corner", [])]
    own = [spec_row(entry, config) for entry in settings.get("spec", [])]
    return {config.stem, settings.get("name", config.stem)}, corners, specification, own


def pending_patterns(path, names):
    """Row patterns that the pending list holds for this configuration's spec check."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CharacteristicsError(f"{path}: no such file") from None
    patterns = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) == 3 and parts[1] == "spec" and any(fnmatch.fnmatchcase(name, parts[0]) for name in names):
            patterns.append(parts[2])
    return patterns


# ----------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------

def parse_where(text, corners, place):
    words = text.split()
    if not words or words[0] not in corners:
        raise CharacteristicsError(f"{place}: where {text!r} does not start with a corner of the configuration")
    conditions, sample = {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            number = next(rest, "")
            if not number.isdigit():
                raise CharacteristicsError(f"{place}: where {text!r} has no sample number")
            sample = int(number)
        elif "=" in word:
            key, value = word.split("=", 1)
            conditions[key.lower()] = value
        else:
            raise CharacteristicsError(f"{place}: where {text!r} cannot be read")
    return words[0], conditions, sample


def read_values(folder, corners):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            lines = [fields for fields in csv.reader(stream) if fields]
    except FileNotFoundError:
        raise CharacteristicsError(f"{path}: no such file") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise CharacteristicsError(f"{path}: {error}") from None

    if not lines:
        raise CharacteristicsError(f"{path}: empty")
    header = [word.strip() for word in lines[0]]
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise CharacteristicsError(f"{path}: no column {', '.join(missing)} in the header {','.join(header)}")
    if len(lines) == 1:
        raise CharacteristicsError(f"{path}: a header and no figures")

    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}, line {number}"
        if len(fields) != len(header):
            raise CharacteristicsError(f"{place}: {len(fields)} fields against {len(header)} in the header")
        entry = dict(zip(header, (word.strip() for word in fields)))
        try:
            value = float(entry["value"])
        except ValueError:
            raise CharacteristicsError(f"{place}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacteristicsError(f"{place}: value {entry['value']!r} is not a figure")
        corner, conditions, sample = parse_where(entry["where"], corners, place)
        points.setdefault(entry["row"], []).append(Point(corner, conditions, sample, value, entry["unit"]))
    return path, points


# ----------------------------------------------------------------------
# Figures of one row
# ----------------------------------------------------------------------

def same_level(first, second):
    try:
        return math.isclose(float(first), float(second), rel_tol=1e-9, abs_tol=1e-12)
    except ValueError:
        return first == second


def matching(points, corner, conditions):
    return [point for point in points if point.corner == corner and point.conditions.keys() == conditions.keys()
            and all(same_level(point.conditions[key], value) for key, value in conditions.items())]


def check_points(row, points, corners, path):
    for point in points:
        if point.unit != row.unit:
            raise CharacteristicsError(
                f"{path}: row {row.name} is in {point.unit!r} there, {row.unit!r} in the configuration")
        if point.corner not in (row.corners or corners):
            raise CharacteristicsError(
                f"{path}: row {row.name} has a figure at {point.corner}, which is not one of its corners")

    # every corner and condition that the row asks for, with all its samples
    names = list(row.at)
    for corner in row.corners or corners:
        for levels in itertools.product(*(row.at[name] for name in names)):
            conditions = {name: str(level) for name, level in zip(names, levels)}
            found = matching(points, corner, conditions)
            where = " ".join([corner] + [f"{key}={value}" for key, value in conditions.items()])
            if row.samples:
                samples = {point.sample for point in found if point.sample is not None}
                if len(samples) != row.samples:
                    raise CharacteristicsError(
                        f"{path}: row {row.name} has {len(samples)} of its {row.samples} samples at {where}")
            elif not any(point.sample is None for point in found):
                raise CharacteristicsError(f"{path}: row {row.name} has no figure at {where}")


def typical(row, points):
    """The tt figure at mid tuning and nominal, where the row has those."""
    chosen = [point for point in points if point.corner == TYPICAL and point.sample is None]
    if any("vtune" in point.conditions for point in chosen):
        middle = [point for point in chosen if same_level(point.conditions.get("vtune", ""), MID_TUNE)]
        chosen = middle or chosen
    if len(chosen) > 1:
        raise CharacteristicsError(f"row {row.name} has {len(chosen)} typical figures at {TYPICAL}, one is needed")
    return chosen[0].value if chosen else None


def figure_text(value):
    if value is None:
        return NO_VALUE
    if value == 0:
        return "0"
    decimals = max(0, DIGITS - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}"
    else:
        text = "none"
    return text + ", stretch" * row.stretch


def is_pending(row, rows, patterns):
    """Listed, or a stretch row that shares its figure with a listed row."""
    def listed(name):
        return any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns)

    return listed(row.name) or row.stretch and any(
        listed(other.name) for other in rows if other.figure == row.figure and not other.stretch)


def table_line(row, points, corners, pending, path):
    if row.bench not in SOURCES:
        raise CharacteristicsError(f"row {row.name}: bench {row.bench} has no known source")
    status = "pending" if pending else ""
    head = [row.name, limit_text(row), row.unit]
    tail = [FIGURE_SOURCES.get(row.figure, SOURCES[row.bench]), status]

    if not points:
        if not status:
            raise CharacteristicsError(f"{path}: row {row.name} has no figure, and the pending list does not hold it")
        return head + [NO_VALUE, NO_VALUE, NO_VALUE, "0"] + tail

    check_points(row, points, corners, path)
    values = [point.value for point in points]
    return head + [figure_text(min(values)), figure_text(typical(row, points)), figure_text(max(values)),
                   str(len(values))] + tail


# ----------------------------------------------------------------------
# RST
# ----------------------------------------------------------------------

def cell_text(text):
    # A cell of punctuation alone, such as the unit %, reads as a transition line in RST.
    if text and not any(character.isalnum() for character in text):
        return "\\" + text
    return text


def simple_table(lines):
    lines = [[cell_text(text) for text in line] for line in lines]
    widths = [max(len(line[k]) for line in [HEADINGS, *lines]) for k in range(len(HEADINGS))]
    rule = "  ".join("=" * width for width in widths)

    def cells(line):
        return "  ".join(text.rjust(width) if heading in NUMERIC else text.ljust(width)
                         for text, width, heading in zip(line, widths, HEADINGS)).rstrip()

    return [rule, cells(HEADINGS), rule, *(cells(line) for line in lines), rule]


def document(command, folder, values_path, specification, own):
    made = datetime.date.fromtimestamp(values_path.stat().st_mtime).isoformat()
    introduction = (
        f"The figures below come from the run in ``{folder}`` of {made}. Min and max are taken "
        "over every corner, tuning point and mismatch sample of a row, and typ is the tt figure at "
        f"VTUNE {MID_TUNE} V (or the row's only tuning point) without mismatch. A row that runs only at "
        "other corners or only as mismatch samples has no typ. Rows of the qvco, psi, tuning and tank "
        "benches are simulated on the extracted core, those of the shifter, bias and buffer benches on "
        "the block schematics, and those of the model bench come from the Python model. Rows marked "
        "pending stand in the pending list of the sign-off.")
    lines = [
        ".. " + "-" * 70,
        ".. characteristics.rst   Electrical characteristics, generated",
        ".. " + "-" * 70,
        f".. Generated from the run folder {folder} by the command",
        f".. {command}",
        ".. It has no title, so that the datasheet includes it under its own heading.",
        ".. Run the command again rather than editing this file.",
        "",
        *textwrap.wrap(introduction, WIDTH),
    ]
    if specification:
        lines += ["", "The rows of the specification are listed in the table below.", "", *simple_table(specification)]
    if own:
        lines += ["", "The project's own rows, from the same run, are listed in the table below.", "", *simple_table(own)]
    return "\n".join(lines) + "\n"


def characteristics(folder, config=CONFIG, pending=PENDING, root=Path("."), command=None):
    names, corners, specification, own = load_configuration(Path(config), Path(root))
    if not corners:
        raise CharacteristicsError(f"{config}: no [[corner]] entries")
    patterns = pending_patterns(pending, names)
    values_path, points = read_values(folder, corners)

    rows = specification + own
    strangers = sorted(set(points) - {row.name for row in rows})
    if strangers:
        raise CharacteristicsError(f"{values_path}: rows {', '.join(strangers)} are not in {config}")

    tables = [[table_line(row, points.get(row.name, []), corners, is_pending(row, rows, patterns), values_path)
               for row in part] for part in (specification, own)]
    command = command or f"python3 -m iriquad.characteristics {folder}"
    return document(command, folder, values_path, *tables)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iriquad.characteristics",
                                     description="Write the electrical characteristics table from a sign-off run.")
    parser.add_argument("folder", type=Path,
                        help="run folder holding spec/values.csv, e.g. build/signoff/iriquad")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--root", type=Path, default=Path("."), help="project root, for the configuration's include")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    command = " ".join(["python3 -m iriquad.characteristics", *(argv if argv is not None else sys.argv[1:])])
    try:
        text = characteristics(args.folder, args.config, args.pending, args.root, command)
    except CharacteristicsError as error:
        print(f"characteristics: error: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
