import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.crossings import (crossing_records, describe_netlists, held_at,  # noqa: E402
                               load_config, parse_plan, read_sim_log)
from measure.spice import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = "tests/cases/crossings/config.toml"
PLAN = ["fast_wcs:full_scale,wake", "slow_hot_high:full_scale,wake"]


@pytest.fixture
def config():
    return load_config(CONFIG, root=ROOT)


def records(config, name, log=None):
    return crossing_records(config, name, ["full_scale", "wake"],
                            read_sim_log(log or CASES / "run" / f"{name}.log"))


def rows(record):
    return {row["row"]: (row["result"], row["text"]) + (("stretch",) if row["stretch"] else ())
            for row in record["rows"]}


# Configuration

def test_includes_add_up(config):
    assert [corner["name"] for corner in config["corners"]] == [
        "typical", "fast", "fast_wcs", "slow_hot_high"]
    assert config["benches"] == ["full_scale", "wake"]
    assert [spec["name"] for spec in config["specs"]][-1] == "wake_short_off"


def test_which_rows_hold_at_a_crossing(config):
    specs = {spec["name"]: spec for spec in config["specs"]}
    corners = {corner["name"]: corner for corner in config["corners"]}
    assert held_at(specs["wake"], corners["slow_hot_high"], config["corners"]) == (True, "")
    assert held_at(specs["full_scale_fast"], corners["fast_wcs"], config["corners"]) == (True, "")
    assert held_at(specs["full_scale_fast"], corners["slow_hot_high"], config["corners"]) == (
        False, "held at fast only")
    assert held_at(specs["full_scale_typical"], corners["fast_wcs"], config["corners"]) == (
        False, "held at typical only")


def test_a_missing_or_broken_configuration_fails(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        load_config("tests/cases/crossings/none.toml", root=ROOT)
    (tmp_path / "bad.toml").write_text("[[corner]\nname = 1\n")
    with pytest.raises(MeasureError, match="bad.toml"):
        load_config(str(tmp_path / "bad.toml"))
    (tmp_path / "loop.toml").write_text(f'include = "{tmp_path / "loop.toml"}"\n')
    with pytest.raises(MeasureError, match="included twice"):
        load_config(str(tmp_path / "loop.toml"))


def test_drawn_cells_are_extracted_unless_signoff_names_them_schematic():
    config = {"cells": [{"name": "emedac_dac", "layout": "build/layout/emedac_dac.gds",
                         "parasitics": "c"}, {"name": "emedac_pixel"}]}
    assert describe_netlists(config, "Schematic of emedac_pixel") == (
        "emedac_dac extracted from its layout (parasitics c); Schematic of emedac_pixel")
    assert describe_netlists(config, "Schematic of emedac_dac, emedac_pixel") == (
        "Schematic of emedac_dac, emedac_pixel")


# Logs

def test_reads_figures_rows_and_netlists():
    log = read_sim_log(CASES / "run" / "fast_wcs.log")
    assert log["figures"][("full_scale", "fast_wcs", "")] == {
        "full_scale": "6.2e-06", "full_scale_ua": "6.2"}
    assert log["figures"][("full_scale", "fast_wcs", "temp=27 vdd=3.3")]["full_scale_ua"] == "6.4"
    assert log["rows"]["wake"] == ("missed on the schematic", "12.5 us (at most 10) at fast_wcs")
    assert log["netlists"] == "Schematic of emedac_dac, emedac_control"
    assert log["failures"] == {}


@pytest.mark.parametrize("case, message", [
    ("truncated.log", "no closing line"),
    ("garbled.log", "garbled"),
    ("missing.log", "No such file"),
])
def test_bad_logs_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_sim_log(CASES / case)


def test_a_stray_line_fails(tmp_path):
    text = (CASES / "run" / "fast_wcs.log").read_text()
    (tmp_path / "stray.log").write_text("ngspice stopped\n" + text)
    with pytest.raises(MeasureError, match="not a figure or row line"):
        read_sim_log(tmp_path / "stray.log")


def test_a_row_given_twice_fails(tmp_path):
    lines = (CASES / "run" / "fast_wcs.log").read_text().splitlines()
    (tmp_path / "twice.log").write_text("\n".join(lines[:4] + lines[3:]) + "\n")
    with pytest.raises(MeasureError, match="given twice"):
        read_sim_log(tmp_path / "twice.log")


# Records

def test_a_missed_row_is_recorded_with_its_figure(config):
    full_scale, wake = records(config, "fast_wcs")
    assert full_scale["process"] == "ff"
    assert full_scale["supply"] == "3.6 V, VDDL 1.32 V"
    assert full_scale["temperature"] == "0 C"
    assert full_scale["passives"] == "wcs"
    assert full_scale["figures"] == ["full_scale_ua 6.2", "full_scale_ua 6.4 at temp=27 vdd=3.3"]
    assert rows(full_scale) == {
        "full_scale_typical": ("not held", "held at typical only"),
        "full_scale_fast": ("met", "6.4 uA at temp=27 vdd=3.3")}
    assert wake["figures"] == ["wake_us 12.5", "short_off_wake_us 4.25"]
    assert rows(wake) == {"wake": ("missed", "12.5 us"),
                          "wake_short_off": ("met", "4.25 us", "stretch")}


def test_a_failed_bench_is_recorded_as_failed(config):
    full_scale, wake = records(config, "slow_hot_high")
    assert full_scale["passives"] == "typical"
    assert rows(full_scale)["full_scale_typical"] == ("not held", "held at typical only")
    assert rows(full_scale)["full_scale_fast"] == ("not held", "held at fast only")
    assert wake["figures"] == [
        "bench failed: the post of bench wake exited with 1: measure.timing: not settled"]
    result, text = rows(wake)["wake"]
    assert rows(wake)["wake_short_off"][2] == "stretch"
    assert result == "failed"
    assert text.startswith("not measured: 1 of 1 runs gave no value")


def test_a_missing_verdict_fails(config):
    with pytest.raises(MeasureError, match="no verdict on row wake"):
        records(config, "fast_wcs", CASES / "no_verdict.log")


def test_a_missing_bench_fails(config, tmp_path):
    lines = (CASES / "run" / "fast_wcs.log").read_text().splitlines()
    (tmp_path / "no_bench.log").write_text("\n".join(line for line in lines
                                                     if not line.startswith("wake ")) + "\n")
    with pytest.raises(MeasureError, match="no figures of bench wake"):
        records(config, "fast_wcs", tmp_path / "no_bench.log")


def test_unknown_corner_or_bench_fails(config):
    log = read_sim_log(CASES / "run" / "fast_wcs.log")
    with pytest.raises(MeasureError, match="no corner nokit_hot"):
        crossing_records(config, "nokit_hot", ["wake"], log)
    with pytest.raises(MeasureError, match="no bench ground"):
        crossing_records(config, "fast_wcs", ["ground"], log)


def test_bad_plans_fail():
    assert parse_plan(PLAN) == [("fast_wcs", ["full_scale", "wake"]),
                                ("slow_hot_high", ["full_scale", "wake"])]
    with pytest.raises(MeasureError, match="planned twice"):
        parse_plan(PLAN + ["fast_wcs:wake"])
    with pytest.raises(MeasureError, match="CORNER:BENCH"):
        parse_plan(["fast_wcs"])


# Command line

def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.crossings", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_writes_the_table():
    result = run(CONFIG, CASES / "run", *PLAN)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("Run: ``signoff sim tests/cases/crossings/config.toml")
    assert "on 2026-01-01, design at commit ``0123456789abcdef" in lines[0]
    assert lines[1] == "Netlists: Schematic of emedac_dac, emedac_control."
    assert "     - | wake missed (12.5 us)" in lines
    assert "       | wake_short_off met (4.25 us), stretch" in lines
    assert sum(line == "   * - fast_wcs" for line in lines) == 2
    assert "rows: 2 failed, 2 met, 1 missed, 3 not held" in result.stderr


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def test_cli_fails_on_a_missing_log(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    (tmp_path / "run" / "slow_hot_high.log").unlink()
    assert_fails(run(CONFIG, tmp_path / "run", *PLAN), "slow_hot_high.log")


def test_cli_fails_without_the_commit(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    (tmp_path / "run" / "commit").unlink()
    assert_fails(run(CONFIG, tmp_path / "run", *PLAN), "commit")


def test_cli_fails_without_a_plan():
    assert_fails(run(CONFIG, CASES / "run"), "usage")
