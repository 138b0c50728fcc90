# ----------------------------------------------------------------------
# decks.py   Deck parts and batch runs of the command benches
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from iriquad.waves import print_figures

ROOT = Path.cwd()

NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                           r"unable to open|undefined parameter|no such vector|can't find|not available or has zero length",
                           re.I | re.M)
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I | re.M)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------

def top_level():
    """The iriquad subcircuit without its includes, whose cells come from the netlist."""
    text = (ROOT / "netlist/iriquad.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def sampler_load():
    text = (ROOT / "benches/fixture.spice").read_text()
    found = re.search(r"(?ims)^\.subckt sampler_load.*?^\.ends sampler_load", text)
    if not found:
        raise BenchError("benches/fixture.spice holds no sampler_load")
    return found[0]


def device_line(path, name):
    """A four-terminal device's size and model from a schematic, so a copy keeps the drawn size."""
    text = (ROOT / path).read_text()
    found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*)$", text)
    if not found:
        raise BenchError(f"{path} holds no device {name}")
    return found[1]


def preamble(title, environment):
    return "\n".join([
        title,
        f'.include "{environment["SIGNOFF_HEADER"]}"',
        f'.include "{environment["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "netlist/coil.spice"}"',
    ])


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run(folder, name, text):
    """Run one deck in batch mode; any ngspice error fails the bench."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=1800)
    output = log.read_text(errors="replace") if log.exists() else ""
    bad = NGSPICE_ERROR.search(output)
    if done.returncode != 0 or bad or "Simulation executed" not in output and "No. of Data Rows" not in output:
        reason = bad[0].strip() if bad else f"exit status {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
    return {name.lower(): float(value) for name, value in PRINTED.findall(output)}


def printed(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck}: ngspice printed no {name}")
    return values[name]


# ----------------------------------------------------------------------
# Command benches
# ----------------------------------------------------------------------

def command_main(program, bench, names, errors):
    """Run a command bench in signoff's folder and print its figures; any failure exits 1."""
    try:
        environment = {name: os.environ[name] for name in names}
    except KeyError as error:
        print(f"{program}: error: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        figures = bench(Path(environment["SIGNOFF_DIR"]), environment)
    except (BenchError, *errors) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
