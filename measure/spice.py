"""Readers for ngspice wrdata files and the .param lines of a deck."""

import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a trustworthy figure."""


# The suffixes follow ngspice 45, which reads "a" as atto and "mil" as milli.
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")
_SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NOT_NUMERIC = re.compile(r"[^0-9eE+\-.\s]")


def spice_number(text):
    """Value of a SPICE number such as 34.72us or 1MEG, or None."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        return None
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        value *= 1e6
    elif suffix:
        value *= _SCALE.get(suffix[0], 1.0)
    return value if np.isfinite(value) else None


def _column_key(name):
    name = name.strip().lower()
    if name.endswith("#branch"):
        name = f"i({name[:-len('#branch')]})"
    return name


# Waveforms

def read_wrdata(path, columns):
    """Named columns of a wrdata file (with time) as float arrays."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    _, header = rows.pop(0)
    keys = [_column_key(name) for name in header]
    if keys[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, expected time")

    wanted = {}
    for name in columns:
        hits = [index for index, key in enumerate(keys) if key == _column_key(name)]
        if not hits:
            raise MeasureError(f"{path}: no column {name!r} (has {' '.join(header)})")
        if len(hits) > 1:
            raise MeasureError(f"{path}: column {name!r} appears {len(hits)} times")
        wanted[name] = hits[0]

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")

    # Letters are refused first because float() also takes nan, inf and 1_0.
    for number, fields in rows:
        if _NOT_NUMERIC.search(" ".join(fields)):
            field = next(field for field in fields if _NOT_NUMERIC.search(field))
            raise MeasureError(f"{path}:{number}: not a number: {field!r}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        raise MeasureError(f"{path}:{rows[row][0]}: value out of range")

    # ngspice can write a breakpoint twice with the same time, so the earlier row is dropped.
    step = np.diff(data[:, 0])
    if (step < 0).any():
        row = int(np.argmax(step < 0)) + 1
        raise MeasureError(f"{path}:{rows[row][0]}: time goes backwards")
    data = data[np.append(step > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than 2 distinct time points")

    result = {"time": data[:, 0].copy()}
    for name, index in wanted.items():
        result[name] = data[:, index].copy()
    return result


# Deck parameters

_ASSIGNMENT = re.compile(r"([a-zA-Z_]\w*)\s*=(?!=)")


def _assignments(text):
    """Yield (name, value text) pairs of one .param statement."""
    depth, starts = 0, []
    for position, char in enumerate(text):
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif depth == 0:
            match = _ASSIGNMENT.match(text, position)
            if match and (position == 0 or text[position - 1] in " \t,"):
                starts.append(match)
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        yield match.group(1).lower(), text[match.end():end].strip().rstrip(",").strip()


def _statements(path):
    """Top-level deck lines with continuations joined and comments removed."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    statements = []
    for line in lines[1:]:
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line.strip())
    return statements


def deck_params(path):
    """Numeric .param values of a deck, keyed by lower-case name."""
    params, depth = {}, 0
    for statement in _statements(path):
        word = statement.split(None, 1)[0].lower()

        # Parameters inside a subcircuit are local to it
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth = max(depth - 1, 0)
        if word != ".param" or depth:
            continue

        for name, text in _assignments(statement[len(".param"):]):
            if text[:1] + text[-1:] in ("{}", "''"):
                text = text[1:-1]
            value = spice_number(text)
            if value is None:
                params.pop(name, None)
            else:
                params[name] = value
    return params


def param(params, name):
    """A deck parameter, or MeasureError if the deck has no numeric value for it."""
    try:
        return params[name.lower()]
    except KeyError:
        raise MeasureError(f"run.sp has no numeric .param {name}") from None


# Command line

def run_dir(argv, usage):
    """The run directory from the arguments or SIGNOFF_DIR."""
    if len(argv) > 1:
        raise MeasureError(f"usage: {usage}")
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError(f"usage: {usage} (or set SIGNOFF_DIR)")
    return directory


def run_kind(argv, kinds, usage):
    """Run the measurement kinds[argv[0]] on the run folder named next, with its deck's params."""
    if not argv or argv[0] not in kinds:
        raise MeasureError(f"usage: {usage}")
    directory = run_dir(argv[1:], usage)
    return kinds[argv[0]](directory, deck_params(os.path.join(directory, "run.sp")))


def run_cli(main, program):
    """Run main(argv) and turn any failure into one line on stderr and exit status 1."""
    try:
        lines = main(sys.argv[1:])
    except MeasureError as error:
        message = str(error)
    except Exception as error:
        message = f"{type(error).__name__}: {error}"
    else:
        print("\n".join(lines))
        return 0
    print(f"{program}: " + " ".join(message.split()), file=sys.stderr)
    return 1
