# ----------------------------------------------------------------------
# test_plots.py   Datasheet plots from synthetic run folders
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import matplotlib.image
import pytest

from iriquad import plots
from iriquad.waves import WaveformError
from test_tuning import DECK, write_step
from test_waves import quadrature_columns, uneven_grid, write_record

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def qvco_record(tmp_path_factory):
    return write_record(tmp_path_factory.mktemp("record") / "waves.txt", quadrature_columns(uneven_grid()))


def qvco_folder(out, where, record):
    folder = out / "spec" / "qvco" / where
    folder.mkdir(parents=True)
    shutil.copy(record, folder / "waves.txt")
    return folder


def tuning_folder(out, corner):
    folder = out / "spec" / "tuning" / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    for number, (vtune, hertz) in enumerate([(0.2, 2.40e9), (0.4, 2.50e9), (0.6, 2.60e9)], start=1):
        write_step(folder / f"tune_{number}.txt", vtune, hertz)
    return folder


def run_main(arguments, capsys):
    code = plots.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def assert_failed(code, err, png, message):
    assert code == 1
    assert err.startswith("plots: error:") and message in err
    assert not png.exists()


# ----------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------

def test_tuning_plot(tmp_path, capsys):
    for corner in ("tt", "ss_hot"):
        tuning_folder(tmp_path, corner)
    png = tmp_path / "tuning.png"
    code, out, err = run_main(["tuning", tmp_path, png, "--corners", "tt,ss_hot"], capsys)
    assert code == 0 and err == ""
    assert "tuning ss_hot: 2.4000 GHz at 0.20 V to 2.6000 GHz at 0.60 V" in out
    assert matplotlib.image.imread(png).shape[:2] == (400, 800)


def test_tuning_missing_corner_fails(tmp_path, capsys):
    tuning_folder(tmp_path, "tt")
    png = tmp_path / "tuning.png"
    png.write_bytes(b"an old plot")
    code, out, err = run_main(["tuning", tmp_path, png], capsys)
    assert_failed(code, err, png, "ss_cold: no run folder")


def test_tuning_missing_deck_fails(tmp_path, capsys):
    (tuning_folder(tmp_path, "tt") / "run.sp").unlink()
    png = tmp_path / "tuning.png"
    code, out, err = run_main(["tuning", tmp_path, png, "--corners", "tt"], capsys)
    assert_failed(code, err, png, "cannot read the deck")


# ----------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------

def mismatch_run(out, record, samples):
    qvco_folder(out, "tt_vtune_0.9", record)
    for sample in range(1, samples + 1):
        qvco_folder(out, f"tt_vtune_0.9_sample_{sample}", record)


def test_mismatch_reads_every_sample(tmp_path, qvco_record, capsys):
    mismatch_run(tmp_path, qvco_record, 2)
    samples, nominal = plots.mismatch_samples(tmp_path, samples=2)
    assert sorted(samples) == [1, 2]
    assert samples[2]["iq_err_deg"] == pytest.approx(0, abs=0.1)
    assert nominal["amp_imb_db"] == pytest.approx(0, abs=1e-3)

    png = tmp_path / "mismatch.png"
    code, out, err = run_main(["mismatch", tmp_path, png, "--samples", "2"], capsys)
    assert code == 0 and err == ""
    assert "over 2 samples" in out
    assert matplotlib.image.imread(png).shape[:2] == (400, 800)


def test_mismatch_missing_sample_fails(tmp_path, qvco_record, capsys):
    mismatch_run(tmp_path, qvco_record, 2)
    shutil.rmtree(tmp_path / "spec" / "qvco" / "tt_vtune_0.9_sample_1")
    with pytest.raises(WaveformError, match="tt_vtune_0.9_sample_1: no run folder"):
        plots.mismatch_samples(tmp_path, samples=2)


def test_mismatch_missing_record_fails(tmp_path, qvco_record, capsys):
    mismatch_run(tmp_path, qvco_record, 2)
    (tmp_path / "spec" / "qvco" / "tt_vtune_0.9_sample_2" / "waves.txt").unlink()
    png = tmp_path / "mismatch.png"
    code, out, err = run_main(["mismatch", tmp_path, png, "--samples", "2"], capsys)
    assert_failed(code, err, png, "cannot read the record")


def test_mismatch_more_samples_than_expected_fails(tmp_path, qvco_record):
    mismatch_run(tmp_path, qvco_record, 3)
    with pytest.raises(WaveformError, match="sample folders up to 3, the plot expects 2"):
        plots.mismatch_samples(tmp_path, samples=2)


# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

def test_startup_plot(tmp_path, qvco_record, capsys):
    for corner in ("tt", "ff_hot"):
        qvco_folder(tmp_path, f"{corner}_vtune_0.9", qvco_record)
    png = tmp_path / "startup.png"
    code, out, err = run_main(["startup", tmp_path, png, "--corners", "tt,ff_hot"], capsys)
    assert code == 0 and err == ""
    assert "startup ff_hot: t90 " in out
    assert matplotlib.image.imread(png).shape[:2] == (400, 800)


def test_startup_truncated_record_fails(tmp_path, qvco_record, capsys):
    folder = qvco_folder(tmp_path, "tt_vtune_0.9", qvco_record)
    lines = (folder / "waves.txt").read_text().splitlines()
    (folder / "waves.txt").write_text("\n".join(lines[: int(len(lines) * 0.7)]) + "\n")
    png = tmp_path / "startup.png"
    code, out, err = run_main(["startup", tmp_path, png, "--corners", "tt"], capsys)
    assert_failed(code, err, png, "ends at")


def test_noise_needs_each_corners_parameter_record(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "parameters.txt").write_text((CASES / "model_parameters_tt.txt").read_text())
    (folder / "lowfreq.txt").write_text((CASES / "model_lowfreq_tt.txt").read_text())
    assert set(plots.noise_records(tmp_path, ["tt"])) == {"tt"}
    with pytest.raises(WaveformError, match="no run folder"):
        plots.noise_records(tmp_path, ["tt", "ss_hot"])


def test_noise_refuses_a_garbled_parameter_record(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "parameters.txt").write_text("q_tank = nine\n")
    with pytest.raises(WaveformError, match="not a number"):
        plots.noise_records(tmp_path, ["tt"])


def test_noise_refuses_a_missing_low_frequency_record(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "parameters.txt").write_text((CASES / "model_parameters_tt.txt").read_text())
    with pytest.raises(WaveformError, match="low-frequency"):
        plots.noise_records(tmp_path, ["tt"])
