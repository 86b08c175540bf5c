"""Channel model parameters from the block benches, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from measure.inl import CODES, held_by_code
from measure.spice import MeasureError, deck_params, run_cli
from measure import timing

BENCHES = ("weights", "settle", "wake", "inl")
BITS = 6

# The 63-to-1 step starts 62 LSB from its final value and is settled at 0.5 LSB
STEP_SPAN = 62 / 0.5

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_SCAN = re.compile(r"^code (\d+) held (\S+)$")
_SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                          r"Timestep too small|Unable to open input file|^Undefined parameter")


# Decks

def compose_deck(bench, text, header, netlist, fixture):
    """A bench deck with the corner's header and netlist, and the fixture by its full path.

    The netlist holds every leaf, so the deck's own leaf schematics are left out.
    """
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{bench}: the deck has no title line")
    body = []
    for line in lines[1:]:
        if line.split()[:2] == [".include", "leaves.spice"]:
            continue
        if line.split()[:2] == [".include", "fixture.spice"]:
            line = f".include {fixture}"
        body.append(line)
    if f".include {fixture}" not in body:
        raise MeasureError(f"{bench}: the deck does not include fixture.spice")
    return "\n".join([f"* {bench} for the channel model", f".include {header}",
                      f".include {netlist}", *body]) + "\n"


def run_decks(directory, decks):
    """Run every deck in a folder of its own, all at once, and return each log's text."""
    runs = {}
    for bench, text in decks.items():
        folder = os.path.join(directory, bench)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(text)
        log = open(os.path.join(folder, "run.log"), "w")
        runs[bench] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT), log)

    logs, failed = {}, []
    for bench, (process, log) in runs.items():
        code = process.wait()
        log.close()
        with open(os.path.join(directory, bench, "run.log")) as handle:
            logs[bench] = handle.read()
        errors = [line for line in logs[bench].splitlines() if _SPICE_ERROR.search(line)]
        if code or errors:
            failed.append(f"{bench}: exit code {code}" + (f", {errors[0].strip()}" if errors else ""))
    if failed:
        raise MeasureError("ngspice failed: " + "; ".join(failed))
    return logs


def printed_figures(text, names):
    """The value printed as 'name = number' for each name, once each."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {' '.join(missing)}")
    return found


# Parameters

def model_parameters(bits, ratio, settle_s, wake_s):
    """LSB, weights, time constant, wake-up time and ratio of the model, in A and s.

    bits holds the data current of each bit alone, from bit 0 up. The LSB is full
    scale over 63, so the weights add up to 63.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.shape != (BITS,) or not np.all(bits > 0):
        raise MeasureError(f"need {BITS} positive bit currents, got {bits.tolist()}")
    if not (ratio > 0 and settle_s > 0 and wake_s > 0):
        raise MeasureError(f"ratio {ratio}, settling {settle_s} s and wake {wake_s} s must be positive")
    lsb = bits.sum() / (2**BITS - 1)
    return {"LSB": lsb, **{f"WEIGHT{k}": bits[k] / lsb for k in range(BITS)},
            "TAU": settle_s / math.log(STEP_SPAN), "WAKE_TIME": wake_s, "RATIO": ratio}


# Model run

def parse_scan(text):
    """Held current of each code from the model scan's output."""
    held = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("code "):
            continue
        match = _SCAN.match(line)
        if not match:
            raise MeasureError(f"unparsed line from the model: {line!r}")
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"not a number from the model: {line!r}") from None
        if code >= CODES or code in held or not math.isfinite(value):
            raise MeasureError(f"bad or repeated code from the model: {line!r}")
        held[code] = value
    if len(held) != CODES:
        raise MeasureError(f"the model gave {len(held)} codes, expected {CODES}")
    return np.array([held[code] for code in range(CODES)])


def icarus(root, directory, top, sources, parameters=None, plusargs=()):
    """Build top from the project's sources and run it in Icarus; returns what it printed.

    Both steps are written to TOP.log in directory. A failed step or a line with ERROR fails.
    """
    directory = os.path.abspath(directory)
    binary = os.path.join(directory, f"{top}.vvp")
    build = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", binary]
    build += [f"-P{top}.{name}={value:.9e}" for name, value in (parameters or {}).items()]
    build += [os.path.join(root, source) for source in sources]
    for step in (build, ["vvp", "-n", binary, *plusargs]):
        done = subprocess.run(step, cwd=directory, capture_output=True, text=True)
        with open(os.path.join(directory, f"{top}.log"), "a") as log:
            log.write(" ".join(step) + "\n" + done.stdout + done.stderr)
        if done.returncode or "ERROR" in done.stdout:
            raise MeasureError(f"{step[0]} failed: {(done.stderr or done.stdout).strip()[:300]}")
    return done.stdout


def run_model(root, directory, parameters):
    """Held current of each code from the model in Icarus."""
    return parse_scan(icarus(root, directory, "model_scan",
                             ["rtl/emedac_channel_model.sv", "benches/model_scan.sv"], parameters))


def model_error(model, transistors):
    """Largest |model - transistors| over the codes, in LSB of the transistors' endpoint line."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != (CODES,) or transistors.shape != (CODES,):
        raise MeasureError(f"need {CODES} held currents from each")
    lsb = (transistors[-1] - transistors[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError("the transistors' full scale is not above code 0")
    error = (model - transistors) / lsb
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), worst


# Command

def main(argv):
    if argv:
        raise MeasureError("usage: python3 -m measure.model (run by signoff, with SIGNOFF_DIR, "
                           "SIGNOFF_HEADER and SIGNOFF_NETLIST set)")
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None
    root = os.getcwd()
    fixture = os.path.join(root, "benches", "fixture.spice")

    # Transistor benches
    decks = {}
    for bench in BENCHES:
        path = os.path.join(root, "benches", f"{bench}.sp")
        try:
            with open(path) as handle:
                decks[bench] = compose_deck(bench, handle.read(), header, netlist, fixture)
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
    logs = run_decks(directory, decks)

    names = [f"bit{k}_na" for k in range(BITS)] + ["pixel_ratio"]
    weights = printed_figures(logs["weights"], names)
    bits = [weights[f"bit{k}_na"] * 1e-9 for k in range(BITS)]

    settle_dir, wake_dir = os.path.join(directory, "settle"), os.path.join(directory, "wake")
    settle = timing.settle_time(settle_dir, deck_params(os.path.join(settle_dir, "run.sp")))
    wake_times, _ = timing.wake_cases(wake_dir, deck_params(os.path.join(wake_dir, "run.sp")))
    parameters = model_parameters(bits, weights["pixel_ratio"], settle, max(wake_times))

    transistors = held_by_code(os.path.join(directory, "inl"))

    # Model against the transistors
    model = run_model(root, directory, parameters)
    worst, code = model_error(model, transistors)

    report = [f"model_error_lsb = {worst:.4f}",
              f"lsb_na = {parameters['LSB'] * 1e9:.4f}"]
    report += [f"weight{k} = {parameters[f'WEIGHT{k}']:.5f}" for k in range(BITS)]
    report += [f"tau_us = {parameters['TAU'] * 1e6:.4f}",
               f"wake_us = {parameters['WAKE_TIME'] * 1e6:.4f}",
               f"pixel_ratio = {parameters['RATIO']:.4f}",
               f"largest difference at code {code}"]
    report += [f"code {k}: model {model[k] * 1e9:.3f} nA, transistors {transistors[k] * 1e9:.3f} nA"
               for k in range(CODES)]
    return report


if __name__ == "__main__":
    sys.exit(run_cli(main, "measure.model"))
