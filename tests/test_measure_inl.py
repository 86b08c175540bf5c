import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.inl import endpoint_inl, interleaved_codes, window_mean  # noqa: E402
from measure.spice import MeasureError  # noqa: E402

LSB = 1e-9


def ideal(offset=0.0):
    return offset + LSB * np.arange(64)


# Scan order

def test_interleaved_codes():
    codes = interleaved_codes()
    assert codes[:6] == [0, 63, 1, 62, 2, 61]
    assert codes[-2:] == [31, 32]
    assert sorted(codes) == list(range(64))
    assert sorted(interleaved_codes(5)) == list(range(5))


# Window mean

def test_window_mean_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 1, 5)
    assert window_mean(t, 2 * t, 0.3, 0.8) == pytest.approx(1.1, rel=1e-12)


def test_window_mean_interpolates_at_the_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.0, 1.0, 1.0])
    assert window_mean(t, y, 1.5, 3.0) == pytest.approx(1.375 / 1.5, rel=1e-12)
    assert window_mean(t, y, 0.0, 1.5) == pytest.approx(0.125 / 1.5, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(0.5, 0.5), (0.8, 0.3), (-0.1, 0.5), (0.5, 1.1)])
def test_window_mean_refuses_bad_windows(start, stop):
    t = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        window_mean(t, t, start, stop)


# Endpoint INL

def test_ideal_line_has_no_inl():
    worst, inl, lsb = endpoint_inl(range(64), ideal(offset=5e-9))
    assert worst == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert np.allclose(inl, 0, atol=1e-9)


def test_bow_at_mid_scale():
    values = ideal()
    values[32] += 0.3 * LSB
    worst, inl, _ = endpoint_inl(range(64), values)
    assert worst == pytest.approx(0.3, abs=1e-9)
    assert inl[32] == pytest.approx(0.3, abs=1e-9)
    assert np.allclose(np.delete(inl, 32), 0, atol=1e-9)


@pytest.mark.parametrize("order", ["interleaved", "reversed", "shuffled"])
def test_any_code_order(order):
    values = ideal()
    values[32] += 0.3 * LSB
    codes = {"interleaved": interleaved_codes(),
             "reversed": list(range(63, -1, -1)),
             "shuffled": list(np.random.default_rng(7).permutation(64))}[order]
    worst, inl, _ = endpoint_inl(codes, values[codes])
    assert worst == pytest.approx(0.3, abs=1e-9)
    assert inl[32] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("low, high", [(10, 40), (40, 10)])
def test_largest_error_wins_in_both_orders(low, high):
    values = ideal()
    values[low] += 0.3 * LSB
    values[high] -= 0.5 * LSB
    worst, inl, _ = endpoint_inl(range(64), values)
    assert worst == pytest.approx(0.5, abs=1e-9)
    assert inl[high] == pytest.approx(-0.5, abs=1e-9)


def test_bad_code_sets_fail():
    codes = list(range(64))
    with pytest.raises(MeasureError, match="repeated"):
        endpoint_inl(codes[:-1] + [5], ideal())
    with pytest.raises(MeasureError, match="missing"):
        endpoint_inl(codes[:-1], ideal()[:-1])
    with pytest.raises(MeasureError):
        endpoint_inl(codes, ideal()[:-1])


def test_falling_or_flat_dac_fails():
    with pytest.raises(MeasureError, match="not above"):
        endpoint_inl(range(64), ideal()[::-1])
    with pytest.raises(MeasureError, match="not above"):
        endpoint_inl(range(64), np.full(64, 1e-9))


def test_non_finite_value_fails():
    values = ideal()
    values[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        endpoint_inl(range(64), values)


# Command line

T0, TLINE, TREAD, TREAD_END = 5e-6, 34.72e-6, 28e-6, 33e-6


def scan(held, sign=1.0):
    """OLED current of the interleaved scan settling to held[code] within each line."""
    time = np.linspace(0, T0 + 64 * TLINE, 64 * 200 + 1)
    line = np.clip(((time - T0) // TLINE).astype(int), -1, 63)
    codes = np.array(interleaved_codes())
    target = np.where(line >= 0, held[codes[np.maximum(line, 0)]], 0.0)
    previous = np.where(line >= 1, held[codes[np.maximum(line - 1, 0)]], 0.0)
    since = time - (T0 + line * TLINE)
    current = np.where(line >= 0, target + (previous - target) * np.exp(-since / (TLINE / 60)), 0.0)
    return time, sign * current


def bench(directory, held, sign=1.0, deck=None):
    directory.mkdir(exist_ok=True)
    deck = deck or (f"inl testbench\n.param t0={T0 * 1e6}u tline = {TLINE * 1e6:.2f}us\n"
                    f".param tread={{{TREAD * 1e6}u}} tread_end={TREAD_END * 1e6}u nlines=64\n")
    (directory / "run.sp").write_text(deck)
    time, current = scan(held, sign)
    rows = [" time            v(pix)          i_oled"]
    rows += [f" {t:.8e}  {3.3:.8e}  {i:.8e}" for t, i in zip(time, current)]
    (directory / "inl.dat").write_text("\n".join(rows) + "\n")
    return directory


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.inl", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_cli_reads_the_bow(tmp_path, sign):
    held = ideal(offset=0.4e-9)
    held[17] += 0.25 * LSB
    held[46] -= 0.4 * LSB
    result = run(bench(tmp_path / "run", held, sign))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"inl_lsb": pytest.approx(0.4, abs=1e-4)}
    lines = result.stdout.splitlines()
    assert len(lines) == 65
    assert "code 17: 17.650 nA, inl +0.2500 LSB" in lines
    assert "code 46: 46.000 nA, inl -0.4000 LSB" in lines


def test_cli_takes_the_directory_from_the_environment(tmp_path):
    directory = bench(tmp_path / "run", ideal())
    result = subprocess.run([sys.executable, "-m", "measure.inl"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env={"SIGNOFF_DIR": str(directory)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["inl_lsb"] == pytest.approx(0, abs=1e-4)


def test_cli_fails_on_a_falling_dac(tmp_path):
    result = run(bench(tmp_path / "run", ideal()[::-1].copy()))
    assert result.returncode != 0
    assert result.stdout == ""


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def test_cli_fails_on_missing_inputs(tmp_path):
    directory = bench(tmp_path / "run", ideal())
    (directory / "inl.dat").unlink()
    assert_fails(run(directory), "inl.dat")
    assert_fails(run(tmp_path / "nothing"), "run.sp")


def test_cli_fails_on_a_missing_parameter(tmp_path):
    deck = "inl testbench\n.param t0=5u tline=34.72u tread=28u nlines=64\n"
    assert_fails(run(bench(tmp_path / "run", ideal(), deck=deck)), "tread_end")


def test_cli_fails_on_a_garbled_line(tmp_path):
    directory = bench(tmp_path / "run", ideal())
    text = (directory / "inl.dat").read_text().splitlines()
    text[500] = text[500][:20]
    (directory / "inl.dat").write_text("\n".join(text) + "\n")
    assert_fails(run(directory), "inl.dat:501")
