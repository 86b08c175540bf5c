"""Settling, wake and start-up times of the data-line current."""

import os
import sys

import numpy as np

from measure.inl import CODES, window_mean
from measure.spice import MeasureError, deck_params, param, read_wrdata, run_cli, run_dir

USAGE = "python3 -m measure.timing settle|wake|startup DIR"


def last_entry(t, y, t_from, t_to, target, band):
    """Time after t_from at which y last entered |y - target| <= band within [t_from, t_to]."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if not (np.isfinite(target) and np.isfinite(band) and band > 0):
        raise MeasureError(f"bad target {target!r} or band {band!r}")
    if not t_to > t_from:
        raise MeasureError(f"empty or reversed window {t_from:.6g} s to {t_to:.6g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(
            f"window {t_from:.6g} s to {t_to:.6g} s is outside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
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


def settle(directory, params):
    """Step 63 -> 1 settled to 0.5 LSB of its own final value."""
    wave = read_wrdata(os.path.join(directory, "settle.dat"), ["i_line"])
    time, current = wave["time"], wave["i_line"]
    _, lsb = _reference_lsb(time, current, param(params, "tfs"), param(params, "tfs_end"))
    final = window_mean(time, current, param(params, "tfinal"), param(params, "tfinal_end"))
    seconds = last_entry(time, current, param(params, "tstep"), param(params, "tobs"),
                         final, 0.5 * lsb)
    return [f"settle_us = {seconds * 1e6:.4f}"]


def _to_full_scale(directory, params, name, suffix, start):
    wave = read_wrdata(os.path.join(directory, f"{name}.dat"), ["i_data"])
    time, current = wave["time"], wave["i_data"]
    reference, lsb = _reference_lsb(time, current, param(params, f"tref{suffix}"),
                                    param(params, f"tref{suffix}_end"))
    return last_entry(time, current, param(params, start), param(params, f"tobs{suffix}"),
                      reference, 0.5 * lsb)


def wake(directory, params):
    """Enable to full scale within 0.5 LSB, worst over the cases."""
    cases = param(params, "ncase")
    if cases != int(cases) or cases < 1:
        raise MeasureError(f"ncase must be a positive integer, not {cases:g}")
    times = [_to_full_scale(directory, params, f"wake{k}", k, f"ten{k}")
             for k in range(1, int(cases) + 1)]
    report = [f"wake_us = {max(times) * 1e6:.4f}"]
    report += [f"wake case {k}: {seconds * 1e6:.4f} us" for k, seconds in enumerate(times, 1)]
    return report


def startup(directory, params):
    """Supply ramp to full scale within 0.5 LSB."""
    seconds = _to_full_scale(directory, params, "startup", "", "tramp")
    return [f"startup_us = {seconds * 1e6:.4f}"]


KINDS = {"settle": settle, "wake": wake, "startup": startup}


def main(argv):
    if not argv or argv[0] not in KINDS:
        raise MeasureError(f"usage: {USAGE}")
    directory = run_dir(argv[1:], USAGE)
    params = deck_params(os.path.join(directory, "run.sp"))
    return KINDS[argv[0]](directory, params)


if __name__ == "__main__":
    sys.exit(run_cli(main, "measure.timing"))
