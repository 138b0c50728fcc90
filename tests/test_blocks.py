# ----------------------------------------------------------------------
# test_blocks.py   Port admittances and ngspice runs of the model bench
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from iriquad import blocks
from iriquad.waves import WaveformError

HERTZ = 2.5e9


def driven_record(self_admittance, coupling, driven="i", stop=blocks.DRIVE_STOP):
    """Source currents of a port pair with known admittances, one side driven."""
    time = np.arange(0, stop + 1e-13, 2e-12)
    swing = 0.9 * np.exp(1j * 2 * np.pi * HERTZ * time)
    held = np.zeros_like(swing)
    voltage = {"i": swing if driven == "i" else held, "q": swing if driven == "q" else held}
    other = "q" if driven == "i" else "i"
    current = {driven: self_admittance * voltage[driven], other: coupling * voltage[driven]}
    record = {"time": time}
    for tank in ("i", "q"):
        record[f"v({tank}p)"] = 1.4 + voltage[tank].real / 2
        record[f"v({tank}n)"] = 1.4 - voltage[tank].real / 2
        # the source current is the negative of what it drives in
        record[f"i(v{tank}p)"] = -current[tank].real
        record[f"i(v{tank}n)"] = current[tank].real
    return record


@pytest.mark.parametrize("driven", ["i", "q"])
def test_port_admittances_are_recovered(driven):
    self_admittance, coupling = complex(-1.5e-3, 20e-3), complex(0.3e-3, 0.76e-3)
    found, swing = blocks.port_admittances(driven_record(self_admittance, coupling, driven), driven, HERTZ)
    other = "q" if driven == "i" else "i"
    assert found[driven] == pytest.approx(self_admittance, rel=1e-6)
    assert found[other] == pytest.approx(coupling, rel=1e-6)
    assert math.degrees(np.angle(found[other])) == pytest.approx(68.5, abs=0.1)
    assert swing == pytest.approx(0.9, rel=1e-6)


def test_short_drive_record_fails():
    record = driven_record(complex(-1.5e-3, 20e-3), complex(0.3e-3, 0.76e-3), stop=blocks.DRIVE_STOP / 2)
    with pytest.raises(WaveformError):
        blocks.port_admittances(record, "i", HERTZ)


def test_ngspice_error_fails_the_bench(tmp_path):
    with pytest.raises(blocks.BenchError, match="ngspice failed"):
        blocks.run(tmp_path, "broken", "broken deck\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc")


def test_missing_printed_value_fails():
    with pytest.raises(blocks.BenchError, match="printed no zr"):
        blocks.printed({"zi": 1.0}, "zr", "tank")


def test_replay_scales_the_difference_and_keeps_the_common_mode():
    time = np.arange(0, blocks.REPLAY_START + blocks.DRIVE_STOP + 1e-12, 1e-11)
    ripple = 0.02 * np.cos(2 * np.pi * 2 * HERTZ * time)
    swing = 0.45 * np.cos(2 * np.pi * HERTZ * time)
    record = {"time": time, "v(xdut.ip)": 1.4 + ripple + swing, "v(xdut.in)": 1.4 + ripple - swing}
    plus, minus = blocks.replay(record, "i", 0.5)
    first = [float(word[:-1] if word.endswith("n") else word) for word in plus[4:-1].split()[:2]]
    assert first[0] == pytest.approx(0.0)
    assert first[1] == pytest.approx(1.4 + 0.02 * math.cos(2 * np.pi * 2 * HERTZ * blocks.REPLAY_START)
                                      + 0.225 * math.cos(2 * np.pi * HERTZ * blocks.REPLAY_START), abs=2e-6)
    assert plus.startswith("PWL(") and minus.startswith("PWL(")
