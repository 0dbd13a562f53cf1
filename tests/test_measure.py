"""Known-answer tests of the bench measurements."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(measure)


def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def exact_margin(gain, first, second):
    fine = np.logspace(0, 9, 2_000_001)
    loop = two_pole(fine, gain, first, second)
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    return fine[k], 180 + math.degrees(np.angle(loop[k]))


@pytest.mark.parametrize("gain, first, second", [(1000, 100, 1e6), (100, 1e3, 1e5), (50, 10, 2e5)])
def test_phase_margin_two_pole(gain, first, second):
    freq = np.logspace(0, 9, 181)
    crossing, margin = measure.phase_margin(freq, two_pole(freq, gain, first, second))
    expected_crossing, expected_margin = exact_margin(gain, first, second)
    assert crossing == pytest.approx(expected_crossing, rel=0.03)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_phase_margin_tells_two_loops_apart():
    freq = np.logspace(0, 9, 181)
    _, wide = measure.phase_margin(freq, two_pole(freq, 100, 1e3, 1e6))
    _, narrow = measure.phase_margin(freq, two_pole(freq, 100, 1e3, 1e5))
    assert wide > narrow + 20


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(0, 9, 181)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -two_pole(freq, 100, 1e3, 1e5))


def test_phase_margin_refuses_no_crossing():
    freq = np.logspace(0, 3, 61)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole(freq, 100, 1e6, 1e7))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e5))


def test_pole_frequency_single_pole():
    freq = np.logspace(0, 9, 361)
    assert measure.pole_frequency(freq, 78 / (1 + 1j * freq / 6e6)) == pytest.approx(6e6, rel=0.02)
    assert measure.pole_frequency(freq, 78 / (1 + 1j * freq / 3e6)) == pytest.approx(3e6, rel=0.02)


def test_settle_time_exponential():
    time = np.linspace(0, 100e-6, 100001)
    tau = 5e-6
    vout = 1.2 * (1 - np.exp(-time / tau))
    assert measure.settle_time(time, vout, 1.2, 0.012) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_takes_the_last_entry():
    time = np.linspace(0, 10, 11)
    early = np.array([0, 1.2, 1.2, 1.3, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    late = np.array([0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.3, 1.2, 1.2, 1.2, 1.2])
    assert measure.settle_time(time, early, 1.2, 0.012) == 4
    assert measure.settle_time(time, late, 1.2, 0.012) == 7


def test_settle_time_refuses_an_unsettled_end():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.linspace(0, 1.2, 11) * 0.9, 1.2, 0.012)


def test_overshoot():
    assert measure.overshoot(np.array([0, 1.25, 1.2]), 1.2) == pytest.approx(0.05)
    assert measure.overshoot(np.array([0, 1.1, 1.19]), 1.2) == 0


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_startup_report(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 2001)
    vout = 1.2 * (1 - np.exp(-time / 10e-6))
    write(tmp_path / "startup.txt", zip(time, vout))
    measure.report_startup(tmp_path)
    printed = capsys.readouterr().out
    assert f"settle_us = {10 * math.log(100):.3g}"[:14] in printed
    assert "overshoot_mv = 0" in printed


def test_loop_report(tmp_path, capsys):
    freq = np.logspace(1, 8, 141)
    loop = two_pole(freq, 1000, 1e2, 2e6)
    ea = 78 / (1 + 1j * freq / 8e6)
    driver = two_pole(freq, 2, 5e6, 40e6)
    write(tmp_path / "loop.txt", zip(freq, loop.real, freq, loop.imag))
    write(tmp_path / "ea.txt", zip(freq, ea.real, freq, ea.imag))
    write(tmp_path / "driver.txt", zip(freq, driver.real, freq, driver.imag))
    measure.report_regulator_loop(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    crossing, margin = exact_margin(1000, 1e2, 2e6)
    assert float(printed["ugb_mhz"]) == pytest.approx(crossing / 1e6, rel=0.03)
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.5)
    assert float(printed["ea_gain"]) == pytest.approx(78, rel=0.01)
    assert float(printed["eo_pole_mhz"]) == pytest.approx(8, rel=0.03)
    assert float(printed["driver_pole_mhz"]) == pytest.approx(three_db(5e6, 40e6) / 1e6, rel=0.03)
    assert float(printed["amplifier_pole_ratio"]) == pytest.approx(8e6 / crossing, rel=0.04)
    assert float(printed["driver_pole_ratio"]) == pytest.approx(three_db(5e6, 40e6) / crossing, rel=0.04)


def three_db(first, second):
    """-3 dB point of two real poles: (1 + x^2/a^2)(1 + x^2/b^2) = 2 solved for x^2."""
    a, b = first**2, second**2
    square = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b)) / 2
    return math.sqrt(square)


@pytest.mark.parametrize("first, second", [(3e6, 30e6), (30e6, 3e6), (4e6, 6e6), (6e6, 4e6)])
def test_pole_frequency_two_poles_either_order(first, second):
    freq = np.logspace(4, 9, 201)
    found = measure.pole_frequency(freq, two_pole(freq, 60, first, second))
    assert found == pytest.approx(three_db(first, second), rel=0.02)
    assert found < min(first, second)


def test_pole_ratios_follow_their_own_transfer(tmp_path, capsys):
    freq = np.logspace(1, 8, 141)
    loop = two_pole(freq, 8000, 1e2, 20e6)
    slow = 60 / (1 + 1j * freq / 2e6)
    fast = 2 / (1 + 1j * freq / 9e6)
    write(tmp_path / "loop.txt", zip(freq, loop.real, freq, loop.imag))
    write(tmp_path / "ea.txt", zip(freq, slow.real, freq, slow.imag))
    write(tmp_path / "driver.txt", zip(freq, fast.real, freq, fast.imag))
    measure.report_regulator_loop(tmp_path)
    first = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    write(tmp_path / "ea.txt", zip(freq, fast.real * 30, freq, fast.imag * 30))
    write(tmp_path / "driver.txt", zip(freq, slow.real / 30, freq, slow.imag / 30))
    measure.report_regulator_loop(tmp_path)
    second = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(first["amplifier_pole_ratio"]) < 3 < float(first["driver_pole_ratio"])
    assert float(second["driver_pole_ratio"]) < 3 < float(second["amplifier_pole_ratio"])
    assert float(first["amplifier_pole_ratio"]) == pytest.approx(float(second["driver_pole_ratio"]), rel=0.01)


def test_pole_ratio_fails_without_a_3db_fall(tmp_path):
    freq = np.logspace(1, 8, 141)
    loop = two_pole(freq, 1000, 1e2, 2e6)
    ea = 78 / (1 + 1j * freq / 8e6)
    flat = 2 * (1 + 1j * freq / 1e9) / (1 + 1j * freq / 1.2e9)
    write(tmp_path / "loop.txt", zip(freq, loop.real, freq, loop.imag))
    write(tmp_path / "ea.txt", zip(freq, ea.real, freq, ea.imag))
    write(tmp_path / "driver.txt", zip(freq, flat.real, freq, flat.imag))
    with pytest.raises(measure.MeasureError):
        measure.report_regulator_loop(tmp_path)
    (tmp_path / "driver.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.report_regulator_loop(tmp_path)


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.report_loop(tmp_path)
    freq = np.logspace(1, 8, 141)
    loop = two_pole(freq, 1000, 1e2, 2e6)
    write(tmp_path / "loop.txt", zip(freq, loop.real, freq, loop.imag))
    with pytest.raises(measure.MeasureError):
        measure.report_regulator_loop(tmp_path)
    (tmp_path / "startup.txt").write_text("0 0.1\n1e-6 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.report_startup(tmp_path)
    (tmp_path / "startup.txt").write_text("0 0.1 0 0.2\n1e-6 0.3 1e-6 0.4\n")
    with pytest.raises(measure.MeasureError):
        measure.report_startup(tmp_path)


def test_main_fails_on_missing_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "loop"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2


def printed_values(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("values, low, high", [
    ("2e-06 -0.5 1e-06 0.3", 2e-06, 0.5),
    ("-0.5 2e-06 0.3 1e-06", 0.5, 2e-06),
    ("1e-06 0.3 2e-06 -0.5", 2e-06, 0.5),
    ("0.3 1e-06 -0.5 2e-06", 0.5, 2e-06),
])
def test_atest_report_takes_the_larger_shift_in_either_order(tmp_path, capsys, values, low, high):
    (tmp_path / "shifts.txt").write_text(values + "\n")
    measure.report_atest(tmp_path)
    printed = printed_values(capsys)
    assert float(printed["shift_low_mv"]) == pytest.approx(low)
    assert float(printed["shift_high_mv"]) == pytest.approx(high)
    assert float(printed["shift_mv"]) == pytest.approx(0.5)


def test_atest_report_refuses_bad_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.report_atest(tmp_path)
    for text in ("0.5 0.1\n", "0.5 0.1 0.2 garbled\n", "0.5 0.1 0.2 nan\n", "0.5 0.1 0.2 0.3 0.4\n"):
        (tmp_path / "shifts.txt").write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.report_atest(tmp_path)


def sweep(knee):
    vin = np.linspace(1.6, 1.1, 251)
    vout = np.minimum(1.2, vin - knee) - 0.001 * (1.6 - vin)
    return vin, vout


def chopped_ramp(knee, sag):
    """A VIN ramp from 1.7 V down with a 10 MHz square ripple on VOUT, which falls by sag per volt below 1.6 V."""
    time = np.arange(0, 51.4e-6, 0.5e-9)
    vin = 1.7 - 8.75e3 * time
    ripple = 0.002 * np.sign(np.sin(2 * np.pi * 10e6 * time + 0.1))
    vout = np.minimum(1.2, vin - knee) - 0.001 * (1.6 - vin) - sag * np.maximum(0, 1.6 - vin) + ripple
    return time, vin, vout


def write_hold(path, level):
    """3 us of VOUT held at VIN = 1.6 V, settling from 5 mV above level, with a 10 MHz square ripple."""
    time = np.arange(0, 2.95e-6, 0.5e-9)
    ripple = 0.002 * np.sign(np.sin(2 * np.pi * 10e6 * time + 0.1))
    write(path, zip(time, level + 0.005 * np.exp(-time / 0.2e-6) + ripple))


@pytest.mark.parametrize("knee", [0.15, 0.3])
def test_dropout_report(tmp_path, capsys, knee):
    vin, vout = sweep(knee)
    write(tmp_path / "dropout.txt", zip(vin, vout, vin, vin - 1.3, vin, vin - 1.2))
    time, ramp_vin, ramp_vout = chopped_ramp(knee, 0)
    write(tmp_path / "chopped.txt", zip(time, ramp_vin, time, ramp_vout))
    write_hold(tmp_path / "hold.txt", 1.2)
    measure.report_dropout(tmp_path)
    printed = printed_values(capsys)
    # VOUT is 1.2 V less 0.4 mV at 1.6 V, so it has fallen 12 mV where VIN = 1.2 - 0.0124 + knee
    vin_drop = 1.2 - 0.0004 - 0.012 + knee
    assert float(printed["vin_drop"]) == pytest.approx(vin_drop, abs=0.002)
    assert float(printed["dropout_static_mv"]) == pytest.approx(knee * 1e3, abs=2)
    assert float(printed["pg_drop"]) == pytest.approx(vin_drop - 1.3, abs=0.002)
    assert float(printed["eo_drop"]) == pytest.approx(vin_drop - 1.2, abs=0.002)
    assert float(printed["dropout_chopped_mv"]) == pytest.approx(knee * 1e3, abs=2)
    assert float(printed["dropout_mv"]) == pytest.approx(knee * 1e3, abs=2)


def test_dropout_takes_the_chopped_figure_when_larger(tmp_path, capsys):
    vin, vout = sweep(0.15)
    write(tmp_path / "dropout.txt", zip(vin, vout, vin, vin, vin, vin))
    time, ramp_vin, ramp_vout = chopped_ramp(0.15, 0.05)
    write(tmp_path / "chopped.txt", zip(time, ramp_vin, time, ramp_vout))
    write_hold(tmp_path / "hold.txt", 1.2)
    measure.report_dropout(tmp_path)
    printed = printed_values(capsys)
    # With the sag, VOUT has fallen 12 mV from its 1.2 V at 1.6 V where 0.051 (1.6 - VIN) = 0.012
    assert float(printed["dropout_static_mv"]) == pytest.approx(150, abs=2)
    assert float(printed["dropout_chopped_mv"]) == pytest.approx((1.6 - 0.012 / 0.051 - 1.188) * 1e3, abs=2)
    assert float(printed["dropout_mv"]) == pytest.approx(float(printed["dropout_chopped_mv"]))


def test_dropout_takes_the_static_figure_when_larger(tmp_path, capsys):
    vin, vout = sweep(0.25)
    write(tmp_path / "dropout.txt", zip(vin, vout, vin, vin, vin, vin))
    time, ramp_vin, ramp_vout = chopped_ramp(0.2, 0)
    write(tmp_path / "chopped.txt", zip(time, ramp_vin, time, ramp_vout))
    write_hold(tmp_path / "hold.txt", 1.2)
    measure.report_dropout(tmp_path)
    printed = printed_values(capsys)
    assert float(printed["dropout_chopped_mv"]) == pytest.approx(200, abs=2)
    assert float(printed["dropout_mv"]) == pytest.approx(250, abs=2)


def test_period_means_of_a_square_wave():
    time = np.arange(0, 1e-6, 0.5e-9)
    square = 1 + np.sign(np.sin(2 * np.pi * 10e6 * time + 0.1))
    (means,) = measure.period_means(time, [square], 100e-9)
    assert len(means) == 9
    assert means == pytest.approx(1, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time[:300], [square[:300]], 100e-9)


def test_resample_a_ramp_on_uneven_steps():
    time = np.array([0, 0.2e-9, 1.3e-9, 1.4e-9, 2.6e-9])
    grid, (ramp, square) = measure.resample(time, [3 - 2e9 * time, time ** 2 * 1e18], 0.5e-9)
    assert grid == pytest.approx(np.arange(6) * 0.5e-9, abs=1e-15)
    assert ramp == pytest.approx(3 - np.arange(6), abs=1e-9)
    assert square[2] == pytest.approx(0.2 ** 2 + (1.3 ** 2 - 0.2 ** 2) * 0.8 / 1.1)
    with pytest.raises(measure.MeasureError):
        measure.resample(time[::-1], [time], 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.resample(time[:1], [time[:1]], 0.5e-9)


def test_dropout_from_uneven_steps_stopped_early(tmp_path, capsys):
    vin, vout = sweep(0.15)
    write(tmp_path / "dropout.txt", zip(vin, vout, vin, vin, vin, vin))
    time, ramp_vin, ramp_vout = chopped_ramp(0.15, 0.05)
    even = measure.ramp_dropout(*measure.period_means(time, [ramp_vin, ramp_vout], 100e-9), 1.2, 0.012)
    # keep a random two thirds of the points, up to 42 us, as a transient stopped past the fall
    rng = np.random.default_rng(1)
    keep = np.sort(rng.choice(np.nonzero(time < 42e-6)[0], size=56000, replace=False))
    keep[0] = 0
    write(tmp_path / "chopped.txt", zip(time[keep], ramp_vin[keep], time[keep], ramp_vout[keep]))
    write_hold(tmp_path / "hold.txt", 1.2)
    measure.report_dropout(tmp_path)
    printed = printed_values(capsys)
    assert float(printed["dropout_chopped_mv"]) == pytest.approx(even * 1e3, abs=0.5)
    assert float(printed["dropout_chopped_mv"]) == pytest.approx((1.6 - 0.012 / 0.051 - 1.188) * 1e3, abs=2)


def test_dropout_refuses_a_rising_sweep_and_no_fall(tmp_path):
    vin, vout = sweep(0.2)
    time, ramp_vin, ramp_vout = chopped_ramp(0.2, 0)
    write(tmp_path / "chopped.txt", zip(time, ramp_vin, time, ramp_vout))
    write(tmp_path / "dropout.txt", zip(vin[::-1], vout[::-1], vin, vin, vin, vin))
    with pytest.raises(measure.MeasureError):
        measure.report_dropout(tmp_path)
    write(tmp_path / "dropout.txt", zip(vin, np.full_like(vin, 1.2), vin, vin, vin, vin))
    with pytest.raises(measure.MeasureError):
        measure.report_dropout(tmp_path)


def test_dropout_refuses_a_bad_chopped_ramp(tmp_path):
    vin, vout = sweep(0.2)
    write(tmp_path / "dropout.txt", zip(vin, vout, vin, vin, vin, vin))
    write_hold(tmp_path / "hold.txt", 1.2)
    with pytest.raises(measure.MeasureError):
        measure.report_dropout(tmp_path)
    time, ramp_vin, ramp_vout = chopped_ramp(0.2, 0)
    for ramp, level in ((ramp_vin[::-1], ramp_vout), (np.full_like(ramp_vin, 1.4), ramp_vout),
                        (ramp_vin, ramp_vout - 0.05), (ramp_vin, np.full_like(ramp_vout, 1.2))):
        write(tmp_path / "chopped.txt", zip(time, ramp, time, level))
        with pytest.raises(measure.MeasureError):
            measure.report_dropout(tmp_path)
    (tmp_path / "chopped.txt").write_text("0 1.7 0 1.2\n1e-9 1.6 garbled 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.report_dropout(tmp_path)


def test_dropout_refuses_a_missing_or_bad_hold(tmp_path):
    vin, vout = sweep(0.2)
    write(tmp_path / "dropout.txt", zip(vin, vout, vin, vin, vin, vin))
    time, ramp_vin, ramp_vout = chopped_ramp(0.2, 0)
    write(tmp_path / "chopped.txt", zip(time, ramp_vin, time, ramp_vout))
    with pytest.raises(measure.MeasureError):
        measure.report_dropout(tmp_path)
    hold = np.arange(0, 0.5e-6, 0.5e-9)
    write(tmp_path / "hold.txt", zip(hold, np.full_like(hold, 1.2)))
    with pytest.raises(measure.MeasureError):
        measure.report_dropout(tmp_path)
    (tmp_path / "hold.txt").write_text("0 1.2\n1e-9 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.report_dropout(tmp_path)


def test_hold_mean_of_the_last_periods():
    time = np.arange(0, 2.95e-6, 0.5e-9)
    ripple = 0.002 * np.sign(np.sin(2 * np.pi * 10e6 * time + 0.1))
    settling = 1.19 + 0.01 * np.exp(-time / 0.2e-6) + ripple
    assert measure.hold_mean(time, settling, 100e-9, 10) == pytest.approx(1.19, abs=1e-5)
    assert measure.hold_mean(time, settling, 100e-9, 29) > 1.19 + 1e-4


@pytest.mark.parametrize("reference, expected", [(1.2, 0.15), (1.19, 0.15), (1.195, 0.15)])
def test_ramp_dropout_reads_against_the_reference(reference, expected):
    # VOUT follows VIN - 0.15 V below the knee, so the fall is met where VIN = reference - 0.012 + 0.15
    vin = np.linspace(1.55, 1.2, 351)
    vout = np.minimum(1.21, vin - 0.15)
    assert measure.ramp_dropout(vin, vout, reference, 0.012) == pytest.approx(expected, abs=1e-6)


def test_ramp_dropout_sags_with_the_reference_in_either_order():
    # VOUT sags 0.2 V per volt below 1.6 V, so a higher reference meets the fall at a higher VIN
    vin = np.linspace(1.58, 1.0, 581)
    vout = 1.2 - 0.2 * (1.6 - vin)
    high = measure.ramp_dropout(vin, vout, 1.2, 0.012)
    low = measure.ramp_dropout(vin, vout, 1.19, 0.012)
    assert high == pytest.approx((1.6 - 0.012 / 0.2) - 1.188, abs=1e-6)
    assert low == pytest.approx((1.6 - 0.022 / 0.2) - 1.178, abs=1e-6)
    assert high > low + 0.03


def clocked(time, edges_at, level=1.8):
    """A clock that toggles at each of edges_at, starting low."""
    return level * (np.searchsorted(edges_at, time, side="right") % 2)


def test_edge_times_of_a_clock():
    time = np.linspace(0, 1e-6, 10001)
    found = measure.edge_times(time, clocked(time, [100e-9, 150e-9, 400e-9]), 1.8)
    assert found == pytest.approx([100e-9, 150e-9, 400e-9], abs=1e-10)


@pytest.mark.parametrize("swap", [False, True])
def test_form_difference_takes_the_worst_net_in_either_order(swap):
    time = np.linspace(0, 1e-6, 10001)
    clock = clocked(time, [100e-9, 200e-9, 300e-9, 400e-9])
    same = np.where(time > 210e-9, 1.8, 0.0)
    late = np.where(time > 230e-9, 1.8, 0.0)
    small = np.where(time > 300e-9, 0.3, 0.0)
    large = np.where(time > 300e-9, 0.7, 0.0)
    first, second = [same, small], [late, large]
    if swap:
        first, second = second, first
    assert measure.form_difference(time, clock, first, second, 1.8, 45e-9, 4) == pytest.approx(0.4)
    assert measure.form_difference(time, clock, [same, small], [same, large], 1.8, 45e-9, 4) == pytest.approx(0.4)
    assert measure.form_difference(time, clock, [small, same], [large, same], 1.8, 45e-9, 4) == pytest.approx(0.4)


def test_form_difference_sees_a_net_one_edge_late():
    time = np.linspace(0, 1e-6, 10001)
    clock = clocked(time, [100e-9, 200e-9, 300e-9, 400e-9])
    on_time = np.where(time > 310e-9, 1.8, 0.0)
    one_edge_late = np.where(time > 410e-9, 1.8, 0.0)
    assert measure.form_difference(time, clock, [on_time], [one_edge_late], 1.8, 45e-9, 4) == pytest.approx(1.8)
    assert measure.form_difference(time, clock, [on_time], [on_time], 1.8, 45e-9, 4) == pytest.approx(0.0)


def test_form_difference_refuses_a_missed_frame():
    time = np.linspace(0, 1e-6, 10001)
    clock = clocked(time, [100e-9, 200e-9, 300e-9])
    with pytest.raises(measure.MeasureError, match="3 edges, not 4"):
        measure.form_difference(time, clock, [clock], [clock], 1.8, 45e-9, 4)
    clock = clocked(time, [100e-9, 200e-9, 300e-9, 980e-9])
    with pytest.raises(measure.MeasureError, match="before the last edge"):
        measure.form_difference(time, clock, [clock], [clock], 1.8, 45e-9, 4)


def test_forms_report(tmp_path, capsys):
    time = np.linspace(0, 4e-6, 40001)
    edges = 150e-9 + 50e-9 * np.arange(32)
    clock = clocked(time, edges)
    gate = [np.where(time > 1.66e-6, 1.8, 0.0)] * 4
    logic = [np.where(time > 1.66e-6, 1.8, 0.0)] * 3 + [np.where(time > 1.66e-6, 1.5, 0.0)]
    columns = [clock] + gate + logic
    np.savetxt(tmp_path / "forms.txt", np.column_stack([value for column in columns for value in (time, column)]))
    measure.report_forms(tmp_path)
    assert float(printed_values(capsys)["command_difference_v"]) == pytest.approx(0.3)


def test_forms_report_refuses_bad_input(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.report_forms(tmp_path)
    (tmp_path / "forms.txt").write_text("0 0 0\n1 x 1\n")
    with pytest.raises(measure.MeasureError):
        measure.report_forms(tmp_path)
