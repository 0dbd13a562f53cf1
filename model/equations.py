# Lonchop error and noise equations
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

VREF = 0.6
VOUT_TARGET = 2 * VREF


@dataclass
class Driver:
    """Driver, replica and divider at 1 mA, from the driver deck (volts)."""

    divider_ratio: float
    vr: float
    replica: float
    eo_1ma: float
    pg_1ma: float
    gain: float


@dataclass
class Amplifier:
    """Amplifier in one static chopper phase: offset (FB - REF at EO = V_R, volts) and dEO/dFB."""

    offset: float
    gain: float


def divider_ratio(sense, fb):
    if fb <= 0:
        raise ValueError(f"divider tap at {fb} V")
    return sense / fb


def phase_error(driver, amplifier):
    """Output error terms of one static phase, in mV at VOUT.

    VOUT = k (VREF + V_os + (EO_1mA - V_R) / A), with k the divider ratio, V_os the amplifier's
    offset, and EO_1mA - V_R the swing that the driver and the replica need from the amplifier.
    """
    if amplifier.gain <= 0 or driver.gain <= 0:
        raise ValueError(f"gain not positive: amplifier {amplifier.gain}, driver {driver.gain}")
    k = driver.divider_ratio
    tracking = driver.eo_1ma - driver.vr
    replica = (driver.pg_1ma - driver.replica) / driver.gain
    terms = {
        "divider": 1e3 * (k * VREF - VOUT_TARGET),
        "offset": 1e3 * k * amplifier.offset,
        "replica": 1e3 * k * replica / amplifier.gain,
        "driver": 1e3 * k * (tracking - replica) / amplifier.gain,
    }
    terms["finite_gain"] = terms["replica"] + terms["driver"]
    terms["error"] = terms["divider"] + terms["offset"] + terms["finite_gain"]
    return terms


def static_error(driver, phases):
    """Mean of the two static phases' terms, as the transistor bench takes its error."""
    if len(phases) != 2:
        raise ValueError(f"need two static phases, got {len(phases)}")
    per_phase = [phase_error(driver, amplifier) for amplifier in phases]
    return {name: (per_phase[0][name] + per_phase[1][name]) / 2 for name in per_phase[0]}


def spread(errors):
    """Sample standard deviation of the signed static errors."""
    values = np.asarray(errors, dtype=float)
    if values.size < 2:
        raise ValueError("need at least two samples for a spread")
    return float(np.std(values, ddof=1))


def worst_error(errors, residual):
    """Largest |static error| over the samples, with the chopping residual added in full."""
    values = np.asarray(errors, dtype=float)
    if values.size == 0:
        raise ValueError("no samples")
    return float(np.max(np.abs(values)) + abs(residual))


def integrate_noise(frequency, density, low=10.0, high=100e3):
    """RMS of a density (V/rtHz) from low to high, integrated on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal arrays of two points or more")
    if not np.all(np.isfinite(density)):
        raise ValueError("density is not finite")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = trapezoid(density[band] ** 2 * frequency[band], np.log(frequency[band]))
    return float(np.sqrt(power))


def remove_flicker(total, flicker):
    """Total density with some flicker densities taken out in power."""
    remaining = np.asarray(total, dtype=float) ** 2 - np.sum(np.asarray(flicker, dtype=float) ** 2, axis=0)
    if np.any(remaining < 0):
        raise ValueError("removed flicker exceeds the total noise")
    return np.sqrt(remaining)


def largest(contributions, count):
    """The count largest (name, value) pairs, largest first."""
    return sorted(contributions.items(), key=lambda item: item[1], reverse=True)[:count]
