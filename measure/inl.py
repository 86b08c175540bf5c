"""Endpoint INL of the held OLED current over the 64 DAC codes."""

import os
import sys

import numpy as np

from measure.spice import MeasureError, deck_params, param, read_wrdata, run_cli, run_dir

CODES = 64


def interleaved_codes(n=CODES):
    """Scan order 0, n-1, 1, n-2, ... so that each line steps across most of the range."""
    codes = []
    for low in range(n // 2):
        codes += [low, n - 1 - low]
    if n % 2:
        codes.append(n // 2)
    return codes


def clip_window(t, y, start, stop):
    """Times and values of y over [start, stop], with y interpolated at the window ends."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty or reversed window {start:.6g} s to {stop:.6g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s is outside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def window_mean(t, y, start, stop):
    """Trapezoidal time average of y over [start, stop]."""
    times, values = clip_window(t, y, start, stop)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2
    return float(area / (stop - start))


def endpoint_inl(codes, values, n=CODES):
    """Largest |INL| in LSB, the INL by code, and the LSB, from one value per code."""
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.ndim != 1:
        raise MeasureError(f"{codes.size} codes for {values.size} values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite held value")
    if sorted(codes.tolist()) != list(range(n)):
        missing = sorted(set(range(n)) - set(codes.tolist()))
        repeated = sorted({code for code in codes.tolist() if codes.tolist().count(code) > 1})
        raise MeasureError(f"codes must be 0..{n - 1} once each "
                           f"(missing {missing}, repeated {repeated})")

    by_code = np.empty(n)
    by_code[codes.astype(int)] = values
    lsb = (by_code[-1] - by_code[0]) / (n - 1)
    if not lsb > 0:
        raise MeasureError(f"full scale {by_code[-1]:.6g} is not above code 0 ({by_code[0]:.6g})")
    inl = (by_code - by_code[0] - np.arange(n) * lsb) / lsb
    return float(np.max(np.abs(inl))), inl, float(lsb)


def held_by_code(directory):
    """Held OLED current of every code, in code order, from a run's deck and inl.dat."""
    params = deck_params(os.path.join(directory, "run.sp"))
    t0, tline = param(params, "t0"), param(params, "tline")
    tread, tread_end = param(params, "tread"), param(params, "tread_end")
    lines = param(params, "nlines")
    if lines != CODES:
        raise MeasureError(f"nlines is {lines:g}, the scan needs {CODES} lines")
    if not 0 <= tread < tread_end <= tline:
        raise MeasureError("the read window must lie inside one line (0 <= tread < tread_end <= tline)")

    wave = read_wrdata(os.path.join(directory, "inl.dat"), ["i_oled"])
    time, current = wave["time"], wave["i_oled"]
    codes = interleaved_codes(CODES)
    held = [window_mean(time, current, t0 + k * tline + tread, t0 + k * tline + tread_end)
            for k in range(CODES)]

    # The deck may write the OLED current with either sign, so the held currents are
    # turned positive on their average. A falling DAC stays falling and still fails.
    held = np.array(held)
    if held.mean() < 0:
        held = -held
    by_code = np.empty(CODES)
    by_code[codes] = held
    return by_code


def main(argv):
    directory = run_dir(argv, "python3 -m measure.inl DIR")
    by_code = held_by_code(directory)
    worst, inl, _ = endpoint_inl(range(CODES), by_code)
    report = [f"inl_lsb = {worst:.4f}"]
    report += [f"code {code}: {by_code[code] * 1e9:.3f} nA, inl {inl[code]:+.4f} LSB"
               for code in range(CODES)]
    return report


if __name__ == "__main__":
    sys.exit(run_cli(main, "measure.inl"))
