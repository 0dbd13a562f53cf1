#!/usr/bin/env python3
# Reference filter equations
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import equations  # noqa: E402

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

DIVIDER_RATIO = 2.0
HOLD_CAPACITOR = 100e-12
CLOCK_PERIOD = 100e-9
SAMPLE_PERIOD = 256 * CLOCK_PERIOD
SAMPLE_WINDOW = 4 * CLOCK_PERIOD
SHIFT_LIMIT = 0.25e-3

REFERENCE_WHITE = 200e-9
REFERENCE_CORNER = 100.0


def duty(window, period):
    if not 0 < window < period:
        raise ValueError(f"sample window {window:g} s is not inside the period {period:g} s")
    return window / period


def pole(duty_cycle, r_eq, c_s):
    """Pole of the sampled filter, f_p = D / (2 pi R_eq C_S), in Hz."""
    if r_eq <= 0 or c_s <= 0:
        raise ValueError(f"R_eq {r_eq:g} Ohm and C_S {c_s:g} F must be positive")
    return duty_cycle / (2 * math.pi * r_eq * c_s)


def hold_current_limit(pole_hz, c_s, shift=SHIFT_LIMIT):
    """Hold current (A) that shifts C_S by shift against VREF, 2 pi f_p C_S times the shift."""
    return 2 * math.pi * pole_hz * c_s * shift


def hold_charge_limit(pole_hz, c_s, period, shift=SHIFT_LIMIT):
    """Net charge per sample (C) that shifts C_S by shift, the current limit over one period."""
    return hold_current_limit(pole_hz, c_s, shift) * period


@dataclass
class HeldOffset:
    """Periodic steady state of C_S against VREF (volts): just after a sample, just before one, and the mean."""

    after_sample: float
    before_sample: float
    mean: float


def held_offset(current, charge, period, window, r_eq, c_s):
    """Exact periodic steady state of the two-phase map.

    The sample's charge lands as the switches open, at the start of the hold. The hold current also
    flows through the sample, where C_S settles towards VREF + I_h R_eq with tau = R_eq C_S.
    """
    duty(window, period)
    tau = r_eq * c_s
    hold = period - window
    decay = math.exp(-window / tau)
    step = (current * hold + charge) / c_s
    settled = current * r_eq

    # Solve after = settled + (after + step - settled) decay
    after = settled + decay * step / (1 - decay)
    before = after + step

    # Average the hold's ramp and the sample's exponential
    hold_area = hold * (after + charge / c_s + current * hold / (2 * c_s))
    sample_area = settled * window + (before - settled) * tau * (1 - decay)
    return HeldOffset(after, before, (hold_area + sample_area) / period)


def approximate_offset(current, charge, period, window, r_eq):
    """Small-D offset of C_S against VREF, (I_h T + Q_s) R_eq / T_S, in volts."""
    return (current * period + charge) * r_eq / window


def vout_shift_mv(ratio, offset):
    return 1e3 * ratio * offset


def sawtooth_uvpp(ratio, current, charge, period, window, c_s):
    """Peak-to-peak of VOUT over one sample period, in uVpp.

    C_S steps by Q_s / C_S as the switches open, ramps by I_h (T - T_S) / C_S through the hold and
    returns in the sample, so the two add when they have one sign and overlap when they do not.
    """
    step = charge / c_s
    ramp = current * (period - window) / c_s
    levels = (0.0, step, step + ramp)
    return 1e6 * ratio * (max(levels) - min(levels))


# Noise densities

def band_grid(points_per_decade=50, low=10.0, high=100e3):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * points_per_decade)) + 1)


def reference_density(frequency, white=REFERENCE_WHITE, corner=REFERENCE_CORNER, bandwidth=None):
    """Density of the reference at VREF (V/rtHz), with an optional first-order bandwidth of its own."""
    frequency = np.asarray(frequency, dtype=float)
    density = white * np.sqrt(1 + corner / frequency)
    if bandwidth is not None:
        density = density * low_pass(frequency, bandwidth)
    return density


def low_pass(frequency, pole_hz):
    """Magnitude of a first-order low-pass."""
    return 1 / np.sqrt(1 + (np.asarray(frequency, dtype=float) / pole_hz) ** 2)


def thermal_density(resistance, temperature):
    return math.sqrt(4 * BOLTZMANN * temperature * resistance)


def ktc_density(frequency, c_s, pole_hz, temperature):
    """Density (V/rtHz) of a total variance kT / C_S spread as a first-order low-pass at pole_hz."""
    variance = BOLTZMANN * temperature / c_s
    return np.sqrt(variance * 2 / (math.pi * pole_hz)) * low_pass(frequency, pole_hz)


def sampled_density(frequency, density, r_eq, c_s, period, window, hold=True, images=100):
    """Density (V/rtHz) at C_S of a source density(f) sampled through R_eq for window out of every period.

    Each sample integrates the source over the window, so source noise up to about 1 / window folds
    into the band. The images are summed out to images / window. With hold False this is the density
    of the sample sequence, whose integral over 0 to 1 / (2 period) is its variance.
    """
    tau = r_eq * c_s
    decay = math.exp(-window / tau)
    count = int(math.ceil(images * period / window))
    shifts = np.arange(-count, count + 1) / period
    result = []
    for f in np.asarray(frequency, dtype=float):
        # Sum the source's images through one sample's charge transfer
        shifted = f + shifts
        omega = 2 * math.pi * shifted
        transfer = (np.exp(-1j * omega * window) - decay) / (1 - 1j * omega * tau)
        power = np.sum(density(np.maximum(np.abs(shifted), 1e-6)) ** 2 * np.abs(transfer) ** 2)

        # Apply the sample-to-sample recursion and the hold
        power /= abs(1 - decay * np.exp(-2j * math.pi * f * period)) ** 2
        if hold:
            power *= np.sinc(f * period) ** 2
        result.append(math.sqrt(power))
    return np.array(result)


# Output noise

def combine(terms, rest_uvrms):
    """Terms in uVrms with the rest of the regulator added, and their total in power."""
    terms = dict(terms, rest=rest_uvrms)
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def filter_noise(ratio, pole_hz, c_s, rest_uvrms, temperature, frequency=None):
    """Noise at VOUT in filter mode (uVrms), the reference and kT/C each as a first-order low-pass at f_p."""
    frequency = band_grid() if frequency is None else frequency
    reference = ratio * reference_density(frequency) * low_pass(frequency, pole_hz)
    sampled = ratio * ktc_density(frequency, c_s, pole_hz, temperature)
    return combine({"reference": 1e6 * equations.integrate_noise(frequency, reference),
                    "ktc": 1e6 * equations.integrate_noise(frequency, sampled)}, rest_uvrms)


def track_noise(ratio, r_track, c_s, rest_uvrms, temperature, frequency=None):
    """Noise at VOUT in track (uVrms), C_S following VREF through the source and the closed switches."""
    frequency = band_grid() if frequency is None else frequency
    corner = 1 / (2 * math.pi * r_track * c_s)
    reference = ratio * reference_density(frequency) * low_pass(frequency, corner)
    thermal = ratio * ktc_density(frequency, c_s, corner, temperature)
    return combine({"reference": 1e6 * equations.integrate_noise(frequency, reference),
                    "ktc": 1e6 * equations.integrate_noise(frequency, thermal)}, rest_uvrms)


def sampled_filter_noise(ratio, r_eq, c_s, period, window, rest_uvrms, temperature, bandwidth=None,
                         frequency=None):
    """Noise at VOUT in filter mode (uVrms) with the reference and R_eq sampled, their images folded in."""
    frequency = band_grid() if frequency is None else frequency

    def source(f):
        return reference_density(f, bandwidth=bandwidth)

    def resistor(f):
        return np.full_like(f, thermal_density(r_eq, temperature))

    reference = ratio * sampled_density(frequency, source, r_eq, c_s, period, window)
    thermal = ratio * sampled_density(frequency, resistor, r_eq, c_s, period, window)
    return combine({"reference": 1e6 * equations.integrate_noise(frequency, reference),
                    "ktc": 1e6 * equations.integrate_noise(frequency, thermal)}, rest_uvrms)


# Figures

def figure(name, value):
    print(f"{name} = {value:.4g}", flush=True)


def main(argv):
    parser = argparse.ArgumentParser(description="Reference filter figures from the model")
    parser.add_argument("--r-eq", type=float, default=165e3, help="R_F, switches and source in the sample (Ohm)")
    parser.add_argument("--r-track", type=float, default=15e3, help="source and closed switches in track (Ohm)")
    parser.add_argument("--c-s", type=float, default=HOLD_CAPACITOR)
    parser.add_argument("--window", type=float, default=SAMPLE_WINDOW)
    parser.add_argument("--period", type=float, default=SAMPLE_PERIOD)
    parser.add_argument("--ratio", type=float, default=DIVIDER_RATIO)
    parser.add_argument("--current-pa", type=float, default=3.0, help="hold current into C_S")
    parser.add_argument("--charge-fc", type=float, default=0.0, help="net charge of one sample into C_S")
    parser.add_argument("--rest-uvrms", type=float, default=38.18, help="the regulator's own noise")
    parser.add_argument("--temperature", type=float, default=27.0, help="degrees C")
    parser.add_argument("--bandwidth", type=float, default=None, help="reference's own bandwidth (Hz)")
    options = parser.parse_args(argv[1:])

    current = options.current_pa * 1e-12
    charge = options.charge_fc * 1e-15
    temperature = options.temperature + CELSIUS
    duty_cycle = duty(options.window, options.period)
    pole_hz = pole(duty_cycle, options.r_eq, options.c_s)

    # Print the pole and the limits at 0.25 mV
    figure("pole_hz", pole_hz)
    figure("hold_current_limit_pa", 1e12 * hold_current_limit(pole_hz, options.c_s))
    figure("sample_charge_limit_fc", 1e15 * hold_charge_limit(pole_hz, options.c_s, options.period))

    # Print the offset, its shift at VOUT and the sawtooth
    offset = held_offset(current, charge, options.period, options.window, options.r_eq, options.c_s)
    figure("cs_offset_mv", 1e3 * offset.mean)
    figure("cs_offset_small_d_mv", 1e3 * approximate_offset(current, charge, options.period, options.window,
                                                              options.r_eq))
    figure("vout_shift_mv", vout_shift_mv(options.ratio, offset.mean))
    figure("sawtooth_uvpp", sawtooth_uvpp(options.ratio, current, charge, options.period, options.window,
                                          options.c_s))

    # Print the noise in filter mode, in track and with the samples' images
    modes = {
        "filter": filter_noise(options.ratio, pole_hz, options.c_s, options.rest_uvrms, temperature),
        "track": track_noise(options.ratio, options.r_track, options.c_s, options.rest_uvrms, temperature),
        "sampled_filter": sampled_filter_noise(options.ratio, options.r_eq, options.c_s, options.period,
                                               options.window, options.rest_uvrms, temperature,
                                               options.bandwidth),
    }
    for mode, terms in modes.items():
        for name in ("reference", "ktc"):
            figure(f"{mode}_{name}_uvrms", terms[name])
        figure(f"{mode}_noise_uvrms", terms["total"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
