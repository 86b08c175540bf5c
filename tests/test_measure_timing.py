import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice import MeasureError  # noqa: E402
from measure import timing  # noqa: E402
from measure.timing import last_entry  # noqa: E402

TAU = 2e-6
FULL_SCALE = 6.3e-6
LSB = FULL_SCALE / 63


def decay(time, start, initial, final, tau=TAU):
    """Exponential move from initial to final beginning at start."""
    since = np.maximum(time - start, 0)
    return final + (initial - final) * np.exp(-since / tau)


# Last entry into the band

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_settle(sign):
    time = np.linspace(0, 60e-6, 6001)
    current = sign * decay(time, 10e-6, FULL_SCALE, LSB)
    band = 0.5 * LSB
    expected = TAU * math.log((FULL_SCALE - LSB) / band)
    assert last_entry(time, current, 10e-6, 60e-6, sign * LSB, band) == pytest.approx(expected, rel=0.01)


def test_band_and_target_sign_matter():
    time = np.linspace(0, 60e-6, 6001)
    current = decay(time, 10e-6, FULL_SCALE, LSB)
    band = 0.5 * LSB
    tight = last_entry(time, current, 10e-6, 60e-6, LSB, band)
    loose = last_entry(time, current, 10e-6, 60e-6, LSB, 2 * band)
    assert tight - loose == pytest.approx(TAU * math.log(2), rel=0.01)
    with pytest.raises(MeasureError, match="not settled"):
        last_entry(time, current, 10e-6, 60e-6, -LSB, band)


def test_last_of_several_entries():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([5.0, 0.0, 3.0, 0.0, 0.0])
    assert last_entry(time, value, 0.0, 4.0, 0.0, 1.0) == pytest.approx(2 + 2 / 3, rel=1e-12)
    assert last_entry(time, value, 0.5, 1.2, 0.0, 1.0) == pytest.approx(0.8 - 0.5, rel=1e-12)
    assert last_entry(time, -value, 0.0, 4.0, 0.0, 1.0) == pytest.approx(2 + 2 / 3, rel=1e-12)


def test_entry_from_below():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-4.0, 0.0, 0.0, 0.0])
    assert last_entry(time, value, 0.0, 3.0, 0.0, 1.0) == pytest.approx(0.75, rel=1e-12)
    assert last_entry(time, -value, 0.0, 3.0, 0.0, 1.0) == pytest.approx(0.75, rel=1e-12)


def test_inside_the_whole_window_is_zero():
    time = np.linspace(0, 1, 11)
    assert last_entry(time, 0.1 * time, 0.2, 1.0, 0.0, 0.5) == 0.0


def test_wrong_way_step_never_settles():
    time = np.linspace(0, 60e-6, 601)
    current = decay(time, 10e-6, FULL_SCALE, 2 * FULL_SCALE)
    with pytest.raises(MeasureError, match="not settled"):
        last_entry(time, current, 10e-6, 60e-6, LSB, 0.5 * LSB)


@pytest.mark.parametrize("t_from, t_to, band", [
    (-1.0, 0.5, 0.1), (0.2, 1.5, 0.1), (0.5, 0.5, 0.1), (0.6, 0.4, 0.1),
    (0.2, 0.8, 0.0), (0.2, 0.8, -0.1), (0.2, 0.8, float("nan")),
])
def test_bad_windows_and_bands_fail(t_from, t_to, band):
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        last_entry(time, np.zeros(11), t_from, t_to, 0.0, band)


# Command line

def write_wave(path, column, time, current):
    rows = [f" time            v(vdd)          {column}"]
    rows += [f" {t:.8e}  {3.3:.8e}  {i:.8e}" for t, i in zip(time, current)]
    path.write_text("\n".join(rows) + "\n")


def write_deck(directory, *lines):
    directory.mkdir(exist_ok=True)
    (directory / "run.sp").write_text("timing testbench\n" + "\n".join(lines) + "\n")
    return directory


def run(kind, directory):
    return subprocess.run([sys.executable, "-m", "measure.timing", kind, str(directory)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


FIGURES = {"settle": ["settle_us"], "startup": ["startup_us"],
           "wake": ["wake_us", "first_line_error_lsb", "short_off_wake_us"]}


def figure(result, name):
    assert result.returncode == 0, result.stderr
    found = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    assert [key for key, _ in found] == FIGURES[result.args[3]]
    return float(dict(found)[name])


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def settle_bench(directory, sign=-1.0):
    directory = write_deck(directory, ".param tfs=5u tfs_end=9u tstep = 10u tobs=70u",
                           ".param tfinal={60u} tfinal_end=70us")
    time = np.linspace(0, 70e-6, 7001)
    write_wave(directory / "settle.dat", "i_line", time, sign * decay(time, 10e-6, FULL_SCALE, LSB))
    return directory


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_cli(tmp_path, sign):
    expected = TAU * math.log((FULL_SCALE - LSB) / (0.5 * LSB)) * 1e6
    result = run("settle", settle_bench(tmp_path / "run", sign))
    assert figure(result, "settle_us") == pytest.approx(expected, rel=0.01)


def test_settle_cli_fails_on_missing_inputs(tmp_path):
    directory = settle_bench(tmp_path / "run")
    (directory / "settle.dat").unlink()
    assert_fails(run("settle", directory), "settle.dat")
    directory = settle_bench(tmp_path / "other")
    (directory / "run.sp").write_text("timing testbench\n.param tfs=5u tfs_end=9u tstep=10u tfinal=60u tfinal_end=70u\n")
    assert_fails(run("settle", directory), "tobs")


def test_settle_cli_fails_when_the_line_never_settles(tmp_path):
    directory = settle_bench(tmp_path / "run")
    time = np.linspace(0, 70e-6, 7001)
    current = decay(time, 10e-6, FULL_SCALE, LSB) + 2 * LSB * (time > 65e-6) * (time < 66e-6)
    write_wave(directory / "settle.dat", "i_line", time, current)
    (directory / "run.sp").write_text(
        "timing testbench\n.param tfs=5u tfs_end=9u tstep=10u tobs=65.5u tfinal=60u tfinal_end=65u\n")
    assert_fails(run("settle", directory), "not settled")


def wake_bench(directory, taus, short_case=1):
    lines = [f".param ncase={len(taus)} short_case={short_case}"]
    for k in range(1, len(taus) + 1):
        lines.append(f".param ten{k}=2u tgroup{k}=12u tobs{k}=60u tref{k}=50u tref{k}_end=60u")
    directory = write_deck(directory, *lines)
    for k, tau in enumerate(taus, 1):
        time = np.linspace(0, 60e-6, 6001)
        write_wave(directory / f"wake{k}.dat", "i_data", time, -decay(time, 2e-6, 0.0, FULL_SCALE, tau))
    return directory


def wake_time(tau):
    return tau * math.log(FULL_SCALE / (0.5 * LSB)) * 1e6


def first_line_error(tau):
    return FULL_SCALE * math.exp(-10e-6 / tau) / LSB


@pytest.mark.parametrize("taus", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_wake_cli_reports_the_slow_case(tmp_path, taus):
    result = run("wake", wake_bench(tmp_path / "run", taus))
    assert figure(result, "wake_us") == pytest.approx(wake_time(3e-6), rel=0.01)
    assert figure(result, "first_line_error_lsb") == pytest.approx(first_line_error(3e-6), rel=0.01)
    cases = [line for line in result.stdout.splitlines() if line.startswith("wake case")]
    assert len(cases) == 2


@pytest.mark.parametrize("taus, short_case, expected", [
    ((3e-6, 1e-6), 2, 1e-6), ((3e-6, 1e-6), 1, 3e-6), ((1e-6, 3e-6), 2, 3e-6)])
def test_wake_cli_reports_the_short_case_by_its_index(tmp_path, taus, short_case, expected):
    result = run("wake", wake_bench(tmp_path / "run", taus, short_case))
    assert figure(result, "short_off_wake_us") == pytest.approx(wake_time(expected), rel=0.01)


def test_largest_deviation_takes_either_sign():
    time = np.linspace(0, 10e-6, 1001)
    wave = 1e-6 + 0.2e-6 * (time > 3e-6) * (time < 4e-6) - 0.5e-6 * (time > 6e-6) * (time < 7e-6)
    assert timing.largest_deviation(time, wave, 0, 10e-6, 1e-6) == pytest.approx(0.5e-6)
    assert timing.largest_deviation(time, -wave, 0, 5e-6, -1e-6) == pytest.approx(0.2e-6)
    with pytest.raises(MeasureError):
        timing.largest_deviation(time, wave, 5e-6, 20e-6, 1e-6)


def test_wake_cli_fails_on_a_missing_case(tmp_path):
    directory = wake_bench(tmp_path / "run", (1e-6, 3e-6))
    (directory / "wake2.dat").unlink()
    assert_fails(run("wake", directory), "wake2.dat")
    directory = wake_bench(tmp_path / "other", (1e-6, 3e-6))
    deck = (directory / "run.sp").read_text().replace("tref2_end=60u", "")
    (directory / "run.sp").write_text(deck)
    assert_fails(run("wake", directory), "tref2_end")


def test_wake_cli_fails_without_the_first_line_or_short_case(tmp_path):
    directory = wake_bench(tmp_path / "run", (1e-6, 3e-6))
    deck = (directory / "run.sp").read_text().replace("tgroup2=12u", "")
    (directory / "run.sp").write_text(deck)
    assert_fails(run("wake", directory), "tgroup2")
    assert_fails(run("wake", wake_bench(tmp_path / "other", (1e-6, 3e-6), short_case=3)), "short_case")


def startup_bench(directory):
    directory = write_deck(directory, ".param tramp=10u tobs=400u tref=350u tref_end=400u")
    time = np.linspace(0, 400e-6, 8001)
    write_wave(directory / "startup.dat", "i_data", time, decay(time, 10e-6, 0.0, FULL_SCALE, 20e-6))
    return directory


def test_startup_cli(tmp_path):
    expected = 20e-6 * math.log(FULL_SCALE / (0.5 * LSB)) * 1e6
    assert figure(run("startup", startup_bench(tmp_path / "run")), "startup_us") == \
        pytest.approx(expected, rel=0.01)


def test_startup_cli_fails_on_a_missing_file(tmp_path):
    directory = startup_bench(tmp_path / "run")
    (directory / "startup.dat").unlink()
    assert_fails(run("startup", directory), "startup.dat")


def test_startup_cli_fails_on_a_zero_reference(tmp_path):
    directory = startup_bench(tmp_path / "run")
    time = np.linspace(0, 400e-6, 101)
    write_wave(directory / "startup.dat", "i_data", time, np.zeros_like(time))
    assert_fails(run("startup", directory), "zero")


def test_unknown_kind_fails(tmp_path):
    assert_fails(run("slew", settle_bench(tmp_path / "run")), "usage")
