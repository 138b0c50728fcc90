# ----------------------------------------------------------------------
# model.py   Two-stage oscillator model and phase-noise estimate
# ----------------------------------------------------------------------
"""Linear two-stage model of the quadrature oscillator.

References, cited by title and section:
  [A] "Analysis and Design of an Optimally Coupled 5-GHz Quadrature LC Oscillator",
      section III (the N-stage model with phase shifters) and section IV-A.
  [B] "Trade-Off Between Phase-Noise and Signal Quadrature in Unilaterally Coupled
      Oscillators", section II (equations 1 and 2), section III-A (equations 5 to 8)
      and section III-B (equations 9 and 10).

Each stage is a parallel tank (G, C, L) with the large-signal admittance of its
cross-coupled pair, and the stages are coupled by the shifters' admittance yc:

    (Y_I(w, A_I) + j w dC_I) V_I  -  yc V_Q = 0          (Q to I, crossed)
    yc V_I  +  (Y_Q(w, A_Q) + j w dC_Q) V_Q = 0          (I to Q, straight)

yc is the first-harmonic current that the I-to-Q shifter draws out of the Q tank
(into its drains) per volt on the I tank, as the model bench reads it at the Q port
with I driven. With Q lagging I by 90 degrees, yc = j Gc draws -j Gc V_I = -Gc V_Q,
that is it drives Gc V_Q into the Q tank, in phase with V_Q: the ideal shifter,
which leaves both tanks at zero resonator phase. The angle of yc is the coupling
phase, 90 degrees for the ideal shifter and less for one that lags.
The two equations are solved as they stand, for unequal tanks too, rather than
through the small-asymmetry expansion of [B] equations 7 and 8, which diverges at a
loop gain of 2.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import fsolve

from iriquad.waves import print_figures

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# Share of the tail current's noise near 2 f0 that reaches the tank as phase noise.
# With a hard-switched pair the tail current is multiplied by sgn(cos w0 t), whose
# first and third harmonics (4/pi and 4/(3 pi)) fold a tail component at
# 2 w0 + dw onto w0 + dw and w0 - dw. Half the differential current reaches the tank,
# and the quadrature part of the two correlated sidebands is (1 + 1/3) times one
# sideband, so the tail adds (1/pi)^2 (4/3)^2 = 16/(9 pi^2) of its density to the
# tank's equivalent white noise. Derived here; [B] leaves transistor noise to a
# noise factor F.
TAIL_FOLDING = 16 / (9 * math.pi ** 2)

RECORD_KEYS = {
    "temp_c":         "corner temperature",
    "drive_hz":       "frequency of the large-signal runs",
    "f0_tank_hz":     "tank resonance, tails off",
    "q_tank":         "loaded tank Q, tails off",
    "rp_ohm":         "tank parallel resistance at resonance, differential",
    "coil_g_s":       "coil conductance at drive_hz",
    "coil_b_s":       "coil susceptance at drive_hz",
    "coil_db_dw":     "slope of the coil susceptance",
    "amp_high_v":     "larger drive amplitude, peak differential",
    "amp_low_v":      "smaller drive amplitude",
    "self_g_high_s":  "stage conductance at amp_high_v, coil excluded",
    "self_b_high_s":  "stage susceptance at amp_high_v",
    "self_g_low_s":   "stage conductance at amp_low_v",
    "self_b_low_s":   "stage susceptance at amp_low_v",
    "coupling_g_s":   "real part of yc at amp_high_v",
    "coupling_b_s":   "imaginary part of yc",
    "delta_c_f":      "capacitance added to one tank for the asymmetry runs",
    "s_tank_a2hz":    "tank noise current density, tails off",
    "s_pair_a2hz":    "pair noise current density at balance",
    "s_shifter_a2hz": "shifter output noise current density",
    "s_tail_a2hz":    "tail drain noise current density at 2 f0",
    "gm_pair_s":      "transconductance of each pair device at balance",
    "i_tail_a":       "stage tail current",
}


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------
# Parameter record
# ----------------------------------------------------------------------

def write_record(path, values, origin):
    lines = [f"# {origin}"] + [f"{name} = {values[name]:.9e}" for name in RECORD_KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """The block benches' parameters, every key present, once, and finite."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the parameters ({error.strerror or error})") from None

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, word = (part.strip() for part in line.partition("="))
        if not equals or name not in RECORD_KEYS:
            raise ModelError(f"{path}: line {number} is not a known 'name = value' line")
        if name in values:
            raise ModelError(f"{path}: {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{path}: line {number}, {name} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: line {number}, {name} is not finite")
        values[name] = value

    missing = [name for name in RECORD_KEYS if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------

@dataclass
class LimitedStage:
    """Parallel G, C, L tank with a pair whose first-harmonic current is fixed.

    A hard-switched pair drives a fundamental current that does not depend on the
    swing, so its large-signal conductance is -current / A.
    """
    g: float
    c: float
    l: float
    current: float

    def admittance(self, w, amplitude):
        return self.g + 1j * (w * self.c - 1 / (w * self.l)) - self.current / amplitude


@dataclass
class MeasuredStage:
    """Stage admittance from the block benches around the drive frequency.

    The coil's admittance and its slope come from its AC sweep. The rest of the
    stage (varactors, pair, shifter loads, buffer) is the first harmonic of the
    current that the driven tank draws, at two amplitudes, and is taken as
    straight in A between them and capacitive in w.
    """
    g: float
    drive_w: float
    coil: complex
    coil_slope: float
    amplitudes: tuple
    rest: tuple

    def rest_at(self, amplitude):
        (a_low, a_high), (y_low, y_high) = self.amplitudes, self.rest
        return y_low + (y_high - y_low) * (amplitude - a_low) / (a_high - a_low)

    def admittance(self, w, amplitude):
        rest = self.rest_at(amplitude)
        coil = self.coil + 1j * self.coil_slope * (w - self.drive_w)
        return coil + rest.real + 1j * rest.imag * w / self.drive_w


def textbook_stage(q, f0, g=1.0, current=None):
    """Tank of quality factor q at f0 with conductance g."""
    w0 = 2 * math.pi * f0
    c = q * g / w0
    return LimitedStage(g=g, c=c, l=1 / (w0 ** 2 * c), current=current if current is not None else 2 * g)


# ----------------------------------------------------------------------
# Two node equations
# ----------------------------------------------------------------------

@dataclass
class Oscillation:
    hertz: float
    amplitude_i: float
    amplitude_q: float
    iq_phase_deg: float

    @property
    def iq_error_deg(self):
        return self.iq_phase_deg - 90

    @property
    def imbalance_db(self):
        return 20 * math.log10(self.amplitude_i / self.amplitude_q)


def solve(stage_i, stage_q, coupling, hertz, amplitude, delta_c=(0.0, 0.0)):
    """Frequency, swings and I/Q phase of the mode in which I leads Q.

    hertz and amplitude are the starting guess. V_Q = A_Q exp(-j beta), so beta is
    the angle by which I leads Q.
    """
    w_guess = 2 * math.pi * hertz

    def residual(unknowns):
        w = unknowns[0] * w_guess
        a_i, a_q, beta = unknowns[1] * amplitude, unknowns[2] * amplitude, unknowns[3]
        v_i, v_q = a_i, a_q * np.exp(-1j * beta)
        y_i = stage_i.admittance(w, a_i) + 1j * w * delta_c[0]
        y_q = stage_q.admittance(w, a_q) + 1j * w * delta_c[1]
        first = (y_i * v_i - coupling * v_q) / (abs(coupling) * amplitude)
        second = (coupling * v_i + y_q * v_q) / (abs(coupling) * amplitude)
        return [first.real, first.imag, second.real, second.imag]

    unknowns, _, status, message = fsolve(residual, [1.0, 1.0, 1.0, math.pi / 2], full_output=True, xtol=1e-12)
    if status != 1 or max(abs(value) for value in residual(unknowns)) > 1e-9:
        raise ModelError(f"the node equations did not converge: {message}")
    if unknowns[1] <= 0 or unknowns[2] <= 0:
        raise ModelError("the node equations converged on a negative swing")

    beta = math.degrees(math.remainder(unknowns[3], 2 * math.pi))
    if not 45 < beta < 135:
        raise ModelError(f"the node equations converged on another mode, I leading Q by {beta:.1f} deg")
    return Oscillation(hertz=unknowns[0] * hertz, amplitude_i=unknowns[1] * amplitude,
                       amplitude_q=unknowns[2] * amplitude, iq_phase_deg=beta)


def resonator_phase_deg(stage, result):
    """atan(B/G) of the I stage at the oscillation ([B] eq. 1).

    B is the imaginary part of the stage's admittance (tank, pair and loads) at the
    solved frequency and swing, and G the tank's conductance. It is positive when the
    oscillation sits above the loaded resonance, where the tank is capacitive and
    its impedance's phase is -atan(B/G). The coupling current must supply B.
    """
    w = 2 * math.pi * result.hertz
    return math.degrees(math.atan(stage.admittance(w, result.amplitude_i).imag / stage.g))


def driven_phase_deg(stage, record):
    """atan(B/G) of the I stage at the transistors' own frequency and swing, from the
    driven run itself, so that the model's solution plays no part."""
    w = 2 * math.pi * record["drive_hz"]
    return math.degrees(math.atan(stage.admittance(w, record["amp_high_v"]).imag / stage.g))


def imbalance(q, coupling_ratio, kappa, coupling_phase_deg=90.0, f0=1e9):
    """I/Q phase error and amplitude imbalance of two textbook stages.

    The I tank has 1 + kappa times the Q tank's capacitance and the shifters have
    |yc| = coupling_ratio G at coupling_phase_deg.
    """
    if not 0 < coupling_ratio < 1:
        raise ModelError("a fixed pair current needs 0 < Gc/G < 1, or the coupling alone sustains the swing")
    stage = textbook_stage(q, f0)
    coupling = coupling_ratio * stage.g * np.exp(1j * math.radians(coupling_phase_deg))
    swing = stage.current / (stage.g * (1 - coupling_ratio))
    result = solve(stage, stage, coupling, f0, swing, delta_c=(kappa * stage.c, 0.0))
    return result.iq_error_deg, result.imbalance_db


# ----------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------

def coupled_q(q, psi_rad):
    """Effective Q of the coupled pair of stages, [B] eq. 10."""
    return math.cos(psi_rad) * math.sqrt(4 * q ** 2 + math.tan(psi_rad) ** 2) / math.sqrt(2)


def leeson_dbc(offset_hz, f0_hz, q, noise_factor, signal_power_w, temp_c):
    """Leeson's single-sideband phase noise of one tank, 1/f^2 region only."""
    kt = BOLTZMANN * (temp_c + KELVIN)
    offset_hz = np.asarray(offset_hz, dtype=float)
    return 10 * np.log10(2 * noise_factor * kt / signal_power_w * (f0_hz / (2 * q * offset_hz)) ** 2)


def noise_factor(record, swing_v):
    """Noise factor of one stage, each part referred to the tank's own noise 4kTG.

    The pair adds noise only while both devices conduct. With a straight transfer of
    slope gm up to full steering that is a window of I_tail/gm either side of each
    zero crossing, where the phase is most sensitive, so the balanced density counts
    4 I_tail / (pi gm A) of the time. The shifters are not switched and count whole.
    """
    kt4g = 4 * BOLTZMANN * (record["temp_c"] + KELVIN) / record["rp_ohm"]
    window = 4 * record["i_tail_a"] / (math.pi * record["gm_pair_s"] * swing_v)
    parts = {
        "tank":    record["s_tank_a2hz"] / kt4g,
        "pair":    record["s_pair_a2hz"] * window / kt4g,
        "shifter": record["s_shifter_a2hz"] / kt4g,
        "tail":    record["s_tail_a2hz"] * TAIL_FOLDING / kt4g,
    }
    if any(value < 0 for value in parts.values()):
        raise ModelError(f"a negative noise part: {parts}")
    return parts


# ----------------------------------------------------------------------
# Low-frequency noise turned into frequency
# ----------------------------------------------------------------------

# sources of the low-frequency record, each with the unit of its sensitivity
LOW_FREQUENCY_SOURCES = {
    "gate_line":      "Hz/V",
    "centre_tap":     "Hz/V",
    "stage_tail_i":   "Hz/A",
    "stage_tail_q":   "Hz/A",
    "main_tail_iq":   "Hz/A",
    "main_tail_qi":   "Hz/A",
    "direct_tail_iq": "Hz/A",
    "direct_tail_qi": "Hz/A",
    "gate_bias":      "Hz/V",
    "stage_pair":     "Hz/V",
    "main_pair":      "Hz/V",
    "direct_pair":    "Hz/V",
}


@dataclass
class LowFrequencySource:
    """A noise source below the carrier, its static frequency sensitivity and its density.

    count is the number of uncorrelated copies of the source, each with this
    sensitivity and density (both sides of a shifter, the units of a direct path).
    """
    name: str
    count: int
    sensitivity: float
    density: np.ndarray


def write_low_frequency(path, offsets, sources, origin):
    lines = [f"# {origin}",
             "# source, copies, sensitivity (Hz/V or Hz/A), then its density (V^2/Hz or A^2/Hz) at each offset",
             "offsets_hz - - " + " ".join(f"{offset:.6e}" for offset in offsets)]
    lines += [f"{source.name} {source.count} {source.sensitivity:.9e} "
              + " ".join(f"{value:.9e}" for value in source.density) for source in sources]
    Path(path).write_text("\n".join(lines) + "\n")


def read_low_frequency(path):
    """Offsets and sources of a low-frequency record, every source once, every figure finite."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the low-frequency record ({error.strerror or error})") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and not line.startswith("#")]
    if not rows or rows[0][1][0] != "offsets_hz":
        raise ModelError(f"{path}: the record does not begin with its offsets")
    try:
        offsets = np.array([float(word) for word in rows[0][1][3:]])
    except ValueError:
        raise ModelError(f"{path}: line {rows[0][0]}, an offset is not a number") from None
    if len(offsets) < 2 or not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise ModelError(f"{path}: the offsets must be positive and rise")

    sources = {}
    for number, words in rows[1:]:
        name = words[0]
        if name not in LOW_FREQUENCY_SOURCES:
            raise ModelError(f"{path}: line {number}, unknown source '{name}'")
        if name in sources:
            raise ModelError(f"{path}: {name} is given twice")
        if len(words) != 3 + len(offsets):
            raise ModelError(f"{path}: line {number} has {len(words) - 3} densities for {len(offsets)} offsets")
        try:
            count = int(words[1])
            values = np.array([float(word) for word in words[2:]])
        except ValueError:
            raise ModelError(f"{path}: line {number} is not a count and numbers") from None
        if count < 1 or not np.all(np.isfinite(values)) or np.any(values[1:] < 0):
            raise ModelError(f"{path}: line {number} has a bad count, a figure that is not finite or a negative density")
        sources[name] = LowFrequencySource(name, count, float(values[0]), values[1:])

    missing = [name for name in LOW_FREQUENCY_SOURCES if name not in sources]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return offsets, list(sources.values())


def frequency_noise(offsets, sources, at_hz):
    """Each source's frequency noise density (Hz^2/Hz) at the offsets asked for.

    Sources are uncorrelated with each other, so their densities add. Densities are
    read log-log between the record's offsets, never beyond them.
    """
    at_hz = np.atleast_1d(np.asarray(at_hz, dtype=float))
    if np.any(at_hz < offsets[0] * (1 - 1e-9)) or np.any(at_hz > offsets[-1] * (1 + 1e-9)):
        raise ModelError(f"offsets outside the record's {offsets[0]:g} to {offsets[-1]:g} Hz")
    parts = {}
    for source in sources:
        density = np.exp(np.interp(np.log(at_hz), np.log(offsets), np.log(np.maximum(source.density, 1e-300))))
        parts[source.name] = source.count * source.sensitivity ** 2 * density
    return parts


def fm_dbc(offset_hz, frequency_density):
    """Phase noise of a small frequency modulation, L(fm) = S_f(fm) / (2 fm^2)."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    return 10 * np.log10(np.maximum(frequency_density, 1e-300) / (2 * offset_hz ** 2))


def add_dbc(*levels):
    """Sum of uncorrelated noise levels in dBc/Hz."""
    return 10 * np.log10(sum(10 ** (np.asarray(level, dtype=float) / 10) for level in levels))


# ----------------------------------------------------------------------
# The model at one corner
# ----------------------------------------------------------------------

OFFSETS_HZ = (1e5, 1e6, 1e7)


def measured_stage(record):
    return MeasuredStage(
        g=1 / record["rp_ohm"],
        drive_w=2 * math.pi * record["drive_hz"],
        coil=complex(record["coil_g_s"], record["coil_b_s"]),
        coil_slope=record["coil_db_dw"],
        amplitudes=(record["amp_low_v"], record["amp_high_v"]),
        rest=(complex(record["self_g_low_s"], record["self_b_low_s"]),
              complex(record["self_g_high_s"], record["self_b_high_s"])))


def oscillation(record):
    """Stage, coupling and the symmetric solution of one parameter record."""
    stage = measured_stage(record)
    coupling = complex(record["coupling_g_s"], record["coupling_b_s"])
    nominal = solve(stage, stage, coupling, record["drive_hz"], record["amp_high_v"])
    return stage, coupling, nominal


def phase_noise(record, offsets_hz, solved=None, low_frequency=None):
    """Leeson estimate over the offsets, with the parts of its noise factor, and the
    low-frequency FM part where its record is given.

    solved is the record's oscillation() where the caller has it already, and
    low_frequency the offsets and sources of read_low_frequency().
    """
    stage, _, nominal = solved or oscillation(record)
    psi = math.radians(resonator_phase_deg(stage, nominal))

    # Signal power at the transistors' own swing, which the driven runs use too.
    swing = record["amp_high_v"]
    parts = noise_factor(record, swing)
    factor = sum(parts.values())
    power = swing ** 2 / (2 * record["rp_ohm"])
    q_coupled = coupled_q(record["q_tank"], psi)
    white = leeson_dbc(offsets_hz, nominal.hertz, q_coupled, factor, power, record["temp_c"])
    if low_frequency is None:
        sources, modulation = {}, np.full(np.shape(white), -np.inf)
    else:
        sources = {name: fm_dbc(offsets_hz, density)
                   for name, density in frequency_noise(*low_frequency, offsets_hz).items()}
        modulation = add_dbc(*sources.values())
    return {
        "dbc":      add_dbc(white, modulation) if sources else white,
        "white":    white,
        "modulation": modulation,
        "sources":  sources,
        "parts":    parts,
        "factor":   factor,
        "power":    power,
        "q_coupled": q_coupled,
    }


def figures(record, low_frequency=None):
    """Oscillation, asymmetry response and phase noise from one parameter record and,
    where given, the low-frequency record."""
    solved = oscillation(record)
    stage, coupling, nominal = solved
    hertz, amplitude = record["drive_hz"], record["amp_high_v"]
    tank_c = record["q_tank"] / (2 * math.pi * record["f0_tank_hz"] * record["rp_ohm"])
    plus = solve(stage, stage, coupling, hertz, amplitude, delta_c=(record["delta_c_f"], 0.0))
    minus = solve(stage, stage, coupling, hertz, amplitude, delta_c=(0.0, record["delta_c_f"]))
    noise = phase_noise(record, OFFSETS_HZ, solved, low_frequency)
    modulation = {}
    if low_frequency is not None:
        modulation = {"pn_white_1mhz_dbc": float(noise["white"][1]),
                      "pn_fm_1mhz_dbc":    float(noise["modulation"][1]),
                      **{f"pn_fm_{name}_1mhz_dbc": float(level[1]) for name, level in noise["sources"].items()}}

    return {
        "f_model_ghz":          nominal.hertz / 1e9,
        "swing_model_mv":       nominal.amplitude_i * 1e3,
        "psi_model_deg":        resonator_phase_deg(stage, nominal),
        "psi_driven_deg":       driven_phase_deg(stage, record),
        "gc_over_g":            abs(coupling) * record["rp_ohm"],
        "coupling_phase_deg":   math.degrees(np.angle(coupling)),
        "kappa_pct":            record["delta_c_f"] / tank_c * 100,
        "iq_err_model_plus_deg":  plus.iq_error_deg,
        "iq_err_model_minus_deg": minus.iq_error_deg,
        "amp_imb_model_plus_db":  plus.imbalance_db,
        "q_coupled":            noise["q_coupled"],
        "signal_power_mw":      noise["power"] * 1e3,
        "noise_factor_db":      10 * math.log10(noise["factor"]),
        **{f"noise_part_{name}": value for name, value in noise["parts"].items()},
        "pn_100khz_dbc":        float(noise["dbc"][0]),
        "pn_1mhz_dbc":          float(noise["dbc"][1]),
        "pn_10mhz_dbc":         float(noise["dbc"][2]),
        **modulation,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iriquad.model",
                                     description="Print the model's figures from a parameter record.")
    parser.add_argument("record", type=Path)
    parser.add_argument("--low-frequency", type=Path, help="low-frequency record beside the parameters")
    args = parser.parse_args(argv)
    try:
        low_frequency = read_low_frequency(args.low_frequency) if args.low_frequency else None
        results = figures(read_record(args.record), low_frequency)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
