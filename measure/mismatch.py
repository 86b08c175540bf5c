"""Full-scale spread and INL over the fixed-seed mismatch samples."""

import argparse
import os
import re
import sys

import numpy as np
from scipy import stats

from measure.spice import MeasureError, run_cli

_SAMPLE = re.compile(r"(?P<corner>\w+)_sample_(?P<number>\d+)")
_SEED = re.compile(r"^\.option\b.*\bseed=(\d+)\b", re.IGNORECASE | re.MULTILINE)


# Samples

def read_seed(path):
    """The seed of one sample, from the .option line of its deck."""
    try:
        with open(path) as handle:
            seeds = _SEED.findall(handle.read())
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(seeds) != 1:
        raise MeasureError(f"{path}: {len(seeds)} seed options, expected one")
    return int(seeds[0])


def read_figure(directory, name):
    """A figure printed once as 'name = number' in a sample's run.log or post.log."""
    found = []
    for log in ("run.log", "post.log"):
        path = os.path.join(directory, log)
        if log == "post.log" and not os.path.exists(path):
            continue
        try:
            with open(path, errors="replace") as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
        found += [line.split("=", 1)[1].strip() for line in lines
                  if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1:
        raise MeasureError(f"{directory}: figure {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{directory}: figure {name} is not a number: {found[0]!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{directory}: figure {name} is {found[0]}")
    return value


def read_code_current(directory, code):
    """Held OLED current of one code in nA, from the per-code lines of the inl post.log."""
    path = os.path.join(directory, "post.log")
    try:
        with open(path) as handle:
            found = re.findall(rf"^code {code}: (\S+) nA, inl \S+ LSB$", handle.read(), re.MULTILINE)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: code {code} given {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: code {code} current is not a number: {found[0]!r}") from None


def read_samples(bench_dir, figure, count, corner="typical", read=None):
    """Seed and figure of every mismatch sample of one bench, in seed order.

    read, if given, takes the sample folder and returns the value in place of the figure.
    """
    try:
        names = sorted(os.listdir(bench_dir))
    except OSError as error:
        raise MeasureError(f"{bench_dir}: {error.strerror}") from None
    samples = [name for name in names
               if (match := _SAMPLE.fullmatch(name)) and match["corner"] == corner]
    if len(samples) != count:
        raise MeasureError(f"{bench_dir}: {len(samples)} samples at {corner}, expected {count}")

    results = {}
    for name in samples:
        directory = os.path.join(bench_dir, name)
        seed = read_seed(os.path.join(directory, "run.sp"))
        if seed in results:
            raise MeasureError(f"{bench_dir}: seed {seed} drawn twice")
        results[seed] = read(directory) if read else read_figure(directory, figure)
    seeds = sorted(results)
    return seeds, np.array([results[seed] for seed in seeds])


# Statistics

def sigma_over_mean(values, confidence=0.95):
    """Sample sigma over mean, with its confidence interval from the chi-square distribution.

    The interval is that of sigma alone over the sample mean. With 200 samples the
    mean is known to about sigma/14, so its own spread is left out.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"need at least 2 values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite value among the samples")
    mean = float(np.mean(values))
    if not mean > 0:
        raise MeasureError(f"mean {mean:.6g} is not positive")
    sigma = float(np.std(values, ddof=1))
    freedom = values.size - 1
    alpha = 1 - confidence
    low = sigma * np.sqrt(freedom / stats.chi2.ppf(1 - alpha / 2, freedom))
    high = sigma * np.sqrt(freedom / stats.chi2.ppf(alpha / 2, freedom))
    return {"mean": mean, "sigma": sigma, "ratio": sigma / mean,
            "low": float(low / mean), "high": float(high / mean)}


def worst_and_mean(seeds, values):
    """Largest value with its seed, and the mean."""
    values = np.asarray(values, dtype=float)
    if len(seeds) != values.size or values.size == 0:
        raise MeasureError(f"{len(seeds)} seeds for {values.size} values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite value among the samples")
    worst = int(np.argmax(values))
    return {"worst": float(values[worst]), "worst_seed": seeds[worst],
            "mean": float(np.mean(values))}


def count_above(values, limit):
    """How many values lie above the limit."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need finite values to count against a limit")
    return int(np.count_nonzero(values > limit))


def seed_text(seeds):
    if list(seeds) == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"{seeds[0]}..{seeds[-1]}"
    return ",".join(str(seed) for seed in seeds)


# Histogram

def histogram(values, spread, path):
    """A small histogram of the full-scale samples, written as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.6, 3), dpi=100)
    axes.hist(values, bins=20, color="0.45", edgecolor="white")
    axes.axvline(spread["mean"], color="black", linewidth=1)
    axes.set_xlabel("Data-line full scale at code 63 (uA)")
    axes.set_ylabel("Samples")
    axes.set_title(f"{len(values)} seeds at typical, sigma/mean "
                   f"{100 * spread['ratio']:.2f} %", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mismatch")
    parser.add_argument("run", help="folder of make mismatch")
    parser.add_argument("--full-scale", type=int, required=True, help="full_scale samples")
    parser.add_argument("--inl", type=int, required=True, help="inl samples")
    parser.add_argument("--inl-limit", type=float, required=True, help="INL limit in LSB")
    parser.add_argument("--histogram", help="PNG of the full-scale samples")
    args = parser.parse_args(argv)

    full_scale_seeds, full_scale = read_samples(
        os.path.join(args.run, "full_scale", "spec", "full_scale"), "full_scale_ua",
        args.full_scale)
    spread = sigma_over_mean(full_scale)
    inl_seeds, inl_and_held = read_samples(
        os.path.join(args.run, "inl", "spec", "inl"), "inl_lsb", args.inl,
        read=lambda directory: (read_figure(directory, "inl_lsb"),
                                read_code_current(directory, 63)))
    inl, held = inl_and_held[:, 0], inl_and_held[:, 1]
    linearity = worst_and_mean(inl_seeds, inl)
    held_spread = sigma_over_mean(held)

    # The weights deck draws the same seed numbers, so its pixel ratio belongs to
    # the same pixels as the INL of each seed when both runs use one netlist
    ratio_seeds, ratio = read_samples(
        os.path.join(args.run, "weights", "spec", "weights"), "pixel_ratio", args.inl)
    if ratio_seeds != inl_seeds:
        raise MeasureError("the weights and inl samples drew different seeds")
    ratio_spread = sigma_over_mean(ratio)
    # INL against each seed's gain error, to tell a smooth bow of the pixel mirror
    # from steps of the array
    gain_error = np.abs(held / np.mean(held) - 1)
    correlation = float(np.corrcoef(inl, gain_error)[0, 1])
    if args.histogram:
        histogram(full_scale, spread, args.histogram)

    return [f"full_scale_samples = {full_scale.size}",
            f"full_scale_seeds = {seed_text(full_scale_seeds)}",
            f"full_scale_mean_ua = {spread['mean']:.4f}",
            f"full_scale_sigma_ua = {spread['sigma']:.4f}",
            f"full_scale_sigma_over_mean = {spread['ratio']:.5f}",
            f"full_scale_sigma_over_mean_95_low = {spread['low']:.5f}",
            f"full_scale_sigma_over_mean_95_high = {spread['high']:.5f}",
            f"full_scale_least_ua = {full_scale.min():.4f}",
            f"full_scale_greatest_ua = {full_scale.max():.4f}",
            f"inl_samples = {inl.size}",
            f"inl_seeds = {seed_text(inl_seeds)}",
            f"inl_worst_lsb = {linearity['worst']:.4f}",
            f"inl_worst_seed = {linearity['worst_seed']}",
            f"inl_mean_lsb = {linearity['mean']:.4f}",
            f"inl_above_limit = {count_above(inl, args.inl_limit)}",
            f"held_full_scale_mean_na = {held_spread['mean']:.3f}",
            f"held_full_scale_sigma_na = {held_spread['sigma']:.3f}",
            f"held_full_scale_sigma_over_mean = {held_spread['ratio']:.5f}",
            f"held_full_scale_sigma_over_mean_95_low = {held_spread['low']:.5f}",
            f"held_full_scale_sigma_over_mean_95_high = {held_spread['high']:.5f}",
            f"held_full_scale_least_na = {held.min():.3f}",
            f"held_full_scale_greatest_na = {held.max():.3f}",
            f"inl_against_gain_error_correlation = {correlation:.3f}",
            f"pixel_ratio_mean = {ratio_spread['mean']:.3f}",
            f"pixel_ratio_sigma_over_mean = {ratio_spread['ratio']:.5f}",
            f"pixel_ratio_sigma_over_mean_95_low = {ratio_spread['low']:.5f}",
            f"pixel_ratio_sigma_over_mean_95_high = {ratio_spread['high']:.5f}"] + [
            f"seed {seed}: inl {value:.4f} LSB, held full scale {current:.3f} nA, pixel ratio {share:.3f}"
            for seed, value, current, share in zip(inl_seeds, inl, held, ratio)]


if __name__ == "__main__":
    sys.exit(run_cli(main, "measure.mismatch"))
