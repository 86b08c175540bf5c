"""White levels, supply step, temperature drift, start-up and white-level load of the shared reference."""

import os
import sys

import numpy as np

from measure.inl import CODES, window_mean
from measure.spice import MeasureError, param, read_wrdata, run_cli, run_kind
from measure.timing import largest_deviation, last_entry

USAGE = "python3 -m measure.reference dc|startup|load DIR"

LEVELS = 16
NOMINAL_LEVEL = 10
TEMPERATURES = (27.0, 0.0, 70.0)

# The neighbour's data current is read through a 100 ns running mean, about the
# time constant of the data line and pixel at full scale, so that a displacement
# spike of a fraction of a nanosecond at the other channel's enable edge, which
# no pixel sees, is not taken for a move of the current.
NEIGHBOUR_WINDOW = 100e-9
NEIGHBOUR_STEP = 1e-9
SUPPLY_STEP = 0.1


def read_points(path, rows):
    """Keys and values of an operating-point file whose rows end in a key and a value."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) != rows:
        raise MeasureError(f"{path}: {len(lines)} rows, expected {rows}")

    keys, values = [], []
    for number, fields in enumerate(lines, 1):
        try:
            key, value = float(fields[-2]), float(fields[-1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: not a key and a value: {' '.join(fields)!r}") from None
        if not (np.isfinite(key) and np.isfinite(value)):
            raise MeasureError(f"{path}:{number}: value out of range")
        keys.append(key)
        values.append(value)
    return np.array(keys), np.array(values)


def check_keys(path, keys, expected):
    """MeasureError unless the rows come in the expected order."""
    if not np.allclose(keys, expected, rtol=0, atol=1e-6):
        raise MeasureError(f"{path}: rows are for {list(keys)}, expected {list(expected)}")


def white_levels(full_scale):
    """Smallest step between adjacent levels (A) and largest error from FS(10) (10 + W)/20 (%)."""
    full_scale = np.asarray(full_scale, dtype=float)
    if full_scale.shape != (LEVELS,):
        raise MeasureError(f"{full_scale.size} white levels, expected {LEVELS}")
    nominal = full_scale[NOMINAL_LEVEL]
    if nominal <= 0:
        raise MeasureError(f"full scale at W = {NOMINAL_LEVEL} is {nominal:g}, not positive")
    ideal = nominal * (10 + np.arange(LEVELS)) / 20
    return float(np.min(np.diff(full_scale))), float(np.max(np.abs(full_scale - ideal)) / nominal * 100)


def supply_shift(nominal, stepped):
    """Change of full scale after the supply step, in LSB of the nominal full scale."""
    if nominal <= 0:
        raise MeasureError(f"full scale before the step is {nominal:g}, not positive")
    return abs(stepped - nominal) / (nominal / (CODES - 1))


def temperature_drift(full_scale):
    """Largest change of full scale at 0 C and 70 C from 27 C, in % of the 27 C value."""
    at_27, at_0, at_70 = full_scale
    if at_27 <= 0:
        raise MeasureError(f"full scale at 27 C is {at_27:g}, not positive")
    return max(abs(at_0 - at_27), abs(at_70 - at_27)) / at_27 * 100


def running_mean(t, y, start, stop, width, step=NEIGHBOUR_STEP):
    """y resampled every step over [start, stop] and averaged over the last width."""
    if not (stop - start >= width > step > 0):
        raise MeasureError(f"window of {width:g} s does not fit {start:g} to {stop:g} s in steps of {step:g} s")
    grid = np.arange(start, stop + step / 2, step)
    values = np.interp(grid, t, y)
    taps = int(round(width / step))
    sums = np.cumsum(np.concatenate(([0.0], values)))
    return grid[taps:], (sums[taps + 1:] - sums[1:-taps]) / taps


def dc(directory, params):
    """White levels, supply step and temperature drift from one operating point each."""
    path = os.path.join(directory, "white.dat")
    levels, full_scale = read_points(path, LEVELS)
    check_keys(path, levels, range(LEVELS))
    min_step, error = white_levels(full_scale)

    path = os.path.join(directory, "supply.dat")
    supplies, supply = read_points(path, 2)
    if abs(abs(supplies[1] - supplies[0]) - SUPPLY_STEP) > 1e-3:
        raise MeasureError(f"{path}: supplies {supplies[0]:g} and {supplies[1]:g} V are not {SUPPLY_STEP:g} V apart")

    path = os.path.join(directory, "temperature.dat")
    celsius, temperature = read_points(path, len(TEMPERATURES))
    check_keys(path, celsius, TEMPERATURES)
    report = [f"white_min_step_ua = {min_step * 1e6:.5f}",
              f"white_error_pct = {error:.4f}",
              f"supply_shift_lsb = {supply_shift(*supply):.4f}",
              f"temperature_drift_pct = {temperature_drift(temperature):.4f}"]
    report += [f"white level {level}: {value * 1e6:.5f} uA" for level, value in enumerate(full_scale)]
    report += [f"temperature {celsius:g} C: {value * 1e6:.5f} uA" for celsius, value in zip(TEMPERATURES, temperature)]
    return report


def startup(directory, params):
    """Supply ramp to the replica's current within 0.5 LSB of its settled value."""
    wave = read_wrdata(os.path.join(directory, "startup.dat"), ["replica"])
    time, replica = wave["time"], wave["replica"]
    start, stop = param(params, "tsettled"), param(params, "tsettled_end")
    settled = window_mean(time, replica, start, stop)
    if settled <= 0:
        raise MeasureError(f"settled replica current is {settled:g}, not positive")
    band = 0.5 * settled / (CODES - 1)
    drift = largest_deviation(time, replica, start, stop, settled)
    if drift > 0.1 * band:
        raise MeasureError(f"the replica current moves by {drift:.3g} A within its settled window")
    seconds = last_entry(time, replica, param(params, "tramp"), stop, settled, band)
    return [f"startup_us = {seconds * 1e6:.4f}", f"settled replica current: {settled * 1e9:.3f} nA"]


def load(directory, params):
    """Wake and first line after a white-level load, the neighbours' shift, and the load's settling."""
    channels = ["i_data0", "i_data1"]
    wave = read_wrdata(os.path.join(directory, "white_load.dat"), channels)
    time = wave["time"]
    current = wave["i_data0"]

    levels = {name: window_mean(time, wave[name], param(params, "tref"), param(params, "tref_end"))
              for name in channels}
    final = levels["i_data0"]
    if final <= 0:
        raise MeasureError(f"channel 0's new full scale is {final:g}, not positive")
    lsb = final / (CODES - 1)
    wake = last_entry(time, current, param(params, "twake"), param(params, "tobs"), final, 0.5 * lsb)
    first_line = largest_deviation(time, current, param(params, "tgroup"), param(params, "tobs"), final) / lsb
    # Settling of the woken channel 0 and the awake channel 1 after the load. The
    # window closes 1 us before channel 0's enable falls, ahead of the fall itself.
    settle = 0.0
    for name, level in levels.items():
        settle = max(settle, last_entry(time, wave[name], param(params, "tload"),
                                        param(params, "tload") + param(params, "window") - 1e-6,
                                        level, 0.5 * level / (CODES - 1)))

    shifts, peaks = [], []
    for name in channels[1:]:
        before = window_mean(time, wave[name], param(params, "tbefore"), param(params, "twake"))
        if before <= 0:
            raise MeasureError(f"{name} is {before:g} before the wake, not positive")
        neighbour_lsb = before / (CODES - 1)
        _, mean = running_mean(time, wave[name], param(params, "twake"), param(params, "tobs"), NEIGHBOUR_WINDOW)
        shifts.append(float(np.max(np.abs(mean - before))) / neighbour_lsb)
        peaks.append(largest_deviation(time, wave[name], param(params, "twake"), param(params, "tobs"), before)
                     / neighbour_lsb)
    return [f"wake_us = {wake * 1e6:.4f}",
            f"first_line_error_lsb = {first_line:.4f}",
            f"neighbour_shift_lsb = {max(shifts):.4f}",
            f"load_settle_us = {settle * 1e6:.4f}",
            f"neighbour peak without the running mean: {max(peaks):.4f} LSB",
            f"new full scale: {final * 1e6:.5f} uA"]


KINDS = {"dc": dc, "startup": startup, "load": load}


def main(argv):
    return run_kind(argv, KINDS, USAGE)


if __name__ == "__main__":
    sys.exit(run_cli(main, "measure.reference"))
