import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.mismatch import (count_above, read_code_current, read_figure,  # noqa: E402
                              read_samples, seed_text, sigma_over_mean, worst_and_mean)
from measure.spice import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch"


def exact(count, mean, sigma):
    """Values with exactly this mean and sample sigma."""
    draw = np.random.default_rng(3).standard_normal(count)
    draw = (draw - draw.mean()) / draw.std(ddof=1)
    return mean + sigma * draw


# Full-scale spread

def test_sigma_over_mean_and_its_interval():
    # The chi-square factors on sigma for 199 degrees of freedom at 95 % are 0.9107 and 1.1089.
    spread = sigma_over_mean(exact(200, 6.3, 0.063))
    assert spread["mean"] == pytest.approx(6.3, rel=1e-12)
    assert spread["sigma"] == pytest.approx(0.063, rel=1e-12)
    assert spread["ratio"] == pytest.approx(0.01, rel=1e-12)
    assert spread["low"] == pytest.approx(0.009107, abs=2e-6)
    assert spread["high"] == pytest.approx(0.011089, abs=2e-6)


def test_small_sample_interval_is_wide_and_lopsided():
    # Ten samples: sigma lies between 0.688 and 1.826 times the estimate.
    spread = sigma_over_mean(exact(10, 2.0, 0.1))
    assert spread["ratio"] == pytest.approx(0.05, rel=1e-12)
    assert spread["low"] == pytest.approx(0.05 * 0.68784, rel=1e-4)
    assert spread["high"] == pytest.approx(0.05 * 1.82561, rel=1e-4)


@pytest.mark.parametrize("values, message", [
    ([6.3], "at least 2"),
    ([6.3, float("nan"), 6.2], "non-finite"),
    ([-6.3, -6.2, -6.4], "not positive"),
])
def test_bad_spreads_fail(values, message):
    with pytest.raises(MeasureError, match=message):
        sigma_over_mean(values)


# Worst INL

@pytest.mark.parametrize("seeds, values", [([11, 12, 13], [0.3, 0.5, 0.1]),
                                           ([11, 12, 13], [0.5, 0.3, 0.1])])
def test_worst_in_either_order(seeds, values):
    result = worst_and_mean(seeds, values)
    assert result["worst"] == 0.5
    assert result["worst_seed"] == seeds[values.index(0.5)]
    assert result["mean"] == pytest.approx(0.3, rel=1e-12)


def test_bad_inl_sets_fail():
    with pytest.raises(MeasureError, match="2 seeds for 3 values"):
        worst_and_mean([1, 2], [0.1, 0.2, 0.3])
    with pytest.raises(MeasureError, match="non-finite"):
        worst_and_mean([1, 2], [0.1, float("inf")])


@pytest.mark.parametrize("values", [[0.2, 0.76, 0.75, 1.4], [1.4, 0.75, 0.76, 0.2]])
def test_counts_only_values_above_the_limit(values):
    assert count_above(values, 0.75) == 2
    assert count_above(values, 1.5) == 0


def test_counting_bad_values_fails():
    with pytest.raises(MeasureError, match="finite"):
        count_above([0.2, float("nan")], 0.75)
    with pytest.raises(MeasureError, match="finite"):
        count_above([], 0.75)


def test_seed_text():
    assert seed_text([10001, 10002, 10003]) == "10001..10003"
    assert seed_text([7, 9]) == "7,9"


# Sample folders

def test_reads_the_samples_and_not_the_nominal_run():
    seeds, values = read_samples(CASES / "full_scale", "full_scale_ua", 3)
    assert seeds == [101, 102, 103]
    assert values.tolist() == [6.25, 6.40, 6.31]


def test_reads_a_figure_from_the_post_log():
    seeds, values = read_samples(CASES / "inl", "inl_lsb", 2)
    assert seeds == [7, 8]
    assert values.tolist() == [0.2311, 0.4127]


def test_reads_the_held_current_of_one_code(tmp_path):
    assert read_code_current(CASES / "inl" / "typical_sample_8", 63) == 55.107
    assert read_code_current(CASES / "inl" / "typical_sample_8", 1) == 1.002
    with pytest.raises(MeasureError, match="code 62 given 0 times"):
        read_code_current(CASES / "inl" / "typical_sample_8", 62)
    (tmp_path / "post.log").write_text("code 63: 6l.1 nA, inl +0.0000 LSB\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_code_current(tmp_path, 63)
    with pytest.raises(MeasureError, match="post.log"):
        read_code_current(tmp_path / "nothing", 63)


def test_a_wrong_sample_count_fails():
    with pytest.raises(MeasureError, match="3 samples at typical, expected 200"):
        read_samples(CASES / "full_scale", "full_scale_ua", 200)
    with pytest.raises(MeasureError, match="No such file"):
        read_samples(CASES / "nothing", "full_scale_ua", 3)


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(CASES / "full_scale", tmp_path / "full_scale")
    return tmp_path / "full_scale"


def edit(path, old, new):
    path.write_text(path.read_text().replace(old, new))


def test_a_garbled_figure_fails(copy):
    edit(copy / "typical_sample_102" / "run.log", "full_scale_ua = 6.40", "full_scale_ua = 6.4o")
    with pytest.raises(MeasureError, match="not a number"):
        read_samples(copy, "full_scale_ua", 3)


def test_a_missing_figure_fails(copy):
    edit(copy / "typical_sample_103" / "run.log", "full_scale_ua = 6.31", "")
    with pytest.raises(MeasureError, match="printed 0 times"):
        read_samples(copy, "full_scale_ua", 3)


def test_a_figure_printed_twice_fails(copy):
    (copy / "typical_sample_101" / "post.log").write_text("full_scale_ua = 6.25\n")
    with pytest.raises(MeasureError, match="printed 2 times"):
        read_samples(copy, "full_scale_ua", 3)


def test_a_seed_drawn_twice_fails(copy):
    edit(copy / "typical_sample_103" / "run.sp", "seed=103", "seed=101")
    with pytest.raises(MeasureError, match="seed 101 drawn twice"):
        read_samples(copy, "full_scale_ua", 3)


def test_a_missing_deck_or_seed_fails(copy):
    edit(copy / "typical_sample_101" / "run.sp", "seed=101 ", "")
    with pytest.raises(MeasureError, match="0 seed options"):
        read_samples(copy, "full_scale_ua", 3)
    (copy / "typical_sample_101" / "run.sp").unlink()
    with pytest.raises(MeasureError, match="run.sp"):
        read_samples(copy, "full_scale_ua", 3)


def test_a_non_finite_figure_fails(copy):
    edit(copy / "typical_sample_102" / "run.log", "full_scale_ua = 6.40", "full_scale_ua = nan")
    with pytest.raises(MeasureError, match="is nan"):
        read_figure(copy / "typical_sample_102", "full_scale_ua")


# Command line

def make_run(directory, full_scale, inl, held=None, ratio=None):
    """A mismatch run folder as make mismatch leaves it."""
    held = list(held if held is not None else [63.0 + 0.5 * k for k in range(len(inl))])
    ratio = list(ratio if ratio is not None else [100.0 + k for k in range(len(inl))])
    directory.mkdir()
    for bench, figure, log, values in (("full_scale", "full_scale_ua", "run.log", full_scale),
                                       ("inl", "inl_lsb", "post.log", inl),
                                       ("weights", "pixel_ratio", "run.log", ratio)):
        folder = directory / bench / "spec" / bench
        for number, value in enumerate(values, 10001):
            sample = folder / f"typical_sample_{number}"
            sample.mkdir(parents=True)
            (sample / "run.sp").write_text(f"* run\n.option seed={number} method=gear\n")
            (sample / "run.log").write_text("No. of Data Rows : 114\n")
            with open(sample / log, "a") as handle:
                handle.write(f"{figure} = {float(value)!r}\n")
                if bench == "inl":
                    handle.write(f"code 63: {held[number - 10001]:.3f} nA, inl +0.0000 LSB\n")
    return directory


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.mismatch",
                           *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_cli_summary_and_histogram(tmp_path):
    directory = make_run(tmp_path / "run", exact(40, 6.3, 0.126), [0.21, 0.43, 0.30],
                         held=[63.0, 58.0, 68.0], ratio=[100.0, 104.0, 96.0])
    picture = tmp_path / "histogram.png"
    result = run(directory, "--full-scale", 40, "--inl", 3, "--inl-limit", 0.3,
                 "--histogram", picture)
    assert result.returncode == 0, result.stderr
    summary = figures(result.stdout)
    assert summary["full_scale_samples"] == "40"
    assert summary["full_scale_seeds"] == "10001..10040"
    assert float(summary["full_scale_sigma_over_mean"]) == pytest.approx(0.02, abs=1e-5)
    assert float(summary["full_scale_sigma_over_mean_95_low"]) < 0.02
    assert float(summary["full_scale_sigma_over_mean_95_high"]) > 0.02
    assert summary["inl_worst_lsb"] == "0.4300"
    assert summary["inl_worst_seed"] == "10002"
    assert summary["inl_mean_lsb"] == "0.3133"
    assert summary["held_full_scale_mean_na"] == "63.000"
    assert summary["held_full_scale_sigma_na"] == "5.000"
    assert summary["held_full_scale_least_na"] == "58.000"
    assert summary["held_full_scale_greatest_na"] == "68.000"
    assert summary["held_full_scale_sigma_over_mean"] == "0.07937"
    assert float(summary["held_full_scale_sigma_over_mean_95_high"]) > 0.07937
    # INL of 0.30 LSB sits on the limit and is not counted
    assert summary["inl_above_limit"] == "1"
    assert summary["pixel_ratio_mean"] == "100.000"
    assert summary["pixel_ratio_sigma_over_mean"] == "0.04000"
    assert float(summary["pixel_ratio_sigma_over_mean_95_low"]) < 0.04
    # Gain errors 0, 5/63 and 5/63 against INL 0.21, 0.43 and 0.30
    assert float(summary["inl_against_gain_error_correlation"]) == pytest.approx(0.8091, abs=1e-3)
    assert ("seed 10002: inl 0.4300 LSB, held full scale 58.000 nA, pixel ratio 104.000"
            in result.stdout.splitlines())
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100_000


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_fails_on_a_missing_sample(tmp_path):
    directory = make_run(tmp_path / "run", exact(5, 6.3, 0.1), [0.2, 0.3])
    shutil.rmtree(directory / "inl" / "spec" / "inl" / "typical_sample_10002")
    assert_fails(run(directory, "--full-scale", 5, "--inl", 2, "--inl-limit", 0.75),
                 "1 samples at typical, expected 2")


def test_cli_fails_on_weights_of_other_seeds(tmp_path):
    directory = make_run(tmp_path / "run", exact(5, 6.3, 0.1), [0.2, 0.3])
    deck = directory / "weights" / "spec" / "weights" / "typical_sample_10002" / "run.sp"
    deck.write_text(deck.read_text().replace("seed=10002", "seed=10003"))
    assert_fails(run(directory, "--full-scale", 5, "--inl", 2, "--inl-limit", 0.75),
                 "different seeds")


def test_cli_fails_without_a_run(tmp_path):
    assert_fails(run(tmp_path / "nothing", "--full-scale", 5, "--inl", 2, "--inl-limit", 0.75),
                 "No such file")
    assert_fails(run(tmp_path / "nothing"), "required")
