"""Datasheet curves doc/datasheet_*.png, from a sign-off run and a full-scale temperature sweep."""

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.inl import CODES, clip_window, endpoint_inl, held_by_code, window_mean  # noqa: E402
from measure.spice import MeasureError, deck_params, param, read_wrdata, run_cli  # noqa: E402
from measure.reference import LEVELS, check_keys, read_points  # noqa: E402
from measure.timing import last_entry, startup_cases  # noqa: E402

CORNERS = ("typical", "slow", "fast", "slow_cold")
BAND_LSB = 0.5
WAKE_CASES = {1: "2 ms off, code 63",
              2: "2 ms off, code 0 (dump)",
              3: "10 us off, code 63",
              4: "black line, 2 ms off,\ncode 0 (dump)"}
SOURCE = "simulated on the extracted core"

_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
_PROCESS = re.compile(r"^\.lib\s+\S*cornerMOShv\.lib\s+mos_(\w+)\s*$", re.IGNORECASE | re.MULTILINE)
_EXTRACTED = re.compile(r"^\*\s*emedac_dac, extracted\b", re.IGNORECASE | re.MULTILINE)
_SWEEP_WHERE = re.compile(r"typical temp=(\S+)")
_SWEEP_FOLDER = re.compile(r"typical_temp_(-?\d+(?:\.\d+)?)")


# Run folders

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def conditions(directory, extracted=True):
    """Process, supply and temperature of one run, from its deck.

    Unless told otherwise, the run must have simulated the extracted core, since
    every figure of the channel says so.
    """
    path = os.path.join(directory, "run.sp")
    text = read_text(path)
    temperatures, processes = _TEMP.findall(text), _PROCESS.findall(text)
    if len(temperatures) != 1 or len(processes) != 1:
        raise MeasureError(f"{path}: {len(temperatures)} .temp lines and {len(processes)} "
                           "HV MOS corners, expected one of each")
    try:
        temperature = float(temperatures[0])
    except ValueError:
        raise MeasureError(f"{path}: .temp {temperatures[0]!r} is not a number") from None
    vdd = param(deck_params(path), "vdd")

    cells = os.path.join(directory, "cells.spice")
    if extracted and not _EXTRACTED.search(read_text(cells)):
        raise MeasureError(f"{cells}: emedac_dac is not the extracted core")
    return {"process": processes[0].lower(), "vdd": vdd, "temp": temperature}


def corner_label(corner, found):
    return f"{corner} ({found['process']}, {found['vdd']:g} V, {found['temp']:g} C)"


def bench_runs(run, bench, labels):
    """Run folder of one bench at every corner, in corner order.

    labels holds each corner's label from the first bench read, and every later bench
    must have run at the same conditions.
    """
    folders = {}
    for corner in CORNERS:
        directory = os.path.join(run, "spec", bench, corner)
        if not os.path.isdir(directory):
            raise MeasureError(f"{directory}: no run folder")
        label = corner_label(corner, conditions(directory))
        if labels.setdefault(corner, label) != label:
            raise MeasureError(f"{directory}: runs at {label}, other benches at {labels[corner]}")
        folders[corner] = directory
    return folders


def nice_limit(value, step):
    """value rounded up to a whole number of steps."""
    if not (np.isfinite(value) and value > 0 and step > 0):
        raise MeasureError(f"no axis limit for {value!r} in steps of {step!r}")
    return step * math.ceil(value / step - 1e-9)


# Curves

def inl_curve(directory):
    """Held OLED current and INL by code, with the largest |INL|."""
    held = held_by_code(directory)
    worst, inl, _ = endpoint_inl(range(CODES), held)
    return {"held": held, "inl": inl, "worst": worst}


def settle_curve(directory):
    """Data-line current of the code-63 and code-1 lines, and its error in LSB of the final value."""
    params = deck_params(os.path.join(directory, "run.sp"))
    wave = read_wrdata(os.path.join(directory, "settle.dat"), ["i_line"])
    time, current = wave["time"], wave["i_line"]
    step, stop = param(params, "tstep"), param(params, "tobs")

    full_scale = window_mean(time, current, param(params, "tfs"), param(params, "tfs_end"))
    lsb = abs(full_scale) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"{directory}: the full-scale current before the step is zero")
    final = window_mean(time, current, param(params, "tfinal"), param(params, "tfinal_end"))
    seconds = last_entry(time, current, step, stop, final, BAND_LSB * lsb)

    times, values = clip_window(time, current, time[0], stop)
    return {"time": times - step, "current": values, "error": (values - final) / lsb,
            "full_scale": full_scale, "final": final, "lsb": lsb, "settle": seconds}


def _from_edge(directory, name, edge, stop, reference_window, lead):
    wave = read_wrdata(os.path.join(directory, name), ["i_data"])
    time, current = wave["time"], wave["i_data"]
    reference = window_mean(time, current, *reference_window)
    lsb = abs(reference) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"{directory}: the full-scale reference of {name} is zero")
    seconds = last_entry(time, current, edge, stop, reference, BAND_LSB * lsb)
    times, values = clip_window(time, current, max(edge - lead, time[0]), stop)
    return {"time": times - edge, "current": values, "reference": reference, "lsb": lsb,
            "settle": seconds}


def wake_curves(directory, lead=1e-6):
    """Data current of every wake case from its enable edge to the end of its first line."""
    params = deck_params(os.path.join(directory, "run.sp"))
    cases = param(params, "ncase")
    if cases != len(WAKE_CASES):
        raise MeasureError(f"{directory}: {cases:g} wake cases, the plot knows {len(WAKE_CASES)}")
    return {case: _from_edge(directory, f"wake{case}.dat", param(params, f"ten{case}"),
                             param(params, f"tobs{case}"),
                             (param(params, f"tref{case}"), param(params, f"tref{case}_end")), lead)
            for case in WAKE_CASES}


def startup_curve(directory):
    """Data current from the start of the supply ramp, against the deck's settled run."""
    params = deck_params(os.path.join(directory, "run.sp"))
    times, reference = startup_cases(directory, params)
    wave = read_wrdata(os.path.join(directory, "startup.dat"), ["i_data"])
    edge = param(params, "tramp")
    times_from_edge, values = clip_window(wave["time"], wave["i_data"], edge, param(params, "tobs"))
    return {"time": times_from_edge - edge, "current": values, "reference": reference,
            "lsb": abs(reference) / (CODES - 1), "settle": times["ramp"]}


def full_scale_by_temperature(sweep, row_name="full_scale_typical", bench_name="full_scale",
                              extracted=True):
    """Temperatures and full scale in uA of the sweep, with the conditions of its runs.

    Every run folder of the row must have exactly one value in values.csv, and the reverse.
    """
    path = os.path.join(sweep, "spec", "values.csv")
    values = {}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except csv.Error as error:
        raise MeasureError(f"{path}: {error}") from None
    for number, row in enumerate(rows, 2):
        if row.get("row") != row_name:
            continue
        where = _SWEEP_WHERE.fullmatch(row.get("where") or "")
        if not where:
            raise MeasureError(f"{path}:{number}: full scale at {row.get('where')!r}, "
                               "expected 'typical temp=T'")
        try:
            temperature, value = float(where[1]), float(row.get("value"))
        except (TypeError, ValueError):
            raise MeasureError(f"{path}:{number}: not a number: {row.get('value')!r}") from None
        if not (np.isfinite(value) and value > 0) or row.get("unit") != "uA":
            raise MeasureError(f"{path}:{number}: full scale {row.get('value')!r} "
                               f"{row.get('unit')!r}, expected a positive value in uA")
        if temperature in values:
            raise MeasureError(f"{path}:{number}: a second value at {temperature:g} C")
        values[temperature] = value

    bench = os.path.join(sweep, "spec", bench_name)
    try:
        names = os.listdir(bench)
    except OSError as error:
        raise MeasureError(f"{bench}: {error.strerror}") from None
    runs = {}
    for name in names:
        match = _SWEEP_FOLDER.fullmatch(name)
        if match:
            found = conditions(os.path.join(bench, name), extracted)
            if found["temp"] != float(match[1]):
                raise MeasureError(f"{bench}/{name}: the deck runs at {found['temp']:g} C")
            runs[found["temp"]] = found

    if set(runs) != set(values):
        raise MeasureError(f"{sweep}: runs at {sorted(runs)} C and values at {sorted(values)} C")
    if len(values) < 2:
        raise MeasureError(f"{sweep}: {len(values)} temperatures, need at least 2")
    if len({(found["process"], found["vdd"]) for found in runs.values()}) != 1:
        raise MeasureError(f"{sweep}: the runs differ in process or supply")
    temperatures = sorted(values)
    return (np.array(temperatures), np.array([values[temperature] for temperature in temperatures]),
            runs[temperatures[0]])


def white_levels(directory):
    """White levels and full scale in uA from the white.dat of a reference_dc run."""
    path = os.path.join(directory, "white.dat")
    levels, full_scale = read_points(path, LEVELS)
    check_keys(path, levels, range(LEVELS))
    return levels, full_scale * 1e6


# Figures

def _figure(columns=1, sharey=False):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, axes = pyplot.subplots(1, columns, figsize=(max(6, 2 * columns), 3.5), dpi=100, sharey=sharey,
                                   squeeze=False)
    return figure, list(axes[0])


def _save(figure, title, path):
    from matplotlib import pyplot

    figure.suptitle(f"{title}, {SOURCE}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return f"wrote {path} ({os.path.getsize(path) / 1000:.0f} kB)"


def plot_inl(curves, labels, path):
    figure, (held_axes, inl_axes) = _figure(2)
    codes = np.arange(CODES)
    for corner, curve in curves.items():
        held_axes.plot(codes, curve["held"] * 1e9, linewidth=1, label=labels[corner])
        inl_axes.plot(codes, curve["inl"], linewidth=1,
                      label=f"{corner}, largest {curve['worst']:.2f} LSB")
    held_axes.set_xlabel("Code")
    held_axes.set_ylabel("Held OLED current (nA)")
    held_axes.legend(loc="upper left")
    inl_axes.set_xlabel("Code")
    inl_axes.set_ylabel("Endpoint INL (LSB)")
    inl_axes.axhline(0, color="0.6", linewidth=0.5)
    inl_axes.legend(loc="best")
    for axes in (held_axes, inl_axes):
        axes.set_xlim(0, CODES - 1)
        axes.grid(linewidth=0.3)
    return _save(figure, "Held OLED current and INL against code", path)


def plot_settle(curves, labels, path):
    figure, (current_axes, error_axes) = _figure(2)
    slowest = max(curve["settle"] for curve in curves.values())
    end = nice_limit(2 * slowest * 1e6, 2)
    for corner, curve in curves.items():
        time = curve["time"] * 1e6
        current_axes.plot(time, curve["current"] * 1e6, linewidth=1, label=labels[corner])
        error_axes.plot(time, curve["error"], linewidth=1,
                        label=f"{corner}, {curve['settle'] * 1e6:.2f} us")

    # The pixel's charge at each scan edge spikes far above full scale, so the axis is clipped
    top = max(abs(curve["full_scale"]) for curve in curves.values())
    current_axes.set_ylim(-0.05 * top * 1e6, 1.4 * top * 1e6)
    current_axes.set_xlim(min(curve["time"][0] for curve in curves.values()) * 1e6,
                          max(curve["time"][-1] for curve in curves.values()) * 1e6)
    current_axes.set_xlabel("Time from the code step (us)")
    current_axes.set_ylabel("Data-line current (uA)")
    current_axes.legend(loc="lower center", bbox_to_anchor=(0.5, 0.1))
    error_axes.axhspan(-BAND_LSB, BAND_LSB, color="0.85", label=f"±{BAND_LSB:g} LSB")
    error_axes.set_xlim(0, end)
    error_axes.set_ylim(-3, 3)
    error_axes.set_xlabel("Time from the code step (us)")
    error_axes.set_ylabel("Error from the code-1 current (LSB)")
    error_axes.legend(loc="lower right")
    for axes in (current_axes, error_axes):
        axes.grid(linewidth=0.3)
    return _save(figure, "Data-line step from code 63 to code 1", path)


def plot_wake(curves, path):
    figure, panels = _figure(len(WAKE_CASES), sharey=True)
    slowest = max(case["settle"] for cases in curves.values() for case in cases.values())
    end = nice_limit(2.5 * slowest * 1e6, 5)
    top = max(abs(case["reference"]) for cases in curves.values() for case in cases.values())
    for axes, (number, title) in zip(panels, WAKE_CASES.items()):
        for corner, cases in curves.items():
            case = cases[number]
            axes.plot(case["time"] * 1e6, case["current"] * 1e6, linewidth=1,
                      label=f"{corner}, {case['settle'] * 1e6:.2f} us")
        axes.set_title(f"Case {number}\n{title}")
        axes.set_xlim(-1, end)
        axes.set_xlabel("Time from EN (us)")
        axes.grid(linewidth=0.3)
        axes.legend(loc="lower right", fontsize=6)

    # The enable edge kicks the data current far below zero for a moment, so the axis is clipped
    panels[0].set_ylim(-0.5, 1.2 * top * 1e6)
    panels[0].set_ylabel("Data current (uA)")
    return _save(figure, "Data current after a wake from EN", path)


def plot_startup(curves, labels, path):
    figure, (axes,) = _figure()
    slowest = max(curve["settle"] for curve in curves.values())
    for corner, curve in curves.items():
        axes.plot(curve["time"] * 1e6, curve["current"] * 1e6, linewidth=1,
                  label=f"{labels[corner]}, {curve['settle'] * 1e6:.1f} us")
    axes.set_xlim(0, nice_limit(2 * slowest * 1e6, 50))
    axes.set_xlabel("Time from the start of the supply ramp (us)")
    axes.set_ylabel("Data current at code 63 (uA)")
    axes.grid(linewidth=0.3)
    axes.legend(loc="lower right")
    return _save(figure, "Start-up from the supply ramp with EN high", path)


def plot_temperature(temperatures, full_scale, found, path):
    figure, (axes,) = _figure()
    axes.plot(temperatures, full_scale, marker="o", markersize=3, linewidth=1, color="black")
    for temperature, value in zip(temperatures, full_scale):
        axes.annotate(f"{value:.2f}", (temperature, value), textcoords="offset points",
                      xytext=(4, 4), fontsize=7)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Data-line full scale at code 63 (uA)")
    axes.grid(linewidth=0.3)
    axes.text(0.98, 0.95, "Vset cancels the threshold but not the mobility,\n"
              "which falls with temperature.",
              transform=axes.transAxes, ha="right", va="top", fontsize=7)
    return _save(figure, f"Full scale against temperature, {found['process']}, {found['vdd']:g} V",
                 path)


def plot_reference(temperatures, without, with_reference, levels, full_scale, found, path):
    figure, (left, right) = _figure(columns=2)
    left.plot(temperatures[0], without, marker="o", markersize=3, linewidth=1, color="grey",
              label="Vset fixed at 0.292 V (extracted channel)")
    left.plot(temperatures[1], with_reference, marker="o", markersize=3, linewidth=1, color="black",
              label="VB1 from the reference, W = 10")
    left.set_xlabel("Temperature (C)")
    left.set_ylabel("Data-line full scale at code 63 (uA)")
    left.grid(linewidth=0.3)
    left.legend(loc="lower left")
    nominal = full_scale[10]
    right.plot(levels, full_scale, marker="o", markersize=3, linewidth=0, color="black",
               label="through the reference")
    right.plot(levels, nominal * (10 + levels) / 20, linewidth=0.8, color="grey",
               label="FS(10) (10 + W)/20")
    right.set_xlabel("White level W")
    right.set_ylabel("Data-line full scale at code 63 (uA)")
    right.grid(linewidth=0.3)
    right.legend(loc="upper left")
    figure.suptitle(f"Full scale through the shared reference, {found['process']}, {found['vdd']:g} V, "
                    "channel on its schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    from matplotlib import pyplot
    pyplot.close(figure)
    return f"wrote {path} ({os.path.getsize(path) / 1000:.0f} kB)"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_datasheet.py")
    parser.add_argument("run", help="folder of signoff run signoff/emedac.toml")
    parser.add_argument("sweep", help="folder of the full_scale temperature sweep")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--reference-sweep", help="folder of the reference's temperature sweep")
    parser.add_argument("--white", help="run folder of reference_dc at typical")
    args = parser.parse_args(argv)
    if (args.reference_sweep is None) != (args.white is None):
        raise MeasureError("--reference-sweep and --white go together")

    # Everything is read before the first figure is drawn
    labels = {}
    curves = {}
    for bench, read in (("inl", inl_curve), ("settle", settle_curve), ("wake", wake_curves),
                        ("startup", startup_curve)):
        curves[bench] = {corner: read(directory)
                         for corner, directory in bench_runs(args.run, bench, labels).items()}
    temperatures, full_scale, found = full_scale_by_temperature(args.sweep)
    if args.reference_sweep:
        reference_temperatures, reference_full_scale, reference_found = full_scale_by_temperature(
            args.reference_sweep, "reference_full_scale_typical", "reference", extracted=False)
        levels, white = white_levels(args.white)

    if not os.path.isdir(args.out):
        raise MeasureError(f"{args.out}: no such folder")
    out = {name: os.path.join(args.out, f"datasheet_{name}.png")
           for name in ("inl", "settle", "wake", "startup", "temperature")}
    return [plot_inl(curves["inl"], labels, out["inl"]),
            plot_settle(curves["settle"], labels, out["settle"]),
            plot_wake(curves["wake"], out["wake"]),
            plot_startup(curves["startup"], labels, out["startup"]),
            plot_temperature(temperatures, full_scale, found, out["temperature"])] + [
            f"full scale at {temperature:g} C: {value:.4f} uA"
            for temperature, value in zip(temperatures, full_scale)] + ([
            plot_reference((temperatures, reference_temperatures), full_scale, reference_full_scale,
                           levels, white, reference_found, os.path.join(args.out, "datasheet_reference.png"))] + [
            f"full scale through the reference at {temperature:g} C: {value:.4f} uA"
            for temperature, value in zip(reference_temperatures, reference_full_scale)]
            if args.reference_sweep else [])


if __name__ == "__main__":
    sys.exit(run_cli(main, "plot_datasheet"))
