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


FIGURES = {"settle": ["settle_us"], "startup": ["startup_us", "early_wake_us"],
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


def wake_bench(directory, taus, short_case=1, black_case=1):
    lines = [f".param ncase={len(taus)} short_case={short_case} black_case={black_case}"]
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


@pytest.mark.parametrize("taus, black_case, expected", [
    ((3e-6, 1e-6), 2, 1e-6), ((3e-6, 1e-6), 1, 3e-6), ((1e-6, 3e-6), 2, 3e-6)])
def test_wake_cli_reports_the_black_case_by_its_index(tmp_path, taus, black_case, expected):
    result = run("wake", wake_bench(tmp_path / "run", taus, black_case=black_case))
    line = [line for line in result.stdout.splitlines() if line.startswith("wake after a black")]
    assert len(line) == 1
    assert float(line[0].split(":")[1].split()[0]) == pytest.approx(wake_time(expected), rel=0.01)


def test_wake_cli_without_a_black_case_prints_no_black_line(tmp_path):
    directory = wake_bench(tmp_path / "run", (1e-6, 3e-6))
    deck = (directory / "run.sp").read_text().replace(" black_case=1", "")
    (directory / "run.sp").write_text(deck)
    result = run("wake", directory)
    assert result.returncode == 0
    assert figure(result, "wake_us") == pytest.approx(wake_time(3e-6), rel=0.01)
    assert not [line for line in result.stdout.splitlines() if line.startswith("wake after a black")]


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


def test_wake_cli_fails_without_the_first_line_or_its_cases(tmp_path):
    directory = wake_bench(tmp_path / "run", (1e-6, 3e-6))
    deck = (directory / "run.sp").read_text().replace("tgroup2=12u", "")
    (directory / "run.sp").write_text(deck)
    assert_fails(run("wake", directory), "tgroup2")
    assert_fails(run("wake", wake_bench(tmp_path / "other", (1e-6, 3e-6), short_case=3)), "short_case")
    assert_fails(run("wake", wake_bench(tmp_path / "third", (1e-6, 3e-6), black_case=0)), "black_case")


STARTUP_CASES = ROOT / "tests" / "cases" / "startup"


def startup_bench(directory, taus=(20e-6, 10e-6, 3e-6), final=FULL_SCALE, reference=FULL_SCALE,
                  powered_down=True):
    """Supply ramp, late enable and early wake settling with the given time constants."""
    directory.mkdir()
    (directory / "run.sp").write_text((STARTUP_CASES / "run.sp").read_text())
    time = np.linspace(0, 800e-6, 80001)
    ramp = decay(time, 5e-6, 0.0, final, taus[0])
    late = decay(time, 65e-6, 0.0, final, taus[1])

    # Settled before the power-down, off from 105 us and woken at 505 us
    early = decay(time, 65e-6, 0.0, final, 5e-6)
    early[(time >= 105e-6) & (time < 505e-6)] = 0.0 if powered_down else final
    after = time >= 505e-6
    early[after] = decay(time[after], 505e-6, 0.0, final, taus[2])
    for name, wave in [("startup", ramp), ("startup_late", late), ("startup_early", early)]:
        write_wave(directory / f"{name}.dat", "i_data", time, -wave)

    short = np.linspace(0, 100e-6, 1001)
    write_wave(directory / "startup_reference.dat", "i_data", short, -np.full_like(short, reference))
    return directory


def to_band_us(tau, final=FULL_SCALE):
    return tau * math.log(final / (0.5 * LSB)) * 1e6


@pytest.mark.parametrize("taus", [(20e-6, 10e-6, 3e-6), (10e-6, 20e-6, 3e-6)])
def test_startup_cli_reports_the_slower_start(tmp_path, taus):
    result = run("startup", startup_bench(tmp_path / "run", taus))
    assert figure(result, "startup_us") == pytest.approx(to_band_us(20e-6), rel=0.01)
    assert figure(result, "early_wake_us") == pytest.approx(to_band_us(3e-6), rel=0.01)


def test_early_wake_counts_from_the_second_enable(tmp_path):
    result = run("startup", startup_bench(tmp_path / "run", (10e-6, 10e-6, 2e-6)))
    assert figure(result, "early_wake_us") == pytest.approx(to_band_us(2e-6), rel=0.01)
    assert figure(result, "startup_us") == pytest.approx(to_band_us(10e-6), rel=0.01)


def test_startup_is_judged_against_the_settled_run(tmp_path):
    # Settling 0.3 LSB above the reference enters its band 0.8 LSB below the final value
    final = FULL_SCALE + 0.3 * LSB
    result = run("startup", startup_bench(tmp_path / "run", final=final))
    expected = 20e-6 * math.log(final / (0.8 * LSB)) * 1e6
    assert figure(result, "startup_us") == pytest.approx(expected, rel=0.01)

    # A tail 1 LSB off the settled run never counts as settled
    result = run("startup", startup_bench(tmp_path / "off", final=FULL_SCALE + LSB))
    assert_fails(result, "not settled")


def test_startup_cli_fails_on_a_missing_file(tmp_path):
    for name in ["startup", "startup_late", "startup_early", "startup_reference"]:
        directory = startup_bench(tmp_path / name)
        (directory / f"{name}.dat").unlink()
        assert_fails(run("startup", directory), f"{name}.dat")


def test_startup_cli_fails_on_a_missing_time(tmp_path):
    directory = startup_bench(tmp_path / "run")
    deck = (directory / "run.sp").read_text().replace(" ten_early=505u", "")
    (directory / "run.sp").write_text(deck)
    assert_fails(run("startup", directory), "ten_early")


def test_startup_cli_fails_on_a_garbled_wave(tmp_path):
    directory = startup_bench(tmp_path / "run")
    (directory / "startup_late.dat").write_text((STARTUP_CASES / "startup_garbled.dat").read_text())
    assert_fails(run("startup", directory), "not a number")


def test_startup_cli_fails_when_the_early_case_stays_on(tmp_path):
    directory = startup_bench(tmp_path / "run", powered_down=False)
    assert_fails(run("startup", directory), "never powered down")


def test_startup_cli_fails_on_a_zero_reference(tmp_path):
    directory = startup_bench(tmp_path / "run", reference=0.0)
    assert_fails(run("startup", directory), "zero")


def test_unknown_kind_fails(tmp_path):
    assert_fails(run("slew", settle_bench(tmp_path / "run")), "usage")
