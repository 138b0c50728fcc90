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

import numpy as np

from iriquad import model
from iriquad.decks import ROOT, BenchError, device_line, preamble, printed, run, sampler_load, top_level
from iriquad.waves import frequency, load_record, time_average

STEP_STOP   = 120e-9
STEP_START  = 80e-9
IREF_STEP   = 0.01
CT_STEP_A   = 200e-6
TAIL_STEP   = 0.02
SUPPLY_STEP = 0.09
WORKERS     = 4
VTUNE       = 0.9
IREF        = 100e-6
FM_OFFSET   = 1e6

# offsets of the densities, five a decade
OFFSETS_HZ = np.logspace(5, 7, 11)

# Blocks whose noise reaches the centre tap through the tail currents. What is left
# at the centre tap is its own feed and the coils.
TAIL_BLOCKS = ("xcore", "xbias", "xbi", "xbq")

STEP_COLUMNS = ("time", "v(xdut.ip)", "v(xdut.in)", "v(xdut.ct)", "v(xdut.vb)")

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
    "direct": ("netlist/pshift.spice",   "XM12", "vbc", "xdut.xcore.xpiq.t1"),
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


def step_deck(environment, name, iref_scale=1.0, supply_shift=0.0, extra=""):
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
        *[f"let {kind}_drain_v = v({node})" for kind, (_, _, _, node) in TAIL_KINDS.items()],
        "print vb_v vbc_v ct_v " + " ".join(f"{kind}_drain_v" for kind in TAIL_KINDS),
        f"ac lin 1 {FM_OFFSET:g} {FM_OFFSET:g}",
        "let vb_per_a = mag(v(xdut.vb))",
        "print vb_per_a",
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


def all_steps(currents):
    """Every step of the bench, and the current injected at each tail."""
    steps = {
        "nominal":     {},
        **IREF_STEPS,
        "supply_up":   {"supply_shift": SUPPLY_STEP},
        "supply_down": {"supply_shift": -SUPPLY_STEP},
        "ct_up":       {"extra": f"ICT 0 xdut.ct DC {CT_STEP_A:g}"},
        "ct_down":     {"extra": f"ICT xdut.ct 0 DC {CT_STEP_A:g}"},
    }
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
        }

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, steps.items()))


def sensitivities(results, injected):
    """Hz per volt of the gate line and the centre tap, Hz per ampere of each tail."""
    def slope(up, down, key):
        span = results[up][key] - results[down][key]
        if abs(span) < 1e-6:
            raise BenchError(f"{up} and {down} moved {key} by {span:.3g} V only")
        return (results[up]["hertz"] - results[down]["hertz"]) / span

    nominal = results["nominal"]["hertz"]
    found = {
        "gate_line":  slope("iref_up", "iref_down", "vb"),
        "centre_tap": slope("ct_up", "ct_down", "ct"),
    }
    for source, current in injected.items():
        found[source] = (results[source]["hertz"] - nominal) / current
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

    steps, injected = all_steps(currents)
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

    rows = [model.LowFrequencySource("gate_line", 1, found["gate_line"], densities["gate_line"]),
            model.LowFrequencySource("centre_tap", 1, found["centre_tap"], densities["centre_tap"])]
    rows += [model.LowFrequencySource(source, count, found[source], densities[kind])
             for source, kind, count in TAIL_SOURCES]

    nominal = results["nominal"]
    iref_span = results["iref_up"]["vb"] - results["iref_down"]["vb"]
    extras = {
        "f_step_nominal_ghz":            nominal["hertz"] / 1e9,
        "iref_mhz_per_unit":             (results["iref_up"]["hertz"] - results["iref_down"]["hertz"])
                                         / (2 * IREF_STEP) / 1e6,
        "gate_line_mhz_per_v":           found["gate_line"] / 1e6,
        "ct_mhz_per_v":                  found["centre_tap"] / 1e6,
        "ct_per_vb":                     (results["iref_up"]["ct"] - results["iref_down"]["ct"]) / iref_span,
        "supply_pushing_up_mhz_per_v":   (results["supply_up"]["hertz"] - nominal["hertz"]) / SUPPLY_STEP / 1e6,
        "supply_pushing_down_mhz_per_v": (nominal["hertz"] - results["supply_down"]["hertz"]) / SUPPLY_STEP / 1e6,
        "fm_1pct_1mhz_khz":              abs(found["gate_line"]) * operating["vb_per_a"] * IREF_STEP * IREF / 1e3,
        "vb_noise_1mhz_nv":              math.sqrt(float(np.interp(FM_OFFSET, OFFSETS_HZ, densities["gate_line"]))) * 1e9,
        "ct_noise_1mhz_nv":              math.sqrt(float(np.interp(FM_OFFSET, OFFSETS_HZ,
                                                                   spectrum(folder, "centre_tap.txt")))) * 1e9,
        "ct_own_noise_1mhz_nv":          math.sqrt(float(np.interp(FM_OFFSET, OFFSETS_HZ, densities["centre_tap"]))) * 1e9,
    }
    for source, kind, _ in TAIL_SOURCES:
        extras[f"{source}_mhz_per_ma"] = found[source] / 1e9
    return rows, extras


def gate_line_fm(folder, environment, hertz):
    """The model's gate-line path alone: its static sensitivity and the gate line's
    response to IREF at the given offset."""
    if not math.isclose(hertz, FM_OFFSET):
        raise BenchError(f"the gate line's response is computed at {FM_OFFSET:g} Hz only")
    folder.mkdir(parents=True, exist_ok=True)
    operating = run(folder, "lfnoise", noise_deck(environment))
    results = step_runs(folder, environment, IREF_STEPS)
    span = results["iref_up"]["vb"] - results["iref_down"]["vb"]
    sensitivity = (results["iref_up"]["hertz"] - results["iref_down"]["hertz"]) / span
    return {
        "gate_line_hz_per_v":   sensitivity,
        "vb_per_a":             printed(operating, "vb_per_a", "lfnoise"),
        "iref_mhz_per_unit":    (results["iref_up"]["hertz"] - results["iref_down"]["hertz"]) / (2 * IREF_STEP) / 1e6,
    }
