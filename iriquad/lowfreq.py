# ----------------------------------------------------------------------
# lowfreq.py   Low-frequency noise runs of the model bench
# ----------------------------------------------------------------------
"""Frequency sensitivities and low-frequency noise densities of the whole IP.

Each source's frequency noise is its static sensitivity, from short whole-oscillator
runs with the source stepped, times its density from .noise at the balanced DC point
of the same netlist. Static steps stand for the response up to 10 MHz because the
tail nodes, the centre tap and the amplitude settle within nanoseconds.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from iriquad import model
from iriquad.decks import ROOT, BenchError, device_line, preamble, printed, run, sampler_load, top_level
from iriquad.waves import frequency, load_record, time_average

STEP_STOP   = 120e-9
STEP_START  = 80e-9
IREF_STEP   = 0.01
CT_STEP_A   = 2e-3
VB_STEP_A   = 50e-9
VBG_STEP_A  = 1e-6
OFFSET_V    = 5e-3
TAIL_STEP   = 0.02
SUPPLY_STEP = 0.09
WORKERS     = 4
VTUNE       = 0.9
IREF        = 100e-6
FM_OFFSET   = 1e6

# offsets of the densities, five a decade
OFFSETS_HZ = np.logspace(5, 7, 11)

# Blocks whose noise reaches the centre tap through the tail currents. What is left
# at the centre tap is its own feed, the reference diode that the feed copies, and
# the coils.
TAIL_BLOCKS = ("xcore", "xbi", "xbq", "xsb")

STEP_COLUMNS = ("time", "v(xdut.ip)", "v(xdut.in)", "v(xdut.ct)", "v(xdut.vb)", "v(xdut.vbg)")

# One device of each pair kind: its schematic device, and its drain, gate and source
# as nets of qvco_core. A copy of it, biased at the IP's balanced DC point, gives the
# kind's gate-referred flicker, and a static offset in series with its gate in the
# core's netlist gives the frequency's sensitivity to that flicker.
PAIR_KINDS = {
    "stage_pair":  ("netlist/lc_stage.spice", "XM1", ("in", "ip", "xsi.tail")),
    "main_pair":   ("netlist/pshift.spice",   "XM1", ("qp", "xpiq.gp", "xpiq.s1")),
    "direct_pair": ("netlist/pshift.spice",   "XM9", ("qn", "xpiq.gp", "xpiq.sd1")),
}

# the core's pins, which the top level names without the core's instance
CORE_PINS = ("ip", "in", "qp", "qn")


def top_node(net):
    """A qvco_core net as the decks name it inside the IP."""
    return f"xdut.{net}" if net in CORE_PINS else f"xdut.xcore.{net}"


# pair kind and the devices of that kind in the IP: two a stage, two main devices a
# shifter, and four direct devices a shifter at the mid code
PAIR_SOURCES = (
    ("stage_pair",  4),
    ("main_pair",   4),
    ("direct_pair", 8),
)

# tail nodes by source; each shifter's direct unit 1 stands for both units on at
# the mid code
TAIL_NODES = {
    "stage_tail_i":  "xdut.xcore.xsi.tail",
    "stage_tail_q":  "xdut.xcore.xsq.tail",
    "main_tail_iq":  "xdut.xcore.xpiq.s1",
    "main_tail_qi":  "xdut.xcore.xpqi.s1",
    "direct_tail_iq": "xdut.xcore.xpiq.sd1",
    "direct_tail_qi": "xdut.xcore.xpqi.sd1",
}

# device copy, gate line and drain node of each tail kind
TAIL_KINDS = {
    "stage":  ("netlist/lc_stage.spice", "XM3", "vb",  "xdut.xcore.xsi.tail"),
    "main":   ("netlist/pshift.spice",   "XM3", "vbc", "xdut.xcore.xpiq.s1"),
    "direct": ("netlist/pshift.spice",   "XM12", "vbc", "xdut.xcore.xpiq.sd1"),
}

# source, tail kind, copies at the mid code: each side of a shifter has a main
# tail and two direct units are on
TAIL_SOURCES = (
    ("stage_tail_i",   "stage",  1),
    ("stage_tail_q",   "stage",  1),
    ("main_tail_iq",   "main",   2),
    ("main_tail_qi",   "main",   2),
    ("direct_tail_iq", "direct", 2),
    ("direct_tail_qi", "direct", 2),
)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def sources(iref_scale=1.0, supply_shift=0.0, iref_ac=False, iref_ripple=None):
    """The IP's pins driven as in the fixture, enabled from the start, VTUNE held at the pin.

    The tuning line is held by an ideal source because its noise is the loop
    filter's, not the oscillator's. iref_ripple is a (relative amplitude, hertz)
    sine on IREF.
    """
    ac = " AC 1" if iref_ac else ""
    if iref_ripple:
        share, hertz = iref_ripple
        ac += f" SIN({IREF * iref_scale:.9e} {share * IREF * iref_scale:.9e} {hertz:g} 0 0 0)"
    return "\n".join([
        f"VDD vdd_src 0 {{vdd+{supply_shift:.6f}}}",
        "RDD vdd_src vdd 0.5",
        f"IREF vdd iref DC {IREF * iref_scale:.9e}{ac}",
        "RIREF vdd iref 1meg",
        "VEN en_src 0 {vdd}",
        "REN en_src en 1k",
        "VCPL cpl_src 0 {vdd}",
        "RCPL cpl_src cpl_en 1k",
        "VTR1 trim1_src 0 {vdd}",
        "RTR1 trim1_src trim1 1k",
        "VTR0 trim0_src 0 0",
        "RTR0 trim0_src trim0 1k",
        f"VTUNE vtune 0 {VTUNE}",
        "XDUT vdd 0 vtune iref en cpl_en trim1 trim0 out_ip out_in out_qp out_qn iriquad",
        "XSI out_ip out_in 0 sampler_load",
        "XSQ out_qp out_qn 0 sampler_load",
    ])


def step_deck(environment, name, iref_scale=1.0, supply_shift=0.0, extra="", netlist=None):
    if netlist:
        environment = {**environment, "SIGNOFF_NETLIST": str(netlist)}
    return "\n".join([
        preamble(f"{name}: whole oscillator, one low-frequency source stepped", environment),
        top_level(),
        sampler_load(),
        sources(iref_scale, supply_shift),
        extra,
        f'.include "{ROOT / "benches/noise_pwl.spice"}"',
        f".tran 2p {STEP_STOP * 1e9:g}n 0 4p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(STEP_COLUMNS[1:])}",
        ".endc",
    ])


def noise_deck(environment):
    """Balanced DC point of the whole IP: gate-line noise, the centre tap's own noise
    and the gate line's response to IREF at the FM check's offset."""
    low, high = OFFSETS_HZ[0], OFFSETS_HZ[-1]
    # each noise analysis adds a spectrum and an integral plot; the band totals are
    # in the integral plots noise6, noise8 and noise10
    bands = []
    for index, offset in enumerate((low, FM_OFFSET, high)):
        bands += [f"noise v(xdut.ct) VNIN lin 3 {offset * 0.95:.6g} {offset * 1.05:.6g} 1",
                  f"setplot noise{2 * index + 6}",
                  f"echo band {offset:.6g}",
                  "print all"]
    return "\n".join([
        preamble("lfnoise: whole IP at its balanced DC point", environment),
        top_level(),
        sampler_load(),
        sources(iref_ac=True),
        "VNIN nin 0 DC 0 AC 1",
        "RNIN nin 0 1k",
        ".control",
        "op",
        "let vb_v = v(xdut.vb)",
        "let vbc_v = v(xdut.vbc)",
        "let ct_v = v(xdut.ct)",
        "let vbg_v = v(xdut.vbg)",
        *[f"let {kind}_drain_v = v({node})" for kind, (_, _, _, node) in TAIL_KINDS.items()],
        *[f"let {kind}_{terminal}_v = v({top_node(net)})" for kind, (_, _, nets) in PAIR_KINDS.items()
          for terminal, net in zip("dgs", nets)],
        "print vb_v vbc_v ct_v vbg_v " + " ".join(f"{kind}_drain_v" for kind in TAIL_KINDS),
        "print " + " ".join(f"{kind}_{terminal}_v" for kind in PAIR_KINDS for terminal in "dgs"),
        f"ac lin 1 {FM_OFFSET:g} {FM_OFFSET:g}",
        *[f"let {line}_per_a_{part} = {part}(v(xdut.{line}))" for line in ("vb", "ct", "vbg")
          for part in ("real", "imag")],
        "let vb_per_a = mag(v(xdut.vb))",
        "print vb_per_a " + " ".join(f"{line}_per_a_{part}" for line in ("vb", "ct", "vbg")
                                     for part in ("real", "imag")),
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(xdut.vb) VNIN dec 5 {low:g} {high:g}",
        "setplot noise1",
        "wrdata gate_line.txt onoise_spectrum",
        f"noise v(xdut.vbc) VNIN dec 5 {low:g} {high:g}",
        "setplot noise3",
        "wrdata gate_line_c.txt onoise_spectrum",
        *bands,
        f"noise v(xdut.ct) VNIN dec 5 {low:g} {high:g}",
        "setplot noise11",
        "wrdata centre_tap.txt onoise_spectrum",
        f"noise v(xdut.vbg) VNIN dec 5 {low:g} {high:g}",
        "setplot noise13",
        "wrdata gate_bias.txt onoise_spectrum",
        ".endc",
    ])


def tail_deck(environment, operating):
    """Copies of the tail devices with quiet gates at the IP's own bias and drains at
    its own tail voltages, for the noise of each device alone."""
    low, high = OFFSETS_HZ[0], OFFSETS_HZ[-1]
    lines = [preamble("tails: drain current noise of each tail kind, quiet gate", environment),
             "VNIN nin 0 DC 0 AC 1", "RNIN nin 0 1k"]
    analyses = []
    for index, (kind, (path, device, line, _)) in enumerate(TAIL_KINDS.items()):
        gate = operating[f"{line}_v"]
        drain = operating[f"{kind}_drain_v"]
        lines += [f"VG{kind} g{kind} 0 {gate:.6f}",
                  f"VD{kind} d{kind} 0 {drain:.6f}",
                  f"H{kind} sense_{kind} 0 VD{kind} 1",
                  f"X{kind} d{kind} g{kind} 0 0 {device_line(path, device)}"]
        analyses += [f"noise v(sense_{kind}) VNIN dec 5 {low:g} {high:g}",
                     f"setplot noise{2 * index + 1}",
                     f"wrdata tail_{kind}.txt onoise_spectrum"]
    currents = [f"let {kind}_current_a = -i(vd{kind})" for kind in TAIL_KINDS]
    return "\n".join(lines + [".control", "op", *currents,
                               "print " + " ".join(f"{kind}_current_a" for kind in TAIL_KINDS),
                               "set wr_singlescale", "set wr_vecnames", *analyses, ".endc"])


def pair_deck(environment, operating):
    """Copies of one device of each pair kind with a quiet gate at the IP's balanced
    DC point, for its drain noise and its gm, so its noise can be referred to its gate."""
    low, high = OFFSETS_HZ[0], OFFSETS_HZ[-1]
    lines = [preamble("pairs: gate-referred noise of each pair kind at balance", environment),
             "VNIN nin 0 DC 0 AC 1", "RNIN nin 0 1k"]
    analyses, saved = [], []
    for index, (kind, (path, device, _)) in enumerate(PAIR_KINDS.items()):
        drain, gate, source = (operating[f"{kind}_{terminal}_v"] for terminal in "dgs")
        model_name = device_line(path, device).split()[0]
        lines += [f"VG{kind} g{kind} 0 {gate:.6f}",
                  f"VS{kind} s{kind} 0 {source:.6f}",
                  f"VD{kind} d{kind} 0 {drain:.6f}",
                  f"H{kind} sense_{kind} 0 VD{kind} 1",
                  f"X{kind} d{kind} g{kind} s{kind} 0 {device_line(path, device)}"]
        saved.append(f"@m.x{kind}.m{model_name}[gm]")
        analyses += [f"noise v(sense_{kind}) VNIN dec 5 {low:g} {high:g}",
                     f"setplot noise{2 * index + 1}",
                     f"wrdata pair_{kind}.txt onoise_spectrum"]
    gains = [f"let {kind}_gm_s = {vector}" for kind, vector in zip(PAIR_KINDS, saved)]
    return "\n".join(lines + [".control", "save all " + " ".join(saved), "op", *gains,
                               "print " + " ".join(f"{kind}_gm_s" for kind in PAIR_KINDS),
                               "set wr_singlescale", "set wr_vecnames", *analyses, ".endc"])


def offset_netlist(text, drain, gate, source, offset):
    """The cells with a DC source in series with the gate of one core device.

    The device is found in qvco_core by its drain, gate and source; its drain and
    source may be listed either way round. Exactly one device must match.
    """
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt qvco_core "))
        stop = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise BenchError("the netlist holds no qvco_core") from None
    wanted = {(drain.lower(), source.lower()), (source.lower(), drain.lower())}
    found = [i for i in range(start + 1, stop)
             if len(fields := lines[i].split()) > 5 and "fet" in fields[5].lower()
             and (fields[1].lower(), fields[3].lower()) in wanted and fields[2].lower() == gate.lower()]
    if len(found) != 1:
        raise BenchError(f"qvco_core holds {len(found)} devices from {drain} to {source} with gate {gate}, not one")
    fields = lines[found[0]].split()
    fields[2] = "offset_gate"
    lines[found[0]] = " ".join(fields)
    lines.insert(found[0] + 1, f"VOFFSET offset_gate {gate} DC {offset:.6g}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

CONTRIBUTION = re.compile(r"^\s*onoise_total(?:\.m|_r)\.(\S+?)\s*=\s*(\S+)\s*$", re.M)
PART_SUFFIX = re.compile(r"(\.1overf|\.id|\.ig[sdbc]?|\.rg|\.rs|\.rd|\.rbps|\.rbpd|\.rbpb|\.rbsb|\.rbdb|_1overf|_thermal)$")


def centre_tap_own(log_text, offsets):
    """Density of the centre tap's noise from outside the tails' blocks, per band.

    Each band's block of 'print all' is read after its 'band' line; the device
    totals are rms volts over a band 10% of its offset wide.
    """
    pieces = re.split(r"(?m)^band\s+(\S+)\s*$", log_text)
    if len(pieces) != 2 * len(offsets) + 1:
        raise BenchError(f"the noise log holds {len(pieces) // 2} centre-tap bands, not {len(offsets)}")
    densities = []
    for offset, (label, block) in zip(offsets, zip(pieces[1::2], pieces[2::2])):
        if not math.isclose(float(label), offset, rel_tol=1e-4):
            raise BenchError(f"centre-tap band {label} is not at {offset:g} Hz")
        own, found = 0.0, 0
        for path, value in CONTRIBUTION.findall(block):
            if PART_SUFFIX.search(path):
                continue
            parts = path.split(".")
            if parts[0] != "xdut":
                continue
            found += 1
            if parts[1] not in TAIL_BLOCKS:
                own += float(value) ** 2
        if not found:
            raise BenchError(f"centre-tap band {label} lists no device of the IP")
        densities.append(own / (0.1 * offset))
    return np.array(densities)


def spectrum(folder, name):
    record = load_record(folder / name, ("onoise_spectrum",), axis="frequency")
    hertz = record["frequency"]
    if len(hertz) != len(OFFSETS_HZ) or not np.allclose(hertz, OFFSETS_HZ, rtol=1e-6):
        raise BenchError(f"{name}: the spectrum is not on the offsets of the model")
    return record["onoise_spectrum"] ** 2


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

IREF_STEPS = {
    "iref_up":   {"iref_scale": 1 + IREF_STEP},
    "iref_down": {"iref_scale": 1 - IREF_STEP},
}


# The gate line is stepped by a small current into its filter node, because a step
# of IREF now moves the centre tap and VBG as well.
LINE_STEPS = {
    "vb_up":  {"extra": f"IVB 0 xdut.xbias.vbf DC {VB_STEP_A:g}"},
    "vbg_up": {"extra": f"IVBG 0 xdut.vbg DC {VBG_STEP_A:g}"},
}


def all_steps(currents, folder, environment):
    """Every step of the bench, and the current injected at each tail."""
    steps = {
        "nominal":     {},
        **IREF_STEPS,
        **LINE_STEPS,
        "supply_up":   {"supply_shift": SUPPLY_STEP},
        "supply_down": {"supply_shift": -SUPPLY_STEP},
        "ct_up":       {"extra": f"ICT 0 xdut.ct DC {CT_STEP_A:g}"},
        "ct_down":     {"extra": f"ICT xdut.ct 0 DC {CT_STEP_A:g}"},
    }
    cells = Path(environment["SIGNOFF_NETLIST"]).read_text()
    for kind, (_, _, nets) in PAIR_KINDS.items():
        netlist = folder / f"cells_{kind}.spice"
        netlist.write_text(offset_netlist(cells, *nets, OFFSET_V))
        steps[kind] = {"netlist": netlist}
    injected = {}
    for source, kind, _ in TAIL_SOURCES:
        injected[source] = TAIL_STEP * currents[kind]
        steps[source] = {"extra": f"IINJ {TAIL_NODES[source]} 0 DC {injected[source]:.6e}"}
    return steps, injected


def step_runs(folder, environment, steps):
    """Whole-oscillator runs with each source stepped, in parallel, a folder each."""
    def one(item):
        name, options = item
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        run(place, name, step_deck(environment, name, **options))
        record = load_record(place / f"{name}.txt", STEP_COLUMNS, until=STEP_STOP)
        time = record["time"]
        return name, {
            "hertz": frequency(time, record["v(xdut.ip)"] - record["v(xdut.in)"], STEP_START, STEP_STOP),
            "ct":    time_average(time, record["v(xdut.ct)"], STEP_START, STEP_STOP),
            "vb":    time_average(time, record["v(xdut.vb)"], STEP_START, STEP_STOP),
            "vbg":   time_average(time, record["v(xdut.vbg)"], STEP_START, STEP_STOP),
        }

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, steps.items()))


def sensitivities(results, injected):
    """Hz per volt of the gate line, the centre tap, VBG and a pair gate, Hz per ampere of each tail."""
    def slope(up, down, key):
        span = results[up][key] - results[down][key]
        if abs(span) < 1e-6:
            raise BenchError(f"{up} and {down} moved {key} by {span:.3g} V only")
        return (results[up]["hertz"] - results[down]["hertz"]) / span

    nominal = results["nominal"]["hertz"]
    found = {
        "gate_line":  slope("vb_up", "nominal", "vb"),
        "centre_tap": slope("ct_up", "ct_down", "ct"),
        "gate_bias":  slope("vbg_up", "nominal", "vbg"),
    }
    for source, current in injected.items():
        found[source] = (results[source]["hertz"] - nominal) / current
    for kind in PAIR_KINDS:
        if kind in results:
            found[kind] = (results[kind]["hertz"] - nominal) / OFFSET_V
    return found


def bench(folder, environment):
    """The low-frequency sources of the model, and the figures printed beside them."""
    folder.mkdir(parents=True, exist_ok=True)
    operating = run(folder, "lfnoise", noise_deck(environment))
    for name in ("vb_v", "vbc_v", "ct_v", "vb_per_a", *(f"{kind}_drain_v" for kind in TAIL_KINDS)):
        printed(operating, name, "lfnoise")
    log_text = (folder / "lfnoise.log").read_text(errors="replace")

    copies = run(folder, "tails", tail_deck(environment, operating))
    currents = {kind: printed(copies, f"{kind}_current_a", "tails") for kind in TAIL_KINDS}
    pairs = run(folder, "pairs", pair_deck(environment, operating))

    steps, injected = all_steps(currents, folder, environment)
    results = step_runs(folder, environment, steps)
    found = sensitivities(results, injected)

    bands = (OFFSETS_HZ[0], FM_OFFSET, OFFSETS_HZ[-1])
    densities = {
        # the VB-to-VBC gate adds its own noise on VBC alone; taking the larger of
        # the two lines for both counts it for every tail, which bounds it
        "gate_line":  np.maximum(spectrum(folder, "gate_line.txt"), spectrum(folder, "gate_line_c.txt")),
        "centre_tap": np.exp(np.interp(np.log(OFFSETS_HZ), np.log(bands),
                                       np.log(np.maximum(centre_tap_own(log_text, bands), 1e-300)))),
    }
    for kind in TAIL_KINDS:
        densities[kind] = spectrum(folder, f"tail_{kind}.txt")
    densities["gate_bias"] = spectrum(folder, "gate_bias.txt")
    for kind in PAIR_KINDS:
        densities[kind] = spectrum(folder, f"pair_{kind}.txt") / printed(pairs, f"{kind}_gm_s", "pairs") ** 2

    rows = [model.LowFrequencySource("gate_line", 1, found["gate_line"], densities["gate_line"]),
            model.LowFrequencySource("centre_tap", 1, found["centre_tap"], densities["centre_tap"])]
    rows += [model.LowFrequencySource(source, count, found[source], densities[kind])
             for source, kind, count in TAIL_SOURCES]
    rows.append(model.LowFrequencySource("gate_bias", 1, found["gate_bias"], densities["gate_bias"]))
    rows += [model.LowFrequencySource(kind, count, found[kind], densities[kind]) for kind, count in PAIR_SOURCES]

    nominal = results["nominal"]
    extras = {
        "f_step_nominal_ghz":            nominal["hertz"] / 1e9,
        "iref_mhz_per_unit":             (results["iref_up"]["hertz"] - results["iref_down"]["hertz"])
                                         / (2 * IREF_STEP) / 1e6,
        "gate_line_mhz_per_v":           found["gate_line"] / 1e6,
        "ct_mhz_per_v":                  found["centre_tap"] / 1e6,
        "ct_per_iref_unit_v":            (results["iref_up"]["ct"] - results["iref_down"]["ct"]) / (2 * IREF_STEP),
        "vbg_mhz_per_v":                 found["gate_bias"] / 1e6,
        "supply_pushing_up_mhz_per_v":   (results["supply_up"]["hertz"] - nominal["hertz"]) / SUPPLY_STEP / 1e6,
        "supply_pushing_down_mhz_per_v": (nominal["hertz"] - results["supply_down"]["hertz"]) / SUPPLY_STEP / 1e6,
        "ct_per_supply":                 (results["supply_up"]["ct"] - results["supply_down"]["ct"]) / (2 * SUPPLY_STEP),
        "fm_1pct_1mhz_khz":              abs(iref_fm(found, operating)) * IREF_STEP * IREF / 1e3,
        "vbg_noise_1mhz_nv":             math.sqrt(float(np.interp(FM_OFFSET, OFFSETS_HZ, densities["gate_bias"]))) * 1e9,
        "vb_noise_1mhz_nv":              math.sqrt(float(np.interp(FM_OFFSET, OFFSETS_HZ, densities["gate_line"]))) * 1e9,
        "ct_noise_1mhz_nv":              math.sqrt(float(np.interp(FM_OFFSET, OFFSETS_HZ,
                                                                   spectrum(folder, "centre_tap.txt")))) * 1e9,
        "ct_own_noise_1mhz_nv":          math.sqrt(float(np.interp(FM_OFFSET, OFFSETS_HZ, densities["centre_tap"]))) * 1e9,
    }
    extras["supply_pushing_mhz_per_v"] = max(extras["supply_pushing_up_mhz_per_v"],
                                             extras["supply_pushing_down_mhz_per_v"], key=abs)
    for source, kind, _ in TAIL_SOURCES:
        extras[f"{source}_mhz_per_ma"] = found[source] / 1e9
    for kind in PAIR_KINDS:
        extras[f"{kind}_mhz_per_mv"] = found[kind] / 1e9
        extras[f"{kind}_flicker_1mhz_nv"] = math.sqrt(float(np.interp(FM_OFFSET, OFFSETS_HZ, densities[kind]))) * 1e9
    return rows, extras


def iref_fm(found, operating):
    """Hz per ampere of IREF at the FM check's offset: the gate line, the centre tap and
    VBG each respond to IREF through their own filter, and their parts add as phasors."""
    total = 0j
    for line, source in (("vb", "gate_line"), ("ct", "centre_tap"), ("vbg", "gate_bias")):
        response = complex(operating[f"{line}_per_a_real"], operating[f"{line}_per_a_imag"])
        total += found[source] * response
    return abs(total)


def gate_line_fm(folder, environment, hertz):
    """The model's IREF path alone: the static sensitivities of the gate line, the
    centre tap and VBG, and each line's response to IREF at the given offset."""
    if not math.isclose(hertz, FM_OFFSET):
        raise BenchError(f"the lines' responses are computed at {FM_OFFSET:g} Hz only")
    folder.mkdir(parents=True, exist_ok=True)
    operating = run(folder, "lfnoise", noise_deck(environment))
    steps = {"nominal": {}, **IREF_STEPS, **LINE_STEPS,
             "ct_up": {"extra": f"ICT 0 xdut.ct DC {CT_STEP_A:g}"},
             "ct_down": {"extra": f"ICT xdut.ct 0 DC {CT_STEP_A:g}"}}
    results = step_runs(folder, environment, steps)
    found = sensitivities(results, {})
    return {
        "iref_hz_per_a":        iref_fm(found, operating),
        "gate_line_hz_per_v":   found["gate_line"],
        "vb_per_a":             printed(operating, "vb_per_a", "lfnoise"),
        "iref_mhz_per_unit":    (results["iref_up"]["hertz"] - results["iref_down"]["hertz"]) / (2 * IREF_STEP) / 1e6,
    }
