"""The slow-ramp start-up bench's release_v measure (benches/measure.py release) on waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VIN = np.linspace(0, 1, 1001)  # VIN rising 1 V per ms, sampled every microsecond


def vout(*points):
    """VOUT as a piecewise-linear waveform of (ms, V) points, on the same time points as VIN."""
    times, levels = zip(*points)
    return np.interp(VIN, times, levels)


def release(tmp_path, wave, vin=VIN):
    rows = zip(vin * 1e-3, vin, vin * 1e-3, wave)
    (tmp_path / "release.txt").write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    measure.report_release(tmp_path)


def printed(capsys):
    return float(capsys.readouterr().out.split("release_v = ")[1])


def test_entering_from_below(tmp_path, capsys):
    # VOUT reaches 1.188 V at 0.594 ms
    release(tmp_path, vout((0, 0), (0.6, 1.2), (1, 1.2)))
    assert printed(capsys) == pytest.approx(0.594, abs=1e-4)


def test_entering_from_above(tmp_path, capsys):
    # overshoot to 1.25 V, back through 1.212 V at 0.652 ms
    release(tmp_path, vout((0, 0), (0.5, 1.25), (0.7, 1.2), (1, 1.2)))
    assert printed(capsys) == pytest.approx(0.652, abs=1e-4)


def test_last_entry_counts(tmp_path, capsys):
    # in the band from 0.59 ms, out between 0.68 and 0.838 ms, in again to the end
    release(tmp_path, vout((0, 0), (0.5, 1.2), (0.6, 1.2), (0.75, 1.1), (0.85, 1.2), (1, 1.2)))
    assert printed(capsys) == pytest.approx(0.838, abs=1e-4)


def test_release_reads_vin_not_time(tmp_path, capsys):
    # VIN at half the rate: the same crossing at 0.594 ms is at 0.297 V
    release(tmp_path, vout((0, 0), (0.6, 1.2), (1, 1.2)), vin=VIN / 2)
    assert printed(capsys) == pytest.approx(0.297, abs=1e-4)


def test_never_entering_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        release(tmp_path, vout((0, 0), (0.5, 1.0), (1, 1.0)))


def test_leaving_at_the_end_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        release(tmp_path, vout((0, 0), (0.5, 1.2), (0.99, 1.2), (1, 1.3)))


def test_starting_within_the_band_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        release(tmp_path, vout((0, 1.2), (1, 1.2)))


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.report_release(tmp_path)
    (tmp_path / "release.txt").write_text("0 0 0 nan\n1 1 1 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.report_release(tmp_path)
