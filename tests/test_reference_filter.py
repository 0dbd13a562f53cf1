# Reference filter model tests
import math

import numpy as np
import pytest
from scipy.integrate import trapezoid

from model import equations
from model import reference_filter as model

KT_300 = model.BOLTZMANN * 300.15


# Pole and limits

@pytest.mark.parametrize("duty, r_eq, expected", [(1 / 128, 150e3, 82.9), (1 / 256, 120e3, 51.8)])
def test_pole_known_answers(duty, r_eq, expected):
    assert model.pole(duty, r_eq, 100e-12) == pytest.approx(expected, abs=0.05)


def test_duty_of_the_sample_window():
    assert model.duty(200e-9, 25.6e-6) == pytest.approx(1 / 128)
    for window in (0.0, 25.6e-6, 30e-6):
        with pytest.raises(ValueError):
            model.duty(window, 25.6e-6)
    with pytest.raises(ValueError):
        model.pole(1 / 128, 0.0, 100e-12)


def test_hold_current_limit_known_answer():
    limit = model.hold_current_limit(model.pole(1 / 128, 150e3, 100e-12), 100e-12)
    assert limit == pytest.approx(13.0e-12, abs=0.05e-12)
    assert limit == pytest.approx(1 / 128 * 0.25e-3 / 150e3, rel=1e-12)
    assert model.hold_current_limit(model.pole(1 / 128, 150e3, 100e-12), 100e-12, 0.5e-3) == pytest.approx(2 * limit)


def test_hold_charge_limit_is_the_current_over_one_period():
    pole = model.pole(1 / 128, 150e3, 100e-12)
    charge = model.hold_charge_limit(pole, 100e-12, 25.6e-6)
    assert charge == pytest.approx(0.25e-3 * 200e-9 / 150e3, rel=1e-12)
    offset = model.held_offset(0.0, charge, 25.6e-6, 200e-9, 150e3, 100e-12)
    assert offset.mean == pytest.approx(0.25e-3, rel=0.01)


# Steady-state offset

def test_held_offset_known_answer():
    offset = model.held_offset(3e-12, 0.0, 25.6e-6, 100e-9, 120e3, 100e-12)
    assert offset.mean == pytest.approx(0.092e-3, abs=0.5e-6)
    assert offset.after_sample < offset.mean < offset.before_sample
    assert offset.before_sample - offset.after_sample == pytest.approx(3e-12 * 25.5e-6 / 100e-12, rel=1e-9)
    assert model.vout_shift_mv(2, offset.mean) == pytest.approx(0.184, abs=0.001)


def run_map(current, charge, period, window, r_eq, c_s, periods=20000, steps=4000):
    """Iterate the two phases from C_S at VREF, then average one more period on a fine grid."""
    tau = r_eq * c_s
    settled = current * r_eq
    after = 0.0
    for _ in range(periods):
        before = after + (current * (period - window) + charge) / c_s
        after = settled + (before - settled) * math.exp(-window / tau)
    before = after + (current * (period - window) + charge) / c_s
    hold = np.linspace(0, period - window, steps)
    sample = np.linspace(0, window, steps)
    hold_wave = after + charge / c_s + current * hold / c_s
    sample_wave = settled + (before - settled) * np.exp(-sample / tau)
    area = trapezoid(hold_wave, hold) + trapezoid(sample_wave, sample)
    return after, before, area / period


@pytest.mark.parametrize("current, charge", [(3e-12, 0.0), (-3e-12, 0.0), (0.0, 0.2e-15), (5e-12, -0.3e-15)])
def test_held_offset_is_the_fixed_point_of_the_map(current, charge):
    after, before, mean = run_map(current, charge, 25.6e-6, 200e-9, 150e3, 100e-12)
    offset = model.held_offset(current, charge, 25.6e-6, 200e-9, 150e3, 100e-12)
    assert offset.after_sample == pytest.approx(after, rel=1e-6)
    assert offset.before_sample == pytest.approx(before, rel=1e-6)
    assert offset.mean == pytest.approx(mean, rel=1e-6)


@pytest.mark.parametrize("current, charge", [(3e-12, 0.0), (-3e-12, 0.0), (0.0, 0.2e-15), (0.0, -0.2e-15),
                                             (3e-12, -0.1e-15)])
def test_small_duty_approximation(current, charge):
    exact = model.held_offset(current, charge, 25.6e-6, 200e-9, 150e3, 100e-12).mean
    approximate = model.approximate_offset(current, charge, 25.6e-6, 200e-9, 150e3)
    # The approximation leaves out the wave within the period, up to half of its step
    assert exact == pytest.approx(approximate, rel=0.01, abs=0.6e-6)
    assert math.copysign(1, exact) == math.copysign(1, current * 25.6e-6 + charge)


# Sawtooth

def test_sawtooth_known_answer():
    assert model.sawtooth_uvpp(2, 3e-12, 0.0, 25.6e-6, 200e-9, 100e-12) == pytest.approx(1.524, abs=1e-3)
    assert model.sawtooth_uvpp(2, -3e-12, 0.0, 25.6e-6, 200e-9, 100e-12) == pytest.approx(1.524, abs=1e-3)


@pytest.mark.parametrize("current, charge, expected", [
    (3e-12, 10e-15, 201.524),
    (-3e-12, -10e-15, 201.524),
    (3e-12, -10e-15, 200.0),
    (-3e-12, 10e-15, 200.0),
    (3e-12, -0.03e-15, 1.524),
    (-3e-12, 0.03e-15, 1.524),
    (1e-12, -0.3e-15, 6.0),
])
def test_sawtooth_charge_adds_only_with_one_sign(current, charge, expected):
    assert model.sawtooth_uvpp(2, current, charge, 25.6e-6, 200e-9, 100e-12) == pytest.approx(expected, abs=2e-3)


# Noise

def reference_power(pole, low=10.0, high=100e3, white=200e-9, corner=100.0):
    """Integral of the reference's power from low to high behind a first-order pole."""
    white_part = pole * (math.atan(high / pole) - math.atan(low / pole))
    flicker_part = corner * (math.log(high / low) - 0.5 * math.log((1 + (high / pole) ** 2) / (1 + (low / pole) ** 2)))
    return white ** 2 * (white_part + flicker_part)


def test_reference_noise_known_answers():
    frequency = model.band_grid()
    unfiltered = 1e6 * equations.integrate_noise(frequency, 2 * model.reference_density(frequency))
    filtered = 1e6 * equations.integrate_noise(frequency, 2 * model.reference_density(frequency)
                                               * model.low_pass(frequency, 500))
    assert unfiltered == pytest.approx(127, abs=0.5)
    assert filtered == pytest.approx(13.7, abs=0.1)
    assert unfiltered == pytest.approx(2e6 * math.sqrt(200e-9 ** 2 * (100e3 - 10 + 100 * math.log(1e4))), rel=1e-4)
    assert filtered == pytest.approx(2e6 * math.sqrt(reference_power(500)), rel=1e-3)


def ktc_in_band(pole, c_s=100e-12, low=10.0, high=100e3):
    return math.sqrt(KT_300 / c_s * 2 / math.pi * (math.atan(high / pole) - math.atan(low / pole)))


def test_filter_noise_terms():
    pole = model.pole(1 / 128, 150e3, 100e-12)
    terms = model.filter_noise(2, pole, 100e-12, 0.0, 300.15)
    assert terms["reference"] == pytest.approx(2e6 * math.sqrt(reference_power(pole)), rel=1e-3)
    assert terms["ktc"] == pytest.approx(2e6 * ktc_in_band(pole), rel=1e-3)
    assert terms["ktc"] == pytest.approx(2e6 * math.sqrt(KT_300 / 100e-12), rel=0.1)
    assert terms["total"] == pytest.approx(math.hypot(terms["reference"], terms["ktc"]), rel=1e-12)


def test_rest_adds_in_power():
    pole = model.pole(1 / 128, 150e3, 100e-12)
    quiet = model.filter_noise(2, pole, 100e-12, 0.0, 300.15)["total"]
    noisy = model.filter_noise(2, pole, 100e-12, 30.0, 300.15)
    assert noisy["rest"] == 30.0
    assert noisy["total"] ** 2 == pytest.approx(quiet ** 2 + 900, rel=1e-9)


def test_track_noise_follows_the_source():
    corner = 1 / (2 * math.pi * 15e3 * 100e-12)
    terms = model.track_noise(2, 15e3, 100e-12, 0.0, 300.15)
    assert terms["reference"] == pytest.approx(2e6 * math.sqrt(reference_power(corner)), rel=1e-3)
    assert terms["ktc"] == pytest.approx(2e6 * ktc_in_band(corner), rel=1e-3)
    slower = model.track_noise(2, 150e3, 100e-12, 0.0, 300.15)
    assert slower["reference"] < terms["reference"] / 2


def test_sampled_resistor_gives_ktc():
    r_eq, c_s, period, window = 150e3, 100e-12, 25.6e-6, 200e-9
    frequency = np.concatenate(([0.0], np.logspace(-3, math.log10(0.5 / period), 600)))
    density = model.sampled_density(frequency, lambda f: np.full_like(f, model.thermal_density(r_eq, 300.15)),
                                    r_eq, c_s, period, window, hold=False)
    assert trapezoid(density ** 2, frequency) == pytest.approx(KT_300 / c_s, rel=0.01)


def test_sampled_band_limited_reference_matches_the_pole():
    r_eq, c_s, period, window = 150e3, 100e-12, 25.6e-6, 200e-9
    pole = model.pole(window / period, r_eq, c_s)
    frequency = model.band_grid(20)
    sampled = model.sampled_density(frequency, lambda f: model.reference_density(f, bandwidth=1e3),
                                    r_eq, c_s, period, window)
    continuous = model.reference_density(frequency, bandwidth=1e3) * model.low_pass(frequency, pole)
    assert equations.integrate_noise(frequency, sampled) == pytest.approx(
        equations.integrate_noise(frequency, continuous), rel=0.03)


def test_sampled_broadband_reference_folds_by_the_duty():
    r_eq, c_s, period, window = 150e3, 100e-12, 25.6e-6, 200e-9
    low = np.array([1.0])
    sampled = model.sampled_density(low, lambda f: np.full_like(f, 200e-9), r_eq, c_s, period, window)
    assert sampled[0] == pytest.approx(200e-9 * math.sqrt(period / window), rel=0.02)


def test_sampled_filter_noise_orders():
    pole = model.pole(1 / 128, 150e3, 100e-12)
    briefed = model.filter_noise(2, pole, 100e-12, 0.0, 300.15)
    broadband = model.sampled_filter_noise(2, 150e3, 100e-12, 25.6e-6, 200e-9, 0.0, 300.15,
                                           frequency=model.band_grid(20))
    narrow = model.sampled_filter_noise(2, 150e3, 100e-12, 25.6e-6, 200e-9, 0.0, 300.15, bandwidth=1e3,
                                        frequency=model.band_grid(20))
    assert broadband["ktc"] == pytest.approx(briefed["ktc"], rel=0.02)
    assert broadband["reference"] > 5 * briefed["reference"]
    assert narrow["reference"] < briefed["reference"]


def test_main_prints_the_figures(capsys):
    assert model.main(["filter_model.py", "--r-eq", "150e3", "--window", "200e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pole_hz"]) == pytest.approx(82.9, abs=0.05)
    assert float(printed["hold_current_limit_pa"]) == pytest.approx(13.0, abs=0.05)
    assert float(printed["sawtooth_uvpp"]) == pytest.approx(1.524, abs=1e-3)
    for name in ("filter_noise_uvrms", "track_noise_uvrms", "sampled_filter_noise_uvrms"):
        assert float(printed[name]) > 38.18
