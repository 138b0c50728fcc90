# ----------------------------------------------------------------------
# blocks.py   Block benches of the model and its transistor check
# ----------------------------------------------------------------------
"""The model bench: block simulations, the parameter record and the model.

Run by signoff as a command bench in the project's root, with the corner's models
in $SIGNOFF_HEADER and the cells (the extracted core, bias and buffers) in
$SIGNOFF_NETLIST. Every deck and log is left in $SIGNOFF_DIR.
"""

import math
import re
import sys

import numpy as np

from iriquad import lowfreq, model
from iriquad.decks import ROOT, BenchError, command_main, device_line, preamble, printed, run, sampler_load, top_level
from iriquad.psi import loaded_q, resonance
from iriquad.waves import (WaveformError, amplitude, frequency, load_record, phase_lead_deg, phasor,
                           time_average)

# asymmetry runs
RUN_STOP      = 120e-9
RUN_START     = 90e-9
VTUNE         = 0.9
# kit MIM of 1.6 x 1.6 um, about 0.5% of the tank capacitance at tt
ASYMMETRY_CAP = "sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6"

# driven runs, replaying the last 20 ns of a tank's record
REPLAY_START  = 100e-9
DRIVE_STOP    = 20e-9
DRIVE_START   = 10e-9
LOW_DRIVE     = 0.85

DRIVE_COLUMNS = ("time", "v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vip)", "i(vin)", "i(vqp)", "i(vqn)")

TANK_SWEEP    = (1.8e9, 3.4e9, 321)
COIL_STEP     = 0.01

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def loaded_core():
    """The core with both buffers on their sampler loads, supply, VTUNE and mid code."""
    return "\n".join([
        sampler_load(),
        "XCORE ip in qp qn vtune vb vbc vbg trim1 trim0 trim1b trim0b 0 qvco_core",
        "XSB iref vdd trim1 trim0 vbg trim1b trim0b vdd 0 shifter_bias",
        "IREF vdd iref 100u",
        "RIREF vdd iref 1meg",
        "XBI ip in oip oin vb vdd 0 cml_buf",
        "XBQ qp qn oqp oqn vb vdd 0 cml_buf",
        "XSI oip oin 0 sampler_load",
        "XSQ oqp oqn 0 sampler_load",
        "VDD vdd 0 {vdd}",
        f"VT vtune 0 {VTUNE}",
        "VTR1 trim1 0 {vdd}",
        "VTR0 trim0 0 0",
    ])


def bias_block(coupling):
    """The bias cell fed as at the top level, enabled, with CPL_EN on the given node."""
    return f"XBIAS iref vdd {coupling} vb vbc vdd 0 bias"


def reference_diode():
    """The bias cell's IREF diode alone, for the shifters' gate bias while the tails are held."""
    return f"XREF iref iref 0 0 {device_line('netlist/bias.spice', 'XM1')}"


def stage_bench(mode, cm, vb=0.0):
    """The core with the I tank on its coil and the Q tank held at its common mode.

    Holding Q keeps the Q stage's noise and the I-to-Q shifter's load out of the I
    port, so each .noise reads one stage's own sources.
    """
    bias = {
        "off":     f"VVB vb 0 0\nVVBC vbc 0 0\n{reference_diode()}",
        "pair":    bias_block("0"),
        "shifter": f"VVB vb 0 0\nVVBC vbc 0 {vb:.6f}\n{reference_diode()}",
    }[mode]
    return f"""
{loaded_core()}
XL ip in cti coil
VCTI cti 0 {cm:.6f}
VQP qp 0 {cm:.6f}
VQN qn 0 {cm:.6f}
{bias}
IAC 0 ip DC 0 AC 1
IACN 0 in DC 0 AC -1
"""


def replay(record, tank, scale=1.0):
    """PWL sources that play one tank's recorded nodes from REPLAY_START.

    The tank's own waveform, with its harmonics and common-mode ripple, is played
    because a pure sine put the stage's susceptance 1% high. scale shrinks the
    differential part and keeps the common mode.
    """
    time = record["time"]
    keep = (time >= REPLAY_START) & (time <= REPLAY_START + DRIVE_STOP)
    plus, minus = record[f"v(xdut.{tank}p)"][keep], record[f"v(xdut.{tank}n)"][keep]
    common = (plus + minus) / 2
    sources = []
    for node in (plus, minus):
        values = common + scale * (node - common)
        points = " ".join(f"{(t - REPLAY_START) * 1e9:.5f}n {v:.6f}" for t, v in zip(time[keep], values))
        sources.append(f"PWL({points})")
    return sources


def driven_bench(driven, cm, sources):
    """Both tanks on sources, one playing its record and one held, everything biased."""
    lines = [loaded_core(), bias_block("vdd")]
    for index, node in enumerate(("p", "n")):
        for tank in ("i", "q"):
            wave = sources[index] if tank == driven else f"{cm:.6f}"
            lines += [f"V{tank}{node} s{tank}{node} 0 {wave}", f"R{tank}{node} s{tank}{node} {tank}{node} 1"]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def asymmetry_run(folder, environment, tank):
    """Whole oscillator with the asymmetry capacitor across one tank."""
    plus, minus = {"i": ("xdut.ip", "xdut.in"), "q": ("xdut.qp", "xdut.qn")}[tank]
    name = f"osc_{tank}"
    text = "\n".join([
        preamble(f"{name}: whole oscillator, asymmetry on tank {tank.upper()}", environment),
        top_level(),
        f".param vtune={VTUNE} iref=100u cpl=1 trim1=1 trim0=0 vshift=0 en0=0",
        f'.include "{ROOT / "benches/fixture.spice"}"',
        f'.include "{ROOT / "benches/noise_pwl.spice"}"',
        f"XDC {plus} {minus} {ASYMMETRY_CAP}",
        f".tran 2p {RUN_STOP * 1e9:g}n 0 4p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)",
        ".endc",
    ])
    run(folder, name, text)

    record = load_record(folder / f"{name}.txt", until=RUN_STOP)
    time = record["time"]
    tank_i = record["v(xdut.ip)"] - record["v(xdut.in)"]
    tank_q = record["v(xdut.qp)"] - record["v(xdut.qn)"]
    out_i = record["v(out_ip)"] - record["v(out_in)"]
    out_q = record["v(out_qp)"] - record["v(out_qn)"]
    hertz = frequency(time, tank_i, RUN_START, RUN_STOP)
    common = time_average(time, (record["v(xdut.ip)"] + record["v(xdut.in)"]) / 2, RUN_START, RUN_STOP)
    return {
        "record":     record,
        "hertz":      hertz,
        "swing":      (amplitude(time, tank_i, RUN_START, RUN_STOP, hertz)
                       + amplitude(time, tank_q, RUN_START, RUN_STOP, hertz)) / 2,
        "common":     common,
        "tank_error": phase_lead_deg(time, tank_i, tank_q, RUN_START, RUN_STOP) - 90,
        "out_error":  phase_lead_deg(time, out_i, out_q, RUN_START, RUN_STOP) - 90,
    }


def coil_admittance(folder, environment, hertz):
    text = "\n".join([
        preamble("coil: differential admittance of one coil", environment),
        "XL a b ct coil",
        "VCT ct 0 0",
        "IAC 0 a DC 0 AC 1",
        "IACN 0 b DC 0 AC -1",
        ".control",
        f"ac lin 3 {hertz * (1 - COIL_STEP):.6f} {hertz * (1 + COIL_STEP):.6f}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let zr = real(v(a,b))",
        "let zi = imag(v(a,b))",
        "wrdata coil.txt zr zi",
        ".endc",
    ])
    run(folder, "coil", text)
    record = load_record(folder / "coil.txt", axis="frequency")
    y = 1 / (record["zr"] + 1j * record["zi"])
    slope = (y[2].imag - y[0].imag) / (2 * math.pi * (record["frequency"][2] - record["frequency"][0]))
    return y[1], slope


def tank_and_noise(folder, environment, cm, hertz):
    """Tank resonance and Q with every tail off, then each block's noise at the I port."""
    low, high, points = TANK_SWEEP
    noise = f"noise v(ip,in) IAC lin 1 {hertz:.6f} {hertz:.6f}\nprint onoise_spectrum"
    impedance = (f"ac lin 1 {hertz:.6f} {hertz:.6f}\n"
                 "let zr = real(v(ip,in))\nlet zi = imag(v(ip,in))\nprint zr zi")

    # tank, tails off, and the asymmetry capacitor on its own
    off = "\n".join([
        preamble("tank: I tank with every tail off", environment),
        stage_bench("off", cm),
        f"XCM cm 0 {ASYMMETRY_CAP}",
        "VCM cm 0 DC 0 AC 1",
        ".control",
        f"ac lin {points} {low:g} {high:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let zr = real(v(ip,in))",
        "let zi = imag(v(ip,in))",
        "wrdata tank.txt zr zi",
        f"ac lin 1 {hertz:.6f} {hertz:.6f}",
        "let dc_f = -imag(i(vcm))/(2*pi*real(frequency))",
        "print dc_f",
        impedance,
        noise,
        ".endc",
    ])
    values_off = run(folder, "tank", off)
    record = load_record(folder / "tank.txt", axis="frequency")
    z = record["zr"] + 1j * record["zi"]
    f0 = resonance(record["frequency"], z)
    rp = float(np.interp(f0, record["frequency"], np.abs(z)))

    # pair at balance, shifters off, and a copy of the tail on the real VB line
    pair = "\n".join([
        preamble("pair: I stage tails on at balance, shifters off", environment),
        stage_bench("pair", cm),
        f"XTC tc vb 0 0 {device_line('netlist/lc_stage.spice', 'XM3')}",
        "VTC tc 0 0.5",
        "HTC sense 0 VTC 1",
        ".control",
        "op",
        "let vb_v = v(vb)",
        "let i_tail = -i(vcti)",
        "let vtail = v(xcore.xsi.tail)",
        "print vb_v i_tail vtail",
        "* the copy's drain sits where the real tail's does",
        "alter vtc dc = $&vtail",
        impedance,
        noise,
        f"noise v(sense) IAC lin 1 {2 * hertz:.6f} {2 * hertz:.6f}",
        "let tail_noise = onoise_spectrum",
        "print tail_noise",
        ".endc",
    ])
    values_pair = run(folder, "pair", pair)

    # shifters on, stage tails off
    vb = printed(values_pair, "vb_v", "pair")
    shifter = "\n".join([
        preamble("shifter: I-port noise of the Q-to-I shifter, stage tails off", environment),
        stage_bench("shifter", cm, vb),
        ".control",
        impedance,
        noise,
        ".endc",
    ])
    values_shifter = run(folder, "shifter", shifter)

    densities = {}
    for name, values in (("off", values_off), ("pair", values_pair), ("shifter", values_shifter)):
        z_port = complex(printed(values, "zr", name), printed(values, "zi", name))
        densities[name] = (printed(values, "onoise_spectrum", name) / abs(z_port)) ** 2, 1 / z_port

    return {
        "f0_tank_hz":     f0,
        "q_tank":         loaded_q(record["frequency"], z),
        "rp_ohm":         rp,
        "delta_c_f":      printed(values_off, "dc_f", "tank"),
        "s_tank_a2hz":    densities["off"][0],
        "s_pair_a2hz":    densities["pair"][0] - densities["off"][0],
        "s_shifter_a2hz": densities["shifter"][0] - densities["off"][0],
        "s_tail_a2hz":    printed(values_pair, "tail_noise", "pair") ** 2,
        "gm_pair_s":      -2 * (densities["pair"][1].real - densities["off"][1].real),
        "i_tail_a":       printed(values_pair, "i_tail", "pair"),
    }


def driven(folder, environment, name, tank, cm, sources, hertz):
    """First-harmonic port admittances and swing with one tank driven."""
    text = "\n".join([
        preamble(f"{name}: tank {tank.upper()} driven, the other held", environment),
        driven_bench(tank, cm, sources),
        f".tran 2p {DRIVE_STOP * 1e9:g}n 0 2p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(ip) v(in) v(qp) v(qn) i(vip) i(vin) i(vqp) i(vqn)",
        ".endc",
    ])
    run(folder, name, text)
    return port_admittances(load_record(folder / f"{name}.txt", DRIVE_COLUMNS, until=DRIVE_STOP), tank, hertz)


def port_admittances(record, driven_tank, hertz):
    """Current into each differential port per volt on the driven one, first harmonic.

    The sources' own current flows into their positive node, so the current that
    they drive into the circuit is the negative of it.
    """
    time = record["time"]

    def port(tank):
        voltage = record[f"v({tank}p)"] - record[f"v({tank}n)"]
        current = (record[f"i(v{tank}n)"] - record[f"i(v{tank}p)"]) / 2
        return (phasor(time, voltage, hertz, DRIVE_START, DRIVE_STOP),
                phasor(time, current, hertz, DRIVE_START, DRIVE_STOP))

    ports = {tank: port(tank) for tank in ("i", "q")}
    voltage = ports[driven_tank][0]
    return {tank: current / voltage for tank, (_, current) in ports.items()}, abs(voltage)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def bench(folder, environment):
    runs = {tank: asymmetry_run(folder, environment, tank) for tank in ("i", "q")}
    hertz = (runs["i"]["hertz"] + runs["q"]["hertz"]) / 2
    swing = (runs["i"]["swing"] + runs["q"]["swing"]) / 2
    cm = (runs["i"]["common"] + runs["q"]["common"]) / 2

    coil, coil_slope = coil_admittance(folder, environment, hertz)
    blocks = tank_and_noise(folder, environment, cm, hertz)
    # each tank played from the run whose extra capacitor sits on the other one
    high, amp_high = driven(folder, environment, "drive_i", "i", cm, replay(runs["q"]["record"], "i"), hertz)
    low, amp_low = driven(folder, environment, "drive_i_low", "i", cm,
                          replay(runs["q"]["record"], "i", LOW_DRIVE), hertz)
    reverse, _ = driven(folder, environment, "drive_q", "q", cm, replay(runs["i"]["record"], "q"), hertz)
    coupling = (high["q"] - reverse["i"]) / 2

    record = {
        "temp_c":        float(environment["SIGNOFF_TEMP"]),
        "drive_hz":      hertz,
        "coil_g_s":      coil.real,
        "coil_b_s":      coil.imag,
        "coil_db_dw":    coil_slope,
        "amp_high_v":    amp_high,
        "amp_low_v":     amp_low,
        "self_g_high_s": high["i"].real,
        "self_b_high_s": high["i"].imag,
        "self_g_low_s":  low["i"].real,
        "self_b_low_s":  low["i"].imag,
        "coupling_g_s":  coupling.real,
        "coupling_b_s":  coupling.imag,
        **blocks,
    }
    origin = f"written by iriquad/blocks.py at {environment['SIGNOFF_CORNER']}, {environment['SIGNOFF_TEMP']} C"
    model.write_record(folder / "parameters.txt", record, origin)

    sources, low_figures = lowfreq.bench(folder / "lowfreq", environment)
    model.write_low_frequency(folder / "lowfreq.txt", lowfreq.OFFSETS_HZ, sources, origin)
    results = model.figures(model.read_record(folder / "parameters.txt"),
                            model.read_low_frequency(folder / "lowfreq.txt"))

    transistors = {"plus": runs["i"]["tank_error"], "minus": runs["q"]["tank_error"]}
    deltas = {sign: results[f"iq_err_model_{sign}_deg"] - transistors[sign] for sign in transistors}
    worse = max(deltas.values(), key=abs)
    return {
        "pn_1mhz_dbc":              results.pop("pn_1mhz_dbc"),
        "iq_err_delta_deg":         worse,
        "iq_err_delta_plus_deg":    deltas["plus"],
        "iq_err_delta_minus_deg":   deltas["minus"],
        "iq_err_transistor_plus_deg":  transistors["plus"],
        "iq_err_transistor_minus_deg": transistors["minus"],
        "iq_err_out_plus_deg":      runs["i"]["out_error"],
        "iq_err_out_minus_deg":     runs["q"]["out_error"],
        "f_transistor_ghz":         hertz / 1e9,
        "swing_transistor_mv":      swing * 1e3,
        **results,
        **low_figures,
    }


def main():
    return command_main("blocks", bench, ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                          "SIGNOFF_TEMP"), (WaveformError, model.ModelError))


if __name__ == "__main__":
    sys.exit(main())
