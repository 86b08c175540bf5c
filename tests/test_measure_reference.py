import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import reference  # noqa: E402
from measure.spice import MeasureError  # noqa: E402

FULL_SCALE = 6.3e-6
LSB = FULL_SCALE / 63
IDEAL = FULL_SCALE * (10 + np.arange(16)) / 20


# White levels

def test_ideal_staircase():
    step, error = reference.white_levels(IDEAL)
    assert step == pytest.approx(FULL_SCALE / 20, rel=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("level", [0, 15])
def test_error_is_the_worst_level_in_percent_of_nominal(level):
    levels = IDEAL.copy()
    levels[level] += 0.02 * FULL_SCALE
    levels[15 - level] -= 0.01 * FULL_SCALE
    assert reference.white_levels(levels)[1] == pytest.approx(2.0, rel=1e-9)


def test_swapped_levels_give_a_negative_step():
    levels = IDEAL.copy()
    levels[[4, 5]] = levels[[5, 4]]
    assert reference.white_levels(levels)[0] == pytest.approx(-FULL_SCALE / 20, rel=1e-9)


def test_error_scales_with_the_nominal_level():
    # Twice the full scale everywhere is no error, half the nominal level is
    assert reference.white_levels(2 * IDEAL)[1] == pytest.approx(0, abs=1e-9)
    levels = IDEAL.copy()
    levels[10] /= 2
    assert reference.white_levels(levels)[1] == pytest.approx(125, rel=1e-9)


def test_wrong_number_of_levels():
    with pytest.raises(MeasureError, match="15 white levels"):
        reference.white_levels(IDEAL[:15])


# Supply step and temperature

@pytest.mark.parametrize("sign", [1, -1])
def test_supply_shift_in_lsb(sign):
    assert reference.supply_shift(FULL_SCALE, FULL_SCALE + sign * 0.5 * LSB) == pytest.approx(0.5, rel=1e-9)
    assert reference.supply_shift(2 * FULL_SCALE, 2 * FULL_SCALE + sign * 0.5 * LSB) == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("cold, hot", [(1.01, 0.98), (0.98, 1.01)])
def test_temperature_drift_takes_the_worse_end(cold, hot):
    drift = reference.temperature_drift([FULL_SCALE, cold * FULL_SCALE, hot * FULL_SCALE])
    assert drift == pytest.approx(2.0, rel=1e-9)


def test_zero_reference_fails():
    with pytest.raises(MeasureError):
        reference.supply_shift(0.0, 1e-6)
    with pytest.raises(MeasureError):
        reference.temperature_drift([0.0, 1e-6, 1e-6])


# Files

def write_points(path, keys, values):
    path.write_text("".join(f" 3.3e+00 {key:.8e} {value:.8e}\n" for key, value in zip(keys, values)))


def dc_folder(tmp_path, levels=IDEAL, supplies=(3.3, 3.2), temperatures=(27, 0, 70)):
    write_points(tmp_path / "white.dat", range(16), levels)
    write_points(tmp_path / "supply.dat", supplies, [FULL_SCALE, FULL_SCALE + 0.1 * LSB])
    write_points(tmp_path / "temperature.dat", temperatures,
                 [FULL_SCALE, 1.005 * FULL_SCALE, 0.99 * FULL_SCALE])
    return tmp_path


def figures(lines):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in lines if "=" in line)}


def test_dc_figures(tmp_path):
    result = figures(reference.dc(dc_folder(tmp_path), {}))
    assert result["white_min_step_ua"] == pytest.approx(0.315, rel=1e-6)
    assert result["white_error_pct"] == pytest.approx(0, abs=1e-4)
    assert result["supply_shift_lsb"] == pytest.approx(0.1, rel=1e-4)
    assert result["temperature_drift_pct"] == pytest.approx(1.0, rel=1e-4)


def test_dc_refuses_rows_out_of_order(tmp_path):
    with pytest.raises(MeasureError, match="expected"):
        reference.dc(dc_folder(tmp_path, temperatures=(0, 27, 70)), {})
    with pytest.raises(MeasureError, match="apart"):
        reference.dc(dc_folder(tmp_path, supplies=(3.3, 3.0)), {})


def test_dc_refuses_missing_and_garbled_files(tmp_path):
    folder = dc_folder(tmp_path)
    (folder / "supply.dat").unlink()
    with pytest.raises(MeasureError, match="supply.dat"):
        reference.dc(folder, {})
    folder = dc_folder(tmp_path)
    (folder / "white.dat").write_text((folder / "white.dat").read_text().replace("e-06", "e-0x", 1))
    with pytest.raises(MeasureError, match="not a key and a value"):
        reference.dc(folder, {})
    write_points(folder / "white.dat", range(15), IDEAL[:15])
    with pytest.raises(MeasureError, match="15 rows"):
        reference.dc(folder, {})


# Start-up

TAU = 5e-6


STARTUP_PARAMS = {"tramp": 5e-6, "tsettled": 240e-6, "tsettled_end": 250e-6}


def startup_folder(tmp_path, settled=400e-9, ripple=0.0):
    time = np.linspace(0, 250e-6, 5001)
    replica = np.where(time < 20e-6, 0.0, settled * (1 - np.exp(-(time - 20e-6) / TAU)))
    replica = replica + ripple * np.sin(2 * np.pi * time / 4e-6)
    rows = "".join(f"{t:.10e} {r:.10e}\n" for t, r in zip(time, replica))
    (tmp_path / "startup.dat").write_text("time replica\n" + rows)
    return tmp_path


@pytest.mark.parametrize("settled", [400e-9, 800e-9])
def test_startup_entry_time(tmp_path, settled):
    result = figures(reference.startup(startup_folder(tmp_path, settled), STARTUP_PARAMS))
    expected = 20e-6 + TAU * math.log(63 * 2) - 5e-6
    assert result["startup_us"] == pytest.approx(expected * 1e6, rel=0.01)


def test_startup_refuses_an_unsettled_end(tmp_path):
    with pytest.raises(MeasureError, match="within its settled window"):
        reference.startup(startup_folder(tmp_path, ripple=2e-9), STARTUP_PARAMS)


def test_startup_needs_its_waveform(tmp_path):
    with pytest.raises(MeasureError, match="startup.dat"):
        reference.startup(tmp_path, STARTUP_PARAMS)


# White-level load

def load_folder(tmp_path, bump=0.3 * LSB, worst=1):
    params = {"window": 200e-6, "tload": 30e-6, "twake": 240e-6, "tgroup": 250e-6,
              "tobs": 284.72e-6, "tref": 289.72e-6, "tref_end": 299.72e-6, "tbefore": 235e-6}
    time = np.linspace(0, 299.72e-6, 29973)
    new = 1.25 * FULL_SCALE
    on = (time >= params["tload"]) & (time < params["tload"] + params["window"])
    woken = time >= params["twake"]
    channel0 = np.where(time < 10e-6, 0.5 * FULL_SCALE, 0.0)
    channel0 = np.where(on, new * (1 - np.exp(-(time - params["tload"]) / TAU)), channel0)
    channel0 = np.where(woken, new * (1 - np.exp(-(time - params["twake"]) / TAU)), channel0)
    columns = {"i_data0": channel0}
    columns["i_data1"] = new + worst * bump * np.exp(-((time - 245e-6) / 2e-6) ** 2)
    header = "time " + " ".join(columns)
    rows = "".join(" ".join(f"{value:.10e}" for value in (t, *(c[i] for c in columns.values()))) + "\n"
                   for i, t in enumerate(time))
    (tmp_path / "white_load.dat").write_text(header + "\n" + rows)
    return tmp_path, params


@pytest.mark.parametrize("sign", [1, -1])
def test_load_figures(tmp_path, sign):
    folder, params = load_folder(tmp_path, worst=sign)
    result = figures(reference.load(folder, params))
    new_lsb = 1.25 * FULL_SCALE / 63
    assert result["wake_us"] == pytest.approx(TAU * math.log(126) * 1e6, rel=0.01)
    assert result["load_settle_us"] == pytest.approx(TAU * math.log(126) * 1e6, rel=0.01)
    assert result["neighbour_shift_lsb"] == pytest.approx(0.3 * LSB / new_lsb, rel=0.01)
    # The group starts 10 us after the wake, 2 tau in
    assert result["first_line_error_lsb"] == pytest.approx(63 * math.exp(-2), rel=0.01)


def test_load_refuses_a_missing_channel(tmp_path):
    folder, params = load_folder(tmp_path)
    text = (folder / "white_load.dat").read_text().replace("i_data1", "i_dataX", 1)
    (folder / "white_load.dat").write_text(text)
    with pytest.raises(MeasureError, match="i_data1"):
        reference.load(folder, params)


def test_command_line_fails_on_an_empty_folder(tmp_path):
    (tmp_path / "run.sp").write_text("* empty\n.param tramp=5u tsettled=240u tsettled_end=250u\n")
    done = subprocess.run([sys.executable, "-m", "measure.reference", "startup", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "startup.dat" in done.stderr


# Running mean of the neighbour's current

@pytest.mark.parametrize("sign", [1, -1])
def test_running_mean_of_a_short_spike_and_a_long_step(sign):
    time = np.linspace(0, 2e-6, 20001)
    spike = np.where((time > 0.5e-6) & (time < 0.51e-6), sign * 1.0, 0.0)
    step = np.where(time > 1.0e-6, sign * 0.6, 0.0)
    _, mean = reference.running_mean(time, spike + step, 0, 2e-6, 100e-9)
    assert np.max(np.abs(mean[: 900])) == pytest.approx(0.1, rel=0.15)
    assert mean[-1] == pytest.approx(sign * 0.6, rel=1e-6)


def test_running_mean_needs_room():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="does not fit"):
        reference.running_mean(time, time, 0, 50e-9, 100e-9)


def test_neighbour_spike_is_averaged_but_a_slow_move_is_not(tmp_path):
    folder, params = load_folder(tmp_path)
    text = (folder / "white_load.dat").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    new = 1.25 * FULL_SCALE
    for row in rows:
        t = float(row[0])
        if 240.001e-6 < t < 240.0012e-6:
            row[2] = f"{new + 2 * new / 63:.10e}"
    (folder / "white_load.dat").write_text(text[0] + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    lines = reference.load(folder, params)
    assert figures(lines)["neighbour_shift_lsb"] == pytest.approx(0.3 * LSB / (new / 63), rel=0.02)
