# ----------------------------------------------------------------------
# copies.py   Device copies solved on a bench's recorded nodes
# ----------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path

import numpy as np

from iriquad.decks import NGSPICE_ERROR
from iriquad.waves import (WINDOW_START, WINDOW_STOP, WaveformError, frequency, load_record, peak_ratio)

COPY_POINTS = 32

# ----------------------------------------------------------------------
# Device copies
# ----------------------------------------------------------------------
# The extracted core's devices are renumbered, so drain currents and Vdsat
# are taken from copies of the schematic devices after the run, which is left
# as it was. The model's drain current and Vdsat follow the terminal voltages
# without delay, so each copy is solved at DC at evenly spaced times of the
# record, between whose points the node voltages are interpolated linearly.

NETLIST = Path(__file__).resolve().parent.parent / "netlist"
MODELS  = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")

# replay node of each recorded core net
COPY_NODES = {
    "ip": "v(xdut.ip)", "in": "v(xdut.in)", "qp": "v(xdut.qp)", "qn": "v(xdut.qn)",
    "vb": "v(xdut.vb)", "vbc": "v(xdut.vbc)",
    "xsi_tail": "v(xdut.xcore.xsi.tail)", "xsq_tail": "v(xdut.xcore.xsq.tail)",
    **{f"{shifter}_{net}": f"v(xdut.xcore.{shifter}.{net})"
       for shifter in ("xpiq", "xpqi") for net in ("s1", "s2", "gp", "gn", "sd1", "sd2", "tg1", "tg2")},
}

# shifter inputs and outputs as qvco_core wires them
SHIFTER_PORTS = {"xpiq": ("ip", "in", "qp", "qn"), "xpqi": ("qp", "qn", "in", "ip")}

# Each side of a shifter pair is one tuple of copies. The direct side sums
# units 1 and 2, the units on at code 10.
PAIR_SIDES = {
    "peak_ratio_main_iq":   (("xpiq_xm1",), ("xpiq_xm2",)),
    "peak_ratio_main_qi":   (("xpqi_xm1",), ("xpqi_xm2",)),
    "peak_ratio_direct_iq": (("xpiq_xm10", "xpiq_xm14"), ("xpiq_xm9", "xpiq_xm13")),
    "peak_ratio_direct_qi": (("xpqi_xm10", "xpqi_xm14"), ("xpqi_xm9", "xpqi_xm13")),
}

# every tail copy and its drain, whose source is on VSS
TAIL_GROUPS = {
    "tail_headroom_stage_v":  {"xsi_xm3": "xsi_tail", "xsq_xm3": "xsq_tail"},
    "tail_headroom_main_v":   {"xpiq_xm3": "xpiq_s1", "xpiq_xm4": "xpiq_s2",
                               "xpqi_xm3": "xpqi_s1", "xpqi_xm4": "xpqi_s2"},
    "tail_headroom_direct_v": {"xpiq_xm12": "xpiq_sd1", "xpiq_xm16": "xpiq_sd2",
                               "xpqi_xm12": "xpqi_sd1", "xpqi_xm16": "xpqi_sd2"},
}


def schematic_sizes(path, devices):
    """Size words of the named devices in a block's schematic, after the model name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read the schematic ({error.strerror or error})") from None
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        model = next((field for field in fields if field in MODELS), None)
        if fields and fields[0].upper() in devices and model:
            sizes[fields[0].upper()] = " ".join(fields[fields.index(model):])
    missing = [device for device in devices if device not in sizes]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)} on an nfet_01v8 model")
    return sizes


def copied_devices(netlist=NETLIST):
    """{copy: (drain, gate, source, sizes)} of every tail and the shifter pairs on at code 10."""
    stage = schematic_sizes(Path(netlist) / "lc_stage.spice", ("XM3",))
    shifter = schematic_sizes(Path(netlist) / "pshift.spice",
                              ("XM1", "XM2", "XM3", "XM4", "XM9", "XM10", "XM12", "XM13", "XM14", "XM16"))
    devices = {
        "xsi_xm3": ("xsi_tail", "vb", "0", stage["XM3"]),
        "xsq_xm3": ("xsq_tail", "vb", "0", stage["XM3"]),
    }
    for name, (inp, inn, outp, outn) in SHIFTER_PORTS.items():
        for device, drain, gate, source in (
                ("XM1",  outp,           f"{name}_gp",  "s1"),
                ("XM2",  outn,           f"{name}_gn",  "s2"),
                ("XM3",  f"{name}_s1",   "vbc",         None),
                ("XM4",  f"{name}_s2",   "vbc",         None),
                ("XM9",  outn,           f"{name}_gp",  "sd1"),
                ("XM10", outp,           f"{name}_gn",  "sd1"),
                ("XM12", f"{name}_sd1",  f"{name}_tg1", None),
                ("XM13", outn,           f"{name}_gp",  "sd2"),
                ("XM14", outp,           f"{name}_gn",  "sd2"),
                ("XM16", f"{name}_sd2",  f"{name}_tg2", None)):
            source = f"{name}_{source}" if source else "0"
            devices[f"{name}_{device.lower()}"] = (drain, gate, source, shifter[device])
    return devices


def run_header(path):
    """Model, option and temperature lines of a signoff run deck, ahead of its cells."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read the run deck ({error.strerror or error})") from None
    for number, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return lines[1:number]
    raise WaveformError(f"{path}: no .include cells.spice, so the models of the run are unknown")


def copy_times(hertz, start, stop):
    """COPY_POINTS evenly spaced points a cycle, over whole cycles from start."""
    cycles = math.floor((stop - start) * hertz)
    return start + np.arange(cycles * COPY_POINTS + 1) / (COPY_POINTS * hertz)


def copies_deck(header, record, times, devices):
    """DC sweep over the sample index, with every node a piecewise-linear function of it."""
    lines = ["* device copies on the recorded node voltages", *header]

    # Mismatch is left out, because the copies cannot draw the core's own.
    lines.append(".param MC_MM_SWITCH=0")
    lines.append("VSTEP step 0 0")
    for node, column in COPY_NODES.items():
        values = np.interp(times, record["time"], record[column])
        pairs = [f"{index},{value:.9g}" for index, value in enumerate(values)]
        lines.append(f"B{node} {node} 0 V=pwl(V(step),")
        lines += ["+ " + ",".join(pairs[first:first + 40]) + ("," if first + 40 < len(pairs) else ")")
                  for first in range(0, len(pairs), 40)]
    for name, (drain, gate, source, sizes) in devices.items():
        lines.append(f"X{name} {drain} {gate} {source} 0 {sizes}")
    lines.append(f".dc VSTEP 0 {len(times) - 1} 1")

    vectors = {f"{quantity}_{name}": f"@m.x{name}.m{sizes.split()[0]}[{quantity}]"
               for name, (_, _, _, sizes) in devices.items() for quantity in ("id", "vdsat")}
    lines += [".control", "save " + " ".join(vectors.values()) + " " + " ".join(COPY_NODES), "run"]
    lines += [f"let {name} = {vector}" for name, vector in vectors.items()]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata copies.txt " + " ".join([*vectors, *(f"v({node})" for node in COPY_NODES)]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_copies(folder, record, hertz, start=WINDOW_START, stop=WINDOW_STOP, netlist=NETLIST):
    """Copies' drain currents, Vdsat and node voltages at evenly spaced times of the window."""
    folder = Path(folder)
    devices = copied_devices(netlist)
    times = copy_times(hertz, start, stop)
    (folder / "copies.sp").write_text(copies_deck(run_header(folder / "run.sp"), record, times, devices))

    # signoff's start-up file sets the kit's compatibility mode; a rerun by hand
    # finds it beside the run folders
    environment = dict(os.environ)
    start_up = folder.parent.parent.parent / "spice"
    if "SPICE_USERINIT_DIR" not in environment and (start_up / ".spiceinit").exists():
        environment["SPICE_USERINIT_DIR"] = str(start_up)

    try:
        done = subprocess.run(["ngspice", "-b", "-o", "copies.log", "copies.sp"], cwd=folder, env=environment,
                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise WaveformError(f"ngspice cannot run the copies ({error})") from None
    log = folder / "copies.log"
    output = log.read_text(errors="replace") if log.exists() else ""
    bad = NGSPICE_ERROR.search(output)
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {done.returncode}"
        raise WaveformError(f"ngspice failed on the copies ({reason}); see {log}")

    columns = [f"{quantity}_{name}" for name in devices for quantity in ("id", "vdsat")]
    copies = load_record(folder / "copies.txt", columns + [f"v({node})" for node in COPY_NODES], axis="v-sweep")
    if len(copies["v-sweep"]) != len(times) or np.any(copies["v-sweep"] != np.arange(len(times))):
        raise WaveformError(f"{folder / 'copies.txt'}: the sweep does not hold one point a sample")
    copies["time"] = times
    return copies


def shifter_figures(copies, hertz, start, stop):
    """Worse side's peak ratio of each shifter pair, and the least headroom of each tail group."""
    time = copies["time"]
    figures = {}

    # A side's mean current is what its tail supplies to it in steady state.
    # A side that switches as a square wave reads 4/pi.
    for name, sides in PAIR_SIDES.items():
        figures[name] = max(peak_ratio(time, sum(copies[f"id_{copy}"] for copy in side), hertz, start, stop,
                                       " + ".join(side))
                            for side in sides)

    inside = (time >= start) & (time <= stop)
    for name, tails in TAIL_GROUPS.items():
        figures[name] = float(min(np.min(copies[f"v({drain})"][inside] - copies[f"vdsat_{copy}"][inside])
                                  for copy, drain in tails.items()))
    figures["tail_headroom_v"] = min(figures[name] for name in TAIL_GROUPS)
    return figures


def copy_figures(record, folder, start=WINDOW_START, stop=WINDOW_STOP):
    """Shifter peak ratios and tail headroom of a qvco run, from its record and its deck."""
    hertz = frequency(record["time"], record["v(xdut.ip)"] - record["v(xdut.in)"], start, stop)
    return shifter_figures(run_copies(folder, record, hertz, start, stop), hertz, start, stop)


