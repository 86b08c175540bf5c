import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from measure.inl import interleaved_codes  # noqa: E402
from measure.spice import MeasureError  # noqa: E402
from plot_datasheet import (CORNERS, conditions, full_scale_by_temperature, inl_curve,  # noqa: E402
                            nice_limit, settle_curve, startup_curve, wake_curves)

CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = CASES / "run" / "spec"
SWEEP = CASES / "sweep"
LSB = 0.1e-6


def copy(source, target):
    shutil.copytree(source, target)
    return target


# Run conditions

def test_conditions_come_from_the_deck():
    assert conditions(RUN / "settle" / "typical") == {"process": "tt", "vdd": 3.3, "temp": 27}
    assert conditions(SWEEP / "spec" / "full_scale" / "typical_temp_70.0")["temp"] == 70


def test_schematic_core_fails(tmp_path):
    run = copy(RUN / "settle" / "typical", tmp_path / "run")
    (run / "cells.spice").write_text("* emedac_dac schematic\n.subckt emedac_dac VDD VSS\n.ends\n")
    with pytest.raises(MeasureError, match="not the extracted core"):
        conditions(run)


def test_deck_without_temperature_fails(tmp_path):
    run = copy(RUN / "settle" / "typical", tmp_path / "run")
    deck = run / "run.sp"
    deck.write_text(deck.read_text().replace(".temp 27\n", ""))
    with pytest.raises(MeasureError, match="0 .temp lines"):
        conditions(run)


# Waveform windows

def test_settle_known_answer():
    # 10 LSB above code 1 at the step, falling linearly to it over 10 us
    curve = settle_curve(RUN / "settle" / "typical")
    assert curve["lsb"] == pytest.approx(LSB, rel=1e-9)
    assert curve["final"] == pytest.approx(LSB, rel=1e-9)
    assert curve["settle"] == pytest.approx(9.5e-6, rel=1e-6)
    assert curve["time"][0] == pytest.approx(-36.72e-6, rel=1e-9)
    assert curve["time"][-1] == pytest.approx(30e-6, rel=1e-9)
    step = np.argmin(np.abs(curve["time"]))
    assert curve["error"][step] == pytest.approx(10, rel=1e-6)


def test_wake_known_answers():
    # Ramps to full scale over 6.3, 3.15, 12.6 and 25.2 us cross 0.5 LSB below it at 99.2 %
    curves = wake_curves(RUN / "wake" / "typical")
    assert [curves[case]["settle"] for case in (1, 2, 3, 4)] == pytest.approx(
        [6.25e-6, 3.125e-6, 12.5e-6, 25e-6], rel=1e-6)
    for case in (1, 2, 3, 4):
        assert curves[case]["reference"] == pytest.approx(6.3e-6, rel=1e-9)
        assert curves[case]["time"][0] == pytest.approx(-1e-6, rel=1e-9)
        assert curves[case]["time"][-1] == pytest.approx(50e-6, rel=1e-9)
        assert curves[case]["current"][0] == 0


def test_startup_known_answer():
    # 10 LSB above full scale 10 us into the ramp, back down over 100 us. The ramp is still
    # 4 LSB high in the reference window, so only the settled run gives 105 us.
    curve = startup_curve(RUN / "startup" / "typical")
    assert curve["reference"] == pytest.approx(6.3e-6, rel=1e-9)
    assert curve["settle"] == pytest.approx(105e-6, rel=1e-6)
    assert curve["time"][0] == 0
    assert curve["time"][-1] == pytest.approx(595e-6, rel=1e-9)


def test_startup_without_its_settled_run_fails(tmp_path):
    run = copy(RUN / "startup" / "typical", tmp_path / "run")
    (run / "startup_reference.dat").unlink()
    with pytest.raises(MeasureError, match="startup_reference.dat"):
        startup_curve(run)


def test_garbled_waveform_fails(tmp_path):
    run = copy(RUN / "settle" / "typical", tmp_path / "run")
    wave = run / "settle.dat"
    wave.write_text(wave.read_text().replace("6.3000000000e-06", "6.3OOOOOOOOOe-06", 1))
    with pytest.raises(MeasureError, match="not a number"):
        settle_curve(run)


def test_missing_waveform_fails(tmp_path):
    run = copy(RUN / "wake" / "typical", tmp_path / "run")
    (run / "wake2.dat").unlink()
    with pytest.raises(MeasureError, match="wake2.dat"):
        wake_curves(run)


def test_unknown_wake_cases_fail(tmp_path):
    run = copy(RUN / "wake" / "typical", tmp_path / "run")
    deck = run / "run.sp"
    deck.write_text(deck.read_text().replace("ncase=4", "ncase=2"))
    with pytest.raises(MeasureError, match="2 wake cases"):
        wake_curves(run)


def write_scan(directory, held):
    """A piecewise-constant OLED current that holds held[code] over each line of the scan."""
    t0, tline = 36.72e-6, 34.72e-6
    rows = [" time              i_oled", f" {0:.10e}  {held[63]:.10e}"]
    for line, code in enumerate(interleaved_codes()):
        start = t0 + line * tline
        rows += [f" {start + 1e-9:.10e}  {held[code]:.10e}",
                 f" {start + tline:.10e}  {held[code]:.10e}"]
    (directory / "inl.dat").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_curve_reads_a_bow(tmp_path, sign):
    run = copy(RUN / "inl" / "typical", tmp_path / "run")
    held = 1e-9 * np.arange(64)
    held[20] += 0.3e-9
    write_scan(run, sign * held)
    curve = inl_curve(run)
    assert curve["worst"] == pytest.approx(0.3, abs=1e-6)
    assert curve["inl"][20] == pytest.approx(0.3, abs=1e-6)
    assert curve["held"][63] == pytest.approx(63e-9, rel=1e-9)


# Temperature sweep

def test_full_scale_in_temperature_order():
    temperatures, full_scale, found = full_scale_by_temperature(SWEEP)
    assert temperatures.tolist() == [0, 30, 70]
    assert full_scale.tolist() == [7.2835, 6.2126, 5.0196]
    assert found == {"process": "tt", "vdd": 3.3, "temp": 0}


def test_full_scale_in_either_row_order(tmp_path):
    sweep = copy(SWEEP, tmp_path / "sweep")
    values = sweep / "spec" / "values.csv"
    header, *rows = values.read_text().splitlines()
    values.write_text("\n".join([header] + rows[::-1]) + "\n")
    temperatures, full_scale, _ = full_scale_by_temperature(sweep)
    assert temperatures.tolist() == [0, 30, 70]
    assert full_scale.tolist() == [7.2835, 6.2126, 5.0196]


def test_missing_value_fails(tmp_path):
    sweep = copy(SWEEP, tmp_path / "sweep")
    values = sweep / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if "temp=70.0," not in line))
    with pytest.raises(MeasureError, match=r"runs at \[0.0, 30.0, 70.0\] C and values at \[0.0, 30.0\]"):
        full_scale_by_temperature(sweep)


def test_missing_values_file_fails(tmp_path):
    sweep = copy(SWEEP, tmp_path / "sweep")
    (sweep / "spec" / "values.csv").unlink()
    with pytest.raises(MeasureError, match="values.csv"):
        full_scale_by_temperature(sweep)


def test_garbled_value_fails(tmp_path):
    sweep = copy(SWEEP, tmp_path / "sweep")
    shutil.copy(CASES / "values_garbled.csv", sweep / "spec" / "values.csv")
    with pytest.raises(MeasureError, match=r"values.csv:2: not a number: '6.21z6'"):
        full_scale_by_temperature(sweep)


def test_run_at_another_temperature_fails(tmp_path):
    sweep = copy(SWEEP, tmp_path / "sweep")
    deck = sweep / "spec" / "full_scale" / "typical_temp_30.0" / "run.sp"
    deck.write_text(deck.read_text().replace(".temp 30.0", ".temp 27"))
    with pytest.raises(MeasureError, match="runs at 27 C"):
        full_scale_by_temperature(sweep)


# Axes

def test_nice_limit():
    assert nice_limit(19.0, 2) == 20
    assert nice_limit(20.0, 5) == 20
    assert nice_limit(188.6, 50) == 200
    with pytest.raises(MeasureError):
        nice_limit(0.0, 5)


# Command line

def whole_run(directory):
    """The one-corner cases at every corner, with a straight INL scan."""
    for bench in ("inl", "settle", "wake", "startup"):
        for corner in CORNERS:
            copy(RUN / bench / "typical", directory / "spec" / bench / corner)
    for corner in CORNERS:
        write_scan(directory / "spec" / "inl" / corner, 1e-9 * np.arange(64) + 1e-11)
    return directory


def plot(run, sweep, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plot_datasheet.py"), str(run),
                           str(sweep), str(out)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def test_cli_writes_five_small_figures(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    result = plot(whole_run(tmp_path / "run"), SWEEP, out)
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in out.iterdir())
    assert names == [f"datasheet_{name}.png"
                     for name in ("inl", "settle", "startup", "temperature", "wake")]
    assert all(path.stat().st_size < 100_000 for path in out.iterdir())
    assert "full scale at 30 C: 6.2126 uA" in result.stdout.splitlines()


def test_cli_fails_on_a_missing_corner_and_draws_nothing(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    run = whole_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "wake" / "slow_cold")
    result = plot(run, SWEEP, out)
    assert result.returncode != 0
    assert "wake/slow_cold: no run folder" in result.stderr
    assert list(out.iterdir()) == []


# Reference figure

def test_white_levels_in_order(tmp_path):
    from plot_datasheet import white_levels
    (tmp_path / "white.dat").write_text("".join(f" 3.3 {level} {(10 + level) * 0.315e-6:.8e}\n"
                                                for level in range(16)))
    levels, full_scale = white_levels(tmp_path)
    assert levels.tolist() == list(range(16))
    assert full_scale[10] == pytest.approx(6.3, rel=1e-9)
    assert full_scale[0] == pytest.approx(3.15, rel=1e-9)


def test_white_levels_out_of_order_fail(tmp_path):
    from plot_datasheet import white_levels
    rows = [f" 3.3 {level} 1e-06\n" for level in range(16)]
    rows[3], rows[4] = rows[4], rows[3]
    (tmp_path / "white.dat").write_text("".join(rows))
    with pytest.raises(MeasureError, match="expected"):
        white_levels(tmp_path)
    (tmp_path / "white.dat").unlink()
    with pytest.raises(MeasureError, match="white.dat"):
        white_levels(tmp_path)
