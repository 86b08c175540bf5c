"""Column INL and full scale of many model columns, with the unit mismatch of a transistor run."""

import argparse
import os
import sys

import numpy as np

from measure.inl import CODES, endpoint_inl
from measure.mismatch import read_figure, read_samples, seed_text
from measure.model import icarus
from measure.spice import MeasureError, run_cli

BITS = 6
INL_LIMIT = 0.75


# Spread from the transistor run

def unit_spread(bits, ratios):
    """Nominal LSB, weights and ratio, and the relative sigma of one unit, of the reference and
    of the pixel ratio, from samples x bits data currents and the samples' pixel ratios.

    Each sample's bits are taken over its own mean unit, so that the reference drops out.
    Bit k holds 2**k units, so its spread is sigma_unit / sqrt(2**k), less the share that
    the sample's own mean takes out.
    """
    bits = np.asarray(bits, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != BITS or bits.shape[0] < 3:
        raise MeasureError(f"need at least 3 samples of {BITS} bit currents")
    if ratios.shape != (bits.shape[0],):
        raise MeasureError(f"{ratios.size} pixel ratios for {bits.shape[0]} samples")
    if not (np.all(np.isfinite(bits)) and np.all(bits > 0) and np.all(ratios > 0)):
        raise MeasureError("bit currents and ratios must be positive")

    units = 2.0 ** np.arange(BITS)
    full_scale = bits.sum(axis=1)
    mean_unit = full_scale / units.sum()
    relative = bits / (mean_unit[:, None] * units)
    variance = relative.var(axis=0, ddof=1) * units / (1 - units / units.sum())
    sigma_unit = float(np.sqrt(variance.mean()))
    sigma_full_scale = float(full_scale.std(ddof=1) / full_scale.mean())
    sigma_reference = float(np.sqrt(max(sigma_full_scale**2 - sigma_unit**2 / units.sum(), 0.0)))
    return {"lsb": float(mean_unit.mean()), "weights": relative.mean(axis=0) * units,
            "ratio": float(ratios.mean()), "sigma_unit": sigma_unit,
            "sigma_reference": sigma_reference,
            "sigma_ratio": float(ratios.std(ddof=1) / ratios.mean()),
            "sigma_full_scale": sigma_full_scale}


def draw_columns(spread, count, seed):
    """LSB, six weights and ratio of each of count columns, one row each."""
    rng = np.random.default_rng(seed)
    units = 1 + spread["sigma_unit"] * rng.standard_normal((count, 2**BITS - 1))
    weights = np.empty((count, BITS))
    for k in range(BITS):
        weights[:, k] = spread["weights"][k] * units[:, 2**k - 1:2**(k + 1) - 1].mean(axis=1)
    lsb = spread["lsb"] * (1 + spread["sigma_reference"] * rng.standard_normal(count))
    ratio = spread["ratio"] * (1 + spread["sigma_ratio"] * rng.standard_normal(count))
    return np.column_stack([lsb, weights, ratio])


# Model run

def run_columns(root, directory, columns):
    """Held current of every code of every column, from the model in Icarus."""
    directory = os.path.abspath(directory)
    table = os.path.join(directory, "columns.txt")
    held = os.path.join(directory, "held.txt")
    np.savetxt(table, columns, fmt="%.9e")
    icarus(root, directory, "model_columns",
           ["rtl/emedac_channel_model.sv", "benches/model_columns.sv"],
           plusargs=[f"+columns={table}", f"+held={held}", f"+count={len(columns)}"])
    return read_held(held, len(columns))


def read_held(path, count):
    """count rows of held currents for codes 0 to 63."""
    try:
        values = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if values.shape != (count, CODES) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: {values.shape} values, expected {count} columns of {CODES}")
    return values


def column_figures(held):
    """Endpoint INL (LSB) and held full scale of each column."""
    codes = np.arange(CODES)
    inl = np.array([endpoint_inl(codes, row)[0] for row in held])
    return inl, held[:, -1]


# Pictures

def histogram(values, xlabel, title, path, limit=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.hist(values, bins=50, color="0.4")
    if limit is not None:
        axes.axvline(limit, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("columns")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Command

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.columns")
    parser.add_argument("weights", help="signoff's folder of the weights bench with its samples")
    parser.add_argument("--samples", type=int, required=True, help="transistor samples")
    parser.add_argument("--columns", type=int, required=True, help="model columns")
    parser.add_argument("--seed", type=int, required=True, help="seed of the columns' draw")
    parser.add_argument("--out", required=True, help="folder of the model run")
    parser.add_argument("--inl-histogram", required=True)
    parser.add_argument("--full-scale-histogram", required=True)
    args = parser.parse_args(argv)
    if args.columns < 1:
        raise MeasureError("need at least one column")

    def bits_and_ratio(directory):
        return [read_figure(directory, f"bit{k}_na") * 1e-9 for k in range(BITS)] + [
            read_figure(directory, "pixel_ratio")]

    seeds, samples = read_samples(args.weights, None, args.samples, read=bits_and_ratio)
    spread = unit_spread(samples[:, :BITS], samples[:, BITS])

    os.makedirs(args.out, exist_ok=True)
    columns = draw_columns(spread, args.columns, args.seed)
    held = run_columns(os.getcwd(), args.out, columns)
    inl, full_scale = column_figures(held)
    within = float(np.mean(inl <= INL_LIMIT))

    histogram(inl, "endpoint INL (LSB)",
              f"Model, {args.columns} columns: INL (unit mismatch only)",
              args.inl_histogram, INL_LIMIT)
    histogram(full_scale * 1e9, "held full scale (nA)",
              f"Model, {args.columns} columns: held OLED current at code 63",
              args.full_scale_histogram)

    return [f"transistor_samples = {len(seeds)}",
            f"transistor seeds: {seed_text(seeds)}",
            f"columns = {args.columns}",
            f"column_seed = {args.seed}",
            f"lsb_na = {spread['lsb'] * 1e9:.4f}",
            "weights = " + " ".join(f"{weight:.5f}" for weight in spread["weights"]),
            f"pixel_ratio = {spread['ratio']:.4f}",
            f"sigma_unit_pct = {100 * spread['sigma_unit']:.4f}",
            f"sigma_reference_pct = {100 * spread['sigma_reference']:.4f}",
            f"sigma_ratio_pct = {100 * spread['sigma_ratio']:.4f}",
            f"sigma_data_full_scale_pct = {100 * spread['sigma_full_scale']:.4f}",
            f"inl_within_{INL_LIMIT}_share = {within:.5f}",
            f"inl_median_lsb = {np.median(inl):.4f}",
            f"inl_p99_lsb = {np.percentile(inl, 99):.4f}",
            f"inl_worst_lsb = {inl.max():.4f}",
            f"held_full_scale_mean_na = {full_scale.mean() * 1e9:.3f}",
            f"held_full_scale_sigma_pct = {100 * full_scale.std(ddof=1) / full_scale.mean():.4f}"]


if __name__ == "__main__":
    sys.exit(run_cli(main, "measure.columns"))
