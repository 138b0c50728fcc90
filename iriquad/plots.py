# ----------------------------------------------------------------------
# plots.py   Datasheet plots from bench records
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from iriquad import model
from iriquad.tuning import TARGET_HZ, crossing, deck_levels, read_steps
from iriquad.waves import (QVCO_COLUMNS, WINDOW_STOP, WaveformError, edge_time, envelope, load_record,
                           qvco_figures)

CORNERS       = ("tt", "ss_cold", "ss_hot", "ff_hot")
DPI           = 100

# limits drawn on the plots, from signoff/iriquad.limits.toml
TUNING_LOW_GHZ   = 2.45
TUNING_HIGH_GHZ  = 2.55
IQ_ERROR_DEG     = 5.0
IMBALANCE_DB     = 0.5
TANK_SWING_MV    = 300.0

PHASE_NOISE_DBC  = -102.0
NOISE_STRETCH_DBC = -108.0
OFFSETS_HZ       = np.logspace(5, 7, 41)

MISMATCH_SAMPLES = 30
MID_VTUNE        = 0.9
STARTUP_SPAN     = 100e-9


# ----------------------------------------------------------------------
# Run folders of signoff sim --out OUT
# ----------------------------------------------------------------------

def run_folder(out, bench, where):
    """OUT/spec/BENCH/WHERE, the folder of one run, which must exist."""
    folder = Path(out) / "spec" / bench / where
    if not folder.is_dir():
        raise WaveformError(f"{folder}: no run folder")
    return folder


def qvco_where(corner, vtune, sample=None):
    """Folder name of a qvco run, as signoff sim names it: tt_vtune_0.9, tt_vtune_0.9_sample_3."""
    where = f"{corner}_vtune_{vtune:g}"
    return where if sample is None else f"{where}_sample_{sample}"


def qvco_run(folder):
    """Loaded record and figures of one qvco run folder, over the whole record."""
    record = load_record(Path(folder) / "waves.txt", QVCO_COLUMNS, until=WINDOW_STOP)
    try:
        return record, qvco_figures(record)
    except WaveformError as error:
        raise WaveformError(f"{Path(folder) / 'waves.txt'}: {error}") from None


def tuning_curves(out, corners=CORNERS):
    """Steps of the tuning bench at each corner, checked against the levels of the deck that ran."""
    curves = {}
    for corner in corners:
        folder = run_folder(out, "tuning", corner)
        curves[corner] = read_steps(folder, deck_levels(folder / "run.sp"))[1]
    return curves


def mismatch_samples(out, corner="tt", vtune=MID_VTUNE, samples=MISMATCH_SAMPLES):
    """Figures of samples 1 to samples of the qvco mismatch run, and of its nominal run.

    Every sample folder must be there, and no more than samples of them.
    """
    bench = Path(out) / "spec" / "qvco"
    pattern = re.compile(re.escape(qvco_where(corner, vtune)) + r"_sample_(\d+)$")
    found = sorted(int(match.group(1)) for path in bench.glob("*")
                   if (match := pattern.match(path.name)))
    if found and found[-1] > samples:
        raise WaveformError(f"{bench}: sample folders up to {found[-1]}, the plot expects {samples}")
    figures = {}
    for sample in range(1, samples + 1):
        figures[sample] = qvco_run(run_folder(out, "qvco", qvco_where(corner, vtune, sample)))[1]
    nominal = qvco_run(run_folder(out, "qvco", qvco_where(corner, vtune)))[1]
    return figures, nominal


def startup_envelopes(out, corners=CORNERS, vtune=MID_VTUNE):
    """Envelope of each tank from the enable edge, and the run's figures, at each corner."""
    runs = {}
    for corner in corners:
        record, figures = qvco_run(run_folder(out, "qvco", qvco_where(corner, vtune)))
        time = record["time"]
        enabled = edge_time(time, record["v(en)"], record["v(vdd_src)"] / 2)
        tanks = {}
        for tank, (plus, minus) in {"I": ("v(xdut.ip)", "v(xdut.in)"),
                                    "Q": ("v(xdut.qp)", "v(xdut.qn)")}.items():
            times, peaks = envelope(time, record[plus] - record[minus])
            if len(times) < 2:
                raise WaveformError(f"{corner}: tank {tank} has no envelope")
            tanks[tank] = (times - enabled, peaks)
        runs[corner] = (tanks, figures)
    return runs


def noise_records(out, corners=CORNERS):
    """The model's parameter and low-frequency records of each corner's model bench run."""
    records = {}
    for corner in corners:
        folder = run_folder(out, "model", corner)
        try:
            records[corner] = (model.read_record(folder / "parameters.txt"),
                               model.read_low_frequency(folder / "lowfreq.txt"))
        except model.ModelError as error:
            raise WaveformError(str(error)) from None
    return records


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def qvco_plot(record, path):
    time = record["time"]
    tank_i = record["v(xdut.ip)"] - record["v(xdut.in)"]
    tank_q = record["v(xdut.qp)"] - record["v(xdut.qn)"]
    out_i = record["v(out_ip)"] - record["v(out_in)"]
    out_q = record["v(out_qp)"] - record["v(out_qn)"]

    figure, (start, steady) = plt.subplots(1, 2, figsize=(8, 3), dpi=DPI)

    # start-up envelopes
    for signal, label in ((tank_i, "tank I"), (tank_q, "tank Q")):
        times, peaks = envelope(time, signal)
        start.plot(times * 1e9, peaks * 1e3, label=label)
    start.set_xlabel("time (ns)")
    start.set_ylabel("peak differential swing (mV)")
    start.legend(loc="lower right")
    start.grid(alpha=0.3)

    # last 1.2 ns of the outputs
    last = time >= WINDOW_STOP - 1.2e-9
    steady.plot((time[last] - time[last][0]) * 1e12, out_i[last] * 1e3, label="OUT_I")
    steady.plot((time[last] - time[last][0]) * 1e12, out_q[last] * 1e3, label="OUT_Q")
    steady.set_xlabel(f"time after {time[last][0] * 1e9:.1f} ns (ps)")
    steady.set_ylabel("output, differential (mV)")
    steady.set_ylim(top=1.4 * max(out_i[last].max(), out_q[last].max()) * 1e3)
    steady.legend(loc="upper right", ncol=2)
    steady.grid(alpha=0.3)

    save(figure, path)


def tuning_plot(curves, path):
    if not curves:
        raise WaveformError("no tuning curve to draw")
    figure, axes = plt.subplots(figsize=(8, 4), dpi=DPI)
    for corner, steps in curves.items():
        axes.plot([step["vtune_v"] for step in steps], [step["f_ghz"] for step in steps],
                  marker="o", markersize=4, label=corner)
    for limit in (TUNING_LOW_GHZ, TUNING_HIGH_GHZ):
        axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    for limit, text in ((TUNING_LOW_GHZ, "at most, at VTUNE 0.2 V"), (TUNING_HIGH_GHZ, "at least, at VTUNE 1.6 V")):
        axes.text(0.2, limit, f"{limit:.2f} GHz {text}", va="bottom", fontsize=8)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("oscillation frequency (GHz)")
    axes.set_title("Tuning bench, extracted core, mid trim code", fontsize=10)
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    save(figure, path)


def mismatch_plot(samples, nominal, path):
    if not samples:
        raise WaveformError("no mismatch sample to draw")
    errors = np.array([figures["iq_err_deg"] for figures in samples.values()])
    imbalances = np.array([figures["amp_imb_db"] for figures in samples.values()])

    figure, axes = plt.subplots(figsize=(8, 4), dpi=DPI)
    axes.add_patch(plt.Rectangle((-IMBALANCE_DB, -IQ_ERROR_DEG), 2 * IMBALANCE_DB, 2 * IQ_ERROR_DEG,
                                 fill=False, linestyle="--", edgecolor="black", linewidth=1,
                                 label=f"limits ±{IQ_ERROR_DEG:g} deg, ±{IMBALANCE_DB:g} dB"))
    axes.scatter(imbalances, errors, s=14, label=f"{len(samples)} mismatch samples")
    axes.scatter([nominal["amp_imb_db"]], [nominal["iq_err_deg"]], marker="x", color="black",
                 s=30, label="nominal")

    # name the worst sample of each figure
    for figure_name in ("iq_err_deg", "amp_imb_db"):
        sample = max(samples, key=lambda n: abs(samples[n][figure_name]))
        axes.annotate(f"sample {sample}", (samples[sample]["amp_imb_db"], samples[sample]["iq_err_deg"]),
                      textcoords="offset points", xytext=(4, 4), fontsize=8)

    axes.set_xlim(-1.2 * IMBALANCE_DB, 1.2 * IMBALANCE_DB)
    axes.set_ylim(-1.2 * IQ_ERROR_DEG, 1.2 * IQ_ERROR_DEG)
    axes.set_xlabel("output amplitude imbalance, I over Q (dB)")
    axes.set_ylabel("I/Q phase error (deg)")
    axes.set_title("Quadrature over the fixed-seed mismatch samples, tt, VTUNE 0.9 V, extracted core", fontsize=10)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def startup_plot(runs, path, span=STARTUP_SPAN):
    if not runs:
        raise WaveformError("no start-up run to draw")
    figure, axes = plt.subplots(figsize=(8, 4), dpi=DPI)
    for corner, (tanks, figures) in runs.items():
        times, peaks = tanks["I"]
        shown = times <= span
        line, = axes.plot(times[shown] * 1e9, peaks[shown] * 1e3,
                          label=f"{corner}, t90 {figures['t90_ns']:.1f} ns")
        t90 = figures["t90_ns"] * 1e-9
        axes.plot([t90 * 1e9], [np.interp(t90, times, peaks) * 1e3], marker="o", markersize=4,
                  color=line.get_color())
    axes.axhline(TANK_SWING_MV, color="black", linestyle="--", linewidth=1)
    axes.text(1, TANK_SWING_MV, f"{TANK_SWING_MV:.0f} mV tank swing limit", va="bottom", fontsize=8)
    axes.set_xlim(right=span * 1e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time from the EN edge (ns)")
    axes.set_ylabel("tank I, peak differential (mV)")
    axes.set_title("Start-up, VTUNE 0.9 V, extracted core (dot: t90, the later tank at 90%)", fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def noise_plot(curves, path):
    """Total of each corner, solid, with its white and FM parts dashed and dotted."""
    if not curves:
        raise WaveformError("no phase-noise curve to draw")
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=DPI)
    for corner, noise in curves.items():
        total = noise["dbc"]
        line, = axes.semilogx(OFFSETS_HZ, total,
                              label=f"{corner}, {np.interp(6, np.log10(OFFSETS_HZ), total):.1f} dBc/Hz at 1 MHz")
        axes.semilogx(OFFSETS_HZ, noise["white"], color=line.get_color(), linestyle="--", linewidth=0.8)
        axes.semilogx(OFFSETS_HZ, noise["modulation"], color=line.get_color(), linestyle=":", linewidth=0.8)
    axes.plot([1e6], [PHASE_NOISE_DBC], marker="v", color="black", linestyle="none",
              label=f"limit at 1 MHz, {PHASE_NOISE_DBC:g} dBc/Hz (stretch {NOISE_STRETCH_DBC:g})")
    axes.plot([1e6], [NOISE_STRETCH_DBC], marker="v", color="grey", linestyle="none")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Model estimate from .noise (no periodic noise analysis), extracted core\n"
                   "solid: total, dashed: white part (Leeson), dotted: low-frequency FM part", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def draw_qvco(args):
    record = load_record(args.record, QVCO_COLUMNS, until=WINDOW_STOP)
    qvco_plot(record, args.png)


def draw_tuning(args):
    curves = tuning_curves(args.out, args.corners)
    for corner, steps in curves.items():
        try:
            level = f"{TARGET_HZ / 1e9:.1f} GHz at VTUNE {crossing(steps)[0]:.3f} V"
        except WaveformError as error:
            level = str(error)
        print(f"tuning {corner}: {steps[0]['f_ghz']:.4f} GHz at {steps[0]['vtune_v']:.2f} V to "
              f"{steps[-1]['f_ghz']:.4f} GHz at {steps[-1]['vtune_v']:.2f} V, {level}")
    tuning_plot(curves, args.png)


def draw_mismatch(args):
    samples, nominal = mismatch_samples(args.out, args.corner, args.vtune, args.samples)
    for figure_name, unit in (("iq_err_deg", "deg"), ("amp_imb_db", "dB")):
        values = {sample: figures[figure_name] for sample, figures in samples.items()}
        worst = max(values, key=lambda sample: abs(values[sample]))
        print(f"mismatch {figure_name}: worst {values[worst]:.4f} {unit} at sample {worst}, "
              f"{min(values.values()):.4f} to {max(values.values()):.4f} over {len(values)} samples, "
              f"nominal {nominal[figure_name]:.4f}")
    mismatch_plot(samples, nominal, args.png)


def draw_startup(args):
    runs = startup_envelopes(args.out, args.corners, args.vtune)
    for corner, (tanks, figures) in runs.items():
        print(f"startup {corner}: t90 {figures['t90_ns']:.2f} ns, swing {figures['swing_mv']:.1f} mV, "
              f"f {figures['f_ghz']:.4f} GHz")
    startup_plot(runs, args.png)


def draw_noise(args):
    curves = {}
    for corner, (record, low_frequency) in noise_records(args.out, args.corners).items():
        try:
            curves[corner] = model.phase_noise(record, OFFSETS_HZ, low_frequency=low_frequency)
        except model.ModelError as error:
            raise WaveformError(f"{corner}: {error}") from None
        total = curves[corner]["dbc"]
        print(f"phase noise {corner}: {total[0]:.1f} dBc/Hz at 100 kHz, "
              f"{np.interp(6, np.log10(OFFSETS_HZ), total):.1f} at 1 MHz, {total[-1]:.1f} at 10 MHz")
    noise_plot(curves, args.png)


def corner_list(text):
    corners = [corner for corner in text.split(",") if corner]
    if not corners:
        raise argparse.ArgumentTypeError("no corner")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iriquad.plots", description="Draw a bench's plot.")
    commands = parser.add_subparsers(dest="plot", required=True)

    qvco = commands.add_parser("qvco", help="start-up and outputs of one qvco record")
    qvco.add_argument("record", type=Path, help="waves.txt of a qvco run")
    qvco.add_argument("png", type=Path)
    qvco.set_defaults(draw=draw_qvco)

    tuning = commands.add_parser("tuning", help="frequency against VTUNE at each corner")
    tuning.add_argument("out", type=Path, help="folder of signoff sim ... tuning --out")
    tuning.add_argument("png", type=Path)
    tuning.add_argument("--corners", type=corner_list, default=list(CORNERS))
    tuning.set_defaults(draw=draw_tuning)

    mismatch = commands.add_parser("mismatch", help="I/Q phase error against imbalance of the mismatch samples")
    mismatch.add_argument("out", type=Path, help="folder of signoff sim ... qvco --samples N --out")
    mismatch.add_argument("png", type=Path)
    mismatch.add_argument("--corner", default="tt")
    mismatch.add_argument("--vtune", type=float, default=MID_VTUNE)
    mismatch.add_argument("--samples", type=int, default=MISMATCH_SAMPLES)
    mismatch.set_defaults(draw=draw_mismatch)

    startup = commands.add_parser("startup", help="tank envelopes from the enable edge at each corner")
    startup.add_argument("out", type=Path, help="folder of signoff sim ... qvco --out")
    startup.add_argument("png", type=Path)
    startup.add_argument("--corners", type=corner_list, default=list(CORNERS))
    startup.add_argument("--vtune", type=float, default=MID_VTUNE)
    startup.set_defaults(draw=draw_startup)

    noise = commands.add_parser("noise", help="model phase noise against offset at each corner")
    noise.add_argument("out", type=Path, help="folder of signoff sim ... model --out")
    noise.add_argument("png", type=Path)
    noise.add_argument("--corners", type=corner_list, default=list(CORNERS))
    noise.set_defaults(draw=draw_noise)

    args = parser.parse_args(argv)

    # A failed plot leaves no picture behind, not even an old one.
    args.png.unlink(missing_ok=True)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    try:
        args.draw(args)
    except WaveformError as error:
        print(f"plots: error: {args.plot}: {error}", file=sys.stderr)
        args.png.unlink(missing_ok=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
