"""Table of the crossing runs, read from the logs that signoff sim leaves."""

import os
import re
import sys
import tomllib

from measure.spice import MeasureError, run_cli

USAGE = "python3 -m measure.crossings CONFIG RUN_DIR CORNER:BENCH,BENCH ..."

_FIGURES = re.compile(r"(?P<bench>\w+) (?P<corner>[\w.-]+)(?P<at>(?: \w+=[^\s:,]+)*): (?P<text>.*)")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PAIR = re.compile(rf"(\w+)=({_NUMBER}(?:\.\.{_NUMBER})?(?:\(sigma {_NUMBER}\))?)(?:, |$)")
_ROW = re.compile(r"row (?P<name>\w+), (?P<status>[^:]+): (?P<detail>.*)")
_CLOSING = "Not a sign-off. "


# Configuration

def load_config(path, root="."):
    """Corners, rows and bench names of a configuration and everything it includes."""
    config = {"corners": [], "specs": [], "benches": [], "cells": []}
    _load(path, root, config, [])
    names = [corner["name"] for corner in config["corners"]]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: corner {', '.join(repeated)} defined more than once")
    return config


def _load(path, root, config, seen):
    full = os.path.normpath(os.path.join(root, path))
    if full in seen:
        raise MeasureError(f"{path}: included twice")
    seen.append(full)
    try:
        with open(full, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None

    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _load(include, root, config, seen)
    config["corners"] += data.get("corner", [])
    config["specs"] += data.get("spec", [])
    config["benches"] += [bench["name"] for bench in data.get("bench", [])]
    config["cells"] += data.get("cell", [])


def extracted_cells(config, simulated):
    """Drawn cells of a run, those with a layout that signoff did not name as schematic.

    simulated is the account of the closing line (Schematic of A, B), which names
    only the cells taken from their schematics.
    """
    schematic = simulated.partition(" of ")[2].split(", ") if " of " in simulated else []
    return [cell for cell in config["cells"]
            if cell.get("layout") and cell["name"] not in schematic]


def describe_netlists(config, simulated):
    """What a run simulated, extracted cells first."""
    parts = [f"{cell['name']} extracted from its layout"
             + (f" (parasitics {cell['parasitics']})" if cell.get("parasitics") else "")
             for cell in extracted_cells(config, simulated)]
    return "; ".join(parts + ([simulated] if simulated else []))


def row_bench(spec):
    """Bench and figure name of a row's figure (BENCH.NAME)."""
    bench, _, figure = spec["figure"].partition(".")
    if not figure:
        raise MeasureError(f"row {spec['name']}: figure {spec['figure']!r} is not BENCH.NAME")
    return bench, figure


def held_at(spec, crossing, corners):
    """Whether the specification holds a row at a crossing, and why not.

    A row without named corners holds everywhere. A row named for some corners
    holds at a crossing only where it fixes the temperature and supply itself and
    the crossing has the process of one of its corners, so that what the crossing
    changes is left free by the row.
    """
    named = spec.get("corners")
    if not named:
        return True, ""
    at = spec.get("at", {})
    processes = {corner.get("process") for corner in corners if corner["name"] in named}
    if "temp" in at and "vdd" in at and crossing.get("process") in processes:
        return True, ""
    return False, f"held at {', '.join(named)} only"


def passives(corner):
    kinds = {key: corner[key] for key in ("res", "cap", "hbt") if key in corner}
    if not kinds:
        return "typical"
    if len(set(kinds.values())) == 1 and len(kinds) == 3:
        return next(iter(kinds.values()))
    return ", ".join(f"{key} {value}" for key, value in kinds.items())


# Logs

def read_sim_log(path):
    """Figures, bench failures, row verdicts and the netlist line of one signoff sim log."""
    try:
        with open(path) as handle:
            lines = [line.rstrip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    log = {"figures": {}, "failures": {}, "rows": {}, "netlists": None}
    if not lines or not lines[-1].startswith(_CLOSING):
        raise MeasureError(f"{path}: no closing line, so the run did not finish")
    log["netlists"] = lines.pop()[len(_CLOSING):].split("; runs in")[0].strip()

    for number, line in enumerate(lines, 1):
        row = _ROW.fullmatch(line)
        if row:
            if row["name"] in log["rows"]:
                raise MeasureError(f"{path}:{number}: row {row['name']} given twice")
            log["rows"][row["name"]] = (row["status"].strip(), row["detail"].strip())
            continue

        figures = _FIGURES.fullmatch(line)
        if not figures:
            raise MeasureError(f"{path}:{number}: not a figure or row line: {line[:60]!r}")
        key = (figures["bench"], figures["corner"], figures["at"].strip())
        text = figures["text"]
        if re.match(r"\w+=", text):
            pairs = _PAIR.findall(text)
            if ", ".join(f"{name}={value}" for name, value in pairs) != text:
                raise MeasureError(f"{path}:{number}: garbled figures: {text[:60]!r}")
            log["figures"][key] = dict(pairs)
        else:
            log["failures"][key] = text
    return log


def verdict(status):
    """met, missed or failed, from the status signoff prints for a row."""
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    return "failed"


def _value(detail):
    """The figure of a row's detail, with the conditions of a row that sets its own."""
    value = detail.split(" (")[0].strip()
    where = detail.rpartition(") at ")[2].split(";")[0].split()
    conditions = [word for word in where if "=" in word]
    return " ".join([value, "at"] + conditions) if conditions else value


# Table

def crossing_records(config, name, benches, log):
    """One record per bench: its figures at the crossing and the verdict of each row."""
    corner = next((corner for corner in config["corners"] if corner["name"] == name), None)
    if corner is None:
        raise MeasureError(f"no corner {name} in the configuration")

    records = []
    for bench in benches:
        if bench not in config["benches"]:
            raise MeasureError(f"no bench {bench} in the configuration")
        specs = [spec for spec in config["specs"]
                 if row_bench(spec)[0] == bench and not spec.get("samples")]
        if not specs:
            raise MeasureError(f"bench {bench} has no rows to judge")

        own = (bench, name, "")
        if own in log["failures"]:
            figures, failure = {}, log["failures"][own]
        elif own in log["figures"]:
            figures, failure = log["figures"][own], ""
        else:
            raise MeasureError(f"{name}: the log has no figures of bench {bench}")

        rows, shown = [], []
        for spec in specs:
            figure = row_bench(spec)[1]
            if figure in figures and figure not in shown:
                shown.append(figure)
            if spec["name"] not in log["rows"]:
                raise MeasureError(f"{name}: the log has no verdict on row {spec['name']}")
            status, detail = log["rows"][spec["name"]]
            held, reason = held_at(spec, corner, config["corners"])
            result = verdict(status)
            if not held:
                result, text = "not held", reason
            elif result == "failed":
                text = f"{status}: {detail}"
            else:
                text = _value(detail)
            rows.append({"row": spec["name"], "result": result, "text": text,
                         "stretch": bool(held and spec.get("stretch"))})

        conditions = [key for key in log["figures"] if key[:2] == (bench, name) and key[2]]
        extra = [f"{figure} {log['figures'][key][figure]} at {key[2]}"
                 for key in conditions for figure in shown if figure in log["figures"][key]]
        records.append({
            "crossing": name,
            "process": corner.get("process", ""),
            "supply": _supply(corner),
            "temperature": f"{corner['temp']:g} C",
            "passives": passives(corner),
            "bench": bench,
            "figures": ([f"{figure} {figures[figure]}" for figure in shown] + extra
                        if not failure else [f"bench failed: {failure}"]),
            "rows": rows,
        })
    return records


def _supply(corner):
    vddl = corner.get("params", {}).get("vddl")
    text = f"{corner['vdd']:.1f} V"
    return f"{text}, VDDL {vddl:g} V" if vddl is not None else text


def parse_plan(items):
    plan = []
    for item in items:
        name, _, benches = item.partition(":")
        if not name or not benches:
            raise MeasureError(f"plan item {item!r} is not CORNER:BENCH,BENCH")
        if name in [corner for corner, _ in plan]:
            raise MeasureError(f"crossing {name} planned twice")
        plan.append((name, [bench for bench in benches.split(",") if bench]))
    if not plan:
        raise MeasureError(f"usage: {USAGE}")
    return plan


def _cell(lines):
    return "\n".join(f"       {line}" if index else line for index, line in enumerate(lines))


def render(records, command, date, commit, netlists):
    """The crossing table as reStructuredText, headed by the run that made it."""
    out = [f"Run: ``{command}`` on {date}, design at commit ``{commit}``.",
           f"Netlists: {netlists}.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Crossing", "     - Process", "     - Supply", "     - Temperature",
           "     - Passives", "     - Bench", "     - Figures", "     - Rows"]
    for record in records:
        rows = [f"{row['row']} {row['result']} ({row['text']})"
                + (", stretch" if row["stretch"] else "") for row in record["rows"]]
        out += [f"   * - {record['crossing']}", f"     - {record['process']}",
                f"     - {record['supply']}", f"     - {record['temperature']}",
                f"     - {record['passives']}", f"     - {record['bench']}",
                "     - " + _cell(_bullets(record["figures"])),
                "     - " + _cell(_bullets(rows))]
    return "\n".join(out) + "\n"


def _bullets(items):
    return [f"| {item}" for item in items]


def _read_one_line(path):
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not text or "\n" in text:
        raise MeasureError(f"{path}: expected one line")
    return text


def main(argv):
    if len(argv) < 3:
        raise MeasureError(f"usage: {USAGE}")
    config_path, run, plan = argv[0], argv[1], parse_plan(argv[2:])
    config = load_config(config_path)
    commit = _read_one_line(os.path.join(run, "commit"))
    date = _read_one_line(os.path.join(run, "date"))

    records, netlists, counts = [], [], {}
    for name, benches in plan:
        log = read_sim_log(os.path.join(run, f"{name}.log"))
        described = describe_netlists(config, log["netlists"])
        if described not in netlists:
            netlists.append(described)
        for record in crossing_records(config, name, benches, log):
            records.append(record)
            for row in record["rows"]:
                counts[row["result"]] = counts.get(row["result"], 0) + 1

    command = f"signoff sim {config_path} BENCHES --corner CROSSING --samples 0 -j 3"
    print(f"rows: {', '.join(f'{count} {result}' for result, count in sorted(counts.items()))}",
          file=sys.stderr)
    return [render(records, command, date, commit, " / ".join(netlists)).rstrip("\n")]


if __name__ == "__main__":
    sys.exit(run_cli(main, "measure.crossings"))
