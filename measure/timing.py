"""Settling, wake and start-up times of the data-line current."""

import os
import sys

import numpy as np

from measure.inl import CODES, clip_window, window_mean
from measure.spice import MeasureError, param, read_wrdata, run_cli, run_kind

USAGE = "python3 -m measure.timing settle|wake|startup DIR"


def last_entry(t, y, t_from, t_to, target, band):
    """Time after t_from at which y last entered |y - target| <= band within [t_from, t_to]."""
    if not (np.isfinite(target) and np.isfinite(band) and band > 0):
        raise MeasureError(f"bad target {target!r} or band {band!r}")
    times, values = clip_window(t, y, t_from, t_to)
    outside = np.abs(values - target) > band
    if outside[-1]:
        raise MeasureError(
            f"not settled: {values[-1]:.6g} at {t_to:.6g} s is outside {target:.6g} +- {band:.6g}")
    if not outside.any():
        return 0.0

    # Entry into the band on the last outside segment
    last = int(np.flatnonzero(outside)[-1])
    edge = target + band if values[last] > target else target - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_from)


def _reference_lsb(time, current, start, stop):
    reference = window_mean(time, current, start, stop)
    if reference == 0:
        raise MeasureError("the full-scale reference current is zero")
    return reference, abs(reference) / (CODES - 1)


def settle_time(directory, params):
    """Seconds for the step 63 -> 1 to settle to 0.5 LSB of its own final value."""
    wave = read_wrdata(os.path.join(directory, "settle.dat"), ["i_line"])
    time, current = wave["time"], wave["i_line"]
    _, lsb = _reference_lsb(time, current, param(params, "tfs"), param(params, "tfs_end"))
    final = window_mean(time, current, param(params, "tfinal"), param(params, "tfinal_end"))
    return last_entry(time, current, param(params, "tstep"), param(params, "tobs"),
                      final, 0.5 * lsb)


def settle(directory, params):
    """Step 63 -> 1 settled to 0.5 LSB of its own final value."""
    return [f"settle_us = {settle_time(directory, params) * 1e6:.4f}"]


def largest_deviation(t, y, start, stop, target):
    """Largest |y - target| over [start, stop], with y interpolated at the window ends."""
    _, values = clip_window(t, y, start, stop)
    return float(np.max(np.abs(values - target)))


def _full_scale_wave(directory, params, name, suffix):
    wave = read_wrdata(os.path.join(directory, f"{name}.dat"), ["i_data"])
    time, current = wave["time"], wave["i_data"]
    reference, lsb = _reference_lsb(time, current, param(params, f"tref{suffix}"),
                                    param(params, f"tref{suffix}_end"))
    return time, current, reference, lsb


def wake_cases(directory, params):
    """Enable to full scale within 0.5 LSB (s) and the first line's largest error (LSB), by case.

    The first line runs from tgroup{k} to tobs{k}.
    """
    cases = param(params, "ncase")
    if cases != int(cases) or cases < 1:
        raise MeasureError(f"ncase must be a positive integer, not {cases:g}")

    times, errors = [], []
    for k in range(1, int(cases) + 1):
        time, current, reference, lsb = _full_scale_wave(directory, params, f"wake{k}", k)
        times.append(last_entry(time, current, param(params, f"ten{k}"), param(params, f"tobs{k}"),
                                reference, 0.5 * lsb))
        errors.append(largest_deviation(time, current, param(params, f"tgroup{k}"),
                                        param(params, f"tobs{k}"), reference) / lsb)
    return times, errors


def _case_index(params, name, count):
    """Zero-based index of the case that the deck names in the parameter name."""
    case = param(params, name)
    if case != int(case) or not 1 <= case <= count:
        raise MeasureError(f"{name} must name one of the {count} cases, not {case:g}")
    return int(case) - 1


def wake(directory, params):
    """Enable to full scale within 0.5 LSB, worst over the cases, and the first line's error.

    Case short_case is the shortest power-down, which gets a figure of its own. A deck
    with a power-down at the end of a black line names it black_case, and it gets a line.
    """
    times, errors = wake_cases(directory, params)
    short = _case_index(params, "short_case", len(times))

    report = [f"wake_us = {max(times) * 1e6:.4f}",
              f"first_line_error_lsb = {max(errors):.4f}",
              f"short_off_wake_us = {times[short] * 1e6:.4f}"]
    report += [f"wake case {k}: {seconds * 1e6:.4f} us, first line within {error:.4f} LSB"
               for k, (seconds, error) in enumerate(zip(times, errors), 1)]
    if "black_case" in params:
        black = _case_index(params, "black_case", len(times))
        report.append(f"wake after a black last line: {times[black] * 1e6:.4f} us")
    return report


def startup_cases(directory, params):
    """Seconds to full scale within 0.5 LSB of the settled reference, by start-up case.

    The supply ramp counts from tramp, the late enable from ten_late and the early
    power-down from the second rise of the enable, ten_early. The early case must
    reach the powered-down state before that rise.
    """
    wave = read_wrdata(os.path.join(directory, "startup_reference.dat"), ["i_data"])
    reference, lsb = _reference_lsb(wave["time"], wave["i_data"],
                                    param(params, "tref"), param(params, "tref_end"))
    stop = param(params, "tobs")

    times = {}
    for name, file, start in [("ramp", "startup", "tramp"), ("late_enable", "startup_late", "ten_late"),
                              ("early_wake", "startup_early", "ten_early")]:
        wave = read_wrdata(os.path.join(directory, f"{file}.dat"), ["i_data"])
        times[name] = last_entry(wave["time"], wave["i_data"], param(params, start), stop,
                                 reference, 0.5 * lsb)

    # A channel that stayed on through the early case has not been woken at all
    time, current = wave["time"], wave["i_data"]
    off = (time > param(params, "toff_early")) & (time < param(params, "ten_early"))
    if not off.any() or np.min(np.abs(current[off])) > lsb:
        raise MeasureError("the early case never powered down between toff_early and ten_early")
    return times, reference


def startup(directory, params):
    """Start-up time, worst of the supply ramp and the late enable, and the early wake."""
    times, reference = startup_cases(directory, params)
    report = [f"startup_us = {max(times['ramp'], times['late_enable']) * 1e6:.4f}",
              f"early_wake_us = {times['early_wake'] * 1e6:.4f}"]
    report += [f"startup case {name}: {seconds * 1e6:.4f} us" for name, seconds in times.items()]
    report.append(f"startup reference: {abs(reference) * 1e6:.4f} uA")
    return report


KINDS = {"settle": settle, "wake": wake, "startup": startup}


def main(argv):
    return run_kind(argv, KINDS, USAGE)


if __name__ == "__main__":
    sys.exit(run_cli(main, "measure.timing"))
