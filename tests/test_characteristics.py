# ----------------------------------------------------------------------
# test_characteristics.py   Characteristics table on hand-written runs
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from iriquad import characteristics

CASES   = Path(__file__).resolve().parent / "cases"
CONFIG  = CASES / "signoff" / "small.toml"
PENDING = CASES / "signoff" / "pending"


def generate(case, tmp_path):
    out = tmp_path / "characteristics.rst"
    status = characteristics.main([str(CASES / case), "--config", str(CONFIG), "--pending", str(PENDING),
                                   "--root", str(CASES), "--out", str(out)])
    return status, out


def table_rows(text):
    """Cells of every table line, cut at the columns of the rules."""
    rows = {}
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if not line.startswith("=") or not "".join(lines[k + 1:k + 2]).startswith("Row "):
            continue
        spans, start = [], 0
        for rule in line.split("  "):
            spans.append((start, start + len(rule)))
            start += len(rule) + 2
        for body in lines[k + 3:]:
            if body.startswith("="):
                break
            cells = [body[first:last + 1].strip() for first, last in spans]
            rows[cells[0]] = dict(zip(characteristics.HEADINGS, cells))
    return rows


# ----------------------------------------------------------------------
# Known table
# ----------------------------------------------------------------------

def test_known_table(tmp_path):
    status, out = generate("known", tmp_path)
    assert status == 0
    text = out.read_text()
    rows = table_rows(text)
    assert list(rows) == ["tank_swing", "iq_phase_error", "phase_noise", "phase_noise_stretch",
                          "bias_settling", "shifter_phase"]

    swing = rows["tank_swing"]
    assert (swing["Limit"], swing["Unit"]) == ("at least 300", "mV")
    assert (swing["Min"], swing["Typ"], swing["Max"], swing["Points"]) == ("344.7", "900.4", "1102", "4")
    assert swing["Source"] == "extracted"

    error = rows["iq_phase_error"]
    assert (error["Limit"], error["Min"], error["Typ"], error["Max"]) == ("-5 to 5", "-0.5995", "n/a", "0.3879")

    assert rows["bias_settling"]["Source"] == "schematic"
    assert rows["bias_settling"]["Status"] == ""


def test_header_names_the_command_and_the_run(tmp_path):
    _, out = generate("known", tmp_path)
    head = out.read_text().splitlines()[:6]
    assert any("Generated from the run folder" in line and line.endswith("known by the command") for line in head)
    assert any("python3 -m iriquad.characteristics" in line for line in head)


# ----------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------

def test_pending_rows(tmp_path):
    _, out = generate("known", tmp_path)
    rows = table_rows(out.read_text())
    for name in ("phase_noise", "phase_noise_stretch"):
        assert rows[name]["Status"] == "pending"
        assert (rows[name]["Min"], rows[name]["Max"], rows[name]["Points"]) == ("n/a", "n/a", "0")
        assert rows[name]["Source"] == "model"

    # a pending row that has figures keeps them
    shifter = rows["shifter_phase"]
    assert (shifter["Min"], shifter["Max"], shifter["Status"]) == ("95.45", "104.7", "pending")


def test_row_without_figure_fails_unless_pending(tmp_path, capsys):
    status, out = generate("unlisted", tmp_path)
    assert status == 1
    assert not out.exists()
    assert "row bias_settling has no figure" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Order of the values
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, typical", [("rising", "18.25"), ("falling", "21.50")])
def test_min_and_max_in_either_order(tmp_path, case, typical):
    status, out = generate(case, tmp_path)
    assert status == 0
    settling = table_rows(out.read_text())["bias_settling"]
    assert (settling["Min"], settling["Typ"], settling["Max"]) == ("18.25", typical, "21.50")


# ----------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("garbled",   "line 3: value '9OO.4' is not a number"),
    ("truncated", "line 10: 3 fields against 5"),
    ("empty",     "values.csv: empty"),
    ("no_column", "no column value"),
    ("missing",   "values.csv: no such file"),
])
def test_broken_values_fail(tmp_path, capsys, case, message):
    status, out = generate(case, tmp_path)
    assert status == 1
    assert not out.exists()
    assert message in capsys.readouterr().err


def edited_run(tmp_path, edit):
    """A copy of the known run with its values.csv lines passed through edit."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines = (CASES / "known" / "spec" / "values.csv").read_text().splitlines(keepends=True)
    (run / "spec" / "values.csv").write_text("".join(edit(lines)))
    return run


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines + ["tank_q,tt vtune=0.2,8.37,,configured\n"], "rows tank_q are not in"),
    (lambda lines: [line for line in lines if "ss_hot vtune=0.9" not in line],
     "row tank_swing has no figure at ss_hot vtune=0.9"),
    (lambda lines: [line for line in lines if "sample 3" not in line],
     "row iq_phase_error has 2 of its 3 samples at tt vtune=0.9"),
    (lambda lines: [line.replace(",ns,", ",us,") for line in lines], "row bias_settling is in 'us' there"),
])
def test_run_that_does_not_match_the_configuration_fails(tmp_path, capsys, edit, message):
    status, out = generate(edited_run(tmp_path, edit), tmp_path)
    assert status == 1
    assert not out.exists()
    assert message in capsys.readouterr().err
