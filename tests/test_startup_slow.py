"""The slow-ramp start-up bench's release_v measure, run by ngspice on waveforms with known answers."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup_slow.sp"


def release(tmp_path, vout_pwl):
    """release_v as the bench's .control block prints it for VOUT = vout_pwl and VIN rising 1 V per ms, or None."""
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    control = control.replace("run\n", "tran 1u 1m\n", 1)
    deck = tmp_path / "measure.sp"
    deck.write_text(f"release_v measure\nVO vout 0 PWL({vout_pwl})\nVI vin 0 PWL(0 0 1m 1)\n"
                    f"RO vout 0 1k\nRI vin 0 1k\n{control}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^release_v = (\S+)", result.stdout, re.M)
    return float(found[0]) if found else None


def test_entering_from_below(tmp_path):
    # VOUT reaches 1.188 V at 0.594 ms
    assert release(tmp_path, "0 0 0.6m 1.2 1m 1.2") == pytest.approx(0.594, abs=1e-4)


def test_entering_from_above(tmp_path):
    # overshoot to 1.25 V, back through 1.212 V at 0.652 ms
    assert release(tmp_path, "0 0 0.5m 1.25 0.7m 1.2 1m 1.2") == pytest.approx(0.652, abs=1e-4)


def test_last_entry_counts(tmp_path):
    # in the band from 0.59 ms, out between 0.68 and 0.838 ms, in again to the end
    assert release(tmp_path, "0 0 0.5m 1.2 0.6m 1.2 0.75m 1.1 0.85m 1.2 1m 1.2") == pytest.approx(0.838, abs=1e-4)


def test_never_entering_prints_nothing(tmp_path):
    assert release(tmp_path, "0 0 0.5m 1.0 1m 1.0") is None


def test_leaving_at_the_end_prints_nothing(tmp_path):
    assert release(tmp_path, "0 0 0.5m 1.2 0.99m 1.2 1m 1.3") is None
