#!/usr/bin/env python3
"""Lonchop bench figures computed from the waveforms that a deck writes."""
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Columns of a wrdata file: x, then one y column for each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasureError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, not {2 * count} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def read_values(path, count):
    """The numbers on the one line of a file that a deck echoed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path} holds something that is not a number: {' '.join(words)[:80]}") from None
    if len(values) != count or not all(map(math.isfinite, values)):
        raise MeasureError(f"{path} holds {len(values)} values, not {count} finite ones")
    return values


def interpolate(points, k, share):
    """The value a share of the way from point k - 1 to point k."""
    return points[k - 1] + share * (points[k] - points[k - 1])


def log_interpolate(freq, k, share):
    return math.exp(interpolate(np.log(freq), k, share))


def phase_margin(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain that is positive at DC for negative feedback."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} deg, so the feedback is not negative at DC")
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return log_interpolate(freq, k, share), 180.0 + interpolate(phase, k, share)


def pole_frequency(freq, gain):
    """First frequency where a transfer falls 3 dB below its low-frequency value."""
    magnitude = np.abs(gain)
    edge = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < edge)[0]
    if len(below) == 0:
        raise MeasureError("the transfer does not fall 3 dB within the sweep")
    k = below[0]
    share = (magnitude[k - 1] - edge) / (magnitude[k - 1] - magnitude[k])
    return log_interpolate(freq, k, share)


def dropout_point(vin, vout, fall):
    """Index of the first sweep point, from the top supply down, where VOUT has fallen by fall."""
    if vin[0] < vin[-1]:
        raise MeasureError("the sweep must start at the top supply and go down")
    below = np.nonzero(vout < vout[0] - fall)[0]
    if len(below) == 0:
        raise MeasureError(f"VOUT never falls {fall * 1e3:g} mV within the sweep")
    return below[0]


def last_outside(value, target, band):
    """Index of the last point outside target +- band, or None if every point is inside; the last point must be inside."""
    outside = np.nonzero(np.abs(value - target) > band)[0]
    if len(outside) == 0:
        return None
    if outside[-1] == len(value) - 1:
        raise MeasureError("the waveform is outside the band at the end of the run")
    return outside[-1]


def settle_time(time, value, target, band):
    """Time after which the waveform stays within band of target to the end."""
    last = last_outside(value, target, band)
    return float(time[0] if last is None else time[last + 1])


def band_entry(x, value, target, band):
    """x where the waveform enters target +- band for the last time, interpolated on the edge it crosses there."""
    last = last_outside(value, target, band)
    if last is None:
        raise MeasureError("the waveform starts within the band")
    edge = target + band if value[last] > target else target - band
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return float(interpolate(x, last + 1, share))


def overshoot(value, target):
    return max(0.0, float(np.max(value)) - target)


def report_loop(folder, unity_name="ugb_mhz"):
    freq, (loop_re, loop_im) = read_columns(folder / "loop.txt", 2)
    crossing, margin = phase_margin(freq, loop_re + 1j * loop_im)
    print(f"pm_deg = {margin:.4g}")
    print(f"{unity_name} = {crossing / 1e6:.4g}")
    return freq


def report_buffer_loop(folder):
    report_loop(folder, "ugf_mhz")


def report_regulator_loop(folder):
    freq, (loop_re, loop_im) = read_columns(folder / "loop.txt", 2)
    crossing, margin = phase_margin(freq, loop_re + 1j * loop_im)
    ea_freq, (ea_re, ea_im) = read_columns(folder / "ea.txt", 2)
    driver_freq, (driver_re, driver_im) = read_columns(folder / "driver.txt", 2)
    ea = ea_re + 1j * ea_im
    amplifier_pole = pole_frequency(ea_freq, ea)
    driver_pole = pole_frequency(driver_freq, driver_re + 1j * driver_im)
    print(f"pm_deg = {margin:.4g}")
    print(f"ugb_mhz = {crossing / 1e6:.4g}")
    print(f"ea_gain = {abs(ea[0]):.4g}")
    print(f"eo_pole_mhz = {amplifier_pole / 1e6:.4g}")
    print(f"driver_pole_mhz = {driver_pole / 1e6:.4g}")
    print(f"amplifier_pole_ratio = {amplifier_pole / crossing:.4g}")
    print(f"driver_pole_ratio = {driver_pole / crossing:.4g}")


def report_startup(folder):
    time, (vout,) = read_columns(folder / "startup.txt", 1)
    print(f"settle_us = {settle_time(time, vout, 1.2, 0.012) * 1e6:.4g}")
    print(f"overshoot_mv = {overshoot(vout, 1.2) * 1e3:.4g}")


def report_release(folder):
    """VIN at which VOUT enters 1.2 V +- 12 mV for the last time on the slow ramp."""
    time, (vin, vout) = read_columns(folder / "release.txt", 2)
    print(f"release_v = {band_entry(vin, vout, 1.2, 0.012):.5g}")


def dropout_at(vin, vout, fall):
    """VIN at which VOUT has fallen by fall from its value at the first, highest supply, and VIN - VOUT there."""
    k = dropout_point(vin, vout, fall)
    edge = vout[0] - fall
    share = (vout[k - 1] - edge) / (vout[k - 1] - vout[k])
    vin_drop = interpolate(vin, k, share)
    return vin_drop, share, k, vin_drop - edge


def resample(time, values, step):
    """Waveforms interpolated linearly onto even steps from the first time point to the last."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the time points must rise")
    count = int(math.floor((time[-1] - time[0]) / step + 1e-9)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, [np.interp(grid, time, value) for value in values]


def period_means(time, values, period):
    """Means of each waveform over the whole periods of a run, from its start."""
    count = int(math.floor((time[-1] - time[0]) / period + 1e-9))
    if count < 2:
        raise MeasureError("the run is shorter than two periods")
    index = np.minimum(((time - time[0]) / period).astype(int), count)
    keep = index < count
    return [np.bincount(index[keep], weights=value[keep], minlength=count) / np.bincount(index[keep], minlength=count)
            for value in values]


def ramp_dropout(vin, vout, reference, fall):
    """Dropout from period means of a falling VIN ramp: VIN - VOUT where VOUT has fallen by fall below reference."""
    if np.any(np.diff(vin) >= 0):
        raise MeasureError("VIN must fall through the ramp")
    edge = reference - fall
    below = np.nonzero(vout < edge)[0]
    if len(below) == 0:
        raise MeasureError(f"VOUT never falls {fall * 1e3:g} mV within the ramp")
    k = below[0]
    if k == 0:
        raise MeasureError("the ramp starts below the fall")
    share = (vout[k - 1] - edge) / (vout[k - 1] - vout[k])
    return interpolate(vin, k, share) - edge


def hold_mean(time, value, period, count):
    """Mean of a waveform over its last count whole periods."""
    grid, (even,) = resample(time, [value], 0.5e-9)
    (means,) = period_means(grid, [even], period)
    if len(means) < count:
        raise MeasureError(f"the hold is shorter than {count} periods")
    return float(np.mean(means[-count:]))


def report_dropout(folder):
    """Dropout from the static sweep and from the chopped ramp, read against the chopped VOUT held at 1.6 V; the row takes the larger."""
    fall = 0.012
    vin, (vout, gate, amplifier) = read_columns(folder / "dropout.txt", 3)
    vin_drop, share, k, static = dropout_at(vin, vout, fall)
    print(f"vin_drop = {vin_drop:.5g}")
    print(f"pg_drop = {interpolate(gate, k, share):.5g}")
    print(f"eo_drop = {interpolate(amplifier, k, share):.5g}")
    print(f"dropout_static_mv = {static * 1e3:.5g}")
    time, (hold,) = read_columns(folder / "hold.txt", 1)
    reference = hold_mean(time, hold, 100e-9, 10)
    time, (ramp_vin, ramp_vout) = read_columns(folder / "chopped.txt", 2)
    grid, ramp = resample(time, [ramp_vin, ramp_vout], 0.5e-9)
    chopped = ramp_dropout(*period_means(grid, ramp, 100e-9), reference, fall)
    print(f"dropout_chopped_mv = {chopped * 1e3:.5g}")
    print(f"dropout_mv = {max(static, chopped) * 1e3:.5g}")


def report_atest(folder):
    """Worst VOUT shift from the detached reference, ATEST low then high, in static phase 0 then 1."""
    low0, high0, low1, high1 = read_values(folder / "shifts.txt", 4)
    low = max(abs(low0), abs(low1))
    high = max(abs(high0), abs(high1))
    print(f"shift_low_mv = {low:.4g}")
    print(f"shift_high_mv = {high:.4g}")
    print(f"shift_mv = {max(low, high):.4g}")


def edge_times(time, clock, level):
    """Times at which a clock crosses half its level, rising or falling."""
    above = clock > level / 2
    edges = np.nonzero(above[1:] != above[:-1])[0] + 1
    return [interpolate(time, k, (level / 2 - clock[k - 1]) / (clock[k] - clock[k - 1])) for k in edges]


def form_difference(time, clock, first, second, level, settle, edges):
    """Largest difference between two sets of nets, settle after each clock edge and at the end."""
    found = edge_times(time, clock, level)
    if len(found) != edges:
        raise MeasureError(f"the clock has {len(found)} edges, not {edges}")
    samples = [edge + settle for edge in found] + [time[-1]]
    if samples[-2] > time[-1]:
        raise MeasureError("the run ends before the last edge has settled")
    return max(abs(np.interp(samples, time, one) - np.interp(samples, time, other)).max()
               for one, other in zip(first, second))


def report_forms(folder):
    """Command nets of the controller in transistors against the controller as logic, after every TSCK edge."""
    time, columns = read_columns(folder / "forms.txt", 9)
    level = columns[0].max()
    difference = form_difference(time, columns[0], columns[1:5], columns[5:9], level, 45e-9, 32)
    print(f"command_difference_v = {difference:.4g}")


REPORTS = {"loop": report_regulator_loop, "buffer_loop": report_buffer_loop, "startup": report_startup, "release": report_release, "atest": report_atest, "dropout": report_dropout, "forms": report_forms}


def main(argv):
    if len(argv) != 2 or argv[1] not in REPORTS:
        print(f"usage: measure.py {'|'.join(REPORTS)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"measuring {argv[1]} in {folder}", file=sys.stderr)
    try:
        REPORTS[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
