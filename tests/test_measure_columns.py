import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice import MeasureError  # noqa: E402
from measure import columns  # noqa: E402

UNITS = 2.0 ** np.arange(6)


def transistor_samples(count, sigma_unit, sigma_reference, seed=3):
    """Bit currents of count samples drawn from units and a reference of known spread."""
    rng = np.random.default_rng(seed)
    units = 1 + sigma_unit * rng.standard_normal((count, 63))
    bits = np.column_stack([units[:, 2**k - 1:2**(k + 1) - 1].sum(axis=1) for k in range(6)])
    reference = 100e-9 * (1 + sigma_reference * rng.standard_normal(count))
    return bits * reference[:, None]


# Spread

def test_unit_and_reference_spread_are_found():
    bits = transistor_samples(4000, 0.02, 0.01)
    spread = columns.unit_spread(bits, np.full(len(bits), 100.0))
    assert spread["sigma_unit"] == pytest.approx(0.02, rel=0.1)
    assert spread["sigma_reference"] == pytest.approx(0.01, rel=0.15)
    assert spread["lsb"] == pytest.approx(100e-9, rel=0.01)
    assert spread["weights"] == pytest.approx(UNITS, rel=0.01)
    assert spread["sigma_ratio"] == 0


def test_unit_spread_is_not_taken_for_the_reference():
    small = columns.unit_spread(transistor_samples(4000, 0.01, 0.02), np.full(4000, 100.0))
    large = columns.unit_spread(transistor_samples(4000, 0.02, 0.01), np.full(4000, 100.0))
    assert small["sigma_unit"] < small["sigma_reference"]
    assert large["sigma_unit"] > large["sigma_reference"]


@pytest.mark.parametrize("bits, ratios", [
    (np.ones((2, 6)), np.ones(2)),
    (np.ones((5, 5)), np.ones(5)),
    (np.ones((5, 6)), np.ones(4)),
    (-np.ones((5, 6)), np.ones(5)),
    (np.full((5, 6), np.nan), np.ones(5)),
])
def test_bad_samples_fail(bits, ratios):
    with pytest.raises(MeasureError):
        columns.unit_spread(bits, ratios)


# Draw

def test_columns_carry_the_spread_of_their_units():
    spread = {"lsb": 100e-9, "weights": UNITS, "ratio": 100.0, "sigma_unit": 0.02,
              "sigma_reference": 0.01, "sigma_ratio": 0.005}
    drawn = columns.draw_columns(spread, 20000, 7)
    assert drawn.shape == (20000, 8)
    weights = drawn[:, 1:7]
    assert weights.mean(axis=0) == pytest.approx(UNITS, rel=0.002)
    assert weights.std(axis=0) / UNITS == pytest.approx(0.02 / np.sqrt(UNITS), rel=0.05)
    assert drawn[:, 0].std() / 100e-9 == pytest.approx(0.01, rel=0.05)
    assert drawn[:, 7].std() / 100 == pytest.approx(0.005, rel=0.05)
    assert np.array_equal(drawn, columns.draw_columns(spread, 20000, 7))


# Held currents and figures

def test_figures_of_a_bowed_column():
    ideal = np.arange(64) * 1e-9
    bowed = ideal + 0.4e-9 * np.sin(np.pi * np.arange(64) / 63)
    inl, full_scale = columns.column_figures(np.vstack([ideal, bowed]))
    assert inl == pytest.approx([0, 0.4], abs=1e-3)
    assert full_scale == pytest.approx([63e-9, 63e-9])


def test_held_file_is_read(tmp_path):
    path = tmp_path / "held.txt"
    np.savetxt(path, np.tile(np.arange(64) * 1e-9, (3, 1)))
    assert columns.read_held(str(path), 3).shape == (3, 64)


@pytest.mark.parametrize("text", ["", "1 2 3\n", " ".join(["1e-9"] * 64) + "\n" + "x " * 64 + "\n"])
def test_short_or_garbled_held_file_fails(tmp_path, text):
    path = tmp_path / "held.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        columns.read_held(str(path), 2)


def test_missing_held_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        columns.read_held(str(tmp_path / "none.txt"), 2)


# The model's columns, in Icarus

def test_model_columns_hold_their_own_weights(tmp_path):
    table = np.array([[100e-9, 1, 2, 4, 8, 16, 32, 100.0],
                      [110e-9, 1.1, 2, 4, 8, 16, 31, 90.0]])
    held = columns.run_columns(str(ROOT), str(tmp_path), table)
    codes = np.arange(64)
    for row, column in zip(held, table):
        expected = [column[0] * sum(column[1 + k] for k in range(6) if code >> k & 1) / column[7]
                    for code in codes]
        assert row == pytest.approx(expected, rel=1e-5, abs=1e-15)
